* sides of X2's two Miller caps and of their twins in gcm_core, in um
* The twins cancel the Miller current that Z2 copies into C1, so all four sizes come from here.
* wcp_x2 is the cap to pt and its twin to vdd; wcn_x2 the cap to f2 and its twin to vss.
* 29 and 32 buy back the X2 margin that U2's drawn gp and gn take (29.7 and 40.4 fF) with
* the loop's load in place. The larger cap sits on the f2 side, which follows vss, so it costs
* no supply rejection.
.param wcp_x2 = 29
.param wcn_x2 = 32
