* cfoa_node: U1, the node CFOA, with X1 and its Z1 copy and no W stage
.include cfoa_input.spice
.include cfoa_mirror.spice

.subckt cfoa_node vdd vss y x fbx z ibx ibm

* X1 drives the plate through Rx1
* L=2 on the output pair and its Z1 copy for the copy offset, which reaches the plate
* through the 20 kOhm source resistor.
* W=80 L=2 input pair: X1's voltage noise reaches the plate above the 8 kHz filter corner.
* wc=26 holds the X1 loop margin at that gm. Wider X1 stages ended in a start-up limit cycle
* at ss_cold, so every change here must rerun that case.
xin vdd vss y x fbx gp gn vcp vcn ibx cfoa_input wp=40 lp=2 wn=20 lnn=2 lrp=10 lrn=10
+ wkp=40 lkp=1 wkn=40 lkn=1 iq=2 itail=4 kab=1 wc=26 wi=80 li=2 lsink=20 ltop=8

* Z1 pulls the whole plate current out of q
* The copy shares the output pair's sizes, and makes the X stage's cascode gates.
xz vdd vss gp gn vcp vcn z ibm cfoa_mirror wp=40 lp=2 wn=20 lnn=2 lrp=10 lrn=10
+ wkp=40 lkp=1 wkn=40 lkn=1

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
.ends cfoa_node
