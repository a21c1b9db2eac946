ganocap psrr: supply ripple reaching the plate, noiseless reference

vsup vdd 0 dc {vdd} ac 1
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
echo "c_gap_mv = $&gap"

* rejection in dB, 1 V of ripple on vdd
ac dec 50 10 10meg
let rejection = -db(v(plate))
foreach f 1k 10k 100k 1meg
  meas ac rej find rejection at=$f
  echo "rej_{$f}_db = $&rej"
end
meas ac rej_min min rejection from=10 to=10meg
echo "rej_min_db = $&rej_min"
set wr_singlescale
set wr_vecnames
wrdata psrr.txt rejection
.endc
.end
