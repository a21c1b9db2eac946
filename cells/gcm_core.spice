* gcm_core: the drawn passive core, Rx1, C1, the Miller twins and the R1/R2 array
.include gcm_miller.spice

.subckt gcm_core plate x1 c q x2 w2 vdd vss

* w=5.73: about 100 Ohm, mostly heads; a w=0.35 section would have 1.4 kOhm of heads alone
* l=0.51 rather than 0.5, because Magic reads the body 0.16 shorter from GDS and wants 0.35 of it
xrx1 x1 plate vss sky130_fd_pr__res_high_po w=5.73 l=0.51

* C1, 20 pF (20.06 pF at tt), bottom plate on vss
xc1 c vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100

* twins of X2's Miller caps
* Z2 copies X2's Miller current into C1 along with the R2 current. Each twin returns to the
* rail that its partner's inner node follows: pt follows vdd, f2 follows vss.
xcpt c vdd sky130_fd_pr__cap_mim_m3_1 w={wcp_x2} l={wcp_x2}
xcf2 c vss sky130_fd_pr__cap_mim_m3_1 w={wcn_x2} l={wcn_x2}

* R1 and R2 from one 140 kOhm unit, drawn as two series halves (ABBA array)
* l=69.25 at w=0.35: two halves make 139.7 kOhm, the same as one l=139.5 strip.
* Narrow units keep R2's capacitance and delay small.

* R1, seven units in parallel, w2 to q
xr1a1 w2 r1a vss sky130_fd_pr__res_high_po w=0.35 l=69.25
xr1a2 r1a q vss sky130_fd_pr__res_high_po w=0.35 l=69.25
xr1b1 w2 r1b vss sky130_fd_pr__res_high_po w=0.35 l=69.25
xr1b2 r1b q vss sky130_fd_pr__res_high_po w=0.35 l=69.25
xr1c1 w2 r1c vss sky130_fd_pr__res_high_po w=0.35 l=69.25
xr1c2 r1c q vss sky130_fd_pr__res_high_po w=0.35 l=69.25
xr1d1 w2 r1d vss sky130_fd_pr__res_high_po w=0.35 l=69.25
xr1d2 r1d q vss sky130_fd_pr__res_high_po w=0.35 l=69.25
xr1e1 w2 r1e vss sky130_fd_pr__res_high_po w=0.35 l=69.25
xr1e2 r1e q vss sky130_fd_pr__res_high_po w=0.35 l=69.25
xr1f1 w2 r1f vss sky130_fd_pr__res_high_po w=0.35 l=69.25
xr1f2 r1f q vss sky130_fd_pr__res_high_po w=0.35 l=69.25
xr1g1 w2 r1g vss sky130_fd_pr__res_high_po w=0.35 l=69.25
xr1g2 r1g q vss sky130_fd_pr__res_high_po w=0.35 l=69.25

* R2, seven units in series, x2 to q
xr2_1 x2 r2_1 vss sky130_fd_pr__res_high_po w=0.35 l=69.25
xr2_2 r2_1 r2_2 vss sky130_fd_pr__res_high_po w=0.35 l=69.25
xr2_3 r2_2 r2_3 vss sky130_fd_pr__res_high_po w=0.35 l=69.25
xr2_4 r2_3 r2_4 vss sky130_fd_pr__res_high_po w=0.35 l=69.25
xr2_5 r2_4 r2_5 vss sky130_fd_pr__res_high_po w=0.35 l=69.25
xr2_6 r2_5 r2_6 vss sky130_fd_pr__res_high_po w=0.35 l=69.25
xr2_7 r2_6 r2_7 vss sky130_fd_pr__res_high_po w=0.35 l=69.25
xr2_8 r2_7 r2_8 vss sky130_fd_pr__res_high_po w=0.35 l=69.25
xr2_9 r2_8 r2_9 vss sky130_fd_pr__res_high_po w=0.35 l=69.25
xr2_10 r2_9 r2_10 vss sky130_fd_pr__res_high_po w=0.35 l=69.25
xr2_11 r2_10 r2_11 vss sky130_fd_pr__res_high_po w=0.35 l=69.25
xr2_12 r2_11 r2_12 vss sky130_fd_pr__res_high_po w=0.35 l=69.25
xr2_13 r2_12 r2_13 vss sky130_fd_pr__res_high_po w=0.35 l=69.25
xr2_14 r2_13 q vss sky130_fd_pr__res_high_po w=0.35 l=69.25

.ends gcm_core
