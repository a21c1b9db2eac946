* side of X2's two Miller caps and of their twins in gcm_core, in um
* The twins cancel the Miller current that Z2 copies into C1, so both sizes come from here.
.param wc_x2 = 26
