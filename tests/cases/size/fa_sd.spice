* alduo__fa_sd_1 written for the netlist editor's tests in the form of a Magic extraction:
* inner nets in lower case, sources and drains in either order, wiring capacitors after the devices
.subckt alduo__fa_sd_1 A B CI CO CO_N S S_N VGND VNB VPB VPWR
X0 a_n A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.182 pd=1.86 as=0.10075 ps=0.96 w=0.65 l=0.15
X1 VPWR A a_n VPB sky130_fd_pr__pfet_01v8 ad=0.1302 pd=1.15 as=0.2352 ps=2.24 w=0.84 l=0.15
X2 VGND B b_n VNB sky130_fd_pr__nfet_01v8 ad=0.10075 pd=0.96 as=0.182 ps=1.86 w=0.65 l=0.15
X3 b_n B VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.2352 pd=2.24 as=0.1302 ps=1.15 w=0.84 l=0.15
X4 ci_n CI VGND VNB sky130_fd_pr__nfet_01v8 ad=0.182 pd=1.86 as=0.10075 ps=0.96 w=0.65 l=0.15
X5 ci_n CI VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.2352 pd=2.24 as=0.1302 ps=1.15 w=0.84 l=0.15
X6 h b_n A VNB sky130_fd_pr__nfet_01v8 ad=0.0651 pd=0.73 as=0.1176 ps=1.4 w=0.42 l=0.15
X7 a_n B h VNB sky130_fd_pr__nfet_01v8 ad=0.0651 pd=0.73 as=0.0651 ps=0.73 w=0.42 l=0.15
X8 h_n b_n a_n VNB sky130_fd_pr__nfet_01v8 ad=0.0651 pd=0.73 as=0.0651 ps=0.73 w=0.42 l=0.15
X9 A B h_n VNB sky130_fd_pr__nfet_01v8 ad=0.1176 pd=1.4 as=0.0651 ps=0.73 w=0.42 l=0.15
X10 h h_n VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.1176 pd=1.4 as=0.0651 ps=0.73 w=0.42 l=0.15
X11 VPWR h h_n VPB sky130_fd_pr__pfet_01v8 ad=0.0651 pd=0.73 as=0.1176 ps=1.4 w=0.42 l=0.15
X12 sx h ci_n VNB sky130_fd_pr__nfet_01v8 ad=0.0651 pd=0.73 as=0.1176 ps=1.4 w=0.42 l=0.15
X13 CI h_n sx VNB sky130_fd_pr__nfet_01v8 ad=0.0651 pd=0.73 as=0.0651 ps=0.73 w=0.42 l=0.15
X14 sx_n h CI VNB sky130_fd_pr__nfet_01v8 ad=0.0651 pd=0.73 as=0.0651 ps=0.73 w=0.42 l=0.15
X15 ci_n h_n sx_n VNB sky130_fd_pr__nfet_01v8 ad=0.1176 pd=1.4 as=0.0651 ps=0.73 w=0.42 l=0.15
X16 sx sx_n VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.1176 pd=1.4 as=0.0651 ps=0.73 w=0.42 l=0.15
X17 sx_n sx VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.1176 pd=1.4 as=0.0651 ps=0.73 w=0.42 l=0.15
X18 kx h CI VNB sky130_fd_pr__nfet_01v8 ad=0.0651 pd=0.73 as=0.0651 ps=0.73 w=0.42 l=0.15
X19 A h_n kx VNB sky130_fd_pr__nfet_01v8 ad=0.1176 pd=1.4 as=0.0651 ps=0.73 w=0.42 l=0.15
X20 kx_n h ci_n VNB sky130_fd_pr__nfet_01v8 ad=0.0651 pd=0.73 as=0.0651 ps=0.73 w=0.42 l=0.15
X21 a_n h_n kx_n VNB sky130_fd_pr__nfet_01v8 ad=0.1176 pd=1.4 as=0.0651 ps=0.73 w=0.42 l=0.15
X22 VPWR kx kx_n VPB sky130_fd_pr__pfet_01v8 ad=0.0651 pd=0.73 as=0.1176 ps=1.4 w=0.42 l=0.15
X23 kx kx_n VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.1176 pd=1.4 as=0.0651 ps=0.73 w=0.42 l=0.15
X24 S sx_n VGND VNB sky130_fd_pr__nfet_01v8 ad=0.182 pd=1.86 as=0.10075 ps=0.96 w=0.65 l=0.15
X25 VPWR sx_n S VPB sky130_fd_pr__pfet_01v8 ad=0.1302 pd=1.15 as=0.2352 ps=2.24 w=0.84 l=0.15
X26 S_N sx VGND VNB sky130_fd_pr__nfet_01v8 ad=0.182 pd=1.86 as=0.10075 ps=0.96 w=0.65 l=0.15
X27 S_N sx VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.2352 pd=2.24 as=0.1302 ps=1.15 w=0.84 l=0.15
X28 VGND kx_n CO VNB sky130_fd_pr__nfet_01v8 ad=0.10075 pd=0.96 as=0.182 ps=1.86 w=0.65 l=0.15
X29 CO kx_n VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.2352 pd=2.24 as=0.1302 ps=1.15 w=0.84 l=0.15
X30 CO_N kx VGND VNB sky130_fd_pr__nfet_01v8 ad=0.182 pd=1.86 as=0.10075 ps=0.96 w=0.65 l=0.15
X31 VPWR kx CO_N VPB sky130_fd_pr__pfet_01v8 ad=0.1302 pd=1.15 as=0.2352 ps=2.24 w=0.84 l=0.15
Cw0 h h_n 6.2e-16
Cw1 sx kx 2.3e-16
Cw2 b_n VGND 3.4e-16
Cw3 CO CO_N 1.1e-16
Cw4 VNB VPB 3.8e-15
.ends alduo__fa_sd_1
