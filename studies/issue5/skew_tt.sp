alduo__cplxor2_dd_1 input skew bench, tt 1.8 V 25 C

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.temp 25

.control
set corner = tt
.endc
.include skew_bench.sp
.end
