* alduo__cplxor2_dd_1 written for the netlist editor's tests in the form of a Magic extraction:
* inner nets in lower case, sources and drains in either order, wiring capacitors after the devices
.subckt alduo__cplxor2_dd_1 A A_N B B_N VGND VNB VPB VPWR X X_N
X0 X qn VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.28 pd=2.56 as=0.155 ps=1.31 w=1 l=0.15
X1 q B_N A VNB sky130_fd_pr__nfet_01v8 ad=0.10075 pd=0.96 as=0.182 ps=1.86 w=0.65 l=0.15
X2 VPWR q qn VPB sky130_fd_pr__pfet_01v8 ad=0.0651 pd=0.73 as=0.1176 ps=1.4 w=0.42 l=0.15
X3 A_N B q VNB sky130_fd_pr__nfet_01v8 ad=0.10075 pd=0.96 as=0.10075 ps=0.96 w=0.65 l=0.15
X4 VGND q X_N VNB sky130_fd_pr__nfet_01v8 ad=0.10075 pd=0.96 as=0.182 ps=1.86 w=0.65 l=0.15
X5 qn B_N A_N VNB sky130_fd_pr__nfet_01v8 ad=0.10075 pd=0.96 as=0.10075 ps=0.96 w=0.65 l=0.15
X6 q qn VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.1176 pd=1.4 as=0.0651 ps=0.73 w=0.42 l=0.15
X7 A B qn VNB sky130_fd_pr__nfet_01v8 ad=0.182 pd=1.86 as=0.10075 ps=0.96 w=0.65 l=0.15
X8 X qn VGND VNB sky130_fd_pr__nfet_01v8 ad=0.182 pd=1.86 as=0.10075 ps=0.96 w=0.65 l=0.15
X9 VPWR q X_N VPB sky130_fd_pr__pfet_01v8 ad=0.155 pd=1.31 as=0.28 ps=2.56 w=1 l=0.15
Cw0 A q 3.1e-16
Cw1 q qn 5.7e-16
Cw2 X VGND 1.6e-16
Cw3 X_N qn 4.6e-17
Cw4 VNB VPB 1.9e-15
.ends alduo__cplxor2_dd_1
