ganocap ac: plate impedance against the kit's C1

* supply, bias and reference
vsup vdd 0 {vdd}
ibias vdd ibias 10u
rbias vdd ibias 20meg
vref ref 0 dc {vref} ac 1

* 20 kOhm source and the ADC buffer's 2 pF
xrs ref pin 0 sky130_fd_pr__res_high_po w=0.35 l=19.1
cload pin 0 2p
vam pin plate 0

xdut vdd 0 ibias plate ganocap
.nodeset v(xdut.c)=1.35
.option itl1=1000

* C1 on its own, for the ratio
vc1 nc1 0 dc {vref} ac 1
xc1 nc1 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100

.include cells/ganocap.spice

.control
op
let gap = 1000*abs(v(xdut.c) - v(plate))
echo "c_gap_mv = $&gap"
ac dec 50 100 10meg
let zin = v(plate)/i(vam)
let zc1 = v(nc1)/(-i(vc1))
set wr_singlescale
set wr_vecnames
wrdata ac.txt zin zc1
.endc
.end
