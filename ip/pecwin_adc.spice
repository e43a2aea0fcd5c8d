.subckt pecwin_adc vinp vinn clk rst_n ibias ck_trim0 ck_trim1 code0 code1 code2 over under vdda vssa vddd vssd

* BIAS AND FRONT END
Xbias ibias vbp_sec vbp_buf vbn_pre vdda vssa pecwin_bias
Xfrontend vinp vinn vbp_buf vbp_sec ck_trim0 ck_trim1 sp0 sp1 sp2 sp3 sp4 sp5 sp6 sn0 sn1 sn2 sn3 sn4 sn5 sn6 vdda vssa pecwin_frontend

* COMPARATORS
Xcmp0 sp0 sn0 clk_cmp vbn_pre therm0 thermb0 vdda vssa pecwin_comparator
Xcmp1 sp1 sn1 clk_cmp vbn_pre therm1 thermb1 vdda vssa pecwin_comparator
Xcmp2 sp2 sn2 clk_cmp vbn_pre therm2 thermb2 vdda vssa pecwin_comparator
Xcmp3 sp3 sn3 clk_cmp vbn_pre therm3 thermb3 vdda vssa pecwin_comparator
Xcmp4 sp4 sn4 clk_cmp vbn_pre therm4 thermb4 vdda vssa pecwin_comparator
Xcmp5 sp5 sn5 clk_cmp vbn_pre therm5 thermb5 vdda vssa pecwin_comparator
Xcmp6 sp6 sn6 clk_cmp vbn_pre therm6 thermb6 vdda vssa pecwin_comparator

* CLOCK AND ENCODER
Xclock clk clk_cmp clk_dig vddd vssd pecwin_clock
Xencoder clk_dig rst_n therm0 therm1 therm2 therm3 therm4 therm5 therm6 code0 code1 code2 over under vddd vssd pecwin_encoder

* WIRE LOADS
* Estimated from a comparator pitch of about 20 um and a 150 um array; each
* line goes when the net it loads is drawn.
Cw_vbn_pre vbn_pre vssa 30f
* section node to comparator, each
Cw_sp0 sp0 vssa 8f
Cw_sp1 sp1 vssa 8f
Cw_sp2 sp2 vssa 8f
Cw_sp3 sp3 vssa 8f
Cw_sp4 sp4 vssa 8f
Cw_sp5 sp5 vssa 8f
Cw_sp6 sp6 vssa 8f
Cw_sn0 sn0 vssa 8f
Cw_sn1 sn1 vssa 8f
Cw_sn2 sn2 vssa 8f
Cw_sn3 sn3 vssa 8f
Cw_sn4 sn4 vssa 8f
Cw_sn5 sn5 vssa 8f
Cw_sn6 sn6 vssa 8f
Cw_clk_cmp clk_cmp vssd 40f
Cw_clk_dig clk_dig vssd 20f
Cw_therm0 therm0 vssd 5f
Cw_therm1 therm1 vssd 5f
Cw_therm2 therm2 vssd 5f
Cw_therm3 therm3 vssd 5f
Cw_therm4 therm4 vssd 5f
Cw_therm5 therm5 vssd 5f
Cw_therm6 therm6 vssd 5f
.ends
