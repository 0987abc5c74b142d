# edits of the [lna_itx] table of tests/cases/lna_sizes_case.toml for tests/test_lna_itx.py; each edit
# replaces one whole line, and a refused case gives the start of the message that follows the file name

[[refused]]
edits = [["l1_d_um = 130.0", "l1_d_um = 0"]]
says = "[lna_itx] l1_d_um = 0 must be a positive number"

[[refused]]
edits = [["cdec_w_um = 35.0", "cdec_w_um = -35.0"]]
says = "[lna_itx] cdec_w_um = -35.0 must be a positive number"

[[refused]]
edits = [["gap_um = 7.0", ""]]
says = "[lna_itx] has no 'gap_um'"

[[refused]]
edits = [["gap_um = 7.0", "gap_um = \"7.0\""]]
says = "[lna_itx] gap_um = '7.0' must be a number"

[[refused]]
edits = [["c3_w_um = 9.3", "c3_w_um = true"]]
says = "[lna_itx] c3_w_um = True must be a number"

[[refused]]
edits = [["l2_turns = 2", "l2_turns = 4"]]
says = "[lna_itx] l2_turns = 4 must be a whole number from 1 to 3"

[[refused]]
edits = [["l2_turns = 2", "l2_turns = 0"]]
says = "[lna_itx] l2_turns = 0 must be a whole number from 1 to 3"

[[refused]]
edits = [["l2_turns = 2", "l2_turns = 1.5"]]
says = "[lna_itx] l2_turns = 1.5 must be a whole number from 1 to 3"

[[refused]]
edits = [["l1_out_lead = \"left\"", "l1_out_lead = \"up\""]]
says = "[lna_itx] l1_out_lead = 'up' must be one of 'left', 'right'"

[[refused]]
edits = [["lt_emit_lead = \"left\"", "lt_emit_lead = 1"]]
says = "[lna_itx] lt_emit_lead = 1 must be one of 'left', 'right'"

[[refused]]
edits = [["l1_w_um = 5.0", "l1_w_um = 5.005"]]
says = "[lna_itx] l1_w_um = 5.005 must be a multiple of 0.01 um"

[[refused]]
edits = [["c3_w_um = 9.3", "c3_w_um = 9.302"]]
says = "[lna_itx] c3_w_um = 9.302 must be a multiple of 0.005 um"

[[refused]]
edits = [["l2_s_um = 2.1", "l2_s_um = 2.0"]]
says = "[lna_itx] l2_s_um = 2.0 must be at least 2.01 um"

[[refused]]
edits = [["gap_um = 7.0", "gap_um = 6.89"]]
says = "[lna_itx] gap_um = 6.89 must be at least 6.9 um"

[[refused]]
edits = [["tank_gap_um = 20.0", "tank_gap_um = 1.99"]]
says = "[lna_itx] tank_gap_um = 1.99 must be at least 2.0 um"

[[refused]]
edits = [["ct_l_um = 18.0", "ct_l_um = 2.495"]]
says = "[lna_itx] ct_l_um = 2.495 must be at least 2.5 um"

[[refused]]
edits = [["cdec_w_um = 35.0", "cdec_w_um = 75.005"], ["cdec_l_um = 35.0", "cdec_l_um = 75.0"]]
says = "[lna_itx] cdec_w_um x cdec_l_um = 5625.38 um2 is more than the 5625 um2 of one MIM"

# d of L2 is l1_d_um plus 24 um; three turns of 20 um at 2.1 um need 174.12 um
[[refused]]
edits = [["l1_d_um = 130.0", "l1_d_um = 150.11"], ["l2_turns = 2", "l2_turns = 3"], ["l2_w_um = 4.0", "l2_w_um = 20.0"]]
says = "[lna_itx] L2 of 3 turn(s) (l2_w_um = 20.0, l2_s_um = 2.1) round L1"

