comparator decision time at 12.5 mV overdrive, through the front end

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

* SEARCHES
* Each search is an ideal integrator that steps up after a low decision and down after a
* high one, each step half the one before. The output flip-flop steers it, since a
* near-metastable decision can still flip q after the falling clock edge.
* The front end overshoots a step by about 7% for most of a cycle, so the first trip step
* (1.5 mV) is followed by a cycle whose decision is not used.
.param trip_step = 1.5m
.param memory_step = 1.5m
Vstart start 0 0
Vsearch_on search_on 0 1
Vgate_wide gate_wide 0 PULSE(0 1 9.35n 80p 80p 120p 10n 1)
Vgate_fine gate_fine 0 PULSE(0 1 19.35n 80p 80p 120p 5n 5)
Vgate_high gate_high 0 PULSE(0 1 64.35n 80p 80p 120p 20n 5)
Vgate_low gate_low 0 PULSE(0 1 74.35n 80p 80p 120p 20n 5)
Csearch search 0 1p
Rsearch search 0 1e12
Bwide 0 search I = {1p*trip_step/200p}*v(search_on)*v(gate_wide)*pow(0.5, (time - 9.49n)/10n)*(1 - 2*v(ffq)/v(vdda))
Bfine 0 search I = {1p*trip_step/2/200p}*v(search_on)*v(gate_fine)*pow(0.5, (time - 19.49n)/5n)*(1 - 2*v(ffq)/v(vdda))
Csearch_high search_high 0 1p
Rsearch_high search_high 0 1e12
Bhigh 0 search_high I = {1p*memory_step/200p}*v(search_on)*v(gate_high)*pow(0.5, (time - 64.49n)/20n)*(1 - 2*v(ffq)/v(vdda))
Csearch_low search_low 0 1p
Rsearch_low search_low 0 1e12
Blow 0 search_low I = {1p*memory_step/200p}*v(search_on)*v(gate_low)*pow(0.5, (time - 74.49n)/20n)*(1 - 2*v(ffq)/v(vdda))

* MEMORY CYCLES AND SWING
* The memory cycles take turns: 50 mV above the high search's level, that level, 50 mV below
* the low search's level, that level. The swing flips its sign at every falling clock edge,
* so each driven decision follows one of the opposite sign.
Vabove above 0 PULSE(0 50m 53.5n 100p 100p 4.9n 20n 6)
Vbelow below 0 PULSE(0 50m 63.5n 100p 100p 4.9n 20n 6)
Vpick pick 0 PULSE(1 0 63.5n 100p 100p 9.9n 20n 6)
Vswing swing 0 PWL(0 0 38.5n 0 38.6n -13.5m 43.5n -13.5m 43.6n 13.5m 48.5n 13.5m 48.6n -13.5m 53.5n -13.5m 53.6n 0)
Evid vid 0 vol = 'threshold + v(start) + v(search) + v(swing) + v(above) - v(below) + v(pick)*v(search_high) + (1 - v(pick))*v(search_low)'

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
save clk q ffq sp0 sn0 vid xdut.pam xdut.pap
let half = supply/2
let target = 12.5m
let start = 0
let zero = 0
let centre = 0
let drive = 13.5m
let pin_start = 0
let output_start = 0
let pin_gain = 0
let output_gain = 0
let lower = 0
let upper = 0
let lower_tested = 0
let upper_tested = 0
let pin_lower = 0
let pin_upper = 0
let pin_trip = 0
let found = 0
let overshoot = -supply
let reached = 0
let memory_found = 1
let pin_trip_high = 0
let pin_trip_low = 0
let high_lower = 0
let high_upper = 0
let low_lower = 0
let low_upper = 0
let high_lower_tested = 0
let high_upper_tested = 0
let low_lower_tested = 0
let low_upper_tested = 0

* PIN AND PREAMPLIFIER ZERO
* Two operating points with the clock low, at the threshold and 5 mV above it, give the
* source at which the pins read zero and the one at which the preamplifier outputs balance.
* The trip point lies within about 2 mV of the second, as in comparator_offset, so the
* trip search spans 3 mV each way around it.
op
let pin_start = v(sp0) - v(sn0)
let output_start = v(xdut.pap) - v(xdut.pam)
alter vstart dc = 5m
op
let pin_gain = (v(sp0) - v(sn0) - pin_start)/5m
let output_gain = (v(xdut.pap) - v(xdut.pam) - output_start)/(v(sp0) - v(sn0) - pin_start)
let zero = threshold - pin_start/pin_gain
let start = -output_start/output_gain/pin_gain
alter vstart dc = $&start

* SEARCH RUN
* A lead decision from the operating point, the trip search (six decisions to 0.09 mV at
* the source), the drive calibration and the two memory searches (six decisions each,
* 3 mV each way). Pin differences are interpolated 50 ps before each rising edge.
tran 50p 174.35n
let overshoot = max(overshoot, max(vecmax(v(xdut.pam)), vecmax(v(xdut.pap))) - supply)

