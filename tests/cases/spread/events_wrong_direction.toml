# Spread deck case: a direction that is neither rise nor fall
cell = "alduo__cplxor2_dd_1"
[[event]]
pin = "A"
direction = "up"
state = { B = 0 }
