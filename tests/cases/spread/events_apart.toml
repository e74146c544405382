# Spread deck case: two events whose states do not follow from one another, so moves come between
cell = "alduo__fa_dd_1"
[[event]]
pin = "A"
direction = "rise"
state = { B = 0, CI = 0 }
[[event]]
pin = "B"
direction = "fall"
state = { A = 0, CI = 1 }