* TRIP POINT
let edge = 1n
let cycle = 0
repeat 6
  let edge = edge + 5n
  if cycle eq 1
    let edge = edge + 5n
  end
  let cycle = cycle + 1
  let read = edge - 50p
  let index = floor(mean(time lt read)*length(time) + 0.5) - 1
  let weight = (read - time[index])/(time[index + 1] - time[index])
  let pin = v(sp0)[index] - v(sn0)[index] + weight*(v(sp0)[index + 1] - v(sn0)[index + 1] - v(sp0)[index] + v(sn0)[index])
  let level = v(vid)[index] + weight*(v(vid)[index + 1] - v(vid)[index])
  let held = floor(mean(time lt (edge + 3.3n))*length(time) + 0.5) - 1
  if v(ffq)[held] gt half
    let upper = level
    let pin_upper = pin
    let upper_tested = 1
  else
    let lower = level
    let pin_lower = pin
    let lower_tested = 1
  end
end
let centre = (lower + upper)/2
let pin_trip = (pin_lower + pin_upper)/2
let found = lower_tested & upper_tested & (abs(start) lt 48m) & (abs(zero - threshold) lt 48m)

* DRIVE CALIBRATION
* The sections do not pass a source step one to one within the half cycle, so the drive
* is rescaled to put 12.5 mV beyond the trip point on the pins before each measured edge.
let reached = 0
let edge = 41n
repeat 2
  let edge = edge + 5n
  let read = edge - 50p
  let index = floor(mean(time lt read)*length(time) + 0.5) - 1
  let weight = (read - time[index])/(time[index + 1] - time[index])
  let pin = v(sp0)[index] - v(sn0)[index] + weight*(v(sp0)[index + 1] - v(sn0)[index + 1] - v(sp0)[index] + v(sn0)[index])
  let reached = reached + abs(pin - pin_trip)/2
end
let drive = drive*target/reached

* DECISION MEMORY
* The trip points are read at the pins, so the front end's own settling stays out of the shift.
let edge = 61n
repeat 6
  let read = edge - 50p
  let index = floor(mean(time lt read)*length(time) + 0.5) - 1
  let weight = (read - time[index])/(time[index + 1] - time[index])
  let pin = v(sp0)[index] - v(sn0)[index] + weight*(v(sp0)[index + 1] - v(sn0)[index + 1] - v(sp0)[index] + v(sn0)[index])
  let held = floor(mean(time lt (edge + 3.3n))*length(time) + 0.5) - 1
  if v(ffq)[held] gt half
    let high_upper = pin
    let high_upper_tested = 1
  else
    let high_lower = pin
    let high_lower_tested = 1
  end
  let read = edge + 10n - 50p
  let index = floor(mean(time lt read)*length(time) + 0.5) - 1
  let weight = (read - time[index])/(time[index + 1] - time[index])
  let pin = v(sp0)[index] - v(sn0)[index] + weight*(v(sp0)[index + 1] - v(sn0)[index + 1] - v(sp0)[index] + v(sn0)[index])
  let held = floor(mean(time lt (edge + 13.3n))*length(time) + 0.5) - 1
  if v(ffq)[held] gt half
    let low_upper = pin
    let low_upper_tested = 1
  else
    let low_lower = pin
    let low_lower_tested = 1
  end
  let edge = edge + 20n
end
let memory_found = high_lower_tested & high_upper_tested & low_lower_tested & low_upper_tested
let pin_trip_high = (high_lower + high_upper)/2
let pin_trip_low = (low_lower + low_upper)/2

* DECISIONS
* A 10 ps step limit keeps the decision times within 0.3 ps of those at 5 ps.
alter vsearch_on dc = 0
let shift = centre - threshold
alter vstart dc = $&shift
let negative = -drive
alter @vswing[pwl] = [ 0 $&negative 3.5n $&negative 3.6n $&drive 8.5n $&drive 8.6n $&negative ]
tran 10p 12.5n
let overshoot = max(overshoot, max(vecmax(v(xdut.pam)), vecmax(v(xdut.pap))) - supply)
let pins = v(sp0) - v(sn0) - pin_trip
let index_rise = floor(mean(time lt 5.95n)*length(time) + 0.5) - 1
let index_fall = floor(mean(time lt 10.95n)*length(time) + 0.5) - 1
let overdrive_rise_mv = pins[index_rise]*1e3
let overdrive_fall_mv = -pins[index_fall]*1e3
let q_first = v(q)[floor(mean(time lt 5.5n)*length(time) + 0.5) - 1]
let q_second = v(q)[floor(mean(time lt 10.5n)*length(time) + 0.5) - 1]
let q_third = v(q)[length(time) - 1]
let delay_rise = -1
let delay_fall = -1
meas tran delay_rise trig v(clk) val=$&half rise=2 targ v(q) val=$&half rise=1 td=5n
meas tran delay_fall trig v(clk) val=$&half rise=3 targ v(q) val=$&half fall=1 td=10n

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

* KICKBACK
* The overshoot is the highest pam or pap over both runs, clipped at vdda, so outputs that
* never rise above the supply read zero. A memory search that never tested both ends prints
* no shift.
let preamp_overshoot_v = max(overshoot, 0)
print zero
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
