.subckt alduo__buf_8 A VGND VNB VPB VPWR X
XMN1_0 XB A VGND VNB sky130_fd_pr__nfet_01v8 w=0.9 l=0.15
XMN1_1 XB A VGND VNB sky130_fd_pr__nfet_01v8 w=0.9 l=0.15
XMP1_0 XB A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.4 l=0.15
XMP1_1 XB A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.4 l=0.15
XMN2_0 X XB VGND VNB sky130_fd_pr__nfet_01v8 w=0.9 l=0.15
XMN2_1 X XB VGND VNB sky130_fd_pr__nfet_01v8 w=0.9 l=0.15
XMN2_2 X XB VGND VNB sky130_fd_pr__nfet_01v8 w=0.9 l=0.15
XMN2_3 X XB VGND VNB sky130_fd_pr__nfet_01v8 w=0.9 l=0.15
XMN2_4 X XB VGND VNB sky130_fd_pr__nfet_01v8 w=0.9 l=0.15
XMN2_5 X XB VGND VNB sky130_fd_pr__nfet_01v8 w=0.9 l=0.15
XMP2_0 X XB VPWR VPB sky130_fd_pr__pfet_01v8 w=1.4 l=0.15
XMP2_1 X XB VPWR VPB sky130_fd_pr__pfet_01v8 w=1.4 l=0.15
XMP2_2 X XB VPWR VPB sky130_fd_pr__pfet_01v8 w=1.4 l=0.15
XMP2_3 X XB VPWR VPB sky130_fd_pr__pfet_01v8 w=1.4 l=0.15
XMP2_4 X XB VPWR VPB sky130_fd_pr__pfet_01v8 w=1.4 l=0.15
XMP2_5 X XB VPWR VPB sky130_fd_pr__pfet_01v8 w=1.4 l=0.15
.ends alduo__buf_8
