* char_cross: slew of fa_dd_1's outputs over a ladder of loads, in one side state

* setup.sp, written by the runner, holds the models, netlists and temperature, and the
* parameters vdd, ramp, rise_at, fall_at, stop, the side state side_b and side_ci, and load1 to load8
.include setup.sp

* INPUT PAIR
va a 0 pwl(0 0 {rise_at} 0 {rise_at+ramp} {vdd} {fall_at} {vdd} {fall_at+ramp} 0)
van a_n 0 pwl(0 {vdd} {rise_at} {vdd} {rise_at+ramp} 0 {fall_at} 0 {fall_at+ramp} {vdd})

* LADDER
x1 a a_n co1 con1 s1 sn1 pwr1 pb1 fa_dd_bench b={side_b} ci={side_ci} load={load1}
vpwr1 pwr1 0 {vdd}
vpb1 pb1 0 {vdd}
x2 a a_n co2 con2 s2 sn2 pwr2 pb2 fa_dd_bench b={side_b} ci={side_ci} load={load2}
vpwr2 pwr2 0 {vdd}
vpb2 pb2 0 {vdd}
x3 a a_n co3 con3 s3 sn3 pwr3 pb3 fa_dd_bench b={side_b} ci={side_ci} load={load3}
vpwr3 pwr3 0 {vdd}
vpb3 pb3 0 {vdd}
x4 a a_n co4 con4 s4 sn4 pwr4 pb4 fa_dd_bench b={side_b} ci={side_ci} load={load4}
vpwr4 pwr4 0 {vdd}
vpb4 pb4 0 {vdd}
x5 a a_n co5 con5 s5 sn5 pwr5 pb5 fa_dd_bench b={side_b} ci={side_ci} load={load5}
vpwr5 pwr5 0 {vdd}
vpb5 pb5 0 {vdd}
x6 a a_n co6 con6 s6 sn6 pwr6 pb6 fa_dd_bench b={side_b} ci={side_ci} load={load6}
vpwr6 pwr6 0 {vdd}
vpb6 pb6 0 {vdd}
x7 a a_n co7 con7 s7 sn7 pwr7 pb7 fa_dd_bench b={side_b} ci={side_ci} load={load7}
vpwr7 pwr7 0 {vdd}
vpb7 pb7 0 {vdd}
x8 a a_n co8 con8 s8 sn8 pwr8 pb8 fa_dd_bench b={side_b} ci={side_ci} load={load8}
vpwr8 pwr8 0 {vdd}
vpb8 pb8 0 {vdd}

.tran 5p {stop} 0 5p
.control
set filetype=ascii
save v(a) v(s1) v(s2) v(s3) v(s4) v(s5) v(s6) v(s7) v(s8)
run
write out.raw
quit
.endc
.end
