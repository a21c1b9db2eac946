gcm_core resistor ratio: R2 over R1 of the core, x2 and w2 driven against q
.param dv=0.1

* q and c at the reference, the plate on the same level
vdd vdd 0 {vdd}
vq q 0 {vref}
vc c 0 {vref}
vplate plate 0 {vref}
vx1 x1 0 {vref}

* x2 and w2 a little above q, as W2 and X2 drive them
vx2 x2 q {dv}
vw2 w2 q {dv}

xcore plate x1 c q x2 w2 vdd 0 gcm_core

.control
op
let r2 = (v(x2) - v(q)) / -i(vx2)
let r1 = (v(w2) - v(q)) / -i(vw2)
let r_ratio = r2 / r1
let r1_kohm = r1 / 1e3
let r2_kohm = r2 / 1e3
echo "r_ratio = $&r_ratio"
echo "r1_kohm = $&r1_kohm"
echo "r2_kohm = $&r2_kohm"
.endc
.end
