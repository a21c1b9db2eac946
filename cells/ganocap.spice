* ganocap: 20 pF made to look like 1 nF at the plate (K = 1 + R2/R1 = 50)
.include gcm_bias.spice
.include cfoa_node.spice
.include cfoa_cap.spice
.include gcm_core.spice

* ganocap_open brings each feedback wire out, so a stability bench can break a loop in place.
* ganocap below closes them all.
.subckt ganocap_open vdd vss ibias plate c y1 x1 fbx1 x2 fbx2 w2 fbw2

xbias vdd vss ibias c ibx1 ibm1 ibx2 ibm2 ibw2 gcm_bias

* U1, node CFOA: X1 follows c, Z1 pulls the whole current out of q
xu1 vdd vss y1 x1 fbx1 q ibx1 ibm1 cfoa_node

* U2, capacitor CFOA: X2 and W2 follow c, Z2 charges C1 with 1/K of the current
xu2 vdd vss c x2 fbx2 c w2 fbw2 ibx2 ibm2 ibw2 cfoa_cap

* Rx1, C1, the Miller twins, R1 and R2
xcore plate x1 c q x2 w2 vdd vss gcm_core

.ends ganocap_open

.subckt ganocap vdd vss ibias plate
xopen vdd vss ibias plate c c x1 x1 x2 x2 w2 w2 ganocap_open
.ends ganocap
