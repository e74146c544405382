.include drivers.sp
.include ../../cells/alduo__cplxor2_dd_1.spice

.param tedge=50p
.param trise=1n tfall=4n
.param skew=0

* The default tolerances put the 50% crossings up to 5 ps off a 1 ps step run,
* so reltol and trtol are tightened instead of forcing a small step.
.options method=gear reltol=1e-4 trtol=1

* SUPPLIES
VDRV vdrv 0 {vdd}
VCELL vpwr 0 {vdd}

* INPUT WAVEFORMS
VINA ina 0 PWL(0 0 {trise} 0 {trise+tedge} {vdd} {tfall} {vdd} {tfall+tedge} 0)
VINAN inan 0 PWL(0 {vdd} {trise+skew} {vdd} {trise+skew+tedge} 0 {tfall+skew} 0 {tfall+skew+tedge} {vdd})

* DRIVERS
XDA ina a vdrv vdrv 0 rail
XDAN inan a_n vdrv vdrv 0 rail
XDB 0 b vdrv vdrv 0 rail
XDBN vdrv b_n vdrv vdrv 0 rail

* CELL AND LOAD
XDUT a a_n b b_n 0 0 vpwr vpwr x x_n alduo__cplxor2_dd_1
CX x 0 10f
CXN x_n 0 10f

.control
foreach shift -100p 0 100p
  alterparam skew = $shift
  reset
  if $?tmax
    tran 100p 7n 0 $tmax
  else
    tran 100p 7n
  end
  let vh = v(vpwr)[0] / 2

  * rising A
  meas tran pin_r trig v(a) val=$&vh td=0.5n rise=1 targ v(a_n) val=$&vh td=0.5n fall=1
  meas tran out_r trig v(x_n) val=$&vh td=0.5n fall=1 targ v(x) val=$&vh td=0.5n rise=1

  * falling A
  meas tran pin_f trig v(a) val=$&vh td=3.5n fall=1 targ v(a_n) val=$&vh td=3.5n rise=1
  meas tran out_f trig v(x_n) val=$&vh td=3.5n rise=1 targ v(x) val=$&vh td=3.5n fall=1

  echo issue5 skew $corner $shift rise $&pin_r $&out_r
  echo issue5 skew $corner $shift fall $&pin_f $&out_f
  wrdata out/skew_{$corner}_{$shift}.txt v(a) v(a_n) v(xdut.q) v(xdut.qn) v(x) v(x_n)
end
.endc
