alduo__cplxor2_dd_1 input skew bench, ss 1.6 V -40 C

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ss
.param vdd=1.6
.temp -40

.control
set corner = ss
.endc
.include skew_bench.sp
.end
