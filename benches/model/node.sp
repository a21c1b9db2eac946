model fit, node CFOA: Z1 copy gain
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* supply and bias
vdd vdd 0 {vdd}
iibx ibx 0 1u
iibm ibm 0 1u

* X1 is the master: Y on the reference, nothing on X but the test current
* With nothing else on X the X1 loop forces the test current into the output pair, which Z1
* copies into a source at the reference.
vy y 0 {vref}
xu1 vdd 0 y x1 x1 z ibx ibm cfoa_node
iinj 0 x1 dc 0 ac 1
vz z 0 {vref}

.control
ac dec 10 1k 100k
let z1_copy = -i(vz)
set wr_singlescale
set wr_vecnames
wrdata node.txt z1_copy
.endc
.end
