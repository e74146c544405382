* Cross-check benches: one cell each, side inputs held by their own sources

* The cell's supplies come in as pins so that every instance is counted on its own
* sources. VGND and VNB are tied to ground, as in the characterisation.

* FA_DD_1
* Pin order of the extracted subcircuit: A A_N B B_N CI CI_N CO CO_N S S_N VGND VNB VPB VPWR
.subckt fa_dd_bench a a_n co co_n s s_n pwr pb params: b=0 ci=0 load=20f
vb b 0 {b*vdd}
vbn b_n 0 {(1-b)*vdd}
vci ci 0 {ci*vdd}
vcin ci_n 0 {(1-ci)*vdd}
xcell a a_n b b_n ci ci_n co co_n s s_n 0 0 pb pwr alduo__fa_dd_1
cco co 0 {load}
ccon co_n 0 {load}
cs s 0 {load}
csn s_n 0 {load}
.ends fa_dd_bench

* FA_SD_1
* Pin order: A B CI CO CO_N S S_N VGND VNB VPB VPWR
.subckt fa_sd_bench a co co_n s s_n pwr pb params: b=0 ci=0 load=20f
vb b 0 {b*vdd}
vci ci 0 {ci*vdd}
xcell a b ci co co_n s s_n 0 0 pb pwr alduo__fa_sd_1
cco co 0 {load}
ccon co_n 0 {load}
cs s 0 {load}
csn s_n 0 {load}
.ends fa_sd_bench

* BUF_8
* Pin order: A VGND VNB VPB VPWR X
.subckt buf_bench a x pwr pb params: load=100f
xcell a 0 0 pb pwr x alduo__buf_8
cx x 0 {load}
.ends buf_bench
