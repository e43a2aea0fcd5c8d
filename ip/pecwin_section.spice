.subckt pecwin_section top opp out vbp_sec ck_trim0 ck_trim1 vdda vssa units=1

* Ru I is 12.5 mV times the follower gain (0.922 at tt), with the 20.45 uA that the mirror
* sinks at tt, so Ru = 11.53 mV / 20.45 uA = 564 Ohm. Each unit is split over two strips of
* 1.41 um body at 230.3 Ohm/um (tt), less the 0.247 um that the PDK adds to each. The
* one-unit strip is then 0.98 um long, above the 0.5 um minimum of the PDK generator.
.param ru = 564
.param lstrip = {units*ru/2/230.3 - 0.247}

* REFERENCE RESISTOR
XRa top mid vssa sky130_fd_pr__res_high_po w=1.41 l={lstrip}
XRb mid out vssa sky130_fd_pr__res_high_po w=1.41 l={lstrip}

* MIRROR INPUT
XMsrc mi vbp_sec vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1 ; copy of the bias diode, 10 uA, 0.8% current error
XMin mi mi vssa vssa sky130_fd_pr__nfet_01v8 w=2.5 l=1.5 ad=0.725 as=0.725 pd=5.58 ps=5.58 nf=1 ; gm/I near 9 at 10 uA, half the ratio error of gm/I 18 at the same gm

* MIRROR OUTPUT
XMout1 out mi vssa vssa sky130_fd_pr__nfet_01v8 w=2.5 l=1.5 ad=0.725 as=0.725 pd=5.58 ps=5.58 nf=1 ; unit copy of the input
XMout2 out mi vssa vssa sky130_fd_pr__nfet_01v8 w=2.5 l=1.5 ad=0.725 as=0.725 pd=5.58 ps=5.58 nf=1 ; unit copy of the input

* CANCELLATION CAPACITOR
* Ck is a fixed part and two trim weights, code = 2 ck_trim1 + ck_trim0. Code 1 gives
* the 2.3 um square of the untrimmed design at tt (12.0 fF), and each code step adds
* 2.6 fF, a g step of 0.11 at ff_cold to 0.19 at ss_cold. The unit is the 1 um square
* that the MIM width rule allows. Every unit keeps its top plate on the mirror input.
XCk mi opp sky130_fd_pr__cap_mim_m3_1 w=2.01 l=2.01 ; 9.33 fF at tt, code 0
XCu0 mi b0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 ; weight 1, 2.65 fF at tt
XCu1a mi b1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 ; weight 2 as two unit squares, so the ratio holds at every MIM corner
XCu1b mi b1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1

* TRIM SWITCHES
* On the opposite-phase side. An nfet on the mirror input sees 0.8 V of gate drive with
* the input near 0.82 V above its body at ss and -40 C, and does not turn on. A pfet_01v8_lvt
* from fp or fn (0.85 to 1.4 V) has 0.4 V or more of overdrive at every corner. Ron Cu stays
* under 70 ps, and an open unit leaves its bottom plate on the switch junction.
XMt0 b0 ck_trimb0 opp vdda sky130_fd_pr__pfet_01v8_lvt w=0.7 l=0.35 ad=0.203 as=0.203 pd=1.98 ps=1.98 nf=1 ; 19 kOhm at ff, 105 C, fp at 0.85 V
XMt1 b1 ck_trimb1 opp vdda sky130_fd_pr__pfet_01v8_lvt w=1.4 l=0.35 ad=0.406 as=0.406 pd=3.38 ps=3.38 nf=1 ; twice the unit switch for the same RC

* TRIM INVERTERS
* The pfet switches close on a low gate, and the trim inputs are active high.
XMi0n ck_trimb0 ck_trim0 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 ; static, minimum size
XMi0p ck_trimb0 ck_trim0 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XMi1n ck_trimb1 ck_trim1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XMi1p ck_trimb1 ck_trim1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
.ends
