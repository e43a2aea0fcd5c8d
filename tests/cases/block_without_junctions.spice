.subckt broken a b vdd vss
XM1 a b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29
+ pd=2.58 ps=2.58
XM2 a b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ps=2.58
Vbad a vss 0.5
C1 a vss 1p
Cw_a a vss 5f
XR a b vss sky130_fd_pr__res_high_po w=0.69 l=2
.ends
