.subckt pecwin_comparator inp inn clk vbn_pre q qb vdda vssa

* PREAMPLIFIER
* 24 kOhm drops 0.36 V at 15 uA and keeps the pair saturated up to 1.40 V common mode at 1.62 V
XRlp vdda pam vssa sky130_fd_pr__res_high_po w=0.69 l=48
XRln vdda pap vssa sky130_fd_pr__res_high_po w=0.69 l=48
* 1.8 um2 a device for an offset near 4.5 mV at 14 fF an input, gm/Id of 12 to 14 for a gain of 4 to 5
XMip pam inp tail vssa sky130_fd_pr__nfet_01v8 w=3 l=0.6 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMin pap inn tail vssa sky130_fd_pr__nfet_01v8 w=3 l=0.6 ad=0.87 as=0.87 pd=6.58 ps=6.58
* three times the w=2 l=0.5 bias diode, 30 uA at tt
XMtail tail vbn_pre vssa vssa sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58

* STRONGARM LATCH
* clocked tail as wide as the inputs, so it does not limit the evaluation current
XMclk lt clk vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 2 um2 inputs hold the latch offset near 7 mV, 1.3 mV at the comparator input
XMlp dm pap lt vssa sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMln dp pam lt vssa sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* cross-coupled pairs at l=0.25 for matching, at a cost of under 0.1 ns at tt
XMnm om op dm vssa sky130_fd_pr__nfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMnp op om dp vssa sky130_fd_pr__nfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpm om op vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpp op om vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
* minimum reset switches, which restore all four nodes well within the low half cycle
XMrom om clk vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrop op clk vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrdm dm clk vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrdp dp clk vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* OUTPUT BUFFERS
* The latch outputs drive the SR latch through two inverters each. Loaded directly, the NAND
* inputs present a capacitance that depends on the held decision and give about 15 mV of hysteresis.
* small first inverters, both reset to the same state, so the latch sees equal loads
XMa1n omb om vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMa1p omb om vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMb1n opb op vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMb1p opb op vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* second inverters drive one NAND input each
XMa2n sb omb vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMa2p sb omb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMb2n rb opb vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMb2p rb opb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* SR LATCH
* w=1 drives the encoder flip-flop and its wire
XMqn1 q sb qx vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMqn2 qx qb vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMqp1 q sb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMqp2 q qb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMbn1 qb rb bx vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMbn2 bx q vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMbp1 qb rb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMbp2 qb q vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PREAMPLIFIER RESET
* At every reset the latch input pair's channel charge returns to pam and pap, which the 24 kOhm
* loads alone let rise up to 0.8 V above vdda. Each output is held at vdda from the falling clock
* edge until dm and dp are back high. rd is already low from the evaluation, so the hold starts with
* the clock edge itself (a switch gated through two logic stages let 0.22 V through at ff_cold).
* clocked switches at vdda, small so the clock pin load only doubles
XMtm km clk vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMtp kp clk vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* released switches at the outputs, wide since their own capacitance takes most of the kickback
* charge, and off while the outputs track, so km and kp do not load them
XMbm pam rd km vdda sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMbp pap rd kp vdda sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58

* RELEASE
* One rd = dm and dp for both outputs. Released by their own latch nodes, the outputs followed
* the last decision and the memory shift read 0.84 mV at tt.
XMgm nd dm vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum load on the latch nodes
XMgp nd dp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMgnm nd dm ng vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMgnp ng dp vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMrn rd nd vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum, since rd may fall at any time in the evaluation
* weak pull-up, releasing the outputs 0.6 to 1.1 ns after the clock edge, when lt has stopped
* rising; a pull-up twice as strong raised the overshoot at ff_cold from 62 to 71 mV
XMrp rd nd vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends
