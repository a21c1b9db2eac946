buffer loop gain, broken at fb
vdd1 vd1 0 {vdd}
vdd2 vd2 0 {vdd}
vdd3 vd3 0 {vdd}
vy y 0 {vref}
vac drive 0 dc 0 ac 1

* X1 with the plate load
xu1 vd1 0 y x1 fb1 z1 ib1 ibm1 cfoa_node
iib1 ib1 0 1u
iibm1 ibm1 0 1u
lb1 x1 fb1 1e6
cb1 fb1 drive 1u
vz1 z1 y 0

* X2 with R2, W2 closed
xu2 vd2 0 y x2 fb2 z2 w2a w2a ib2 ibm2 ib3 cfoa_cap
iib2 ib2 0 1u
iibm2 ibm2 0 1u
iib3 ib3 0 1u
lb2 x2 fb2 1e6
cb2 fb2 drive 1u
vz2 z2 y 0

* W2 with R1, X2 closed
xu3 vd3 0 y x2b x2b z3 w2 fb3 ib4 ibm3 ib5 cfoa_cap
iib4 ib4 0 1u
iibm3 ibm3 0 1u
iib5 ib5 0 1u
lb3 w2 fb3 1e6
cb3 fb3 drive 1u
vz3 z3 y 0

* the drawn core as the load, with q and c on the reference
* A second core loads the closed buffer of each U2 copy.
xcore plate x1 y y x2 w2 vd2 0 gcm_core
xcore2 y y y y x2b w2a vd3 0 gcm_core
cplate plate 0 2p
rplate plate y 20k

.include cells/cfoa_node.spice
.include cells/cfoa_cap.spice

.control
op
ac dec 40 1 1g
* return ratios against the feedback inputs
* The test source couples through 1 uF, not 1 F: a 1 F coupling left the -40 C loop gain
* noisy by several dB near crossover. The ratio takes out what 1 uF loses at low frequency.
let t1 = -v(x1)/v(fb1)
let t2 = -v(x2)/v(fb2)
let t3 = -v(w2)/v(fb3)
let m1 = db(t1)
let m2 = db(t2)
let m3 = db(t3)
let p1 = 180/pi*cph(t1)
let p2 = 180/pi*cph(t2)
let p3 = 180/pi*cph(t3)
meas ac f1 when m1=0 fall=1
meas ac f2 when m2=0 fall=1
meas ac f3 when m3=0 fall=1
meas ac ph1 find p1 at=f1
meas ac ph2 find p2 at=f2
meas ac ph3 find p3 at=f3
meas ac a1 find m1 at=10
meas ac a2 find m2 at=10
meas ac a3 find m3 at=10
let pm1 = 180 + ph1
let pm2 = 180 + ph2
let pm3 = 180 + ph3
let fu1 = f1/1e6
let fu2 = f2/1e6
let fu3 = f3/1e6
echo "pm_x1_deg = $&pm1"
echo "pm_x2_deg = $&pm2"
echo "pm_w2_deg = $&pm3"
echo "fu_x1_mhz = $&fu1"
echo "fu_x2_mhz = $&fu2"
echo "fu_w2_mhz = $&fu3"
echo "a0_x1_db = $&a1"
echo "a0_x2_db = $&a2"
echo "a0_w2_db = $&a3"
.endc
.end
