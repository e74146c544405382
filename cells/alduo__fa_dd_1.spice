.subckt alduo__fa_dd_1 A A_N B B_N CI CI_N CO CO_N S S_N VGND VNB VPB VPWR
XMH1 H B_N A VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMH2 H B A_N VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMH3 H_N B_N A_N VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMH4 H_N B A VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMRH1 H H_N VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMRH2 H_N H VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMS1 SX H CI_N VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMS2 SX H_N CI VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMS3 SX_N H CI VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMS4 SX_N H_N CI_N VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMRS1 SX SX_N VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMRS2 SX_N SX VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMK1 KX H CI VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMK2 KX H_N A VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMK3 KX_N H CI_N VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMK4 KX_N H_N A_N VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMRK1 KX KX_N VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMRK2 KX_N KX VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMNS S SX_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPS S SX_N VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XMNSN S_N SX VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPSN S_N SX VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XMNCO CO KX_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPCO CO KX_N VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XMNCON CO_N KX VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPCON CO_N KX VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
.ends alduo__fa_dd_1
