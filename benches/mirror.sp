Z2 mirror bench: copy accuracy, delay, noise and headroom
.param iq=0.4u

* supply and bias
vdd vdd 0 {vdd}
ibias ib 0 1u

* master pair as cascoded diodes, on the DUT's cascode gates like the X stage
xrpm vdd spm 0 sky130_fd_pr__res_high_po w=0.35 l=1000
xmpm kpm gp spm vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmkpm dpm vcp kpm vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
vsp dpm gp 0
ipm gp 0 dc {iq} ac 0.5 180
xrnm snm 0 0 sky130_fd_pr__res_high_po w=0.35 l=1000
xmnm knm gn snm 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmknm dnm vcn knm 0 sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
vsn gn dnm 0
inm vdd gn dc {iq} ac 0.5

* device under test
xdut vdd 0 gp gn vcp vcn z ib cfoa_mirror wp=4 lp=2 wn=4 lnn=4 lrp=1000 lrn=1000
vz z 0 {vref}
hz znoise 0 vz 1
vzref zref 0 {vref}

.control
* quiescent offset
op
let z2_offset_na = -i(vz)*1e9
echo "z2_offset_na = $&z2_offset_na"
print v(gp) v(gn) v(ib) v(vcp) v(vcn) v(xdut.dp) v(xdut.dn) v(xdut.sp) v(xdut.sn)

* headroom at both ends of the swing
set headroom = 10
foreach vtest 1.0 1.8
  alter vz dc = $vtest
  op
  let mp = abs(@m.xdut.xmp.msky130_fd_pr__pfet_g5v0d10v5[vds]) - @m.xdut.xmp.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
  let mkp = abs(@m.xdut.xmkp.msky130_fd_pr__pfet_g5v0d10v5[vds]) - @m.xdut.xmkp.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
  let mn = @m.xdut.xmn.msky130_fd_pr__nfet_g5v0d10v5[vds] - @m.xdut.xmn.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
  let mkn = @m.xdut.xmkn.msky130_fd_pr__nfet_g5v0d10v5[vds] - @m.xdut.xmkn.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
  print mp mkp mn mkn
  let least = min(min($headroom, mp), min(min(mkp, mn), mkn))
  set headroom = $&least
end
let headroom_mv = $headroom*1e3
echo "headroom_mv = $&headroom_mv"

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
let gain = -i(vz)/(i(vsn)-i(vsp))
let gain_mag = mag(gain)
let lag = -cph(gain)
let lag_src = -cph(-i(vz))
meas ac z2_gain_1k find gain_mag at=1e3
meas ac z2_gain find gain_mag at=1e4
meas ac z2_gain_100k find gain_mag at=1e5
meas ac lag_100k find lag at=1e5
meas ac lag_src_100k find lag_src at=1e5
let z2_delay_ns = lag_100k/(2*pi*1e5)*1e9
let z2_delay_src_ns = lag_src_100k/(2*pi*1e5)*1e9
echo "z2_gain_1k = $&z2_gain_1k"
echo "z2_gain = $&z2_gain"
echo "z2_gain_100k = $&z2_gain_100k"
echo "z2_delay_ns = $&z2_delay_ns"
echo "z2_delay_src_ns = $&z2_delay_src_ns"

* output noise current, 1 V/A
noise v(znoise) inm dec 10 1k 100k
setplot previous
let z2_noise_pa = onoise_spectrum[0]*1e12
let z2_noise_white_pa = onoise_spectrum[length(onoise_spectrum)-1]*1e12
echo "z2_noise_pa = $&z2_noise_pa"
echo "z2_noise_white_pa = $&z2_noise_white_pa"
.endc
.end
