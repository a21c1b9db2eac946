Z2 mirror bench: copy accuracy, delay and noise
* The Z2 devices' headroom is read on the schematic by the range bench.
* supply and bias
vdd vdd 0 {vdd}
iibx ibx 0 1u
iibm ibm 0 1u
iibw ibw 0 1u

* X2 is the master: Y on the reference, X open but for the test current
* With nothing on X the X2 loop forces the test current into the output pair, which Z2 copies.
vy y 0 {vref}
xdut vdd 0 y x2 x2 z w2 w2 ibx ibm ibw cfoa_cap
iinj 0 x2 dc 0 ac 1
vz z 0 {vref}
hz znoise 0 vz 1
vzref zref 0 {vref}

* W2 drives R1 of a drawn core, with q and c on the reference
xcore y y y y y w2 vdd 0 gcm_core

.include cells/cfoa_cap.spice

.control
* quiescent offset
op
let z2_offset_na = -i(vz)*1e9
echo "z2_offset_na = $&z2_offset_na"

* output resistance around the reference
let vlow = v(zref) - 0.05
alter vz dc = $&vlow
op
let izlow = i(vz)
set izlow = $&izlow
let vhigh = v(zref) + 0.05
alter vz dc = $&vhigh
op
let z2_rout_mohm = 0.1/($izlow - i(vz))/1e6
echo "z2_rout_mohm = $&z2_rout_mohm"
let vquiet = v(zref)
alter vz dc = $&vquiet

* small-signal copy
ac dec 10 1k 100k
let gain = -i(vz)
let gain_mag = mag(gain)
let lag = -cph(gain)
meas ac z2_gain_1k find gain_mag at=1e3
meas ac z2_gain find gain_mag at=1e4
meas ac z2_gain_100k find gain_mag at=1e5
meas ac lag_100k find lag at=1e5
let z2_delay_ns = lag_100k/(2*pi*1e5)*1e9
echo "z2_gain_1k = $&z2_gain_1k"
echo "z2_gain = $&z2_gain"
echo "z2_gain_100k = $&z2_gain_100k"
echo "z2_delay_ns = $&z2_delay_ns"

* output noise current, 1 V/A
noise v(znoise) iinj dec 10 1k 100k
setplot previous
let z2_noise_pa = onoise_spectrum[0]*1e12
let z2_noise_white_pa = onoise_spectrum[length(onoise_spectrum)-1]*1e12
echo "z2_noise_pa = $&z2_noise_pa"
echo "z2_noise_white_pa = $&z2_noise_white_pa"
.endc
.end
