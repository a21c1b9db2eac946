buffer block bench: DC, drive, output impedance
* supplies, one per instance for idd
vdd1 vd1 0 {vdd}
vdd2 vd2 0 {vdd}
vdd3 vd3 0 {vdd}
vy y 0 {vref}

* X1 drives the plate through Rx1
xu1 vd1 0 y x1 x1 gp1 gn1 ib1 cfoa_input wp=40 lp=1 wn=20 lnn=1 lrp=10 lrn=10 iq=2 itail=2
iib1 ib1 0 1u
iinj1 0 x1 dc 0 ac 1
vl1 x1 xl1 0
rx1 xl1 plate 30
cplate plate 0 2p
rplate plate y 20k

* X2 drives R2
xu2 vd2 0 y x2 x2 gp2 gn2 ib2 cfoa_input wp=4 lp=2 wn=4 lnn=2 lrp=1000 lrn=1000 iq=0.3 itail=2 kab=3 wc=24
iib2 ib2 0 1u
iinj2 0 x2 dc 0 ac 1
vl2 x2 xl2 0
xr2 xl2 y 0 sky130_fd_pr__res_high_po w=0.35 l=1006

* W2 drives R1
xw2 vd3 0 y w2 w2 ib3 cfoa_output wp=40 lp=1 wn=20 lnn=1 lrp=10 lrn=10 iq=1 itail=2 kab=2
iib3 ib3 0 1u
iinj3 0 w2 dc 0 ac 1
vl3 w2 xl3 0
xr1 xl3 y 0 sky130_fd_pr__res_high_po w=0.35 l=19.56

.include cells/cfoa_output.spice

.control
op
let idd_x1 = -i(vdd1)*1e6 - 1
let idd_x2 = -i(vdd2)*1e6 - 1
let idd_w2 = -i(vdd3)*1e6 - 1
let iq_x1 = @r.xu1.xrp.rbody[i]*1e6
let iq_x2 = @r.xu2.xrp.rbody[i]*1e6
let iq_w2 = @r.xw2.xbuffer.xrp.rbody[i]*1e6
let vos_x1 = (v(x1) - v(y))*1e3
let vos_x2 = (v(x2) - v(y))*1e3
let vos_w2 = (v(w2) - v(y))*1e3
echo "idd_x1_ua = $&idd_x1"
echo "idd_x2_ua = $&idd_x2"
echo "idd_w2_ua = $&idd_w2"
echo "iq_x1_ua = $&iq_x1"
echo "iq_x2_ua = $&iq_x2"
echo "iq_w2_ua = $&iq_w2"
echo "vos_x1_mv = $&vos_x1"
echo "vos_x2_mv = $&vos_x2"
echo "vos_w2_mv = $&vos_w2"

* output pair headroom
let hp1 = abs(@m.xu1.xmp.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xu1.xmp.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let hn1 = abs(@m.xu1.xmn.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xu1.xmn.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
let hp2 = abs(@m.xu2.xmp.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xu2.xmp.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let hn2 = abs(@m.xu2.xmn.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xu2.xmn.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
let hp3 = abs(@m.xw2.xbuffer.xmp.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xw2.xbuffer.xmp.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let hn3 = abs(@m.xw2.xbuffer.xmn.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xw2.xbuffer.xmn.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
let headroom = 1e3*min(min(min(hp1, hn1), min(hp2, hn2)), min(hp3, hn3))
echo "headroom_mv = $&headroom"


* drive: 20 uA both ways, error against y
dc iinj1 -20u 20u 40u
let err = (v(x1) - v(y))*1e3
let e_sink = err[1]
let e_source = err[0]
echo "err_x1_sink_mv = $&e_sink"
echo "err_x1_source_mv = $&e_source"
dc iinj3 -20u 20u 40u
let err = (v(w2) - v(y))*1e3
let e_sink = err[1]
let e_source = err[0]
echo "err_w2_sink_mv = $&e_sink"
echo "err_w2_source_mv = $&e_source"
dc iinj2 -0.5u 0.5u 1u
let err = (v(x2) - v(y))*1e3
let e_sink = err[1]
let e_source = err[0]
echo "err_x2_sink_mv = $&e_sink"
echo "err_x2_source_mv = $&e_source"

* output impedance, load current taken out
ac dec 20 10 200k
let rz1 = real(v(x1)/(1 - i(vl1)))
let rz2 = real(v(x2)/(1 - i(vl2)))
let rz3 = real(v(w2)/(1 - i(vl3)))
meas ac rx1 max rz1
meas ac rx2 max rz2
meas ac rw2 max rz3
echo "rx1_ohm = $&rx1"
echo "rx2_ohm = $&rx2"
echo "rw2_ohm = $&rw2"
.endc
.end
