# Spread deck case: listed in this order the walk needs 8 moves a round, in the order 1, 3, 2, 4 only 2
cell = "alduo__fa_dd_1"
[[event]]
pin = "A"
direction = "rise"
state = { B = 0, CI = 0 }
[[event]]
pin = "B"
direction = "rise"
state = { A = 0, CI = 1 }
[[event]]
pin = "CI"
direction = "rise"
state = { A = 1, B = 0 }
[[event]]
pin = "B"
direction = "fall"
state = { A = 0, CI = 1 }
