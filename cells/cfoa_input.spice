* class-AB unity-gain buffer, y to x
* The output pair's degeneration and the two class-AB stacks' resistors are drawn by the block
* that holds the buffer (sp, sn, kp, kn to the rails): they run from 10 um in X1 to 2 mm in X2,
* and each block draws them in straight units of its own length.
.subckt cfoa_input vdd vss y x fb gp gn vcp vcn ib sp sn kp kn
+ wp=40 lp=1 wn=20 lnn=1 wkp=40 lkp=1 wkn=40 lkn=1
+ iq=2 itail=2 kab=1 lab=4 wi=20 li=4 wcp=16 wcn=16 lcas=500 lsink=8 ltop=8 kstack=4

* bias from the 1 uA sink on ib
* L=8 or more on every mirror for matching
xmpb1 ib ib vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=8 ad={8*0.29} as={8*0.29} pd={2*8.29} ps={2*8.29}
xmpb2 ib ib vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad={4*0.29} as={4*0.29} pd={2*4.29} ps={2*4.29}
* lcas in ten straight units, as drawn
xrpc1 ib rpc1 vss sky130_fd_pr__res_high_po w=0.35 l={lcas/10}
xrpc2 rpc1 rpc2 vss sky130_fd_pr__res_high_po w=0.35 l={lcas/10}
xrpc3 rpc2 rpc3 vss sky130_fd_pr__res_high_po w=0.35 l={lcas/10}
xrpc4 rpc3 rpc4 vss sky130_fd_pr__res_high_po w=0.35 l={lcas/10}
xrpc5 rpc4 rpc5 vss sky130_fd_pr__res_high_po w=0.35 l={lcas/10}
xrpc6 rpc5 rpc6 vss sky130_fd_pr__res_high_po w=0.35 l={lcas/10}
xrpc7 rpc6 rpc7 vss sky130_fd_pr__res_high_po w=0.35 l={lcas/10}
xrpc8 rpc7 rpc8 vss sky130_fd_pr__res_high_po w=0.35 l={lcas/10}
xrpc9 rpc8 rpc9 vss sky130_fd_pr__res_high_po w=0.35 l={lcas/10}
xrpc10 rpc9 pcas vss sky130_fd_pr__res_high_po w=0.35 l={lcas/10}
xmnpc pcas nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l={lsink} ad={4*0.29} as={4*0.29} pd={2*4.29} ps={2*4.29}
xmpnc ncas ib vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad={4*0.29} as={4*0.29} pd={2*4.29} ps={2*4.29}
xrnc1 ncas rnc1 vss sky130_fd_pr__res_high_po w=0.35 l={lcas/10}
xrnc2 rnc1 rnc2 vss sky130_fd_pr__res_high_po w=0.35 l={lcas/10}
xrnc3 rnc2 rnc3 vss sky130_fd_pr__res_high_po w=0.35 l={lcas/10}
xrnc4 rnc3 rnc4 vss sky130_fd_pr__res_high_po w=0.35 l={lcas/10}
xrnc5 rnc4 rnc5 vss sky130_fd_pr__res_high_po w=0.35 l={lcas/10}
xrnc6 rnc5 rnc6 vss sky130_fd_pr__res_high_po w=0.35 l={lcas/10}
xrnc7 rnc6 rnc7 vss sky130_fd_pr__res_high_po w=0.35 l={lcas/10}
xrnc8 rnc7 rnc8 vss sky130_fd_pr__res_high_po w=0.35 l={lcas/10}
xrnc9 rnc8 rnc9 vss sky130_fd_pr__res_high_po w=0.35 l={lcas/10}
xrnc10 rnc9 nb vss sky130_fd_pr__res_high_po w=0.35 l={lcas/10}
xmnb nb nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l={lsink} ad={4*0.29} as={4*0.29} pd={2*4.29} ps={2*4.29}

* input pair in its own well
xmt tail ib vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w={8*itail} l=8 ad={8*itail*0.29} as={8*itail*0.29} pd={2*(8*itail+0.29)} ps={2*(8*itail+0.29)}
* large area: offset and flicker
xmi1 f1 fb tail tail sky130_fd_pr__pfet_g5v0d10v5 w={wi} l={li} ad={wi*0.29} as={wi*0.29} pd={2*(wi+0.29)} ps={2*(wi+0.29)}
xmi2 f2 y tail tail sky130_fd_pr__pfet_g5v0d10v5 w={wi} l={li} ad={wi*0.29} as={wi*0.29} pd={2*(wi+0.29)} ps={2*(wi+0.29)}

