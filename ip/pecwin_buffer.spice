.subckt pecwin_buffer vinp vinn vbp_buf fp fn vdda vssa

* FOLLOWERS
* Each body is tied to its own source in its own n-well, so the gain has no body effect.
* The width buys gm in moderate inversion for the 7 C01 that the section tops present to fp
* below the mirror pole, and keeps fp under 1.40 V at ss and -40 C.
XMfp vssa vinp fp fp sky130_fd_pr__pfet_01v8_lvt w=120 l=0.42 nf=24 ad=17.4 as=18.85 pd=126.96 ps=137.54
XMfn vssa vinn fn fn sky130_fd_pr__pfet_01v8_lvt w=120 l=0.42 nf=24 ad=17.4 as=18.85 pd=126.96 ps=137.54

* LOAD SOURCES
* 44 times the bias diode, about 390 uA at tt. The seven sections draw about 140 uA of
* it, which leaves the follower about 255 uA, the gm that the extracted fp load needs.
* Short L keeps the drain capacitance on fp small and Vdsat low.
XMlp fp vbp_buf vdda vdda sky130_fd_pr__pfet_01v8 w=160 l=0.35 nf=32 ad=23.2 as=24.65 pd=169.28 ps=179.86
XMln fn vbp_buf vdda vdda sky130_fd_pr__pfet_01v8 w=160 l=0.35 nf=32 ad=23.2 as=24.65 pd=169.28 ps=179.86
.ends
