* char_cross: energy of the reference events of A, one instance a cell

* setup.sp, written by the runner, holds the models, netlists and temperature, and the
* parameters vdd, ramp (0-100% length of the input edge), rise_at, fall_at, stop, the side
* states dd_b, dd_ci, sd_b, sd_ci, each full adder's load, and the two loads of buf_8
.include setup.sp

* INPUT PAIR
va a 0 pwl(0 0 {rise_at} 0 {rise_at+ramp} {vdd} {fall_at} {vdd} {fall_at+ramp} 0)
van a_n 0 pwl(0 {vdd} {rise_at} {vdd} {rise_at+ramp} 0 {fall_at} 0 {fall_at+ramp} {vdd})

* CELLS
* Each instance has its own VPWR and VPB sources, whose energy is what is counted
xdd a a_n dd_co dd_con dd_s dd_sn dd_pwr dd_pb fa_dd_bench b={dd_b} ci={dd_ci} load={dd_load}
vpwrdd dd_pwr 0 {vdd}
vpbdd dd_pb 0 {vdd}
xsd a sd_co sd_con sd_s sd_sn sd_pwr sd_pb fa_sd_bench b={sd_b} ci={sd_ci} load={sd_load}
vpwrsd sd_pwr 0 {vdd}
vpbsd sd_pb 0 {vdd}
xbuf a buf_x buf_pwr buf_pb buf_bench load={buf_load}
vpwrbuf buf_pwr 0 {vdd}
vpbbuf buf_pb 0 {vdd}
xbuflight a bufl_x bufl_pwr bufl_pb buf_bench load={buf_light}
vpwrbufl bufl_pwr 0 {vdd}
vpbbufl bufl_pb 0 {vdd}

.tran 5p {stop} 0 5p
.control
set filetype=ascii
save v(a) v(a_n) v(dd_co) v(dd_con) v(dd_s) v(dd_sn) v(sd_co) v(sd_con) v(sd_s) v(sd_sn) v(buf_x) v(bufl_x)
save i(vpwrdd) i(vpbdd) i(vpwrsd) i(vpbsd) i(vpwrbuf) i(vpbbuf) i(vpwrbufl) i(vpbbufl)
run
write out.raw
quit
.endc
.end
