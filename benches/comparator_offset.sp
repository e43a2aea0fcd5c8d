comparator offset at the comparator pins by bisection, through the front end

.param vcm = 0.6
.param threshold = -75m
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

* SEARCH
* An ideal integrator that steps up after a low decision and down after a high one, each
* step half the one before. The output flip-flop steers it, since a near-metastable
* decision can still flip q after the falling clock edge.
* The front end overshoots a step by about 7% for most of a cycle, so each step of 1.5 mV
* or more is followed by a cycle whose decision is not used.
.param first_step = 3m
Vstart start 0 0
Vgate_wide gate_wide 0 PULSE(0 1 9.35n 80p 80p 120p 10n 2)
Vgate_fine gate_fine 0 PULSE(0 1 29.35n 80p 80p 120p 5n 4)
Csearch search 0 1p
Rsearch search 0 1e12
Bwide 0 search I = {1p*first_step/200p}*v(gate_wide)*pow(0.5, (time - 9.49n)/10n)*(1 - 2*v(ffq)/v(vdda))
Bfine 0 search I = {1p*first_step/4/200p}*v(gate_fine)*pow(0.5, (time - 29.49n)/5n)*(1 - 2*v(ffq)/v(vdda))
Evid vid 0 vol = 'threshold + v(start) + v(search)'

* INPUT, EACH SIDE THROUGH 1 KOHM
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
save q ffq sp0 sn0 vid xdut.pam xdut.pap
let half = supply/2
let lower = 0
let upper = 0
let lower_tested = 0
let upper_tested = 0
let pin_lower = 0
let pin_upper = 0
let common_lower = 0
let common_upper = 0
let start = 0
let pin_start = 0
let output_start = 0
let pin_gain = 0
let output_gain = 0

* PREAMPLIFIER ZERO
* Two operating points with the clock low, at the threshold and 5 mV above it, give the
* source at which the preamplifier outputs balance. Over 40 mismatch samples at ss_cold the
* trip point lay 0.5 mV below it with a sigma of 0.9 mV, so 6 mV each way holds it at
* 4.5 sigma.
op
let pin_start = v(sp0) - v(sn0)
let output_start = v(xdut.pap) - v(xdut.pam)
alter vstart dc = 5m
op
let pin_gain = (v(sp0) - v(sn0) - pin_start)/5m
let output_gain = (v(xdut.pap) - v(xdut.pam) - output_start)/(v(sp0) - v(sn0) - pin_start)
let start = -output_start/output_gain/pin_gain
alter vstart dc = $&start

* BISECTION
* A lead decision from the operating point, then seven decisions over 6 mV each way, to
* 0.09 mV at the source. The pin difference is interpolated 50 ps before each rising edge.
tran 50p 49.35n
let edge = 1n
let cycle = 0
repeat 7
  let edge = edge + 5n
  if (cycle gt 0) & (cycle lt 3)
    let edge = edge + 5n
  end
  let cycle = cycle + 1
  let read = edge - 50p
  let index = floor(mean(time lt read)*length(time) + 0.5) - 1
  let weight = (read - time[index])/(time[index + 1] - time[index])
  let plus = v(sp0)[index] + weight*(v(sp0)[index + 1] - v(sp0)[index])
  let minus = v(sn0)[index] + weight*(v(sn0)[index + 1] - v(sn0)[index])
  let drive = v(vid)[index] + weight*(v(vid)[index + 1] - v(vid)[index])
  let pin = plus - minus
  let common = (plus + minus)/2
  let held = floor(mean(time lt (edge + 3.3n))*length(time) + 0.5) - 1
  if v(ffq)[held] gt half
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
* range, so no figure is printed and the run fails. So does a start outside the
* threshold's 48 mV.
let width = pin_upper - pin_lower
if lower_tested & upper_tested & (width gt 0) & (width le 0.2m) & (abs(start) lt 48m)
  let offset_mv = (pin_lower + pin_upper)/2*1e3
  let source_trip_mv = (lower + upper)/2*1e3
  let common_mode_v = (common_lower + common_upper)/2
  print offset_mv source_trip_mv common_mode_v
else
  echo comparator_offset: trip point not found
end
.endc

.end
