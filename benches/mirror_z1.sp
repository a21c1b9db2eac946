Z1 mirror bench: small-signal copy and 20 uA copy both ways

* supply and bias
vdd vdd 0 {vdd}
iibx ibx 0 1u
iibm ibm 0 1u

* X1 is the master: Y on the reference, X open but for the test current
* With nothing on X the X1 loop forces the test current into the output pair, which Z1 copies.
vy y 0 {vref}
xdut vdd 0 y x1 x1 z ibx ibm cfoa_node
iinj 0 x1 dc 0 ac 1
vz z 0 {vref}

.include cells/cfoa_node.spice

.control
* small-signal copy
ac dec 10 1k 100k
let gain = -i(vz)
let gain_mag = mag(gain)
meas ac z1_gain find gain_mag at=1e4
echo "z1_gain = $&z1_gain"

* 20 uA into x, then out of x
* q moves by the current through R1, 0.4 V at 20 uA, so z follows it here.
op
let z1_offset_na = -i(vz)*1e9
echo "z1_offset_na = $&z1_offset_na"
let zlow = v(y) - 0.4
let zhigh = v(y) + 0.4
set zlow = $&zlow
set zhigh = $&zhigh
alter iinj dc = 20u
alter vz dc = $zlow
op
let err_in = 100*(-i(vz)/20u - 1)
set err_in = $&err_in
alter iinj dc = -20u
alter vz dc = $zhigh
op
let err_out = 100*(-i(vz)/(-20u) - 1)
echo "z1_err_in_pct = $err_in"
echo "z1_err_out_pct = $&err_out"
let z1_peak_err_pct = max(abs($err_in), abs(err_out))
echo "z1_peak_err_pct = $&z1_peak_err_pct"
.endc
.end
