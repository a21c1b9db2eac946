model fit, reference filter with the fitted Verilog-A model
.include $SIGNOFF_HEADER
.include $SIGNOFF_DIR/ganocap_fit.spice

vref ref 0 dc {vref} ac 1

* 20 kOhm source and the ADC buffer's 2 pF
xrs ref plate 0 sky130_fd_pr__res_high_po w=0.35 l=19.1
cload plate 0 2p
nplate plate 0 ganocap_fit

* the model alone, and C1 alone for the ratio
vm m 0 dc {vref} ac 1
nalone m 0 ganocap_fit
vc1 nc1 0 dc {vref} ac 1
xc1 nc1 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100

.control
pre_osdi $ROOT/build/model/ganocap.osdi
set wr_singlescale
set wr_vecnames
ac dec 50 100 1meg
let h = v(plate)
let z_model = v(m)/(-i(vm))
let z_c1 = v(nc1)/(-i(vc1))
wrdata filter_model.txt h z_model z_c1

noise v(plate) vref dec 50 1 1meg
setplot previous
wrdata filter_model_noise.txt onoise_spectrum
.endc
.end
