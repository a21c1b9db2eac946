ganocap power: idle supply power, bias current included

vsup vdd 0 {vdd}
ibias vdd ibias 10u
rbias vdd ibias 20meg
vref ref 0 dc {vref}

xrs ref plate 0 sky130_fd_pr__res_high_po w=0.35 l=19.1
cload plate 0 2p

xdut vdd 0 ibias plate ganocap
.nodeset v(xdut.c)=1.35
.option itl1=1000

.include cells/ganocap.spice

.control
tran 0.5u 200u
let supply = -i(vsup)*v(vdd)
meas tran supply_w avg supply from=100u to=200u
meas tran c_end find v(xdut.c) at=200u
meas tran plate_end find v(plate) at=200u
let power = supply_w*1e6
let gap = 1000*abs(c_end - plate_end)
echo "c_gap_mv = $&gap"
echo "power_uw = $&power"
.endc
.end
