ganocap step: 1.2 V to 1.5 V reference step with a 1 us edge

vsup vdd 0 {vdd}
ibias vdd ibias 10u
rbias vdd ibias 20meg
vref ref 0 pwl(0 1.2 20u 1.2 21u 1.5)

xrs ref pin 0 sky130_fd_pr__res_high_po w=0.35 l=19.1
cload pin 0 2p
vam pin plate 0

xdut vdd 0 ibias plate ganocap
.nodeset v(xdut.c)=1.2
.option itl1=1000

* C1 on its own, for the ratio
vc1 nc1 0 dc 1.35 ac 1
xc1 nc1 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100

.include cells/ganocap.spice

.control
set wr_singlescale
set wr_vecnames
ac lin 3 10k 10.02k
let c1 = real(imag(-i(vc1))/(2*pi*frequency))
wrdata c1.txt c1
op
let gap = 1000*abs(v(xdut.c) - v(plate))
echo "c_gap_mv = $&gap"
tran 0.1u 520u
let vplate = v(plate)
let iplate = i(vam)
wrdata step.txt vplate iplate
.endc
.end
