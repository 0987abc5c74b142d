# edits of specs/lna.toml for tests/test_spec.py and tests/test_size_flow.py; each replaces one line of it
# and names what the sizer must say

[[refused]]
old = "high_ghz = 21.2"
new = "high_ghz = 17.0"
says = "[band] low_ghz = 17.7 must be below high_ghz = 17.0"

[[refused]]
old = "high_ghz = 21.2"
new = "high_ghz = 17.7"
says = "[band] low_ghz = 17.7 must be below high_ghz = 17.7"

[[refused]]
old = "low_ghz = 27.0"
new = "low_ghz = 30.0"
says = "[stop_band] low_ghz = 30.0 must be below high_ghz = 30.0"

[[refused]]
old = "low_ghz = 27.0"
new = "low_ghz = 21.2"
says = "[stop_band] low_ghz = 21.2 must lie above the band"

[[refused]]
old = "low_ghz = 17.7"
new = ""
says = "[band] has no 'low_ghz'"

[[refused]]
old = "vdd_v = 1.8"
new = "vdd = 1.8"
says = "[supply] has no 'vdd_v'"

[[refused]]
old = "total_ma = 9.2"
new = "total_ma = \"nine\""
says = "[budget] total_ma = 'nine' must be a number"

[[refused]]
old = "vdd_v = 1.8"
new = "vdd_v = -1.8"
says = "[supply] vdd_v = -1.8 must be a positive number"

[[refused]]
old = "stage2_ma_max = 3.0"
new = "stage2_ma_max = 0"
says = "[budget] stage2_ma_max = 0 must be a positive number"

[[refused]]
old = "total_ma = 9.2"
new = "total_ma = 3.8"
says = "[budget] total_ma = 3.8 leaves nothing for stage 1"

[[refused]]
old = "frequency_ghz = 20.0"
new = "frequency_ghz = 21.3"
says = "[sizing] frequency_ghz = 21.3 must lie in the band"

[[refused]]
old = "cascode_base_v = 1.7"
new = "cascode_base_v = 1.8"
says = "[sizing] cascode_base_v = 1.8 must be below [supply] vdd_v = 1.8"

[[refused]]
old = "[stop_band]"
new = "[stopband]"
says = "no [stop_band] table"

# just inside each limit
[[accepted]]
old = "low_ghz = 27.0"
new = "low_ghz = 21.3"

[[accepted]]
old = "frequency_ghz = 20.0"
new = "frequency_ghz = 21.2"

[[accepted]]
old = "total_ma = 9.2"
new = "total_ma = 3.9"

# a valid specification under which no emitter count keeps stage 1 under its current cap
[no_emitter_fits]
old = "total_ma = 9.2"
new = "total_ma = 4.0"
