.subckt alduo__tap_1 VGND VPWR
.ends alduo__tap_1
