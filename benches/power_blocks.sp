power_blocks: average power of each block group over the slow ramp of adc_ramp

* The converter of ip/pecwin_adc.spice, with the same wire loads, is rebuilt here
* so that each block group has its own supply source. The drawn front end has one
* vdda for its followers and sections, so the schematic followers and sections
* stand in for it. Their currents are static bias currents, which the extracted
* wiring does not change.
.param fs_mhz = 200
.param period = {1u/fs_mhz}
.param edge = 100p
.param vcm = 0.6
.param span = 0.1
.param conversions_per_lsb = 4
.param settle = 25n
.param ramp = {2*span/25m*conversions_per_lsb*5n}
.param tail = 15n
.param tstop = {settle + ramp + tail}

.include $ROOT/ip/pecwin_buffer.spice
.include $ROOT/ip/pecwin_section.spice
.include $ROOT/build/encoder/pecwin_encoder.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* SUPPLIES, ONE A BLOCK GROUP
Vbias vdda_bias 0 {vdd}
Vfollowers vdda_followers 0 {vdd}
Vsections vdda_sections 0 {vdd}
Vcomparators vdda_comparators 0 {vdd}
Vclock vddd_clock 0 {vdd}
Vencoder vddd_encoder 0 {vdd}
Vref vref 0 {vdd}

* REFERENCE CURRENT, NOT COUNTED
.include $ROOT/benches/ibias_reference.spice
Xref ibias vref 0 pecwin_ibias_reference

* INPUT RAMP, EACH SIDE THROUGH 1 KOHM
Bvid vid 0 v = (time < settle) ? -span : ((time < settle + ramp) ? -span + 2*span*(time - settle)/ramp : span)
Evinp srcp 0 vol = 'vcm + 0.5*v(vid)'
Evinn srcn 0 vol = 'vcm - 0.5*v(vid)'
Rsrcp srcp vinp 1k
Rsrcn srcn vinn 1k

* CLOCK AND RESET
Vclk clksrc 0 pulse(0 {vdd} {period/2} {edge} {edge} {period/2 - edge} {period})
Rclk clksrc clk 50
Vrst rstsrc 0 pwl(0 0 {3*period} 0 {3*period + edge} {vdd})
Rrst rstsrc rst_n 1k

* BIAS
Xbias ibias vbp_sec vbp_buf vbn_pre vdda_bias 0 pecwin_bias

* CK TRIM
* Static vdda levels, code = 2 ck_trim1 + ck_trim0, default 1.
.param ck_code = 1
Vtrim0 ck_trim0 0 {vdd*(ck_code - 2*floor(ck_code/2))}
Vtrim1 ck_trim1 0 {vdd*floor(ck_code/2)}

* FOLLOWERS
Xbuf vinp vinn vbp_buf fp fn vdda_followers 0 pecwin_buffer

* SECTIONS
Xsp0 fp fn sp0 vbp_sec ck_trim0 ck_trim1 vdda_sections 0 pecwin_section units=1
Xsp1 fp fn sp1 vbp_sec ck_trim0 ck_trim1 vdda_sections 0 pecwin_section units=2
Xsp2 fp fn sp2 vbp_sec ck_trim0 ck_trim1 vdda_sections 0 pecwin_section units=3
Xsp3 fp fn sp3 vbp_sec ck_trim0 ck_trim1 vdda_sections 0 pecwin_section units=4
Xsp4 fp fn sp4 vbp_sec ck_trim0 ck_trim1 vdda_sections 0 pecwin_section units=5
Xsp5 fp fn sp5 vbp_sec ck_trim0 ck_trim1 vdda_sections 0 pecwin_section units=6
Xsp6 fp fn sp6 vbp_sec ck_trim0 ck_trim1 vdda_sections 0 pecwin_section units=7
Xsn0 fn fp sn0 vbp_sec ck_trim0 ck_trim1 vdda_sections 0 pecwin_section units=7
Xsn1 fn fp sn1 vbp_sec ck_trim0 ck_trim1 vdda_sections 0 pecwin_section units=6
Xsn2 fn fp sn2 vbp_sec ck_trim0 ck_trim1 vdda_sections 0 pecwin_section units=5
Xsn3 fn fp sn3 vbp_sec ck_trim0 ck_trim1 vdda_sections 0 pecwin_section units=4
Xsn4 fn fp sn4 vbp_sec ck_trim0 ck_trim1 vdda_sections 0 pecwin_section units=3
Xsn5 fn fp sn5 vbp_sec ck_trim0 ck_trim1 vdda_sections 0 pecwin_section units=2
Xsn6 fn fp sn6 vbp_sec ck_trim0 ck_trim1 vdda_sections 0 pecwin_section units=1

