model fit, passive core: R1 and R2 as the q current sees them
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* c, the plate and x1 on the reference
vdd vdd 0 {vdd}
vc c 0 {vref}
vplate plate 0 {vref}
vx1 x1 0 {vref}

* X2 and W2 hold their ends of R2 and R1, Z1 feeds q with a current
vx2 x2 0 {vref}
vw2 w2 0 {vref}
iq 0 q dc 0 ac 1

xcore plate x1 c q x2 w2 vdd 0 gcm_core

.control
ac dec 10 10 100
let v_q = v(q)
let r1_share = i(vw2)
let r2_share = i(vx2)
set wr_singlescale
set wr_vecnames
wrdata core.txt v_q r1_share r2_share
.endc
.end
