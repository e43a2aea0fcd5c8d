.subckt pecwin_clock clk_in clk_cmp clk_dig vddd vssd

* INPUT SQUARING
* The first inverter is kept small because it conducts through the slow input
* edge, so its short-circuit current is most of what it draws.
XMnin sq1 clk_in vssd vssd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; small input load, short-circuit current through 200 ps edges
XMpin sq1 clk_in vddd vddd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; three times the nfet for a mid-rail threshold
XMnmid sq2 sq1 vssd vssd sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; fanout of three onto both branches
XMpmid sq2 sq1 vddd vddd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; three times the nfet

* COMPARATOR BRANCH
XMncmp1 cmpb sq2 vssd vssd sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; fanout near three into the last stage
XMpcmp1 cmpb sq2 vddd vddd sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58 ; three times the nfet
XMncmp2 clk_cmp cmpb vssd vssd sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; 76 ps fall into seven clock pins, each with its preamplifier reset switches, and 40 fF of wire
XMpcmp2 clk_cmp cmpb vddd vddd sky130_fd_pr__pfet_01v8 w=34 l=0.15 ad=9.86 as=9.86 pd=68.58 ps=68.58 ; rise within 10 ps of the fall at tt

* ENCODER BRANCH
XMndig1 digb sq2 vssd vssd sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 ; light first stage to delay this branch like the comparator one
XMpdig1 digb sq2 vddd vddd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78 ; three times the nfet
XMndig2 clk_dig digb vssd vssd sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 75 ps fall into twelve flop clock pins and 20 fF of wire
XMpdig2 clk_dig digb vddd vddd sky130_fd_pr__pfet_01v8 w=6.8 l=0.15 ad=1.972 as=1.972 pd=14.18 ps=14.18 ; rise within 10 ps of the fall at tt
.ends
