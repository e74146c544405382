# Spread deck case: a state value of 2
cell = "alduo__cplxor2_dd_1"
[[event]]
pin = "A"
direction = "rise"
state = { B = 2 }
