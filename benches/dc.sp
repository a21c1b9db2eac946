ganocap dc: plate against the reference

vsup vdd 0 {vdd}
ibias vdd ibias 10u
rbias vdd ibias 20meg
vref ref 0 dc {vref}

xrs ref plate 0 sky130_fd_pr__res_high_po w=0.35 l=19.1
cload plate 0 2p

xdut vdd 0 ibias plate ganocap
.nodeset v(xdut.c)={vref} v(plate)={vref}
.option itl1=1000

.include cells/ganocap.spice

.control
* Newton can miss this point with the whole extraction (tt at 1.2 V) and fall back to a
* transient op that leaves the plate tens of mV short, so the figures come from 300 us later,
* ten times the filter's time constant.
op
tran 1u 300u
let gap = 1000*abs(v(xdut.c) - v(plate))
let error = 1000*(v(plate) - v(ref))
meas tran gap_end find gap at=300u
meas tran error_end find error at=300u
meas tran error_before find error at=250u
let settle_uv = 1000*abs(error_end - error_before)
echo "c_gap_mv = $&gap_end"
echo "error_mv = $&error_end"
echo "settle_uv = $&settle_uv"
.endc
.end
