* output buffer, z to w
* itail=4 and a W=80 L=4 input pair halve W2's noise at the plate. wcp=wcn=24 keep its margin
* with that pair's gate and its wiring loading w2 (22 left 43.2 degrees at ff_hot); the larger
* caps also raise the supply rejection at 1 kHz.
* lrp=lrn=30 bounds the output pair's gm in a large swing. At 10, a 30 uA pulse on w2 left
* W2 in a 10 MHz limit cycle of 1.3 V, because q carries little capacitance to load it, and
* at 20 the cycle came back with slow devices, low resistance and 85 C.
.subckt cfoa_output vdd vss z w fb vcp vcn ib
+ wp=40 lp=1 wn=20 lnn=1 lrp=30 lrn=30 wkp=40 lkp=1 wkn=40 lkn=1
+ iq=1 itail=4 kab=2 lab=4 wi=80 li=4 wcp=24 wcn=24 lcas=500 lsink=20 ltop=12
xbuffer vdd vss z w fb gp gn vcp vcn ib sp sn kp kn cfoa_input wp={wp} lp={lp} wn={wn} lnn={lnn}
+ wkp={wkp} lkp={lkp} wkn={wkn} lkn={lkn}
+ iq={iq} itail={itail} kab={kab} lab={lab} wi={wi} li={li} wcp={wcp} wcn={wcn} lcas={lcas}
+ lsink={lsink} ltop={ltop}

* degeneration, one straight unit on each side, and the class-AB stacks, 1/4 of the output
* pair over four such units
xrp vdd sp vss sky130_fd_pr__res_high_po w=0.35 l={lrp}
xrn sn vss vss sky130_fd_pr__res_high_po w=0.35 l={lrn}
xrsp1 vdd rp1 vss sky130_fd_pr__res_high_po w=0.35 l={lrp}
xrsp2 rp1 rp2 vss sky130_fd_pr__res_high_po w=0.35 l={lrp}
xrsp3 rp2 rp3 vss sky130_fd_pr__res_high_po w=0.35 l={lrp}
xrsp4 rp3 kp vss sky130_fd_pr__res_high_po w=0.35 l={lrp}
xrsn4 kn rn3 vss sky130_fd_pr__res_high_po w=0.35 l={lrn}
xrsn3 rn3 rn2 vss sky130_fd_pr__res_high_po w=0.35 l={lrn}
xrsn2 rn2 rn1 vss sky130_fd_pr__res_high_po w=0.35 l={lrn}
xrsn1 rn1 vss vss sky130_fd_pr__res_high_po w=0.35 l={lrn}

.ends cfoa_output