# a 20 um L1 around L3's leads (8.31 um apart with a 2.01 um L3) needs 116.64 um
[[refused]]
edits = [["l1_d_um = 130.0", "l1_d_um = 116.63"], ["l1_w_um = 5.0", "l1_w_um = 20.0"], ["l3_w_um = 5.0", "l3_w_um = 2.01"]]
says = "[lna_itx] l1_d_um = 116.63 leaves a coil of 116.63 um, below 116.64 um"

[[refused]]
edits = [["lt_d_um = 40.0", "lt_d_um = 29.21"]]
says = "[lna_itx] lt_d_um = 29.21 leaves a coil of 29.21 um, below 29.22 um"

[[refused]]
edits = [["l3_w_um = 5.0", "l3_w_um = 30.0"]]
says = "[lna_itx] l3_w_um = 30.0 must be at most 29.99 um"

# d of L3 is l1_d_um less 73.98 um with a 29.99 um track, which needs 149.88 um
[[refused]]
edits = [["l3_w_um = 5.0", "l3_w_um = 29.99"], ["l1_d_um = 130.0", "l1_d_um = 223.85"]]
says = "[lna_itx] l1_d_um = 223.85 leaves a coil of 149.87 um, below 149.88 um"

# the coil model takes no d under the kit inductor's least, which lies above the drawing's least: 280.82 um for
# three turns of 20 um, 116.67 um for a 20 um L1, 29.25 um for a 5 um LT and 149.91 um for a 29.99 um L3
[[refused]]
edits = [["l1_d_um = 130.0", "l1_d_um = 256.81"], ["l2_turns = 2", "l2_turns = 3"], ["l2_w_um = 4.0", "l2_w_um = 20.0"]]
says = "[lna_itx] L2 would have d = 280.81 um, below 280.82 um, the least d of the kit inductor"

[[refused]]
edits = [["l1_d_um = 130.0", "l1_d_um = 116.66"], ["l1_w_um = 5.0", "l1_w_um = 20.0"], ["l3_w_um = 5.0", "l3_w_um = 2.01"]]
says = "[lna_itx] L1 would have d = 116.66 um, below 116.67 um, the least d of the kit inductor"

[[refused]]
edits = [["lt_d_um = 40.0", "lt_d_um = 29.24"]]
says = "[lna_itx] LT would have d = 29.24 um, below 29.25 um, the least d of the kit inductor"

[[refused]]
edits = [["l3_w_um = 5.0", "l3_w_um = 29.99"], ["l1_d_um = 130.0", "l1_d_um = 223.88"]]
says = "[lna_itx] L3 would have d = 149.90 um, below 149.91 um, the least d of the kit inductor"

[[drawn]]
edits = [["gap_um = 7.0", "gap_um = 6.9"]]

[[drawn]]
edits = [["tank_gap_um = 20.0", "tank_gap_um = 2.0"]]

[[drawn]]
edits = [["ct_l_um = 18.0", "ct_l_um = 2.5"], ["c3_w_um = 9.3", "c3_w_um = 2.5"]]

[[drawn]]
edits = [["cdec_w_um = 35.0", "cdec_w_um = 75.0"], ["cdec_l_um = 35.0", "cdec_l_um = 75.0"]]

[[drawn]]
edits = [["l1_d_um = 130.0", "l1_d_um = 256.82"], ["l2_turns = 2", "l2_turns = 3"], ["l2_w_um = 4.0", "l2_w_um = 20.0"]]

[[drawn]]
edits = [["l1_d_um = 130.0", "l1_d_um = 116.67"], ["l1_w_um = 5.0", "l1_w_um = 20.0"], ["l3_w_um = 5.0", "l3_w_um = 2.01"]]

[[drawn]]
edits = [["lt_d_um = 40.0", "lt_d_um = 29.25"]]

[[drawn]]
edits = [["l3_w_um = 5.0", "l3_w_um = 29.99"], ["l1_d_um = 130.0", "l1_d_um = 223.89"]]

[[drawn]]
edits = [["l2_turns = 2", "l2_turns = 3"], ["l1_d_um = 130.0", "l1_d_um = 180.0"]]
