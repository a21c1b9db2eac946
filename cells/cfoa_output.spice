* output buffer, z to w
* itail=4 and a W=80 L=4 input pair halve W2's noise at the plate; wc=22 keeps its margin.
* lrp=lrn=30 bounds the output pair's gm in a large swing. At 10, a 30 uA pulse on w2 left
* W2 in a 10 MHz limit cycle of 1.3 V, because q carries little capacitance to load it, and
* at 20 the cycle came back with slow devices, low resistance and 85 C.
.subckt cfoa_output vdd vss z w fb vcp vcn ib
+ wp=40 lp=1 wn=20 lnn=1 lrp=30 lrn=30 wkp=40 lkp=1 wkn=40 lkn=1
+ iq=1 itail=4 kab=2 lab=4 wi=80 li=4 wc=22 lcas=500 lsink=20 ltop=12
xbuffer vdd vss z w fb gp gn vcp vcn ib cfoa_input wp={wp} lp={lp} wn={wn} lnn={lnn} lrp={lrp} lrn={lrn}
+ wkp={wkp} lkp={lkp} wkn={wkn} lkn={lkn}
+ iq={iq} itail={itail} kab={kab} lab={lab} wi={wi} li={li} wc={wc} lcas={lcas}
+ lsink={lsink} ltop={ltop}

* estimated wire load, stage nodes reached by their flattened names
cw1 z vss 3f
cw2 w vss 5f
cw3 fb vss 3f
cw4 gp vss 3f
cw5 gn vss 3f
cw6 ib vss 3f
cw7 vcp vss 3f
cw8 vcn vss 3f
cw9 xbuffer.pcas vss 2f
cw10 xbuffer.ncas vss 2f
cw11 xbuffer.nb vss 2f
cw12 xbuffer.tail vss 3f
cw13 xbuffer.f1 vss 2f
cw14 xbuffer.f2 vss 2f
cw15 xbuffer.d1 vss 2f
cw16 xbuffer.pl vss 2f
cw17 xbuffer.pt vss 2f
cw18 xbuffer.pab vss 2f
cw19 xbuffer.nab vss 2f
cw20 xbuffer.sp vss 2f
cw21 xbuffer.sn vss 2f
cw22 xbuffer.dp vss 2f
cw23 xbuffer.dn vss 2f
.ends cfoa_output