* folding sinks and cascodes
* lsink up to 20: the sinks set most of the offset and the white noise of the buffer
xmn1 f1 nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w={4*itail+4*iq*kab} l={lsink} ad={(4*itail+4*iq*kab)*0.29} as={(4*itail+4*iq*kab)*0.29} pd={2*(4*itail+4*iq*kab+0.29)} ps={2*(4*itail+4*iq*kab+0.29)}
xmn2 f2 nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w={4*itail+4*iq*kab} l={lsink} ad={(4*itail+4*iq*kab)*0.29} as={(4*itail+4*iq*kab)*0.29} pd={2*(4*itail+4*iq*kab+0.29)} ps={2*(4*itail+4*iq*kab+0.29)}
xmn3 d1 ncas f1 vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 ad={8*0.29} as={8*0.29} pd={2*8.29} ps={2*8.29}
xmn4 gn ncas f2 vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 ad={8*0.29} as={8*0.29} pd={2*8.29} ps={2*8.29}

* cascoded top mirror
* ltop above 12 costs X2 too much phase margin through the pole at d1
xmp3 pl d1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w={4*iq*kab} l={ltop} ad={4*iq*kab*0.29} as={4*iq*kab*0.29} pd={2*(4*iq*kab+0.29)} ps={2*(4*iq*kab+0.29)}
xmp4 pt d1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w={4*iq*kab} l={ltop} ad={4*iq*kab*0.29} as={4*iq*kab*0.29} pd={2*(4*iq*kab+0.29)} ps={2*(4*iq*kab+0.29)}
xmp5 d1 pcas pl vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad={8*0.29} as={8*0.29} pd={2*8.29} ps={2*8.29}
xmp6 gp pcas pt vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad={8*0.29} as={8*0.29} pd={2*8.29} ps={2*8.29}

* floating class-AB control
* lab=4 at least: xmcp sees about 2 V from gp to gn, and at L=2 its impact ionization current
* at ff shunts gp and gn, which took the open-loop gain down to 26 dB.
xmcp gn pab gp vdd sky130_fd_pr__pfet_g5v0d10v5 w={4*kab} l={lab} ad={4*kab*0.29} as={4*kab*0.29} pd={2*(4*kab+0.29)} ps={2*(4*kab+0.29)}
xmcn gp nab gn vss sky130_fd_pr__nfet_g5v0d10v5 w={4*kab} l={lab} ad={4*kab*0.29} as={4*kab*0.29} pd={2*(4*kab+0.29)} ps={2*(4*kab+0.29)}

* pmos stack, 1/kstack of the output device, over kstack times the degeneration from kp
xmpd1 pk pk kp vdd sky130_fd_pr__pfet_g5v0d10v5 w={wp/kstack} l={lp} ad={wp/kstack*0.29} as={wp/kstack*0.29} pd={2*(wp/kstack+0.29)} ps={2*(wp/kstack+0.29)}
xmpd2 pab pab pk vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l={lab} ad={4*0.29} as={4*0.29} pd={2*4.29} ps={2*4.29}
xmns pab nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w={2*iq} l={lsink} ad={2*iq*0.29} as={2*iq*0.29} pd={2*(2*iq+0.29)} ps={2*(2*iq+0.29)}

* nmos stack, 1/kstack of the output device, over kstack times the degeneration from kn
xmps nab ib vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w={2*iq} l=8 ad={2*iq*0.29} as={2*iq*0.29} pd={2*(2*iq+0.29)} ps={2*(2*iq+0.29)}
xmnd2 nab nab nk vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l={lab} ad={4*0.29} as={4*0.29} pd={2*4.29} ps={2*4.29}
xmnd1 nk nk kn vss sky130_fd_pr__nfet_g5v0d10v5 w={wn/kstack} l={lnn} ad={wn/kstack*0.29} as={wn/kstack*0.29} pd={2*(wn/kstack+0.29)} ps={2*(wn/kstack+0.29)}

* output pair and cascodes
* The cascodes take the Z mirror's gate voltages and its sizes, so the output pair sees the
* same Vds as its copies there. Driving x directly puts about 2 V on the PMOS at ff_hot, and
* its impact ionization and output conductance are then not copied.
xmp dp gp sp vdd sky130_fd_pr__pfet_g5v0d10v5 w={wp} l={lp} ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xmkp x vcp dp vdd sky130_fd_pr__pfet_g5v0d10v5 w={wkp} l={lkp} ad={wkp*0.29} as={wkp*0.29} pd={2*(wkp+0.29)} ps={2*(wkp+0.29)}
xmn dn gn sn vss sky130_fd_pr__nfet_g5v0d10v5 w={wn} l={lnn} ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xmkn x vcn dn vss sky130_fd_pr__nfet_g5v0d10v5 w={wkn} l={lkn} ad={wkn*0.29} as={wkn*0.29} pd={2*(wkn+0.29)} ps={2*(wkn+0.29)}

* cascoded miller compensation
* The caps return to the folding and mirror nodes to avoid the right-half-plane zero of X2, whose
* degenerated output pair has only about 2 uS. pt follows vdd and f2 follows vss, so the pt cap
* (side wcp) brings supply ripple into x and the f2 cap (side wcn) does not: margin is bought on
* the f2 side.
xcmp x pt sky130_fd_pr__cap_mim_m3_1 w={wcp} l={wcp}
xcmn x f2 sky130_fd_pr__cap_mim_m3_1 w={wcn} l={wcn}

.ends cfoa_input
