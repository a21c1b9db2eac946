* cfoa_node: U1, the node CFOA, with X1 and its Z1 copy and no W stage
.include cfoa_input.spice
.include cfoa_mirror.spice

.subckt cfoa_node vdd vss y x fbx z ibx ibm

* X1 drives the plate through Rx1
* L=2 on the output pair and its Z1 copy for the copy offset, which reaches the plate
* through the 20 kOhm source resistor.
* W=160 L=1 input pair: X1's voltage noise reaches the plate above the 8 kHz filter corner,
* where the folding sinks set most of it. Against W=80 L=2, the same gate area nearer weak
* inversion gives more gm for the sinks' noise to be divided by, 0.6 uV less at the plate.
* wc=26 holds the X1 loop margin at that gm. Wider X1 stages ended in a start-up limit cycle
* at ss_cold, so every change here must rerun that case.
xin vdd vss y x fbx gp gn vcp vcn ibx sp sn kp kn cfoa_input wp=40 lp=2 wn=20 lnn=2
+ wkp=40 lkp=1 wkn=40 lkn=1 iq=2 itail=4 kab=1 wcp=26 wcn=26 wi=160 li=1 lsink=20 ltop=8

* 10 um of degeneration on each side of the output pair, one straight unit each
xrp vdd sp vss sky130_fd_pr__res_high_po w=0.35 l=10
xrn sn vss vss sky130_fd_pr__res_high_po w=0.35 l=10
* the class-AB stacks are 1/4 of the output pair over four such units
xrsp1 vdd rp1 vss sky130_fd_pr__res_high_po w=0.35 l=10
xrsp2 rp1 rp2 vss sky130_fd_pr__res_high_po w=0.35 l=10
xrsp3 rp2 rp3 vss sky130_fd_pr__res_high_po w=0.35 l=10
xrsp4 rp3 kp vss sky130_fd_pr__res_high_po w=0.35 l=10
xrsn4 kn rn3 vss sky130_fd_pr__res_high_po w=0.35 l=10
xrsn3 rn3 rn2 vss sky130_fd_pr__res_high_po w=0.35 l=10
xrsn2 rn2 rn1 vss sky130_fd_pr__res_high_po w=0.35 l=10
xrsn1 rn1 vss vss sky130_fd_pr__res_high_po w=0.35 l=10

* Z1 pulls the whole plate current out of q
* The copy shares the output pair's sizes, and makes the X stage's cascode gates.
xz vdd vss gp gn vcp vcn z ibm zsp zsn cfoa_mirror wp=40 lp=2 wn=20 lnn=2
+ wkp=40 lkp=1 wkn=40 lkn=1
* the copy's degeneration, the same units as the pair's
xrzp vdd zsp vss sky130_fd_pr__res_high_po w=0.35 l=10
xrzn zsn vss vss sky130_fd_pr__res_high_po w=0.35 l=10

.ends cfoa_node
