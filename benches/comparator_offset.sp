comparator offset at the comparator pins by bisection

.include $ROOT/benches/ibias_reference.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param vtop = 1.2  $ follower output level at tt
.param vdiff = 0
.csparam supply = {vdd}

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Xref ibias vdd 0 pecwin_ibias_reference
Xbias ibias vbp_sec vbp_buf vbn_pre vdd 0 pecwin_bias

* SECTION DRIVE
Vfp fps 0 {vtop + vdiff/2}
Vfn fns 0 {vtop - vdiff/2}
Rfp fps fpx 250  $ follower output resistance
Rfn fns fnx 250
Xsp fpx fnx inp vbp_sec vdd 0 pecwin_section units=4
Xsn fnx fpx inn vbp_sec vdd 0 pecwin_section units=4

* CLOCK
Vclk clk_src 0 PULSE(0 {vdd} 1n 100p 100p 2.4n 5n)
Xclk1 clk_src 0 0 vdd vdd clk_b sky130_fd_sc_hd__inv_2
Xclk2 clk_b 0 0 vdd vdd clk sky130_fd_sc_hd__inv_4

* COMPARATOR, WIRE AND ENCODER FLIP-FLOPS
Xdut inp inn clk vbn_pre q qb vdd 0 pecwin_comparator
Cwire_q q 0 5f
Cwire_qb qb 0 5f
Xffq clk q vdd 0 0 vdd vdd ffq sky130_fd_sc_hd__dfrtn_1
Xffqb clk qb vdd 0 0 vdd vdd ffqb sky130_fd_sc_hd__dfrtn_1

.control
save q inp inn
let half = supply/2

* Each step runs three clock cycles at one drive and keeps the last decision. The pin
* difference is read just before the last rising edge, where kickback has died out.
let lower = -48m
let upper = 48m
let lower_tested = 0
let upper_tested = 0
let pin_lower = 0
let pin_upper = 0

* BISECTION
repeat 9
  let drive = (lower + upper)/2
  alterparam vdiff = $&drive
  reset
  tran 10p 13.9n
  let index = floor(mean(time lt 10.95n)*length(time) + 0.5) - 1
  let pin = v(inp)[index] - v(inn)[index]
  if v(q)[length(time) - 1] gt half
    let upper = drive
    let pin_upper = pin
    let upper_tested = 1
  else
    let lower = drive
    let pin_lower = pin
    let lower_tested = 1
  end
end

* A bracket end that was never tested means the trip point lies outside the search
* range, so no figure is printed and the run fails.
let width = pin_upper - pin_lower
if lower_tested & upper_tested & (width gt 0) & (width le 0.2m)
  let offset_mv = (pin_lower + pin_upper)/2*1e3
  let source_trip_mv = (lower + upper)/2*1e3
  print offset_mv source_trip_mv
else
  echo comparator_offset: trip point not found
end
.endc

.end
