model fit, capacitor CFOA: Z2 copy gain and the output resistances of X2 and W2
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* supply and bias
vdd vdd 0 {vdd}
iibx ibx 0 1u
iibm ibm 0 1u
iibw ibw 0 1u

* X2 is the master: nothing on x2 but the test current, so the X2 loop puts it into the
* output pair, which Z2 copies into a source at the reference
vy y 0 {vref}
xu2 vdd 0 y x2 x2 z w2 w2 ibx ibm ibw cfoa_cap
ix2 0 x2 dc 0 ac 1
vz z 0 {vref}

* W2 drives R1 of the drawn core through a meter, with q and c on the reference
iw2 0 w2 dc 0 ac 0
vr1 w2 r1 0
xcore y y y y y r1 vdd 0 gcm_core

.control
set wr_singlescale
set wr_vecnames
ac dec 10 1k 100k
let z2_copy = -i(vz)
let z_x2 = v(x2)
wrdata cap_x2.txt z2_copy z_x2

* W2 on its own, the current into R1 taken out
alter ix2 ac = 0
alter iw2 ac = 1
ac dec 10 1k 100k
let z_w2 = v(w2)/(1 - i(vr1))
wrdata cap_w2.txt z_w2
.endc
.end
