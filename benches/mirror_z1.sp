Z1 mirror bench: small-signal copy and 20 uA copy both ways
.param iq=2u

* supply and bias
vdd vdd 0 {vdd}
ibias ib 0 1u

* master pair as cascoded diodes, on the DUT's cascode gates like the X stage
xrpm vdd spm 0 sky130_fd_pr__res_high_po w=0.35 l=10
xmpm kpm gp spm vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmkpm dpm vcp kpm vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
vsp dpm gp 0
ipm gp 0 dc {iq} ac 0.5 180
xrnm snm 0 0 sky130_fd_pr__res_high_po w=0.35 l=10
xmnm knm gn snm 0 sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmknm dnm vcn knm 0 sky130_fd_pr__nfet_g5v0d10v5 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
vsn gn dnm 0
inm vdd gn dc {iq} ac 0.5

* device under test
xdut vdd 0 gp gn vcp vcn z ib cfoa_mirror wp=40 lp=1 wn=20 lnn=1 lrp=10 lrn=10 wkp=40 lkp=1 wkn=40 lkn=1
vz z 0 {vref}

.control
* small-signal copy
ac dec 10 1k 100k
let gain = -i(vz)/(i(vsn)-i(vsp))
let gain_mag = mag(gain)
meas ac z1_gain find gain_mag at=1e4
echo "z1_gain = $&z1_gain"

* 20 uA into x, then out of x
op
let z1_offset_na = -i(vz)*1e9
echo "z1_offset_na = $&z1_offset_na"
alter inm dc = 22u
op
let err_in = 100*(-i(vz)/(i(vsn)-i(vsp)) - 1)
set err_in = $&err_in
let ix_in_ua = (i(vsn)-i(vsp))*1e6
print ix_in_ua err_in
alter inm dc = 2u
alter ipm dc = 22u
op
let err_out = 100*(-i(vz)/(i(vsn)-i(vsp)) - 1)
let ix_out_ua = (i(vsn)-i(vsp))*1e6
print ix_out_ua err_out
let z1_peak_err_pct = max(abs($err_in), abs(err_out))
echo "z1_peak_err_pct = $&z1_peak_err_pct"
.endc
.end
