comparator decision time at 12.5 mV overdrive

.include $ROOT/benches/ibias_reference.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param vtop = 1.2  $ follower output level at tt
.param vod = 12.5m
.param vlow = {vtop - vod/2}
.param vhigh = {vtop + vod/2}
.csparam supply = {vdd}

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Xref ibias vdd 0 pecwin_ibias_reference
Xbias ibias vbp_sec vbp_buf vbn_pre vdd 0 pecwin_bias

* SECTION DRIVE
* The sign flips at every falling clock edge, so each decision follows one of the opposite sign.
Vfp fps 0 PWL(0 {vlow} 4.5n {vlow} 4.6n {vhigh} 9.5n {vhigh} 9.6n {vlow})
Vfn fns 0 PWL(0 {vhigh} 4.5n {vhigh} 4.6n {vlow} 9.5n {vlow} 9.6n {vhigh})
Rfp fps fpx 250  $ follower output resistance
Rfn fns fnx 250
Xsp fpx fnx inp vbp_sec vdd 0 pecwin_section units=4
Xsn fnx fpx inn vbp_sec vdd 0 pecwin_section units=4

* CLOCK
Vclk clk_src 0 PULSE(0 {vdd} 2n 100p 100p 2.4n 5n)
Xclk1 clk_src 0 0 vdd vdd clk_b sky130_fd_sc_hd__inv_2
Xclk2 clk_b 0 0 vdd vdd clk sky130_fd_sc_hd__inv_4

* COMPARATOR, WIRE AND ENCODER FLIP-FLOPS
Xdut inp inn clk vbn_pre q qb vdd 0 pecwin_comparator
Cwire_q q 0 5f
Cwire_qb qb 0 5f
Xffq clk q vdd 0 0 vdd vdd ffq sky130_fd_sc_hd__dfrtn_1
Xffqb clk qb vdd 0 0 vdd vdd ffqb sky130_fd_sc_hd__dfrtn_1

.control
save clk q inp inn
let half = supply/2
let target = 12.5m

* DRIVE CALIBRATION
* The sections do not pass a source step one to one within the half cycle, so the
* drive is rescaled once to put exactly 12.5 mV on the pins before each measured edge.
tran 5p 15n
let pins = v(inp) - v(inn)
let index_rise = floor(mean(time lt 6.95n)*length(time) + 0.5) - 1
let index_fall = floor(mean(time lt 11.95n)*length(time) + 0.5) - 1
let reached = (abs(pins[index_rise]) + abs(pins[index_fall]))/2
let drive = target*target/reached
alterparam vod = $&drive
reset

* DECISIONS
tran 5p 15n
let pins = v(inp) - v(inn)
let index_rise = floor(mean(time lt 6.95n)*length(time) + 0.5) - 1
let index_fall = floor(mean(time lt 11.95n)*length(time) + 0.5) - 1
let overdrive_rise_mv = pins[index_rise]*1e3
let overdrive_fall_mv = pins[index_fall]*1e3
let q_first = v(q)[floor(mean(time lt 6.5n)*length(time) + 0.5) - 1]
let q_second = v(q)[floor(mean(time lt 11.5n)*length(time) + 0.5) - 1]
let q_third = v(q)[length(time) - 1]
let delay_rise = -1
let delay_fall = -1
meas tran delay_rise trig v(clk) val=$&half rise=2 targ v(q) val=$&half rise=1 td=6n
meas tran delay_fall trig v(clk) val=$&half rise=3 targ v(q) val=$&half fall=1 td=11n

* a missed decision or a failed measure prints no figure
let decided = (q_first lt half) & (q_second gt half) & (q_third lt half)
if decided & (delay_rise gt 0) & (delay_fall gt 0)
  let decision_rise_ns = delay_rise*1e9
  let decision_fall_ns = delay_fall*1e9
  let decision_ns = max(decision_rise_ns, decision_fall_ns)
  print decision_rise_ns decision_fall_ns decision_ns overdrive_rise_mv overdrive_fall_mv
else
  echo comparator_delay: no valid decision
end
.endc

.end
