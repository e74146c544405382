* An inverter whose output is a cell output and also the complement of its input, so that it is
* both an output device and an input inverter; the editor must refuse to size it twice
.subckt alduo__overlap A A_N VGND VNB VPB VPWR
X0 A_N A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.182 pd=1.86 as=0.182 ps=1.86 w=0.65 l=0.15
X1 A_N A VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.2352 pd=2.24 as=0.2352 ps=2.24 w=0.84 l=0.15
.ends alduo__overlap
