* gcm_bias: 1 uA cascode sinks, start-up injector and high-voltage clamp on c

.subckt gcm_bias vdd vss ibias c ibx1 ibm1 ibx2 ibm2 ibw2

* reference branch
* The bench current enters on ibias, which is also the cascode gate. The drop across
* rcas (10 uA x 30 kOhm) holds every sink device near 0.45 V drain voltage, well out of triode.
xrcas ibias ng vss sky130_fd_pr__res_high_po w=0.35 l=32
* W=40 L=4: ten cascode units in one device, low Vgs
xmcin ng ibias nd vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
* W=2 L=16: ten separate units, so the 10:1 ratio holds over corners and mismatch
xmin0 nd ng vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmin1 nd ng vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmin2 nd ng vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmin3 nd ng vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmin4 nd ng vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmin5 nd ng vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmin6 nd ng vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmin7 nd ng vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmin8 nd ng vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmin9 nd ng vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output sinks
* W=2 L=16: unit device, strong inversion for matching
xmx1 sx1 ng vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmm1 sm1 ng vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmx2 sx2 ng vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmm2 sm2 ng vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmw2 sw2 ng vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
* W=4 L=4: cascode unit, same density as xmcin
xcx1 ibx1 ibias sx1 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcm1 ibm1 ibias sm1 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcx2 ibx2 ibias sx2 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcm2 ibm2 ibias sm2 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcw2 ibw2 ibias sw2 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* pmos bias for the injector
* W=1 L=16: half a unit, about 0.5 uA
xmpbs pb ng vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
* L=8: long for a stable copy ratio
xmpb pb pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* start-up injector
* W=4 L=8: twice xmpb, about 1 uA into c
xmpi inj pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
* W=1 L=16: weak pull-up on k, about 0.12 uA
xmpu k pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
* W=3 L=2: sets release near 0.75 V at tt
xmdet k c vss vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
* Vgs = k - c is below -1 V in normal operation, so only junction leakage reaches c
xmpass inj k c vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* high-voltage clamp
* W=1 L=16: about 0.5 uA against the sense device
xmcs k2 ng vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
* W=0.42 L=2.25: high current density puts the trip about 0.2 V further from vdd than |Vthp|
xmsense k2 c vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2.25 ad=0.122 as=0.122 pd=1.42 ps=1.42
* gate sits at vdd when idle
xmdis dis k2 c vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* W=6 L=16: three units, limits the discharge to about 3 uA
xmlim dis ng vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=16 ad=1.74 as=1.74 pd=12.58 ps=12.58

.ends gcm_bias
