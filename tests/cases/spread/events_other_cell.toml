# Spread deck case: the file names another cell than the one asked for
cell = "alduo__fa_dd_1"
[[event]]
pin = "A"
direction = "rise"
state = { B = 0, CI = 0 }
