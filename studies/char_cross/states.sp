* char_cross: fa_dd_1 in every side state of A at one grid point

* setup.sp, written by the runner, holds the models, netlists and temperature, and the
* parameters vdd, ramp (0-100% length of the input edge), rise_at, fall_at, stop and load
.include setup.sp

* INPUT PAIR
* A_N mirrors A, so both rails cross 50% at the same time
va a 0 pwl(0 0 {rise_at} 0 {rise_at+ramp} {vdd} {fall_at} {vdd} {fall_at+ramp} 0)
van a_n 0 pwl(0 {vdd} {rise_at} {vdd} {rise_at+ramp} 0 {fall_at} 0 {fall_at+ramp} {vdd})

* SIDE STATES
* The two digits of a name are the levels of B and CI
x00 a a_n co00 con00 s00 sn00 pwr00 pb00 fa_dd_bench b=0 ci=0 load={load}
vpwr00 pwr00 0 {vdd}
vpb00 pb00 0 {vdd}
x01 a a_n co01 con01 s01 sn01 pwr01 pb01 fa_dd_bench b=0 ci=1 load={load}
vpwr01 pwr01 0 {vdd}
vpb01 pb01 0 {vdd}
x10 a a_n co10 con10 s10 sn10 pwr10 pb10 fa_dd_bench b=1 ci=0 load={load}
vpwr10 pwr10 0 {vdd}
vpb10 pb10 0 {vdd}
x11 a a_n co11 con11 s11 sn11 pwr11 pb11 fa_dd_bench b=1 ci=1 load={load}
vpwr11 pwr11 0 {vdd}
vpb11 pb11 0 {vdd}

.tran 5p {stop} 0 5p
.control
set filetype=ascii
save v(a) v(a_n) v(s00) v(co00) v(s01) v(co01) v(s10) v(co10) v(s11) v(co11)
run
write out.raw
quit
.endc
.end
