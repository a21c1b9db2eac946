model fit, the blocks joined as in ganocap with c on a source: chain, X1 and node c
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* supply and bias
vdd vdd 0 {vdd}
ibias vdd ibias 10u
rbias vdd ibias 20meg

* c on a source at the reference, read as 1 V/A for the noise
vc c 0 dc {vref} ac 0
hc cnoise 0 vc 1
iplate 0 plate dc 0 ac 1

xbias vdd 0 ibias c ibx1 ibm1 ibx2 ibm2 ibw2 gcm_bias
xu1 vdd 0 c x1 x1 q ibx1 ibm1 cfoa_node
xu2 vdd 0 c x2 x2 c w2 w2 ibx2 ibm2 ibw2 cfoa_cap
xcore plate x1 c q x2 w2 vdd 0 gcm_core

.control
set wr_singlescale
set wr_vecnames

* The default gmin of 1 pS on every junction would add a few pS to c, as much as its devices give.
option gmin=1e-18
op
let q_gap_mv = 1000*(v(q) - v(c))
echo "q_gap_mv = $&q_gap_mv"

* chain: test current into the plate, the source on c takes what Z2 would put into C1
ac dec 20 1k 1meg
let c_share = i(vc)
let z_plate = v(plate)
wrdata chain.txt c_share z_plate

* node c: c driven with the plate open, so no plate current flows and q follows c
alter iplate ac = 0
alter vc ac = 1
ac dec 20 10 1meg
let y_c = -i(vc)
let x1_follow = v(plate)
wrdata cnode.txt y_c x1_follow

noise v(cnoise) vc dec 20 1 1meg
setplot previous
wrdata cnode_noise.txt onoise_spectrum

* X1's series noise: the plate with no current in it while c is held
noise v(plate) vc dec 20 1 1meg
setplot previous
wrdata plate_noise.txt onoise_spectrum
.endc
.end
