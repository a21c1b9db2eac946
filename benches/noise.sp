ganocap noise: plate noise with a noiseless reference

vsup vdd 0 {vdd}
* exactly 10 uA into the pin, from an ideal source: the datasheet's pin condition, with no
* resistor beside it that would add current and take noise off
ibias vdd ibias 10u
vref ref 0 dc {vref} ac 1

xrs ref plate 0 sky130_fd_pr__res_high_po w=0.35 l=19.1
cload plate 0 2p

xdut vdd 0 ibias plate ganocap
.nodeset v(xdut.c)={vref} v(plate)={vref}
.option itl1=1000

.include cells/ganocap.spice

.control
* Newton misses the operating point of the whole extraction at some corners and samples, and
* ngspice's transient fallback would stop after 10 us with the plate tens of mV short. A 1 ms
* fallback runs past start-up and the filter's settling, and the 100 us transient from that
* point shows how far the plate still moves. Every later analysis finds the same point.
optran 1 1 1 1u 1m 0
tran 1u 100u
meas tran plate_start find v(plate) at=0
meas tran plate_end find v(plate) at=100u
meas tran c_start find v(xdut.c) at=0
let drift = 1000*abs(plate_end - plate_start)
let gap = 1000*abs(c_start - plate_start)
echo "plate_drift_mv = $&drift"
echo "c_gap_mv = $&gap"

noise v(plate) vref dec 50 1 1meg 1
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise.txt all
.endc
.end
