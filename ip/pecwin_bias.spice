.subckt pecwin_bias ibias vbp_sec vbp_buf vbn_pre vdda vssa

* REFERENCE DIODE
XMnref ibias ibias vssa vssa sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1 ; long L for the copies, wide for a low Vdsat

* SECTION SOURCE DIODE
XMnsec vbp_sec ibias vssa vssa sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1 ; 10 uA, saturated down to vbp_sec near 0.16 V at ss and -40 C
XMpsec vbp_sec vbp_sec vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1 ; copied 1:1 by every section source

* FOLLOWER LOAD DIODE
XMnbuf vbp_buf ibias vssa vssa sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1 ; 10 uA, same as the reference
XMpbuf vbp_buf vbp_buf vdda vdda sky130_fd_pr__pfet_01v8 w=3.6 l=0.35 ad=1.044 as=1.044 pd=8.78 ps=8.78 nf=1 ; 1/44 of a follower load

* PREAMP TAIL DIODE
XMppre vbn_pre vbp_sec vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1 ; copy of the section diode, 10 uA
XMnpre vbn_pre vbn_pre vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 ; tail reference for the comparators
.ends
