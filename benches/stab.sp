ganocap stab: every loop broken in place, with its load, on one multiplier

* Each loop is broken at a gate with its load in place: a series voltage source from the
* driving output to the gate and a shunt current source into the gate, both 0 at DC, so every
* loop stays closed for the operating point and its transient fallback. Each loop gets two ac
* runs, one source driven in each, and Middlebrook's double injection (Tian's method) combines
* them into the return ratio, with the gate and its wiring still loading the output. A source
* with no ac drive is a short or an open, so the other three loops stay closed.
vsup vdd 0 {vdd}
vref ref 0 dc {vref}
ibias vdd ib 10u
rbias vdd ib 20meg
xrs ref plate 0 sky130_fd_pr__res_high_po w=0.35 l=19.1
cload plate 0 2p
xd vdd 0 ib plate c y1 x1 fbx1 x2 fbx2 w2 fbw2 ganocap_open

* X1 loop, X2 loop, W2 loop, and the filter loop at U1's Y input
vinj1 fbx1 x1 dc 0 ac 0
iinj1 0 fbx1 dc 0 ac 0
vinj2 fbx2 x2 dc 0 ac 0
iinj2 0 fbx2 dc 0 ac 0
vinj3 fbw2 w2 dc 0 ac 0
iinj3 0 fbw2 dc 0 ac 0
vinj4 y1 c dc 0 ac 0
iinj4 0 y1 dc 0 ac 0

.nodeset v(c)={vref} v(plate)={vref}
.option itl1=1000

.include cells/ganocap.spice

.control
* Newton misses the operating point of the whole extraction at some corners and samples, and
* ngspice's transient fallback would stop after 10 us with the plate tens of mV short. A 1 ms
* fallback runs past start-up and the filter's settling, and the 100 us transient from that
* point shows how far the plate still moves. Every ac run finds the same point.
optran 1 1 1 1u 1m 0
tran 1u 100u
meas tran plate_start find v(plate) at=0
meas tran plate_end find v(plate) at=100u
meas tran c_start find v(c) at=0
let drift = 1000*abs(plate_end - plate_start)
let gap = 1000*abs(c_start - plate_start)
echo "plate_drift_mv = $&drift"
echo "c_gap_mv = $&gap"

* per loop: ac1, ac3, ac5, ac7 with the voltage injected, ac2, ac4, ac6, ac8 with the current
alter @vinj1[acmag] = 1
ac dec 50 10 100meg
alter @vinj1[acmag] = 0
alter @iinj1[acmag] = 1
ac dec 50 10 100meg
alter @iinj1[acmag] = 0
alter @vinj2[acmag] = 1
ac dec 50 10 100meg
alter @vinj2[acmag] = 0
alter @iinj2[acmag] = 1
ac dec 50 10 100meg
alter @iinj2[acmag] = 0
alter @vinj3[acmag] = 1
ac dec 50 10 100meg
alter @vinj3[acmag] = 0
alter @iinj3[acmag] = 1
ac dec 50 10 100meg
alter @iinj3[acmag] = 0
alter @vinj4[acmag] = 1
ac dec 50 10 100meg
alter @vinj4[acmag] = 0
alter @iinj4[acmag] = 1
ac dec 50 10 100meg

* tv = -v(out)/v(gate) with the voltage injected, ti = i(out)/i(gate) with the current
* injected, and the return ratio t = (tv ti - 1)/(tv + ti + 2)
set wr_singlescale
set wr_vecnames
let tv = -ac1.v(x1)/ac1.v(fbx1)
let ti = ac2.i(vinj1)/(1 - ac2.i(vinj1))
let t = (tv*ti - 1)/(tv + ti + 2)
wrdata stab_x1.txt t
let tv = -ac3.v(x2)/ac3.v(fbx2)
let ti = ac4.i(vinj2)/(1 - ac4.i(vinj2))
let t = (tv*ti - 1)/(tv + ti + 2)
wrdata stab_x2.txt t
let tv = -ac5.v(w2)/ac5.v(fbw2)
let ti = ac6.i(vinj3)/(1 - ac6.i(vinj3))
let t = (tv*ti - 1)/(tv + ti + 2)
wrdata stab_w2.txt t
let tv = -ac7.v(c)/ac7.v(y1)
let ti = ac8.i(vinj4)/(1 - ac8.i(vinj4))
let t = (tv*ti - 1)/(tv + ti + 2)
wrdata stab_filter.txt t
.endc
.end
