model fit, node CFOA: Z1 copy gain and delay, X1 delay, and the series resistance of X1 and Rx1
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/cells/cfoa_node.spice

* supply and bias
vdd vdd 0 {vdd}
iibx ibx 0 1u
iibm ibm 0 1u

* X1 is the master: the test current enters the plate and reaches x1 through Rx1
* Z1 sits on a source at the reference, which reads the copy.
vy y 0 dc {vref} ac 0
xu1 vdd 0 y x1 x1 z ibx ibm cfoa_node
iplate 0 plate dc 0 ac 1
vz z 0 {vref}

* the drawn core for Rx1, with c, q, x2 and w2 on the reference
xcore plate x1 y y y y vdd 0 gcm_core

.control
set wr_singlescale
set wr_vecnames
ac dec 20 1k 1meg
let z1_copy = -i(vz)
let z_plate = v(plate)
wrdata node.txt z1_copy z_plate

* X1 as a follower from y to the open plate
alter iplate ac = 0
alter vy ac = 1
ac dec 20 1k 1meg
let x1_follow = v(plate)
wrdata node_follow.txt x1_follow
.endc
.end
