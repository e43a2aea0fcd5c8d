buffer_dc: follower gain and headroom of the front end

* The followers are measured on their schematic, with the fourteen sections as
* their load, because the drawn front end is extracted flat and renumbered.
.include $ROOT/benches/ibias_reference.spice
.include $ROOT/ip/pecwin_buffer.spice
.include $ROOT/ip/pecwin_section.spice

* SUPPLY AND BIAS
Vdda vdda 0 {vdd}
Xref ibias_src vdda 0 pecwin_ibias_reference
Vibias ibias_src ibias 0
Xbias ibias vbp_sec vbp_buf vbn_pre vdda 0 pecwin_bias

* CK TRIM
* Static vdda levels, code = 2 ck_trim1 + ck_trim0, default 1.
.param ck_code = 1
Vtrim0 ck_trim0 0 {vdd*(ck_code - 2*floor(ck_code/2))}
Vtrim1 ck_trim1 0 {vdd*floor(ck_code/2)}

* INPUT
Vcm cm 0 0.6
Vdiff diff 0 0
Ep sp cm diff 0 0.5
En sn cm diff 0 -0.5
Rsp sp vinp 1k
Rsn sn vinn 1k

* FOLLOWERS AND SECTIONS
Xbuf vinp vinn vbp_buf fp fn vdda 0 pecwin_buffer
Xsp0 fp fn sp0 vbp_sec ck_trim0 ck_trim1 vdda 0 pecwin_section units=1
Xsp1 fp fn sp1 vbp_sec ck_trim0 ck_trim1 vdda 0 pecwin_section units=2
Xsp2 fp fn sp2 vbp_sec ck_trim0 ck_trim1 vdda 0 pecwin_section units=3
Xsp3 fp fn sp3 vbp_sec ck_trim0 ck_trim1 vdda 0 pecwin_section units=4
Xsp4 fp fn sp4 vbp_sec ck_trim0 ck_trim1 vdda 0 pecwin_section units=5
Xsp5 fp fn sp5 vbp_sec ck_trim0 ck_trim1 vdda 0 pecwin_section units=6
Xsp6 fp fn sp6 vbp_sec ck_trim0 ck_trim1 vdda 0 pecwin_section units=7
Xsn0 fn fp sn0 vbp_sec ck_trim0 ck_trim1 vdda 0 pecwin_section units=7
Xsn1 fn fp sn1 vbp_sec ck_trim0 ck_trim1 vdda 0 pecwin_section units=6
Xsn2 fn fp sn2 vbp_sec ck_trim0 ck_trim1 vdda 0 pecwin_section units=5
Xsn3 fn fp sn3 vbp_sec ck_trim0 ck_trim1 vdda 0 pecwin_section units=4
Xsn4 fn fp sn4 vbp_sec ck_trim0 ck_trim1 vdda 0 pecwin_section units=3
Xsn5 fn fp sn5 vbp_sec ck_trim0 ck_trim1 vdda 0 pecwin_section units=2
Xsn6 fn fp sn6 vbp_sec ck_trim0 ck_trim1 vdda 0 pecwin_section units=1

