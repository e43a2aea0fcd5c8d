Pecwin whole converter, slow ramp across the window

.param fs_mhz = 200
.param ibias_tracking = 1
.param period = {1u/fs_mhz}
.param edge = 100p
.param vcm = 0.6
* The span covers the outer thresholds at the widest LSB of every corner (79 mV)
* and of the fixed-reference run (89 mV at ss_hot). 4 conversions an LSB at
* 200 MS/s give every inner code three conversions or more, and the datasheet plot
* runs at 9. The reading edge of the last conversion lies two periods into the tail.
.param span = 0.1
.param conversions_per_lsb = 4
.param settle = 25n
.param ramp = {2*span/25m*conversions_per_lsb*5n}
.param tail = 15n
.param tstop = {settle + ramp + tail}

.include $ROOT/ip/pecwin_adc.spice
.include $ROOT/build/encoder/pecwin_encoder.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* SUPPLIES
* Each IP supply has its own source so that its current can be read.
Vdda vdda 0 {vdd}
Vddd vddd 0 {vdd}
Vref vref 0 {vdd}

* CK TRIM
* Static vdda levels, code = 2 ck_trim1 + ck_trim0, default 1.
.param ck_code = 1
Vtrim0 ck_trim0 0 {vdd*(ck_code - 2*floor(ck_code/2))}
Vtrim1 ck_trim1 0 {vdd*floor(ck_code/2)}

* REFERENCE CURRENT
.include $ROOT/benches/ibias_reference.spice
Xref ibias vref 0 pecwin_ibias_reference tracking={ibias_tracking}

* INPUT RAMP, EACH SIDE THROUGH 1 KOHM
Bvid vid 0 v = (time < settle) ? -span : ((time < settle + ramp) ? -span + 2*span*(time - settle)/ramp : span)
Evinp srcp 0 vol = 'vcm + 0.5*v(vid)'
Evinn srcn 0 vol = 'vcm - 0.5*v(vid)'
Rsrcp srcp vinp 1k
Rsrcn srcn vinn 1k

* CLOCK AND RESET
Vclk clksrc 0 pulse(0 {vdd} {period/2} {edge} {edge} {period/2 - edge} {period})
Rclk clksrc clk 50
* rst_n rises 0.5 ns after a rising edge, clear of the falling edge that clocks
* every encoder register
Vrst rstsrc 0 pwl(0 0 {3.5*period + 0.5n} 0 {3.5*period + 0.5n + edge} {vdd})
Rrst rstsrc rst_n 1k

* CONVERTER
Xadc vinp vinn clk rst_n ibias ck_trim0 ck_trim1 code0 code1 code2 over under vdda 0 vddd 0 pecwin_adc

* OUTPUT LOADS
Cl0 code0 0 10f
Cl1 code1 0 10f
Cl2 code2 0 10f
Clover over 0 10f
Clunder under 0 10f

.control
set wr_singlescale
set wr_vecnames
save v(vid) v(clk) v(code0) v(code1) v(code2) v(over) v(under) i(vdda) i(vddd)
* A 20 ps step gave the same transitions and power within 0.1% at tt, at
* three times the run time.
tran 100p $&tstop
let vid = v(vid)
let clk = v(clk)
let code0 = v(code0)
let code1 = v(code1)
let code2 = v(code2)
let over = v(over)
let under = v(under)
let idda = i(vdda)
let iddd = i(vddd)
wrdata adc_ramp.txt vid clk code0 code1 code2 over under idda iddd
.endc

.csparam tstop = {tstop}
.end
