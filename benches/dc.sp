ganocap dc: plate against the reference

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
op
let gap = 1000*abs(v(xdut.c) - v(plate))
let error = 1000*(v(plate) - v(ref))
echo "c_gap_mv = $&gap"
echo "error_mv = $&error"
.endc
.end