.control
set num_threads=1
save v(fp) v(fn) v(vdda) v(sp0) v(sp1) v(sp2) v(sp3) v(sp4) v(sp5) v(sp6) v(sn0) v(sn1) v(sn2) v(sn3) v(sn4) v(sn5) v(sn6) @m.xbuf.xmlp.msky130_fd_pr__pfet_01v8[vdsat] @m.xbuf.xmln.msky130_fd_pr__pfet_01v8[vdsat] v(vbp_sec) v(xbias.s) @m.xbias.xmnsecc.msky130_fd_pr__nfet_01v8[vdsat] i(Vibias) @m.xsp0.xmout1.msky130_fd_pr__nfet_01v8[id] @m.xsp0.xmout2.msky130_fd_pr__nfet_01v8[id] @m.xsp1.xmout1.msky130_fd_pr__nfet_01v8[id] @m.xsp1.xmout2.msky130_fd_pr__nfet_01v8[id] @m.xsp2.xmout1.msky130_fd_pr__nfet_01v8[id] @m.xsp2.xmout2.msky130_fd_pr__nfet_01v8[id] @m.xsp3.xmout1.msky130_fd_pr__nfet_01v8[id] @m.xsp3.xmout2.msky130_fd_pr__nfet_01v8[id] @m.xsp4.xmout1.msky130_fd_pr__nfet_01v8[id] @m.xsp4.xmout2.msky130_fd_pr__nfet_01v8[id] @m.xsp5.xmout1.msky130_fd_pr__nfet_01v8[id] @m.xsp5.xmout2.msky130_fd_pr__nfet_01v8[id] @m.xsp6.xmout1.msky130_fd_pr__nfet_01v8[id] @m.xsp6.xmout2.msky130_fd_pr__nfet_01v8[id] @m.xsn0.xmout1.msky130_fd_pr__nfet_01v8[id] @m.xsn0.xmout2.msky130_fd_pr__nfet_01v8[id] @m.xsn1.xmout1.msky130_fd_pr__nfet_01v8[id] @m.xsn1.xmout2.msky130_fd_pr__nfet_01v8[id] @m.xsn2.xmout1.msky130_fd_pr__nfet_01v8[id] @m.xsn2.xmout2.msky130_fd_pr__nfet_01v8[id] @m.xsn3.xmout1.msky130_fd_pr__nfet_01v8[id] @m.xsn3.xmout2.msky130_fd_pr__nfet_01v8[id] @m.xsn4.xmout1.msky130_fd_pr__nfet_01v8[id] @m.xsn4.xmout2.msky130_fd_pr__nfet_01v8[id] @m.xsn5.xmout1.msky130_fd_pr__nfet_01v8[id] @m.xsn5.xmout2.msky130_fd_pr__nfet_01v8[id] @m.xsn6.xmout1.msky130_fd_pr__nfet_01v8[id] @m.xsn6.xmout2.msky130_fd_pr__nfet_01v8[id]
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
* The upper nfet of the pair that feeds the section-source diode has its drain at
* vbp_sec, which the diode pulls low at ss and -40 C. It must stay saturated, or the
* lower one leaves the reference's drain voltage and every section current falls.
let bias_margin = v(vbp_sec) - v(xbias.s) - @m.xbias.xmnsecc.msky130_fd_pr__nfet_01v8[vdsat]
let sec_bias_v = vecmin(v(vbp_sec))
let sec_bias_margin_v = vecmin(bias_margin)
print sec_bias_v sec_bias_margin_v

