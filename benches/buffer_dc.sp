buffer_dc: follower gain and headroom of the front end

* The followers are measured on their schematic, with the fourteen sections as
* their load, because the drawn front end is extracted flat and renumbered.
.include $ROOT/benches/ibias_reference.spice
.include $ROOT/ip/pecwin_buffer.spice
.include $ROOT/ip/pecwin_section.spice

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

* FOLLOWERS AND SECTIONS
Xbuf vinp vinn vbp_buf fp fn vdda 0 pecwin_buffer
Xsp0 fp fn sp0 vbp_sec vdda 0 pecwin_section units=1
Xsp1 fp fn sp1 vbp_sec vdda 0 pecwin_section units=2
Xsp2 fp fn sp2 vbp_sec vdda 0 pecwin_section units=3
Xsp3 fp fn sp3 vbp_sec vdda 0 pecwin_section units=4
Xsp4 fp fn sp4 vbp_sec vdda 0 pecwin_section units=5
Xsp5 fp fn sp5 vbp_sec vdda 0 pecwin_section units=6
Xsp6 fp fn sp6 vbp_sec vdda 0 pecwin_section units=7
Xsn0 fn fp sn0 vbp_sec vdda 0 pecwin_section units=7
Xsn1 fn fp sn1 vbp_sec vdda 0 pecwin_section units=6
Xsn2 fn fp sn2 vbp_sec vdda 0 pecwin_section units=5
Xsn3 fn fp sn3 vbp_sec vdda 0 pecwin_section units=4
Xsn4 fn fp sn4 vbp_sec vdda 0 pecwin_section units=3
Xsn5 fn fp sn5 vbp_sec vdda 0 pecwin_section units=2
Xsn6 fn fp sn6 vbp_sec vdda 0 pecwin_section units=1

.control
set num_threads=1
save v(fp) v(fn) v(vdda) v(sp0) v(sp1) v(sp2) v(sp3) v(sp4) v(sp5) v(sp6) v(sn0) v(sn1) v(sn2) v(sn3) v(sn4) v(sn5) v(sn6) @m.xbuf.xmlp.msky130_fd_pr__pfet_01v8[vdsat] @m.xbuf.xmln.msky130_fd_pr__pfet_01v8[vdsat] v(vbp_sec) @m.xbias.xmnsec.msky130_fd_pr__nfet_01v8[vdsat]
dc Vdiff -0.15 0.15 0.005

* FOLLOWER GAIN
let dout = v(fp) - v(fn)
meas dc out_lo find dout at=-0.01
meas dc out_hi find dout at=0.01
let af = (out_hi - out_lo) / 0.02

* HEADROOM OVER THE WINDOW
let follower = vecmax(v(fp)) + (vecmax(v(fn)) - vecmax(v(fp))) * (vecmax(v(fn)) gt vecmax(v(fp)))
let margin_p = v(vdda) - v(fp) - @m.xbuf.xmlp.msky130_fd_pr__pfet_01v8[vdsat]
let margin_n = v(vdda) - v(fn) - @m.xbuf.xmln.msky130_fd_pr__pfet_01v8[vdsat]
let follower_high_v = follower
let load_margin_v = vecmin(margin_p) + (vecmin(margin_n) - vecmin(margin_p)) * (vecmin(margin_n) lt vecmin(margin_p))
let section_low_v = vecmin(v(sp6)) + (vecmin(v(sn0)) - vecmin(v(sp6))) * (vecmin(v(sn0)) lt vecmin(v(sp6)))
let section_high_v = vecmax(v(sp0)) + (vecmax(v(sn6)) - vecmax(v(sp0))) * (vecmax(v(sn6)) gt vecmax(v(sp0)))
print af follower_high_v load_margin_v section_low_v section_high_v

* SECTION SOURCE BIAS
* The nfet that feeds the section source diode sits at vbp_sec, which the diode
* pulls low at ss and -40 C. It must stay saturated or every section current falls.
let bias_margin = v(vbp_sec) - @m.xbias.xmnsec.msky130_fd_pr__nfet_01v8[vdsat]
let sec_bias_v = vecmin(v(vbp_sec))
let sec_bias_margin_v = vecmin(bias_margin)
print sec_bias_v sec_bias_margin_v

* COMMON MODE AT EACH COMPARATOR'S TRIP POINT
let gap0 = v(sp0) - v(sn0)
let common0 = (v(sp0) + v(sn0))/2
meas dc trip_cm0_v find common0 when gap0=0
let gap1 = v(sp1) - v(sn1)
let common1 = (v(sp1) + v(sn1))/2
meas dc trip_cm1_v find common1 when gap1=0
let gap2 = v(sp2) - v(sn2)
let common2 = (v(sp2) + v(sn2))/2
meas dc trip_cm2_v find common2 when gap2=0
let gap3 = v(sp3) - v(sn3)
let common3 = (v(sp3) + v(sn3))/2
meas dc trip_cm3_v find common3 when gap3=0
let gap4 = v(sp4) - v(sn4)
let common4 = (v(sp4) + v(sn4))/2
meas dc trip_cm4_v find common4 when gap4=0
let gap5 = v(sp5) - v(sn5)
let common5 = (v(sp5) + v(sn5))/2
meas dc trip_cm5_v find common5 when gap5=0
let gap6 = v(sp6) - v(sn6)
let common6 = (v(sp6) + v(sn6))/2
meas dc trip_cm6_v find common6 when gap6=0
.endc
.end
