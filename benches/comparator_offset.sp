comparator offset at the comparator pins by bisection, through the front end

.param vcm = 0.6
.param threshold = -75m
.param vdiff = {threshold}
.csparam supply = {vdd}
.csparam threshold = {threshold}

.include $ROOT/ip/pecwin_frontend.spice
.include $ROOT/benches/ibias_reference.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* SUPPLY AND BIAS
Vdda vdda 0 {vdd}
Xref ibias vdda 0 pecwin_ibias_reference
Xbias ibias vbp_sec vbp_buf vbn_pre vdda 0 pecwin_bias

* CK TRIM
* Static vdda levels, code = 2 ck_trim1 + ck_trim0, default 1.
.param ck_code = 1
Vtrim0 ck_trim0 0 {vdd*(ck_code - 2*floor(ck_code/2))}
Vtrim1 ck_trim1 0 {vdd*floor(ck_code/2)}
Cw_vbn_pre vbn_pre 0 30f

* INPUT, EACH SIDE THROUGH 1 KOHM
Vid vid 0 {vdiff}
Esrcp srcp 0 vol = 'vcm + 0.5*v(vid)'
Esrcn srcn 0 vol = 'vcm - 0.5*v(vid)'
Rsrcp srcp vinp 1k
Rsrcn srcn vinn 1k

* FRONT END
Xfe vinp vinn vbp_buf vbp_sec ck_trim0 ck_trim1 sp0 sp1 sp2 sp3 sp4 sp5 sp6 sn0 sn1 sn2 sn3 sn4 sn5 sn6 vdda 0 pecwin_frontend

* SECTION-TO-COMPARATOR WIRE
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

* CLOCK
Vclk clk_src 0 PULSE(0 {vdd} 1n 100p 100p 2.4n 5n)
Xclk1 clk_src 0 0 vdda vdda clk_b sky130_fd_sc_hd__inv_2
Xclk2 clk_b 0 0 vdda vdda clk sky130_fd_sc_hd__inv_4

* COMPARATOR UNDER TEST
* Comparator 0 on its widest section (sn0, seven units). Every comparator sits at the
* same section common mode at its own trip point, within 15 uV at every corner.
Xdut sp0 sn0 clk vbn_pre q qb vdda 0 pecwin_comparator
Cwire_q q 0 5f
Cwire_qb qb 0 5f
Xffq clk q vdda 0 0 vdda vdda ffq sky130_fd_sc_hd__dfrtn_1
Xffqb clk qb vdda 0 0 vdda vdda ffqb sky130_fd_sc_hd__dfrtn_1

* OTHER COMPARATORS, HELD IN RESET
Xcmp1 sp1 sn1 0 vbn_pre q1 qb1 vdda 0 pecwin_comparator
Xcmp2 sp2 sn2 0 vbn_pre q2 qb2 vdda 0 pecwin_comparator
Xcmp3 sp3 sn3 0 vbn_pre q3 qb3 vdda 0 pecwin_comparator
Xcmp4 sp4 sn4 0 vbn_pre q4 qb4 vdda 0 pecwin_comparator
Xcmp5 sp5 sn5 0 vbn_pre q5 qb5 vdda 0 pecwin_comparator
Xcmp6 sp6 sn6 0 vbn_pre q6 qb6 vdda 0 pecwin_comparator

.control
save q sp0 sn0
let half = supply/2

* Each step runs two clock cycles at one drive and keeps the second decision. The pin
* difference is read just before the second rising edge, where kickback has died out.
* The range spans the threshold and about six sigma of comparator and section mismatch,
* and ten steps close it to 0.09 mV at the source.
let lower = threshold - 48m
let upper = threshold + 48m
let lower_tested = 0
let upper_tested = 0
let pin_lower = 0
let pin_upper = 0
let common_lower = 0
let common_upper = 0

* BISECTION
repeat 10
  let drive = (lower + upper)/2
  alterparam vdiff = $&drive
  reset
  tran 50p 8.9n
  let index = floor(mean(time lt 5.95n)*length(time) + 0.5) - 1
  let pin = v(sp0)[index] - v(sn0)[index]
  let common = (v(sp0)[index] + v(sn0)[index])/2
  if v(q)[length(time) - 1] gt half
    let upper = drive
    let pin_upper = pin
    let common_upper = common
    let upper_tested = 1
  else
    let lower = drive
    let pin_lower = pin
    let common_lower = common
    let lower_tested = 1
  end
end

* A bracket end that was never tested means the trip point lies outside the search
* range, so no figure is printed and the run fails.
let width = pin_upper - pin_lower
if lower_tested & upper_tested & (width gt 0) & (width le 0.2m)
  let offset_mv = (pin_lower + pin_upper)/2*1e3
  let source_trip_mv = (lower + upper)/2*1e3
  let common_mode_v = (common_lower + common_upper)/2
  print offset_mv source_trip_mv common_mode_v
else
  echo comparator_offset: trip point not found
end
.endc

.end
