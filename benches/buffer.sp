buffer block bench: DC, drive, output impedance
* supplies, one per CFOA for idd
vdd1 vd1 0 {vdd}
vdd2 vd2 0 {vdd}
vy y 0 {vref}

* U1: X1 drives the plate through Rx1, Z1 held on the reference
xu1 vd1 0 y x1 x1 z1 ib1 ibm1 cfoa_node
iib1 ib1 0 1u
iibm1 ibm1 0 1u
iinj1 0 x1 dc 0 ac 1
vl1 x1 xl1 0
vz1 z1 y 0

* U2: X2 drives R2, W2 drives R1, Z2 held on the reference
xu2 vd2 0 y x2 x2 z2 w2 w2 ib2 ibm2 ib3 cfoa_cap
iib2 ib2 0 1u
iibm2 ibm2 0 1u
iib3 ib3 0 1u
iinj2 0 x2 dc 0 ac 1
vl2 x2 xl2 0
iinj3 0 w2 dc 0 ac 1
vl3 w2 xl3 0
vz2 z2 y 0

* the drawn core as the load, with q and c on the reference
xcore plate xl1 y y xl2 xl3 vd2 0 gcm_core
cplate plate 0 2p
rplate plate y 20k

.include cells/cfoa_node.spice
.include cells/cfoa_cap.spice

.control
op
let idd_u1 = -i(vdd1)*1e6 - 2
let idd_u2 = -i(vdd2)*1e6 - 3
let vos_x1 = (v(x1) - v(y))*1e3
let vos_x2 = (v(x2) - v(y))*1e3
let vos_w2 = (v(w2) - v(y))*1e3
echo "idd_u1_ua = $&idd_u1"
echo "idd_u2_ua = $&idd_u2"
echo "vos_x1_mv = $&vos_x1"
echo "vos_x2_mv = $&vos_x2"
echo "vos_w2_mv = $&vos_w2"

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
