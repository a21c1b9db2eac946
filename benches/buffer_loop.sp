buffer loop gain, broken at fb
vdd1 vd1 0 {vdd}
vdd2 vd2 0 {vdd}
vdd3 vd3 0 {vdd}
vdd4 vd4 0 {vdd}
vy y 0 {vref}
vac drive 0 dc 0 ac 1

* X1 with the plate load
xu1 vd1 0 y x1 fb1 gp1 gn1 vcp1 vcn1 ib1 cfoa_input wp=40 lp=1 wn=20 lnn=1 lrp=10 lrn=10
+ wkp=40 lkp=1 wkn=40 lkn=1 iq=2 itail=4 wi=80 li=2 wc=26 lsink=20
iib1 ib1 0 1u
lb1 x1 fb1 1e6
cb1 fb1 drive 1
rx1 x1 plate 30
cplate plate 0 2p
rplate plate y 20k

* Z1 copy, which makes the X1 cascode gates
xz1 vd4 0 gp1 gn1 vcp1 vcn1 z1 ibm1 cfoa_mirror wp=40 lp=1 wn=20 lnn=1 lrp=10 lrn=10
+ wkp=40 lkp=1 wkn=40 lkn=1
iibm1 ibm1 0 1u
vz1 z1 y 0

* X2 with R2
xu2 vd2 0 y x2 fb2 gp2 gn2 vcp2 vcn2 ib2 cfoa_input wp=4 lp=2 wn=4 lnn=4 lrp=1000 lrn=1000
+ wkp=4 lkp=2 wkn=8 lkn=1 iq=0.3 itail=2 kab=3 wc=26 wi=40 li=8 lsink=20 ltop=8
iib2 ib2 0 1u
lb2 x2 fb2 1e6
cb2 fb2 drive 1
xr2 x2 y 0 sky130_fd_pr__res_high_po w=0.35 l=1006

* Z2 copy, whose cascode gates serve X2 and W2
xz2 vd4 0 gp2 gn2 vcp2 vcn2 z2 ibm2 cfoa_mirror wp=4 lp=2 wn=4 lnn=4 lrp=1000 lrn=1000
+ wkp=4 lkp=2 wkn=8 lkn=1
iibm2 ibm2 0 1u
vz2 z2 y 0

* W2 with R1
xw2 vd3 0 y w2 fb3 vcp2 vcn2 ib3 cfoa_output wp=40 lp=1 wn=20 lnn=1 lrp=10 lrn=10 iq=1 itail=4 kab=2
iib3 ib3 0 1u
lb3 w2 fb3 1e6
cb3 fb3 drive 1
xr1 w2 y 0 sky130_fd_pr__res_high_po w=0.35 l=19.56

.include cells/cfoa_output.spice

.control
op
ac dec 40 1 1g
let t1 = -v(x1)
let t2 = -v(x2)
let t3 = -v(w2)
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
