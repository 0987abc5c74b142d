# edits of tests/cases/lna_sizes_case.toml for tests/test_layout_inputs.py; each replaces one line of it
# and names the line that make layout must print

[[refused]]
old = "q1_nx = 8"
new = "q1_nx = 0"
says = "[lna_q1core] q1_nx = 0 must be a positive number"

[[refused]]
old = "q1_nx = 8"
new = "q1_nx = 11"
says = "[lna_q1core] q1_nx = 11 must be a whole number from 1 to 10"

[[refused]]
old = "q1_nx = 8"
new = "q1_nx = 12"
says = "[lna_q1core] q1_nx = 12 must be a whole number from 1 to 10"

[[refused]]
old = "q1_nx = 8"
new = "q1_nx = 2.5"
says = "[lna_q1core] q1_nx = 2.5 must be a whole number from 1 to 10"

[[refused]]
old = "q1_nx = 8"
new = "q1_nx = \"abc\""
says = "[lna_q1core] q1_nx = 'abc' must be a number"

[[refused]]
old = "q1_nx = 8"
new = ""
says = "[lna_q1core] has no 'q1_nx'"

[[refused]]
old = "q1_instances = 1"
new = "q1_instances = 0"
says = "[lna_q1core] q1_instances = 0 must be a positive number"

[[refused]]
old = "q1_nx = 4"
new = "q1_nx = 11"
says = "[lna_q2core] q1_nx = 11 must be a whole number from 1 to 10"

[[refused]]
old = "q2_nx = 4"
new = "q2_nx = 0"
says = "[lna_q2core] q2_nx = 0 must be a positive number"

[[refused]]
old = "q1_instances = 2"
new = "q1_instances = 0"
says = "[lna_q2core] q1_instances = 0 must be a positive number"

[[refused]]
old = "q2_instances = 6"
new = "q2_instances = 1.5"
says = "[lna_q2core] q2_instances = 1.5 must be a whole number of at least 1"

[[refused]]
old = "ccas_w_um = 30.0"
new = "ccas_w_um = \"wide\""
says = "[lna_q2core] ccas_w_um = 'wide' must be a number"

[[refused]]
old = "ic_ma = 2.5"
new = ""
says = "[lna_q2core] has no 'ic_ma'"

[[refused]]
old = "[lna_q2core]"
new = "[lna_q2core_old]"
says = "no [lna_q2core] table"

# [lna_tin] is drawn by layout/lna_stage1.py round the core
[[refused]]
old = "le_w_um = 5.0"
new = "le_w_um = true"
says = "[lna_tin] le_w_um = True must be a number"

[[refused]]
old = "lb_turns = 1"
new = "lb_turns = 4"
says = "[lna_tin] lb_turns = 4 must be a whole number from 1 to 3"

[[refused]]
old = "placement = \"under\""
new = "placement = \"inside\""
says = "[lna_tin] placement = 'inside' cannot be drawn; lna_stage1 draws Le under Lb only (placement = 'under')"

[[refused]]
old = "le_gap_um = 10.0"
new = "le_gap_um = 1.99"
says = "[lna_tin] le_gap_um = 1.99 must be at least 2.0 um"

[[refused]]
old = "le_leads = \"down\""
new = "le_leads = \"up\""
says = "[lna_tin] lna_stage1 draws Le under Lb with its leads down and its emitter lead on the left"

# the largest Nx of one npn13G2 is drawn
[[drawn]]
old = "q1_nx = 8"
new = "q1_nx = 10"

[[drawn]]
old = "q1_nx = 4"
new = "q1_nx = 10"
