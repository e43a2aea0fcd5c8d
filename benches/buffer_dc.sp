buffer_dc: follower gain and headroom of the front end

.include $ROOT/benches/ibias_reference.spice
.include $ROOT/ip/pecwin_frontend.spice

* SUPPLY AND BIAS
Vdda vdda 0 {vdd}
Xref ibias vdda 0 pecwin_ibias_reference
Xbias ibias vbp_sec vbp_buf vbn_pre vdda 0 pecwin_bias

* INPUT
Vcm cm 0 0.6
Vdiff diff 0 0
Ep sp cm diff 0 0.5
En sn cm diff 0 -0.5
Rsp sp vinp 1k
Rsn sn vinn 1k

* FRONT END
Xfe vinp vinn vbp_buf vbp_sec sp0 sp1 sp2 sp3 sp4 sp5 sp6 sn0 sn1 sn2 sn3 sn4 sn5 sn6 vdda 0 pecwin_frontend

.control
set num_threads=1
save v(xfe.fp) v(xfe.fn) v(vdda) v(sp0) v(sp6) v(sn0) v(sn6) @m.xfe.xbuf.xmlp.msky130_fd_pr__pfet_01v8[vdsat] @m.xfe.xbuf.xmln.msky130_fd_pr__pfet_01v8[vdsat]
dc Vdiff -0.15 0.15 0.005

* FOLLOWER GAIN
let dout = v(xfe.fp) - v(xfe.fn)
meas dc out_lo find dout at=-0.01
meas dc out_hi find dout at=0.01
let af = (out_hi - out_lo) / 0.02

* HEADROOM OVER THE WINDOW
let follower = vecmax(v(xfe.fp)) + (vecmax(v(xfe.fn)) - vecmax(v(xfe.fp))) * (vecmax(v(xfe.fn)) gt vecmax(v(xfe.fp)))
let margin_p = v(vdda) - v(xfe.fp) - @m.xfe.xbuf.xmlp.msky130_fd_pr__pfet_01v8[vdsat]
let margin_n = v(vdda) - v(xfe.fn) - @m.xfe.xbuf.xmln.msky130_fd_pr__pfet_01v8[vdsat]
let follower_high_v = follower
let load_margin_v = vecmin(margin_p) + (vecmin(margin_n) - vecmin(margin_p)) * (vecmin(margin_n) lt vecmin(margin_p))
let section_low_v = vecmin(v(sp6)) + (vecmin(v(sn0)) - vecmin(v(sp6))) * (vecmin(v(sn0)) lt vecmin(v(sp6)))
let section_high_v = vecmax(v(sp0)) + (vecmax(v(sn6)) - vecmax(v(sp0))) * (vecmax(v(sn6)) gt vecmax(v(sp0)))
print af follower_high_v load_margin_v section_low_v section_high_v
.endc
.end
