* side of X2's two Miller caps and of their twins in gcm_core, in um
* The twins cancel the Miller current that Z2 copies into C1, so both sizes come from here.
* 29 rather than 26 buys back the X2 margin that U2's drawn gp and gn take (29.5 and 39.9 fF).
.param wc_x2 = 29
