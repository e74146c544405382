alduo__cplxor2_dd_1 input energy bench, tt 1.8 V 25 C

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.temp 25
.include drivers.sp
.include ../../cells/alduo__cplxor2_dd_1.spice

.param tedge=50p
.param trise=1n tfall=4n

.options method=gear reltol=1e-4 trtol=1

* SUPPLIES
* Every group that is counted has its own source. The first stages and the B
* drivers share VPRE, which is never counted.
VPRE vpre 0 {vdd}
VLASTA vlast_a 0 {vdd}
VLASTAN vlast_an 0 {vdd}
VCELL vpwr 0 {vdd}
VREFA vref_a 0 {vdd}
VREFAN vref_an 0 {vdd}

* INPUT WAVEFORMS
VINA ina 0 PWL(0 0 {trise} 0 {trise+tedge} {vdd} {tfall} {vdd} {tfall+tedge} 0)
VINAN inan 0 PWL(0 {vdd} {trise} {vdd} {trise+tedge} 0 {tfall} 0 {tfall+tedge} {vdd})

* DRIVERS AND PIN SENSES
XDA ina a_drv vpre vlast_a 0 rail
XDAN inan a_n_drv vpre vlast_an 0 rail
VSA a_drv a 0
VSAN a_n_drv a_n 0
XDB 0 b vpre vpre 0 rail
XDBN vpre b_n vpre vpre 0 rail

* CELL AND LOAD
XDUT a a_n b b_n 0 0 vpwr vpwr x x_n alduo__cplxor2_dd_1
CX x 0 10f
CXN x_n 0 10f

* UNLOADED DRIVERS
* Same chains with the cell pins left open, to separate the drivers' own energy.
XRA ina ref_a vpre vref_a 0 rail
XRAN inan ref_a_n vpre vref_an 0 rail

.control
if $?tmax
  tran 100p 7n 0 $tmax
else
  tran 100p 7n
end
let vdd = v(vpwr)[0]
let p_a = v(a) * i(vsa)
let p_an = v(a_n) * i(vsan)

* The windows open 50 ps before each input edge and last 2 ns.
foreach edge rise fall
  strcmp other $edge rise
  if $other = 0
    set from = 0.95n
    set to = 2.95n
  else
    set from = 3.95n
    set to = 5.95n
  end

  meas tran q_cell integ i(vcell) from=$from to=$to
  meas tran q_a integ i(vsa) from=$from to=$to
  meas tran q_an integ i(vsan) from=$from to=$to
  meas tran e_a integ p_a from=$from to=$to
  meas tran e_an integ p_an from=$from to=$to
  meas tran q_last_a integ i(vlasta) from=$from to=$to
  meas tran q_last_an integ i(vlastan) from=$from to=$to
  meas tran q_ref_a integ i(vrefa) from=$from to=$to
  meas tran q_ref_an integ i(vrefan) from=$from to=$to

  * supply current is negative out of a source
  let e_cell = -q_cell * vdd
  let e_pins = e_a + e_an
  let e_last = -(q_last_a + q_last_an) * vdd
  let e_ref = -(q_ref_a + q_ref_an) * vdd
  echo issue5 energy $edge charge cell $&q_cell a $&q_a a_n $&q_an last_a $&q_last_a last_a_n $&q_last_an ref_a $&q_ref_a ref_a_n $&q_ref_an
  echo issue5 energy $edge energy cell $&e_cell pins $&e_pins pin_a $&e_a pin_a_n $&e_an last $&e_last ref $&e_ref
end
.endc
.end
