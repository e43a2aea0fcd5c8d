comparator decision time at 12.5 mV overdrive, through the front end

.param vcm = 0.6
.param threshold = -75m
.param centre = {threshold}
.param drive = 13.5m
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
* The sign flips at every falling clock edge, so each decision follows one of the opposite sign.
Vid vid 0 PWL(0 {centre - drive} 4.5n {centre - drive} 4.6n {centre + drive} 9.5n {centre + drive} 9.6n {centre - drive})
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
Vclk clk_src 0 PULSE(0 {vdd} 2n 100p 100p 2.4n 5n)
Xclk1 clk_src 0 0 vdda vdda clk_b sky130_fd_sc_hd__inv_2
Xclk2 clk_b 0 0 vdda vdda clk sky130_fd_sc_hd__inv_4

* COMPARATOR UNDER TEST
* Comparator 0 on its widest section, as in comparator_offset.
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
let half = supply/2
let target = 12.5m
let zero = 1
let centre = 1
let drive = 0
let sweep_start = threshold - 48m
let sweep_stop = threshold + 48m
let lower = 0
let upper = 0
let lower_tested = 0
let upper_tested = 0
let pin_lower = 0
let pin_upper = 0
let pin_trip = 0
let found = 0
let overshoot = -supply
let side = 1
let first = 0
let trial = 0
let memory_found = 1
let pin_trip_high = 0
let pin_trip_low = 0

* PIN ZERO
* The input at which the section pair puts zero on the pins, from a DC sweep with the
* clock low. It starts the trip point search.
dc Vid $&sweep_start $&sweep_stop 0.5m
let pins = v(sp0) - v(sn0)
meas dc zero when pins=0

* TRIP POINT
* Bisection on a steady input within 6 mV of the pin zero, two clock cycles a step, as in
* comparator_offset. The comparator's own trip point lies up to about 1 mV from the
* pin zero, because the kickback returns through sections of unequal width.
save clk q sp0 sn0 xdut.pam xdut.pap
let lower = zero - 6m
let upper = zero + 6m
repeat 7
  let centre = (lower + upper)/2
  alterparam centre = $&centre
  alterparam drive = 0
  reset
  tran 50p 9.9n
  let index = floor(mean(time lt 6.95n)*length(time) + 0.5) - 1
  let pin = v(sp0)[index] - v(sn0)[index]
  let overshoot = max(overshoot, max(vecmax(v(xdut.pam)), vecmax(v(xdut.pap))) - supply)
  if v(q)[length(time) - 1] gt half
    let upper = centre
    let pin_upper = pin
    let upper_tested = 1
  else
    let lower = centre
    let pin_lower = pin
    let lower_tested = 1
  end
end
let centre = (lower + upper)/2
let pin_trip = (pin_lower + pin_upper)/2
let found = lower_tested & upper_tested & (abs(zero - threshold) lt 48m)

* DRIVE CALIBRATION
* The sections do not pass a source step one to one within the half cycle, so the
* drive is rescaled once to put 12.5 mV beyond the trip point on the pins before each
* measured edge.
let drive = 13.5m
alterparam centre = $&centre
alterparam drive = $&drive
reset
tran 5p 15n
let overshoot = max(overshoot, max(vecmax(v(xdut.pam)), vecmax(v(xdut.pap))) - supply)
let pins = v(sp0) - v(sn0) - pin_trip
let index_rise = floor(mean(time lt 6.95n)*length(time) + 0.5) - 1
let index_fall = floor(mean(time lt 11.95n)*length(time) + 0.5) - 1
let reached = (abs(pins[index_rise]) + abs(pins[index_fall]))/2
let drive = drive*target/reached
alterparam drive = $&drive
reset

