.subckt pecwin_section top opp out vbp_sec vdda vssa units=1

* Ru I is 12.5 mV times the follower gain (0.921 at tt), with the 19.7 uA that the mirror
* sinks at tt, so Ru = 11.51 mV / 19.7 uA = 585 Ohm. Each unit is split over two strips of
* 1.41 um body at 230.3 Ohm/um (tt), less the 0.247 um that the PDK adds to each. The
* one-unit strip is then 1.02 um long, above the 0.5 um minimum of the PDK generator.
.param ru = 585
.param lstrip = {units*ru/2/230.3 - 0.247}

* REFERENCE RESISTOR
XRa top mid vssa sky130_fd_pr__res_high_po w=1.41 l={lstrip}
XRb mid out vssa sky130_fd_pr__res_high_po w=1.41 l={lstrip}

* MIRROR INPUT
XMsrc mi vbp_sec vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1 ; copy of the bias diode, 10 uA, 0.8% current error
XMin mi mi vssa vssa sky130_fd_pr__nfet_01v8 w=2.5 l=1.5 ad=0.725 as=0.725 pd=5.58 ps=5.58 nf=1 ; gm/I near 9 at 10 uA, half the ratio error of gm/I 18 at the same gm

* MIRROR OUTPUT
XMout1 out mi vssa vssa sky130_fd_pr__nfet_01v8 w=2.5 l=1.5 ad=0.725 as=0.725 pd=5.58 ps=5.58 nf=1 ; unit copy of the input
XMout2 out mi vssa vssa sky130_fd_pr__nfet_01v8 w=2.5 l=1.5 ad=0.725 as=0.725 pd=5.58 ps=5.58 nf=1 ; unit copy of the input

* CANCELLATION CAPACITOR
XCk mi opp sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3 ; g of 0.6 to 0.73 at the cap-high corners on the extracted core
.ends
