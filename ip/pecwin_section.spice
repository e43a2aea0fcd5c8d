.subckt pecwin_section top opp out vbp_sec vdda vssa units=1

* Ru I is 12.5 mV times the follower gain (0.927), with the 10.6 uA that the mirror sinks
* at tt because its output sits at a higher Vds than its input. Each unit is split over two
* strips of 0.69 um body at 471 Ohm/um (tt), less the 0.247 um that the PDK adds to each.
.param ru = 1084
.param lstrip = {units*ru/2/471.0 - 0.247}

* REFERENCE RESISTOR
XRa top mid vssa sky130_fd_pr__res_high_po w=0.69 l={lstrip}
XRb mid out vssa sky130_fd_pr__res_high_po w=0.69 l={lstrip}

* MIRROR INPUT
XMsrc mi vbp_sec vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 ; 16 um2 for about 1% source mismatch
XMin mi mi vssa vssa sky130_fd_pr__nfet_01v8 w=5 l=0.7 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1 ; 3.5 um2 at gm/I of 18, sized for matching

* MIRROR OUTPUT
XMout1 out mi vssa vssa sky130_fd_pr__nfet_01v8 w=5 l=0.7 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1 ; unit copy of the input
XMout2 out mi vssa vssa sky130_fd_pr__nfet_01v8 w=5 l=0.7 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1 ; unit copy of the input

* CANCELLATION CAPACITOR
XCk mi opp sky130_fd_pr__cap_mim_m3_1 w=2.17 l=2.17 ; g of 0.55 at tt, which keeps cap-high peaking near 0.75 dB
.ends