* DECISIONS
tran 5p 15n
let pins = v(sp0) - v(sn0) - pin_trip
let index_rise = floor(mean(time lt 6.95n)*length(time) + 0.5) - 1
let index_fall = floor(mean(time lt 11.95n)*length(time) + 0.5) - 1
let overdrive_rise_mv = pins[index_rise]*1e3
let overdrive_fall_mv = -pins[index_fall]*1e3
let q_first = v(q)[floor(mean(time lt 6.5n)*length(time) + 0.5) - 1]
let q_second = v(q)[floor(mean(time lt 11.5n)*length(time) + 0.5) - 1]
let q_third = v(q)[length(time) - 1]
let overshoot = max(overshoot, max(vecmax(v(xdut.pam)), vecmax(v(xdut.pap))) - supply)
let delay_rise = -1
let delay_fall = -1
meas tran delay_rise trig v(clk) val=$&half rise=2 targ v(q) val=$&half rise=1 td=6n
meas tran delay_fall trig v(clk) val=$&half rise=3 targ v(q) val=$&half fall=1 td=11n

* A failed trip point search, a missed decision, a failed measure or a pin drive more
* than 0.5 mV off prints no figure.
let decided = (q_first lt half) & (q_second gt half) & (q_third lt half)
let driven = (abs(overdrive_rise_mv - 12.5) lt 0.5) & (abs(overdrive_fall_mv - 12.5) lt 0.5)
if found & decided & driven & (delay_rise gt 0) & (delay_fall gt 0)
  let decision_rise_ns = delay_rise*1e9
  let decision_fall_ns = delay_fall*1e9
  let decision_ns = max(decision_rise_ns, decision_fall_ns)
  let source_trip_mv = centre*1e3
  let pin_trip_mv = pin_trip*1e3
  let drive_mv = drive*1e3
  print decision_rise_ns decision_fall_ns decision_ns overdrive_rise_mv overdrive_fall_mv source_trip_mv pin_trip_mv drive_mv
else
  echo comparator_delay: no valid decision
end

* DECISION MEMORY
* Two more searches, with the first cycle 50 mV above the level under test and then 50 mV
* below it, each keeping the second decision. The alter replaces the whole Vid PWL. The trip
* points are read at the pins, so the front end's own settling stays out of the shift.
repeat 2
  let lower = centre - 6m
  let upper = centre + 6m
  let lower_tested = 0
  let upper_tested = 0
  repeat 7
    let trial = (lower + upper)/2
    let first = trial + side*50m
    alter @vid[pwl] = [ 0 $&first 4.5n $&first 4.6n $&trial ]
    tran 50p 9.9n
    let index = floor(mean(time lt 6.95n)*length(time) + 0.5) - 1
    let pin = v(sp0)[index] - v(sn0)[index]
    let overshoot = max(overshoot, max(vecmax(v(xdut.pam)), vecmax(v(xdut.pap))) - supply)
    if v(q)[length(time) - 1] gt half
      let upper = trial
      let pin_upper = pin
      let upper_tested = 1
    else
      let lower = trial
      let pin_lower = pin
      let lower_tested = 1
    end
  end
  let memory_found = memory_found & lower_tested & upper_tested
  if side gt 0
    let pin_trip_high = (pin_lower + pin_upper)/2
  else
    let pin_trip_low = (pin_lower + pin_upper)/2
  end
  let side = -1
end

* KICKBACK
* The overshoot is the highest pam or pap over every transient above, clipped at vdda, so
* outputs that never rise above the supply read zero. A memory search that never tested
* both ends prints no shift.
let preamp_overshoot_v = max(overshoot, 0)
print preamp_overshoot_v
if found & memory_found
  let memory_shift_mv = abs(pin_trip_high - pin_trip_low)*1e3
  let pin_trip_high_mv = pin_trip_high*1e3
  let pin_trip_low_mv = pin_trip_low*1e3
  print memory_shift_mv pin_trip_high_mv pin_trip_low_mv
else
  echo comparator_delay: memory search left its range
end
.endc

.end
