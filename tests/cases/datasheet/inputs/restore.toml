# The sizes of the least-size cells of commit 26fbf7b, in today's table format, for the datasheet tests.

[cplxor2_dd]
model = "pfet_01v8"
w = 0.42
l = 0.15
stage = { wn = 0.65, wp = 1.0 }
source = "least size, before the sizing study"

[fa_sd]
model = "pfet_01v8"
w = 0.42
l = 0.15
stage = { wn = 0.65, wp = 0.84 }
inputs = { wn = 0.65, wp = 0.84 }
source = "least size, before the sizing study"

[fa_dd]
w = 0.42
l = 0.15
model = "pfet_01v8"
stage = { wn = 0.65, wp = 0.84 }
source = "least size, before the sizing study"
