* ganocap: 20 pF made to look like 1 nF at the plate (K = 1 + R2/R1 = 50)

* The core brings each feedback wire out, so a stability bench can break a loop in place.
* ganocap below closes them all.
.subckt ganocap_core vdd vss ibias plate c y1 x1 fbx1 x2 fbx2 w2 fbw2

xbias vdd vss ibias c ibx1 ibm1 ibx2 ibm2 ibw2 gcm_bias

* U1, node CFOA: X1 drives the plate through Rx1, Z1 pulls the whole current out of q, W1 unused
xu1 vdd vss y1 x1 fbx1 q w1 w1 ibx1 ibm1 vdd cfoa
* w=5.73: about 100 Ohm, mostly heads; a w=0.35 section would have 1.4 kOhm of heads alone
xrx1 x1 plate vss sky130_fd_pr__res_high_po w=5.73 l=0.5

* U2, capacitor CFOA: X2 and W2 follow c, Z2 charges C1 with 1/K of the current
* lnn=4: flicker of the nmos output pair, which Z2 copies into C1. A W=8 L=4 pair loads gn
* enough to take the X2 margin below 45 degrees.
xu2 vdd vss c x2 fbx2 c w2 fbw2 ibx2 ibm2 ibw2 cfoa
+ wp=4 lp=2 wn=4 lnn=4 lrp=1000 lrn=1000 iq=0.3 kab=3 wc=26 wkp=4 lkp=2 wkn=8 lkn=1
+ itail=2 wi=40 li=8 lsink=20 ltop=8

* C1, 20 pF (20.06 pF at tt)
xc1 c vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100

* twins of X2's two miller caps (w = l = wc)
* Z2 copies X2's miller current into C1 along with the R2 current, which would take 2 Cm off
* Ceq/K. The twins on c carry that current back to vss. They must follow X2's wc.
xc1m1 c vss sky130_fd_pr__cap_mim_m3_1 w=26 l=26
xc1m2 c vss sky130_fd_pr__cap_mim_m3_1 w=26 l=26

* R1, seven 140 kOhm units in parallel, from W2 to q
* l=139.5 at w=0.35: 140 kOhm with heads. Narrow units keep R2's capacitance and delay small.
xr1a w2 q vss sky130_fd_pr__res_high_po w=0.35 l=139.5
xr1b w2 q vss sky130_fd_pr__res_high_po w=0.35 l=139.5
xr1c w2 q vss sky130_fd_pr__res_high_po w=0.35 l=139.5
xr1d w2 q vss sky130_fd_pr__res_high_po w=0.35 l=139.5
xr1e w2 q vss sky130_fd_pr__res_high_po w=0.35 l=139.5
xr1f w2 q vss sky130_fd_pr__res_high_po w=0.35 l=139.5
xr1g w2 q vss sky130_fd_pr__res_high_po w=0.35 l=139.5

* R2, seven of the same units in series, from X2 to q
xr2a x2 r2ab vss sky130_fd_pr__res_high_po w=0.35 l=139.5
xr2b r2ab r2bc vss sky130_fd_pr__res_high_po w=0.35 l=139.5
xr2c r2bc r2cd vss sky130_fd_pr__res_high_po w=0.35 l=139.5
xr2d r2cd r2de vss sky130_fd_pr__res_high_po w=0.35 l=139.5
xr2e r2de r2ef vss sky130_fd_pr__res_high_po w=0.35 l=139.5
xr2f r2ef r2fg vss sky130_fd_pr__res_high_po w=0.35 l=139.5
xr2g r2fg q vss sky130_fd_pr__res_high_po w=0.35 l=139.5

* wire loads
cw_plate plate vss 20f
cw_c c vss 30f
cw_q q vss 30f
cw_x1 x1 vss 10f
cw_x2 x2 vss 10f
cw_w2 w2 vss 20f

.ends ganocap_core

.subckt ganocap vdd vss ibias plate
xcore vdd vss ibias plate c c x1 x1 x2 x2 w2 w2 ganocap_core
.ends ganocap
