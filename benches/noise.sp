ganocap noise: plate noise with a noiseless reference

vsup vdd 0 {vdd}
ibias vdd ibias 10u
rbias vdd ibias 20meg
vref ref 0 dc {vref} ac 1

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
noise v(plate) vref dec 50 1 1meg 1
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise.txt all
.endc
.end