* COMPARATORS
Xcmp0 sp0 sn0 clk_cmp vbn_pre therm0 thermb0 vdda_comparators 0 pecwin_comparator
Xcmp1 sp1 sn1 clk_cmp vbn_pre therm1 thermb1 vdda_comparators 0 pecwin_comparator
Xcmp2 sp2 sn2 clk_cmp vbn_pre therm2 thermb2 vdda_comparators 0 pecwin_comparator
Xcmp3 sp3 sn3 clk_cmp vbn_pre therm3 thermb3 vdda_comparators 0 pecwin_comparator
Xcmp4 sp4 sn4 clk_cmp vbn_pre therm4 thermb4 vdda_comparators 0 pecwin_comparator
Xcmp5 sp5 sn5 clk_cmp vbn_pre therm5 thermb5 vdda_comparators 0 pecwin_comparator
Xcmp6 sp6 sn6 clk_cmp vbn_pre therm6 thermb6 vdda_comparators 0 pecwin_comparator

* CLOCK DRIVER AND ENCODER
Xclock clk clk_cmp clk_dig vddd_clock 0 pecwin_clock
Xencoder clk_dig rst_n therm0 therm1 therm2 therm3 therm4 therm5 therm6 code0 code1 code2 over under vddd_encoder 0 pecwin_encoder

* WIRE LOADS OF PECWIN_ADC
Cw_vbn_pre vbn_pre 0 30f
Cw_sp0 sp0 0 8f
Cw_sp1 sp1 0 8f
Cw_sp2 sp2 0 8f
Cw_sp3 sp3 0 8f
Cw_sp4 sp4 0 8f
Cw_sp5 sp5 0 8f
Cw_sp6 sp6 0 8f
Cw_sn0 sn0 0 8f
Cw_sn1 sn1 0 8f
Cw_sn2 sn2 0 8f
Cw_sn3 sn3 0 8f
Cw_sn4 sn4 0 8f
Cw_sn5 sn5 0 8f
Cw_sn6 sn6 0 8f
Cw_clk_cmp clk_cmp 0 40f
Cw_clk_dig clk_dig 0 20f
Cw_therm0 therm0 0 5f
Cw_therm1 therm1 0 5f
Cw_therm2 therm2 0 5f
Cw_therm3 therm3 0 5f
Cw_therm4 therm4 0 5f
Cw_therm5 therm5 0 5f
Cw_therm6 therm6 0 5f

* OUTPUT LOADS
Cl0 code0 0 10f
Cl1 code1 0 10f
Cl2 code2 0 10f
Clover over 0 10f
Clunder under 0 10f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vid) v(clk) i(vbias) i(vfollowers) i(vsections) i(vcomparators) i(vclock) i(vencoder)
* the time step of adc_ramp
tran 100p $&tstop
let vid = v(vid)
let clk = v(clk)
let bias = i(vbias)
let followers = i(vfollowers)
let sections = i(vsections)
let comparators = i(vcomparators)
let clock = i(vclock)
let encoder = i(vencoder)
wrdata power_blocks.txt vid clk bias followers sections comparators clock encoder
.endc

.csparam tstop = {tstop}
.end
