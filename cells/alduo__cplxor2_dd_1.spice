.subckt alduo__cplxor2_dd_1 A A_N B B_N VGND VNB VPB VPWR X X_N
XMPASS1 Q B_N A VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPASS2 Q B A_N VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPASS3 QN B_N A_N VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPASS4 QN B A VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMREST1 Q QN VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMREST2 QN Q VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMNX X QN VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPX X QN VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XMNXN X_N Q VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPXN X_N Q VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends alduo__cplxor2_dd_1
