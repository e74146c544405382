# Spread deck case: the second event's table is never closed
cell = "alduo__cplxor2_dd_1"
[[event]]
pin = "A"
direction = "rise"
state = { B = 0
