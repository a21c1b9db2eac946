* cfoa_mirror: cascoded 1:1 copy of the CFOA output pair into z

.subckt cfoa_mirror vdd vss gp gn vcp vcn z ib
+ wp=4 lp=2 wn=4 lnn=2 lrp=1000 lrn=1000 wkp=4 lkp=2 wkn=8 lkn=1 lbp=1075 lbn=520

* pmos copy and cascode
xrp vdd sp vss sky130_fd_pr__res_high_po w=0.35 l={lrp}
xmp dp gp sp vdd sky130_fd_pr__pfet_g5v0d10v5 w={wp} l={lp}
+ ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xmkp z vcp dp vdd sky130_fd_pr__pfet_g5v0d10v5 w={wkp} l={lkp}
+ ad={wkp*0.29} as={wkp*0.29} pd={2*(wkp+0.29)} ps={2*(wkp+0.29)}

* nmos copy and cascode
xrn sn vss vss sky130_fd_pr__res_high_po w=0.35 l={lrn}
xmn dn gn sn vss sky130_fd_pr__nfet_g5v0d10v5 w={wn} l={lnn}
+ ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xmkn z vcn dn vss sky130_fd_pr__nfet_g5v0d10v5 w={wkn} l={lkn}
+ ad={wkn*0.29} as={wkn*0.29} pd={2*(wkn+0.29)} ps={2*(wkn+0.29)}

* bias input
* W=10 L=2: puts ib near vdd - 1.1 V for the bias sink
xmbi ib ib vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2
+ ad=2.9 as=2.9 pd=20.58 ps=20.58
* W=5: half of ib into the nmos cascode bias
xmbm vcn ib vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=2
+ ad=1.45 as=1.45 pd=10.58 ps=10.58

* nmos cascode bias
* The copy drains are set by resistor drops rather than by Vgs, so they
* follow the degeneration drops over resistor corners and stay flat over temperature.
* W=8 L=1: same current density as the cascode it biases
xmbn vcn vcn nb vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
* l=520: 1.5 uA puts nb and dn near 0.72 V
xrbn nb vss vss sky130_fd_pr__res_high_po w=0.35 l={lbn}

* pmos cascode bias
* vcp and vcn also bias the cascodes of the X stage, which must match these.
* W=16: twice xmbn, so 1 uA here
xmbs vcp vcn nb vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=1
+ ad=4.64 as=4.64 pd=32.58 ps=32.58
* l=1075: 1 uA puts pb and dp near vdd - 1.0 V
xrbp vdd pb vss sky130_fd_pr__res_high_po w=0.35 l={lbp}
* W=10 L=2: same current density as the cascode it biases
xmbp vcp vcp pb vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2
+ ad=2.9 as=2.9 pd=20.58 ps=20.58

.ends cfoa_mirror
