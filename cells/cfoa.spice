* cfoa: current-feedback op-amp from its three stages

* The X stage and its Z copy share one set of output-pair and cascode sizes, and the X stage
* takes its cascode gates from the mirror. The W stage keeps the output buffer's own sizes.
* The defaults are X1's. Its W=80 L=2 input pair buys gm, because X1's voltage noise reaches
* the plate above the 8 kHz filter corner, and wc=26 holds the X1 loop margin at that gm.
.subckt cfoa vdd vss y x fbx z w fbw ibx ibm ibw
+ wp=40 lp=1 wn=20 lnn=1 lrp=10 lrn=10 iq=2 kab=1 wc=26 wkp=40 lkp=1 wkn=40 lkn=1
+ itail=4 wi=80 li=2 lsink=20 ltop=8

* Y to X buffer, gate taps gp and gn
xin vdd vss y x fbx gp gn vcp vcn ibx cfoa_input wp={wp} lp={lp} wn={wn} lnn={lnn} lrp={lrp} lrn={lrn}
+ wkp={wkp} lkp={lkp} wkn={wkn} lkn={lkn} iq={iq} itail={itail} kab={kab} wc={wc} wi={wi} li={li}
+ lsink={lsink} ltop={ltop}

* X current copied into Z
xz vdd vss gp gn vcp vcn z ibm cfoa_mirror wp={wp} lp={lp} wn={wn} lnn={lnn} lrp={lrp} lrn={lrn}
+ wkp={wkp} lkp={lkp} wkn={wkn} lkn={lkn}

* Z to W buffer
* Its wide cascodes run from the same gates. W carries no copy, so only headroom matters there.
xout vdd vss z w fbw vcp vcn ibw cfoa_output

.ends cfoa
