# Spread deck case: the event leaves B's state out
cell = "alduo__cplxor2_dd_1"
[[event]]
pin = "A"
direction = "rise"
state = {}
