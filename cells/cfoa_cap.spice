* cfoa_cap: U2, the capacitor CFOA, with X2, its Z2 copy into C1 and the W2 buffer
.include cfoa_input.spice
.include cfoa_mirror.spice
.include cfoa_output.spice
.include gcm_miller.spice

.subckt cfoa_cap vdd vss y x fbx z w fbw ibx ibm ibw

* X2 drives R2
* 1 MOhm degeneration sets Z2's noise, offset and delay. Twice the resistance at the same
* drop took 9.4 degrees off X2's margin at tt and brought back the limit cycle below.
* lp=4 and lnn=6 for Vth matching and flicker, since Z2 copies the pair's offset K times,
* and wn=3 keeps the gate load on gn, which sets X2's margin at ss_cold.
* kstack=2 and iq=0.35 hold the pair at 0.26 to 0.29 uA over the corners.
* kab=5: behind 1 MOhm the gates must swing volts for a few uA, and with kab=3 a 3 uA
* pulse on x left X2 in a 400 kHz limit cycle at ss_cold. With iq=0.3 the same cycle
* came back at ss_hot after the 300 uA pulses on w2 and q.
* lab=3 and ltop=4 take capacitance off gp, gn and d1 for margin under mismatch. gp to gn
* is at most 1.15 V here (ff_hot), low enough for L=3. Keep the gp and gn wires short,
* because 20 fF more on each took 2.8 to 4.0 degrees off X2's margin.
* The Miller caps keep the size of their twins in gcm_core.
xin vdd vss y x fbx gp gn vcp vcn ibx cfoa_input wp=4 lp=4 wn=3 lnn=6 lrp=1000 lrn=1000
+ wkp=4 lkp=2 wkn=8 lkn=1 iq=0.35 itail=2 kab=5 lab=3 wc={wc_x2} wi=40 li=8 lsink=20
+ ltop=4 kstack=2

* Z2 charges C1 with 1/K of the plate current
* same devices and degeneration as the X2 pair
xz vdd vss gp gn vcp vcn z ibm cfoa_mirror wp=4 lp=4 wn=3 lnn=6 lrp=1000 lrn=1000
+ wkp=4 lkp=2 wkn=8 lkn=1

* W2 drives R1
* Its wide cascodes run from Z2's gates. W carries no copy, so only headroom matters there.
xout vdd vss z w fbw vcp vcn ibw cfoa_output

* estimated wire load, stage nodes reached by their flattened names
cw1 y vss 3f
cw2 x vss 5f
cw3 fbx vss 3f
cw4 gp vss 6f
cw5 gn vss 6f
cw6 ibx vss 3f
cw7 vcp vss 6f
cw8 vcn vss 6f
cw9 z vss 4f
cw10 ibm vss 3f
cw11 xin.pcas vss 2f
cw12 xin.ncas vss 2f
cw13 xin.nb vss 2f
cw14 xin.tail vss 3f
cw15 xin.f1 vss 2f
cw16 xin.f2 vss 2f
cw17 xin.d1 vss 2f
cw18 xin.pl vss 2f
cw19 xin.pt vss 2f
cw20 xin.pab vss 2f
cw21 xin.nab vss 2f
cw22 xin.sp vss 2f
cw23 xin.sn vss 2f
cw24 xin.dp vss 2f
cw25 xin.dn vss 2f
cw26 xz.sp vss 2f
cw27 xz.sn vss 2f
cw28 xz.dp vss 2f
cw29 xz.dn vss 2f
cw30 xz.pb vss 2f
cw31 xz.nb vss 2f
.ends cfoa_cap
