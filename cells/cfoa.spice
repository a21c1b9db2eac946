* cfoa: current-feedback op-amp from its three stages

* The X stage and its Z copy share one set of output-pair sizes. The W stage keeps the
* output buffer's own sizes.
.subckt cfoa vdd vss y x fbx z w fbw ibx ibm ibw
+ wp=40 lp=1 wn=20 lnn=1 lrp=10 lrn=10 iq=2 kab=1 wc=16 wkp=40 lkp=1 wkn=40 lkn=1

* Y to X buffer, gate taps gp and gn
xin vdd vss y x fbx gp gn ibx cfoa_input wp={wp} lp={lp} wn={wn} lnn={lnn} lrp={lrp} lrn={lrn}
+ iq={iq} kab={kab} wc={wc}

* X current copied into Z
xz vdd vss gp gn z ibm cfoa_mirror wp={wp} lp={lp} wn={wn} lnn={lnn} lrp={lrp} lrn={lrn}
+ wkp={wkp} lkp={lkp} wkn={wkn} lkn={lkn}

* Z to W buffer
xout vdd vss z w fbw ibw cfoa_output

.ends cfoa
