# Spread deck case: A_N is a complement rail, not the true rail of an input
cell = "alduo__cplxor2_dd_1"
[[event]]
pin = "A_N"
direction = "fall"
state = { B = 0 }
