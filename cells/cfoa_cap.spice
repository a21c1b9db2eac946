* cfoa_cap: U2, the capacitor CFOA, with X2, its Z2 copy into C1 and the W2 buffer
.include cfoa_input.spice
.include cfoa_mirror.spice
.include cfoa_output.spice
.include gcm_miller.spice

* 1 MOhm of degeneration (0.93 MOhm at tt) as twenty straight 50 um units in series, as drawn.
* A 1 mm strip cannot be drawn straight in the block, and lvs compares the units one by one.
.subckt cfoa_deg a b vss
xr1 a r1 vss sky130_fd_pr__res_high_po w=0.35 l=50
xr2 r1 r2 vss sky130_fd_pr__res_high_po w=0.35 l=50
xr3 r2 r3 vss sky130_fd_pr__res_high_po w=0.35 l=50
xr4 r3 r4 vss sky130_fd_pr__res_high_po w=0.35 l=50
xr5 r4 r5 vss sky130_fd_pr__res_high_po w=0.35 l=50
xr6 r5 r6 vss sky130_fd_pr__res_high_po w=0.35 l=50
xr7 r6 r7 vss sky130_fd_pr__res_high_po w=0.35 l=50
xr8 r7 r8 vss sky130_fd_pr__res_high_po w=0.35 l=50
xr9 r8 r9 vss sky130_fd_pr__res_high_po w=0.35 l=50
xr10 r9 r10 vss sky130_fd_pr__res_high_po w=0.35 l=50
xr11 r10 r11 vss sky130_fd_pr__res_high_po w=0.35 l=50
xr12 r11 r12 vss sky130_fd_pr__res_high_po w=0.35 l=50
xr13 r12 r13 vss sky130_fd_pr__res_high_po w=0.35 l=50
xr14 r13 r14 vss sky130_fd_pr__res_high_po w=0.35 l=50
xr15 r14 r15 vss sky130_fd_pr__res_high_po w=0.35 l=50
xr16 r15 r16 vss sky130_fd_pr__res_high_po w=0.35 l=50
xr17 r16 r17 vss sky130_fd_pr__res_high_po w=0.35 l=50
xr18 r17 r18 vss sky130_fd_pr__res_high_po w=0.35 l=50
xr19 r18 r19 vss sky130_fd_pr__res_high_po w=0.35 l=50
xr20 r19 b vss sky130_fd_pr__res_high_po w=0.35 l=50
.ends cfoa_deg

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
* lab=2.5 and ltop=4 take capacitance off gp, gn and d1 for margin under mismatch: the
* class-AB devices' channels are most of the capacitance on gp and gn, which sets X2's second
* pole, and at L=3 the real part of X2's output impedance at 200 kHz read 10.2 kOhm at ss_cold
* against the rx2 row's 10 kOhm. gp to gn is at most 1.15 V here (ff_hot), low enough for
* L=2.5; at L=2 the output resistance at 1 kHz turned negative there. Keep the gp and gn
* wires short, because 20 fF more on each took 2.8 to 4.0 degrees off X2's margin.
* The Miller caps keep the size of their twins in gcm_core.
xin vdd vss y x fbx gp gn vcp vcn ibx sp sn kp kn cfoa_input wp=4 lp=4 wn=3 lnn=6
+ wkp=4 lkp=2 wkn=8 lkn=1 iq=0.35 itail=2 kab=5 lab=2.5 wcp={wcp_x2} wcn={wcn_x2} wi=40 li=8 lsink=20
+ ltop=4 kstack=2
xrp vdd sp vss cfoa_deg
xrn sn vss vss cfoa_deg
* each class-AB stack is half the output device over twice its degeneration
xrsp1 vdd rp1 vss cfoa_deg
xrsp2 rp1 kp vss cfoa_deg
xrsn2 kn rn1 vss cfoa_deg
xrsn1 rn1 vss vss cfoa_deg

* Z2 charges C1 with 1/K of the plate current
* same devices and degeneration as the X2 pair
xz vdd vss gp gn vcp vcn z ibm zsp zsn cfoa_mirror wp=4 lp=4 wn=3 lnn=6
+ wkp=4 lkp=2 wkn=8 lkn=1
xrzp vdd zsp vss cfoa_deg
xrzn zsn vss vss cfoa_deg

* W2 drives R1
* Its wide cascodes run from Z2's gates. W carries no copy, so only headroom matters there.
xout vdd vss z w fbw vcp vcn ibw cfoa_output

.ends cfoa_cap
