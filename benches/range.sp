ganocap range: every X, W and Z device out of triode over the reference range

vsup vdd 0 {vdd}
ibias vdd ibias 10u
rbias vdd ibias 20meg
vref ref 0 dc 1.35

xrs ref plate 0 sky130_fd_pr__res_high_po w=0.35 l=19.1
cload plate 0 2p

xdut vdd 0 ibias plate ganocap
.nodeset v(xdut.c)=1.35
.option itl1=1000

.include cells/ganocap.spice

.control
* output pairs and cascodes of X1, X2 and W2, then the same of Z1 and Z2
set pdevices = ( xu1.xin.xmp xu1.xin.xmkp xu2.xin.xmp xu2.xin.xmkp xu2.xout.xbuffer.xmp xu2.xout.xbuffer.xmkp xu1.xz.xmp xu1.xz.xmkp xu2.xz.xmp xu2.xz.xmkp )
set ndevices = ( xu1.xin.xmn xu1.xin.xmkn xu2.xin.xmn xu2.xin.xmkn xu2.xout.xbuffer.xmn xu2.xout.xbuffer.xmkn xu1.xz.xmn xu1.xz.xmkn xu2.xz.xmn xu2.xz.xmkn )
foreach dev $pdevices
  save @m.xdut.xopen.{$dev}.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xdut.xopen.{$dev}.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
end
foreach dev $ndevices
  save @m.xdut.xopen.{$dev}.msky130_fd_pr__nfet_g5v0d10v5[vds] @m.xdut.xopen.{$dev}.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
end

* output pair quiescent currents at the reference midpoint
op
let iq_x1_ua = @r.xdut.xopen.xu1.xrp.rbody[i]*1e6
let iq_x2_ua = @r.xdut.xopen.xu2.xrp.xr1.rbody[i]*1e6
let iq_w2_ua = @r.xdut.xopen.xu2.xout.xrp.rbody[i]*1e6
echo "iq_x1_ua = $&iq_x1_ua"
echo "iq_x2_ua = $&iq_x2_ua"
echo "iq_w2_ua = $&iq_w2_ua"

dc vref 1.2 1.5 0.05

* least |Vds| - |Vdsat| of any device over the sweep
let headroom = 1e3
foreach dev $pdevices
  let room = 1000*vecmin(abs(@m.xdut.xopen.{$dev}.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.xopen.{$dev}.msky130_fd_pr__pfet_g5v0d10v5[vdsat]))
  echo "$dev: $&room mV"
  if room < headroom
    let headroom = room
  end
end
foreach dev $ndevices
  let room = 1000*vecmin(abs(@m.xdut.xopen.{$dev}.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xdut.xopen.{$dev}.msky130_fd_pr__nfet_g5v0d10v5[vdsat]))
  echo "$dev: $&room mV"
  if room < headroom
    let headroom = room
  end
end
echo "headroom_mv = $&headroom"
.endc
.end
