gcm_bias block testbench

vdd vdd 0 {vdd}

* bench current with its source impedance
ibench vdd ibias 10u
rbench vdd ibias 10meg

* output loads
vload load 0 2.0
vx1 ibx1 load 0
vm1 ibm1 load 0
vx2 ibx2 load 0
vm2 ibm2 load 0
vw2 ibw2 load 0

vc c 0 1.35

* PMOS threshold reference for the clamp limit, on its own supply
vddref vddref 0 {vdd}
iref_p pref 0 1u
xref_p pref pref vddref vddref sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

xdut vdd 0 ibias c ibx1 ibm1 ibx2 ibm2 ibw2 gcm_bias

.control

* sink currents at both ends of the consumer range
dc vload 1.5 2.6 1.1
let ibmin = vecmin(-i(vx1))
let ibmax = vecmax(-i(vx1))
foreach src vm1 vx2 vm2 vw2
  let lo = vecmin(-i($src))
  let hi = vecmax(-i($src))
  if lo < ibmin
    let ibmin = lo
  end
  if hi > ibmax
    let ibmax = hi
  end
end
let ib_min_ua = ibmin*1e6
let ib_max_ua = ibmax*1e6
echo "ib_min_ua = $&ib_min_ua"
echo "ib_max_ua = $&ib_max_ua"

* supply current and bias pin at the reference midpoint
op
let idd_ua = -i(vdd)*1e6
let ibias_v = v(ibias)
let ibias_room_v = v(vdd) - v(ibias)
echo "idd_ua = $&idd_ua"
echo "ibias_v = $&ibias_v"
echo "ibias_room_v = $&ibias_room_v"

* c-pin sweep, positive for current out of the block into c
dc vc 0 $&vdd 0.005
let ic = i(vc)
let iclamp = -i(vc)
meas dc inject find ic at=0.2
let inject_ua = inject*1e6
let release_level = 0.1*inject
meas dc release_v when ic=$&release_level fall=1
meas dc clamp_v when iclamp=0.1u rise=1
let clamp_ua = iclamp[length(iclamp)-1]*1e6
echo "inject_ua = $&inject_ua"
echo "release_v = $&release_v"
echo "clamp_v = $&clamp_v"
echo "clamp_ua = $&clamp_ua"
let clamp_limit_v = v(pref)[0] - 0.15
let clamp_room_v = clamp_limit_v - clamp_v
echo "clamp_limit_v = $&clamp_limit_v"
echo "clamp_room_v = $&clamp_room_v"

* leakage at both ends of the reference range
* Tolerances are tightened here because the default abstol of 1 pA and gmin of 1 pS
* would set the reading instead of the junctions.
option abstol=1e-17 gmin=1e-18
alter vc dc=1.2
op
let leak_12_pa = abs(i(vc))*1e12
echo "leak_12_pa = $&leak_12_pa"
alter vc dc=1.5
op
let leak_15_pa = abs(i(vc))*1e12
echo "leak_15_pa = $&leak_15_pa"
.endc

.end
