frontend_noise: input-referred noise at comparator 0, front end with the preamplifiers

* ngspice has no periodic noise analysis, so the latch cannot be run clocked. The
* comparators sit in their reset phase (clk low), where every preamplifier runs and
* its outputs load the latch inputs. The figures are an estimate from .noise.
.param vcm = 0.6
.param threshold = -75m

.include $ROOT/ip/pecwin_frontend.spice
.include $ROOT/benches/ibias_reference.spice

* .noise refuses KLU
.options sparse

* SUPPLY AND BIAS
Vdda vdda 0 {vdd}
Vclk clk 0 0
Xref ibias vdda 0 pecwin_ibias_reference
Xbias ibias vbp_sec vbp_buf vbn_pre vdda 0 pecwin_bias

* CK TRIM
* Static vdda levels, code = 2 ck_trim1 + ck_trim0, default 1.
.param ck_code = 1
Vtrim0 ck_trim0 0 {vdd*(ck_code - 2*floor(ck_code/2))}
Vtrim1 ck_trim1 0 {vdd*floor(ck_code/2)}
Cw_vbn_pre vbn_pre 0 30f

* INPUT AT COMPARATOR 0'S THRESHOLD, EACH SIDE THROUGH 1 KOHM
* Comparator 0 hangs on sn0, a seven-unit section, the farthest comparator input
* along with sp6 of its mirror image, comparator 6.
Vid vid 0 dc {threshold} ac 1
Esrcp srcp 0 vol = 'vcm + 0.5*v(vid)'
Esrcn srcn 0 vol = 'vcm - 0.5*v(vid)'
Rsrcp srcp vinp 1k
Rsrcn srcn vinn 1k

* FRONT END AND COMPARATORS
Xfe vinp vinn vbp_buf vbp_sec ck_trim0 ck_trim1 sp0 sp1 sp2 sp3 sp4 sp5 sp6 sn0 sn1 sn2 sn3 sn4 sn5 sn6 vdda 0 pecwin_frontend
Xcmp0 sp0 sn0 clk vbn_pre q0 qb0 vdda 0 pecwin_comparator
Xcmp1 sp1 sn1 clk vbn_pre q1 qb1 vdda 0 pecwin_comparator
Xcmp2 sp2 sn2 clk vbn_pre q2 qb2 vdda 0 pecwin_comparator
Xcmp3 sp3 sn3 clk vbn_pre q3 qb3 vdda 0 pecwin_comparator
Xcmp4 sp4 sn4 clk vbn_pre q4 qb4 vdda 0 pecwin_comparator
Xcmp5 sp5 sn5 clk vbn_pre q5 qb5 vdda 0 pecwin_comparator
Xcmp6 sp6 sn6 clk vbn_pre q6 qb6 vdda 0 pecwin_comparator

* SECTION NODE TO COMPARATOR WIRE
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

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set filetype=ascii
option numdgt=7

* NOISE AT THE PINS AND AT THE PREAMPLIFIER OUTPUT
* The band ends at 10 GHz, well past the preamplifier output pole near 1 GHz, so it
* holds all the noise that reaches the latch. It starts at 1 MHz, because slower
* noise stays put over hundreds of conversions and acts as a drifting offset. That
* part is integrated apart below. Each run leaves its spectrum plot and then its
* integrated plot, which holds one total for every noise source.
noise v(sp0, sn0) Vid dec 20 1meg 10g 1
write frontend_noise_pins_totals.txt
setplot previous
let density = onoise_spectrum
wrdata frontend_noise_pins.txt density

noise v(xcmp0.pap, xcmp0.pam) Vid dec 20 1meg 10g 1
write frontend_noise_preamp_totals.txt
setplot previous
let density = onoise_spectrum
wrdata frontend_noise_preamp.txt density

* FLICKER BELOW THE BAND
noise v(xcmp0.pap, xcmp0.pam) Vid dec 20 1k 1meg 1
write frontend_noise_flicker_totals.txt

* GAIN FROM THE INPUT
* A save list would leave .noise without data, so it comes after the noise runs.
save v(sp0) v(sn0) v(xcmp0.pap) v(xcmp0.pam)
ac dec 20 1k 10g
let pins = mag(v(sp0) - v(sn0))
let preamp = mag(v(xcmp0.pap) - v(xcmp0.pam))
wrdata frontend_noise_gain.txt pins preamp
.endc
.end
