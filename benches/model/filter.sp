model fit, reference filter with the transistors
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/cells/ganocap.spice

* supply, bias and reference
vsup vdd 0 {vdd}
ibias vdd ibias 10u
rbias vdd ibias 20meg
vref ref 0 dc {vref} ac 1

* 20 kOhm source and the ADC buffer's 2 pF
xrs ref plate 0 sky130_fd_pr__res_high_po w=0.35 l=19.1
cload plate 0 2p

xdut vdd 0 ibias plate ganocap
.nodeset v(xdut.c)={vref}
.option itl1=1000

.control
set wr_singlescale
set wr_vecnames
op
let c_gap_mv = 1000*abs(v(xdut.c) - v(plate))
echo "c_gap_mv = $&c_gap_mv"

ac dec 50 100 1meg
let h = v(plate)
wrdata filter.txt h

* plate noise with a noiseless reference
noise v(plate) vref dec 50 1 1meg
setplot previous
wrdata filter_noise.txt onoise_spectrum
.endc
.end
