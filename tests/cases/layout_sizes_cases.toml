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
old = "w_um = 5.0"
new = "w_um = true"
says = "[lna_tin] w_um = True must be a number"

[[refused]]
old = "le_leads = \"up\""
new = "le_leads = \"down\""
says = "[lna_tin] le_leads = 'down' cannot be drawn"

# the largest Nx of one npn13G2 is drawn
[[drawn]]
old = "q1_nx = 8"
new = "q1_nx = 10"
