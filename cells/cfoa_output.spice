* output buffer, z to w
.subckt cfoa_output vdd vss z w fb ib
+ wp=40 lp=1 wn=20 lnn=1 lrp=10 lrn=10
+ iq=1 itail=2 kab=2 lab=4 wi=20 li=4 wc=16 lcas=500
xbuffer vdd vss z w fb gp gn ib cfoa_input wp={wp} lp={lp} wn={wn} lnn={lnn} lrp={lrp} lrn={lrn}
+ iq={iq} itail={itail} kab={kab} lab={lab} wi={wi} li={li} wc={wc} lcas={lcas}
.ends cfoa_output
