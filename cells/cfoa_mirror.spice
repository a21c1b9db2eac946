* cfoa_mirror: cascoded 1:1 copy of the CFOA output pair into z

* The copy's degeneration (sp, sn to the rails) is drawn by the block, as the output pair's is.
.subckt cfoa_mirror vdd vss gp gn vcp vcn z ib sp sn
+ wp=4 lp=2 wn=4 lnn=2 wkp=4 lkp=2 wkn=8 lkn=1 lbp=1075 lbn=520

* pmos copy and cascode
xmp dp gp sp vdd sky130_fd_pr__pfet_g5v0d10v5 w={wp} l={lp}
+ ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xmkp z vcp dp vdd sky130_fd_pr__pfet_g5v0d10v5 w={wkp} l={lkp}
+ ad={wkp*0.29} as={wkp*0.29} pd={2*(wkp+0.29)} ps={2*(wkp+0.29)}

* nmos copy and cascode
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
* lbn=520 in ten straight units: 1.5 uA puts nb and dn near 0.72 V
xrbn1 nb rbn1 vss sky130_fd_pr__res_high_po w=0.35 l={lbn/10}
xrbn2 rbn1 rbn2 vss sky130_fd_pr__res_high_po w=0.35 l={lbn/10}
xrbn3 rbn2 rbn3 vss sky130_fd_pr__res_high_po w=0.35 l={lbn/10}
xrbn4 rbn3 rbn4 vss sky130_fd_pr__res_high_po w=0.35 l={lbn/10}
xrbn5 rbn4 rbn5 vss sky130_fd_pr__res_high_po w=0.35 l={lbn/10}
xrbn6 rbn5 rbn6 vss sky130_fd_pr__res_high_po w=0.35 l={lbn/10}
xrbn7 rbn6 rbn7 vss sky130_fd_pr__res_high_po w=0.35 l={lbn/10}
xrbn8 rbn7 rbn8 vss sky130_fd_pr__res_high_po w=0.35 l={lbn/10}
xrbn9 rbn8 rbn9 vss sky130_fd_pr__res_high_po w=0.35 l={lbn/10}
xrbn10 rbn9 vss vss sky130_fd_pr__res_high_po w=0.35 l={lbn/10}

* pmos cascode bias
* vcp and vcn also bias the cascodes of the X stage, which must match these.
* W=16: twice xmbn, so 1 uA here
xmbs vcp vcn nb vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=1
+ ad=4.64 as=4.64 pd=32.58 ps=32.58
* lbp=1075 in twenty straight units: 1 uA puts pb and dp near vdd - 1.0 V
xrbp1 vdd rbp1 vss sky130_fd_pr__res_high_po w=0.35 l={lbp/20}
xrbp2 rbp1 rbp2 vss sky130_fd_pr__res_high_po w=0.35 l={lbp/20}
xrbp3 rbp2 rbp3 vss sky130_fd_pr__res_high_po w=0.35 l={lbp/20}
xrbp4 rbp3 rbp4 vss sky130_fd_pr__res_high_po w=0.35 l={lbp/20}
xrbp5 rbp4 rbp5 vss sky130_fd_pr__res_high_po w=0.35 l={lbp/20}
xrbp6 rbp5 rbp6 vss sky130_fd_pr__res_high_po w=0.35 l={lbp/20}
xrbp7 rbp6 rbp7 vss sky130_fd_pr__res_high_po w=0.35 l={lbp/20}
xrbp8 rbp7 rbp8 vss sky130_fd_pr__res_high_po w=0.35 l={lbp/20}
xrbp9 rbp8 rbp9 vss sky130_fd_pr__res_high_po w=0.35 l={lbp/20}
xrbp10 rbp9 rbp10 vss sky130_fd_pr__res_high_po w=0.35 l={lbp/20}
xrbp11 rbp10 rbp11 vss sky130_fd_pr__res_high_po w=0.35 l={lbp/20}
xrbp12 rbp11 rbp12 vss sky130_fd_pr__res_high_po w=0.35 l={lbp/20}
xrbp13 rbp12 rbp13 vss sky130_fd_pr__res_high_po w=0.35 l={lbp/20}
xrbp14 rbp13 rbp14 vss sky130_fd_pr__res_high_po w=0.35 l={lbp/20}
xrbp15 rbp14 rbp15 vss sky130_fd_pr__res_high_po w=0.35 l={lbp/20}
xrbp16 rbp15 rbp16 vss sky130_fd_pr__res_high_po w=0.35 l={lbp/20}
xrbp17 rbp16 rbp17 vss sky130_fd_pr__res_high_po w=0.35 l={lbp/20}
xrbp18 rbp17 rbp18 vss sky130_fd_pr__res_high_po w=0.35 l={lbp/20}
xrbp19 rbp18 rbp19 vss sky130_fd_pr__res_high_po w=0.35 l={lbp/20}
xrbp20 rbp19 pb vss sky130_fd_pr__res_high_po w=0.35 l={lbp/20}
* W=10 L=2: same current density as the cascode it biases
xmbp vcp vcp pb vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2
+ ad=2.9 as=2.9 pd=20.58 ps=20.58

.ends cfoa_mirror
