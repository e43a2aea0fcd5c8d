* The cells of bench frontend_noise
* pecwin_frontend, extracted by Magic
.subckt pecwin_frontend vinp vinn vbp_buf vbp_sec sp0 sn0 vdda vssa
X1 vssa vinp fp fp sky130_fd_pr__pfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29
+ w=5 l=0.42
X2 fp vbp_buf vdda vdda sky130_fd_pr__pfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.35
X3 fp sp0 vssa sky130_fd_pr__res_high_po_1p41 l=7.37
X4 sp0 xsp0_mi vssa vssa sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.58 as=0.725 ps=5.58 w=2.5 l=1.5
X5 xsp0_mi vbp_sec vdda vdda sky130_fd_pr__pfet_01v8 ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=4
C0 fp vssa 119f
.ends
.subckt pecwin_comparator inp inn clk vbn_pre q qb vdda vssa
XMip pam inp tail vssa sky130_fd_pr__nfet_01v8 w=3 l=0.6 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends
