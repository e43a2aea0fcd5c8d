.subckt pecwin_bias ibias vbp_sec vbp_buf vbn_pre vdda vssa

* Every nfet copy of ibias is a self-cascoded pair, the same as the reference diode.
* The lower device sinks at the reference's own drain voltage (60 to 90 mV) whatever
* its copy's output does, which the section-source diode pulls to 0.54 V at ss, -40 C
* and low passives, where a lone device 0.6 V below the reference lost 11%.

* REFERENCE DIODE
XMnref r ibias vssa vssa sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1 ; long L for the copies, wide for a low Vdsat
XMnrefc ibias ibias r vssa sky130_fd_pr__nfet_01v8 w=64 l=2 ad=18.56 as=18.56 pd=128.58 ps=128.58 nf=1 ; four times as wide, holds the lower device near the triode edge

* SECTION SOURCE DIODE
XMnsec s ibias vssa vssa sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1 ; copy of XMnref
XMnsecc vbp_sec ibias s vssa sky130_fd_pr__nfet_01v8 w=64 l=2 ad=18.56 as=18.56 pd=128.58 ps=128.58 nf=1 ; copy of XMnrefc, saturated down to vbp_sec near 0.2 V
XMpsec vbp_sec vbp_sec vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1 ; lvt for 1.08 V of Vsg at ss and -40 C against 1.52 V, copied 1:1 by every section source

* FOLLOWER LOAD DIODE
XMnbuf b ibias vssa vssa sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1 ; copy of XMnref, 10 uA
XMnbufc vbp_buf ibias b vssa sky130_fd_pr__nfet_01v8 w=64 l=2 ad=18.56 as=18.56 pd=128.58 ps=128.58 nf=1 ; copy of XMnrefc
XMpbuf vbp_buf vbp_buf vdda vdda sky130_fd_pr__pfet_01v8 w=3.6 l=0.35 ad=1.044 as=1.044 pd=8.78 ps=8.78 nf=1 ; 1/44 of a follower load

* PREAMP TAIL DIODE
XMppre vbn_pre vbp_sec vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1 ; copy of the section diode, 10 uA
XMnpre vbn_pre vbn_pre vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 ; tail reference for the comparators
.ends
