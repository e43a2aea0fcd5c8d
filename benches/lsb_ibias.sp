lsb_ibias: the seven thresholds and the mean LSB on a fixed reference current

* The thresholds are the inputs at which each comparator's pins cross, from a DC
* sweep of the front end with the comparators attached. Mismatch and the
* comparators' own offsets are left out, so the figures give the LSB as the
* reference current sets it.
.param vcm = 0.6
.param ibias_ua = 10
.csparam ibias_ua = {ibias_ua}

.include $ROOT/ip/pecwin_frontend.spice
.include $ROOT/benches/ibias_reference.spice

* SUPPLY AND FIXED REFERENCE
Vdda vdda 0 {vdd}
Vclk clk 0 0
Xref ibias vdda 0 pecwin_ibias_reference tracking=0 fixed={ibias_ua*1u}
Xbias ibias vbp_sec vbp_buf vbn_pre vdda 0 pecwin_bias

* CK TRIM
* Static vdda levels, code = 2 ck_trim1 + ck_trim0, default 1.
.param ck_code = 1
Vtrim0 ck_trim0 0 {vdd*(ck_code - 2*floor(ck_code/2))}
Vtrim1 ck_trim1 0 {vdd*floor(ck_code/2)}

* INPUT, EACH SIDE THROUGH 1 KOHM
Vid vid 0 0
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

.control
set num_threads=1
save v(vid) v(sp0) v(sp1) v(sp2) v(sp3) v(sp4) v(sp5) v(sp6) v(sn0) v(sn1) v(sn2) v(sn3) v(sn4) v(sn5) v(sn6)
* 0.5 mV steps over a window that holds the outer thresholds from 6 to 14 uA
dc Vid -0.16 0.16 0.5m

* THRESHOLDS
* A comparator that never trips fails its measure with an error, which voids the run.
let gap0 = v(sp0) - v(sn0)
let gap1 = v(sp1) - v(sn1)
let gap2 = v(sp2) - v(sn2)
let gap3 = v(sp3) - v(sn3)
let gap4 = v(sp4) - v(sn4)
let gap5 = v(sp5) - v(sn5)
let gap6 = v(sp6) - v(sn6)
meas dc threshold0_v find v(vid) when gap0=0
meas dc threshold1_v find v(vid) when gap1=0
meas dc threshold2_v find v(vid) when gap2=0
meas dc threshold3_v find v(vid) when gap3=0
meas dc threshold4_v find v(vid) when gap4=0
meas dc threshold5_v find v(vid) when gap5=0
meas dc threshold6_v find v(vid) when gap6=0

* MEAN LSB
* The mean of the six spacings is the span of the outer two over six.
let lsb_mv = (threshold6_v - threshold0_v)/6*1e3
let lsb_per_ua = lsb_mv/ibias_ua
print lsb_mv lsb_per_ua
.endc
.end
