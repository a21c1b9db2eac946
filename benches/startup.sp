ganocap startup: power-up and late bias, then a small step to prove the 1 nF is there

* Four copies of the multiplier, each with its own supply, bias and reference:
*   a  10 us supply ramp, reference present throughout, bias current ramping with the supply
*   b  1 ms supply ramp, otherwise as a
*   c  10 us supply ramp, bias and reference arriving at 50 us
*   d  supply up, c held at vdd until the bias arrives at 20 us
* Settling counts from the moment the last input reaches its final value (10 us, 1 ms,
* 51 us and 21 us). At 1.6 ms each reference steps up by 10 mV, so the post script can
* read K from the charge.
.param ts=1.6m

va vdda 0 pwl(0 0 10u {vdd})
ia vdda iba pwl(0 0 10u 10u)
ria vdda iba 20meg
vra ra 0 pwl(0 {vref} {ts} {vref} {ts+1u} {vref+0.01})
xrsa ra pa 0 sky130_fd_pr__res_high_po w=0.35 l=19.1
cla pa 0 2p
vama pa plate_a 0
xa vdda 0 iba plate_a ganocap

vb vddb 0 pwl(0 0 1m {vdd})
ib vddb ibb pwl(0 0 1m 10u)
rib vddb ibb 20meg
vrb rb 0 pwl(0 {vref} {ts} {vref} {ts+1u} {vref+0.01})
xrsb rb pb 0 sky130_fd_pr__res_high_po w=0.35 l=19.1
clb pb 0 2p
vamb pb plate_b 0
xb vddb 0 ibb plate_b ganocap

vc vddc 0 pwl(0 0 10u {vdd})
ic vddc ibc pwl(0 0 50u 0 51u 10u)
ric vddc ibc 20meg
vrc rc 0 pwl(0 0 50u 0 51u {vref} {ts} {vref} {ts+1u} {vref+0.01})
xrsc rc pc 0 sky130_fd_pr__res_high_po w=0.35 l=19.1
clc pc 0 2p
vamc pc plate_c 0
xc vddc 0 ibc plate_c ganocap

vd vddd 0 {vdd}
id vddd ibd pwl(0 0 20u 0 21u 10u)
rid vddd ibd 20meg
vrd rd 0 pwl(0 {vref} {ts} {vref} {ts+1u} {vref+0.01})
xrsd rd pd 0 sky130_fd_pr__res_high_po w=0.35 l=19.1
cld pd 0 2p
vamd pd plate_d 0
xd vddd 0 ibd plate_d ganocap
.ic v(xd.c)={vdd}

* C1 on its own, for the ratio: its charge over a slow 0.1 V ramp from 100 us to 200 us
* An ac analysis here would need an operating point of all four copies at t = 0, which
* converges only through ngspice's transient fallback.
vc1 nc1 0 pwl(0 1.3 100u 1.3 200u 1.4)
xcref nc1 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100

.include cells/ganocap.spice

.control
set wr_singlescale
set wr_vecnames
tran 1u 1.9m
let plate_a = v(plate_a)
let plate_b = v(plate_b)
let plate_c = v(plate_c)
let plate_d = v(plate_d)
let c_a = v(xa.c)
let c_b = v(xb.c)
let c_c = v(xc.c)
let c_d = v(xd.c)
let i_a = i(vama)
let i_b = i(vamb)
let i_c = i(vamc)
let i_d = i(vamd)
let v_c1 = v(nc1)
let i_c1 = -i(vc1)
wrdata startup.txt plate_a c_a i_a plate_b c_b i_b plate_c c_c i_c plate_d c_d i_d v_c1 i_c1
.endc
.end
