buffer block bench: DC, drive, output impedance
* supplies, one per instance for idd
vdd1 vd1 0 {vdd}
vdd2 vd2 0 {vdd}
vdd3 vd3 0 {vdd}
vdd4 vd4 0 {vdd}
vy y 0 {vref}

* X1 drives the plate through Rx1
xu1 vd1 0 y x1 x1 gp1 gn1 vcp1 vcn1 ib1 cfoa_input wp=40 lp=1 wn=20 lnn=1 lrp=10 lrn=10
+ wkp=40 lkp=1 wkn=40 lkn=1 iq=2 itail=4 wi=80 li=2 wc=26 lsink=20
iib1 ib1 0 1u
iinj1 0 x1 dc 0 ac 1
vl1 x1 xl1 0
rx1 xl1 plate 30
cplate plate 0 2p
rplate plate y 20k

* Z1 copy, which makes the X1 cascode gates
xz1 vd4 0 gp1 gn1 vcp1 vcn1 z1 ibm1 cfoa_mirror wp=40 lp=1 wn=20 lnn=1 lrp=10 lrn=10
+ wkp=40 lkp=1 wkn=40 lkn=1
iibm1 ibm1 0 1u
vz1 z1 y 0

* X2 drives R2
xu2 vd2 0 y x2 x2 gp2 gn2 vcp2 vcn2 ib2 cfoa_input wp=4 lp=2 wn=4 lnn=4 lrp=1000 lrn=1000
+ wkp=4 lkp=2 wkn=8 lkn=1 iq=0.3 itail=2 kab=3 wc=26 wi=40 li=8 lsink=20 ltop=8
iib2 ib2 0 1u
iinj2 0 x2 dc 0 ac 1
vl2 x2 xl2 0
xr2 xl2 y 0 sky130_fd_pr__res_high_po w=0.35 l=1006

* Z2 copy, whose cascode gates serve X2 and W2
xz2 vd4 0 gp2 gn2 vcp2 vcn2 z2 ibm2 cfoa_mirror wp=4 lp=2 wn=4 lnn=4 lrp=1000 lrn=1000
+ wkp=4 lkp=2 wkn=8 lkn=1
iibm2 ibm2 0 1u
vz2 z2 y 0

* W2 drives R1
xw2 vd3 0 y w2 w2 vcp2 vcn2 ib3 cfoa_output wp=40 lp=1 wn=20 lnn=1 lrp=10 lrn=10 iq=1 itail=4 kab=2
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
let kp1 = abs(@m.xu1.xmkp.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xu1.xmkp.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let kn1 = abs(@m.xu1.xmkn.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xu1.xmkn.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
let kp2 = abs(@m.xu2.xmkp.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xu2.xmkp.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let kn2 = abs(@m.xu2.xmkn.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xu2.xmkn.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
let kp3 = abs(@m.xw2.xbuffer.xmkp.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xw2.xbuffer.xmkp.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let kn3 = abs(@m.xw2.xbuffer.xmkn.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xw2.xbuffer.xmkn.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
let pair_room = min(min(min(hp1, hn1), min(hp2, hn2)), min(hp3, hn3))
let cascode_room = min(min(min(kp1, kn1), min(kp2, kn2)), min(kp3, kn3))
let headroom = 1e3*min(pair_room, cascode_room)
echo "headroom_mv = $&headroom"

* quiescent copy offsets
let z1_offset_na = -i(vz1)*1e9
let z2_offset_na = -i(vz2)*1e9
echo "z1_offset_na = $&z1_offset_na"
echo "z2_offset_na = $&z2_offset_na"

* drive: 20 uA both ways, error against y
dc iinj1 -20u 20u 40u
let err = (v(x1) - v(y))*1e3
let e_sink = err[1]
let e_source = err[0]
echo "err_x1_sink_mv = $&e_sink"
echo "err_x1_source_mv = $&e_source"

* Z1 copy of the X1 output current, load current with the injection
let ix1 = i(vl1) - vector(2)*40u + 20u
let copy = 100*(i(vz1)/ix1 - 1)
let c_sink = copy[1]
let c_source = copy[0]
echo "copy_z1_sink_pct = $&c_sink"
echo "copy_z1_source_pct = $&c_source"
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

* real part against frequency
foreach f 1k 10k 100k 200k
  meas ac rx1_at find rz1 at=$f
  meas ac rx2_at find rz2 at=$f
  meas ac rw2_at find rz3 at=$f
  echo "rx1_{$f}_ohm = $&rx1_at"
  echo "rx2_{$f}_ohm = $&rx2_at"
  echo "rw2_{$f}_ohm = $&rw2_at"
end
.endc
.end