* SECTION CURRENT
* Each section sinks twice ibias less the errors of the bias chain and its own 1:2
* mirror. Ru is sized on the tt ratios, one for each unit count (buffer_dc at tt), so
* what the LSB sees is the drift from them, worst of the fourteen sections at zero input.
compose ratio_tt values 1.0243 1.0237 1.0231 1.0225 1.0219 1.0212 1.0206
let drift = 0
let ratio_low = 10
let ratio_high = 0
let sink = @m.xsp0.xmout1.msky130_fd_pr__nfet_01v8[id] + @m.xsp0.xmout2.msky130_fd_pr__nfet_01v8[id]
let ratio = sink/(2*i(Vibias))
meas dc ratio_sp0 find ratio at=0
let ratio_low = min(ratio_low, ratio_sp0)
let ratio_high = max(ratio_high, ratio_sp0)
let drift = max(drift, abs(ratio_sp0/ratio_tt[0] - 1))
let sink = @m.xsp1.xmout1.msky130_fd_pr__nfet_01v8[id] + @m.xsp1.xmout2.msky130_fd_pr__nfet_01v8[id]
let ratio = sink/(2*i(Vibias))
meas dc ratio_sp1 find ratio at=0
let ratio_low = min(ratio_low, ratio_sp1)
let ratio_high = max(ratio_high, ratio_sp1)
let drift = max(drift, abs(ratio_sp1/ratio_tt[1] - 1))
let sink = @m.xsp2.xmout1.msky130_fd_pr__nfet_01v8[id] + @m.xsp2.xmout2.msky130_fd_pr__nfet_01v8[id]
let ratio = sink/(2*i(Vibias))
meas dc ratio_sp2 find ratio at=0
let ratio_low = min(ratio_low, ratio_sp2)
let ratio_high = max(ratio_high, ratio_sp2)
let drift = max(drift, abs(ratio_sp2/ratio_tt[2] - 1))
let sink = @m.xsp3.xmout1.msky130_fd_pr__nfet_01v8[id] + @m.xsp3.xmout2.msky130_fd_pr__nfet_01v8[id]
let ratio = sink/(2*i(Vibias))
meas dc ratio_sp3 find ratio at=0
let ratio_low = min(ratio_low, ratio_sp3)
let ratio_high = max(ratio_high, ratio_sp3)
let drift = max(drift, abs(ratio_sp3/ratio_tt[3] - 1))
let sink = @m.xsp4.xmout1.msky130_fd_pr__nfet_01v8[id] + @m.xsp4.xmout2.msky130_fd_pr__nfet_01v8[id]
let ratio = sink/(2*i(Vibias))
meas dc ratio_sp4 find ratio at=0
let ratio_low = min(ratio_low, ratio_sp4)
let ratio_high = max(ratio_high, ratio_sp4)
let drift = max(drift, abs(ratio_sp4/ratio_tt[4] - 1))
let sink = @m.xsp5.xmout1.msky130_fd_pr__nfet_01v8[id] + @m.xsp5.xmout2.msky130_fd_pr__nfet_01v8[id]
let ratio = sink/(2*i(Vibias))
meas dc ratio_sp5 find ratio at=0
let ratio_low = min(ratio_low, ratio_sp5)
let ratio_high = max(ratio_high, ratio_sp5)
let drift = max(drift, abs(ratio_sp5/ratio_tt[5] - 1))
let sink = @m.xsp6.xmout1.msky130_fd_pr__nfet_01v8[id] + @m.xsp6.xmout2.msky130_fd_pr__nfet_01v8[id]
let ratio = sink/(2*i(Vibias))
meas dc ratio_sp6 find ratio at=0
let ratio_low = min(ratio_low, ratio_sp6)
let ratio_high = max(ratio_high, ratio_sp6)
let drift = max(drift, abs(ratio_sp6/ratio_tt[6] - 1))
let sink = @m.xsn0.xmout1.msky130_fd_pr__nfet_01v8[id] + @m.xsn0.xmout2.msky130_fd_pr__nfet_01v8[id]
let ratio = sink/(2*i(Vibias))
meas dc ratio_sn0 find ratio at=0
let ratio_low = min(ratio_low, ratio_sn0)
let ratio_high = max(ratio_high, ratio_sn0)
let drift = max(drift, abs(ratio_sn0/ratio_tt[6] - 1))
let sink = @m.xsn1.xmout1.msky130_fd_pr__nfet_01v8[id] + @m.xsn1.xmout2.msky130_fd_pr__nfet_01v8[id]
let ratio = sink/(2*i(Vibias))
meas dc ratio_sn1 find ratio at=0
let ratio_low = min(ratio_low, ratio_sn1)
let ratio_high = max(ratio_high, ratio_sn1)
let drift = max(drift, abs(ratio_sn1/ratio_tt[5] - 1))
let sink = @m.xsn2.xmout1.msky130_fd_pr__nfet_01v8[id] + @m.xsn2.xmout2.msky130_fd_pr__nfet_01v8[id]
let ratio = sink/(2*i(Vibias))
meas dc ratio_sn2 find ratio at=0
let ratio_low = min(ratio_low, ratio_sn2)
let ratio_high = max(ratio_high, ratio_sn2)
let drift = max(drift, abs(ratio_sn2/ratio_tt[4] - 1))
let sink = @m.xsn3.xmout1.msky130_fd_pr__nfet_01v8[id] + @m.xsn3.xmout2.msky130_fd_pr__nfet_01v8[id]
let ratio = sink/(2*i(Vibias))
meas dc ratio_sn3 find ratio at=0
let ratio_low = min(ratio_low, ratio_sn3)
let ratio_high = max(ratio_high, ratio_sn3)
let drift = max(drift, abs(ratio_sn3/ratio_tt[3] - 1))
let sink = @m.xsn4.xmout1.msky130_fd_pr__nfet_01v8[id] + @m.xsn4.xmout2.msky130_fd_pr__nfet_01v8[id]
let ratio = sink/(2*i(Vibias))
meas dc ratio_sn4 find ratio at=0
let ratio_low = min(ratio_low, ratio_sn4)
let ratio_high = max(ratio_high, ratio_sn4)
let drift = max(drift, abs(ratio_sn4/ratio_tt[2] - 1))
let sink = @m.xsn5.xmout1.msky130_fd_pr__nfet_01v8[id] + @m.xsn5.xmout2.msky130_fd_pr__nfet_01v8[id]
let ratio = sink/(2*i(Vibias))
meas dc ratio_sn5 find ratio at=0
let ratio_low = min(ratio_low, ratio_sn5)
let ratio_high = max(ratio_high, ratio_sn5)
let drift = max(drift, abs(ratio_sn5/ratio_tt[1] - 1))
let sink = @m.xsn6.xmout1.msky130_fd_pr__nfet_01v8[id] + @m.xsn6.xmout2.msky130_fd_pr__nfet_01v8[id]
let ratio = sink/(2*i(Vibias))
meas dc ratio_sn6 find ratio at=0
let ratio_low = min(ratio_low, ratio_sn6)
let ratio_high = max(ratio_high, ratio_sn6)
let drift = max(drift, abs(ratio_sn6/ratio_tt[0] - 1))
let section_ratio_low = ratio_low
let section_ratio_high = ratio_high
let section_current_drift_pct = drift*100
print section_ratio_low section_ratio_high section_current_drift_pct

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
