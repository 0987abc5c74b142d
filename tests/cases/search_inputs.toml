# inputs that would fail every trial of a search, run by tests/test_search_inputs.py on copies of
# design/lna.sizes.toml and specs/lna.toml; each search must refuse them before its first trial
#
# edit, command, env and says as in tests/cases/bad_inputs.toml; {sizes}, {spec}, {out} and {tmp} are the copies
# and folders of the case, and make writes the search's output to STUDY={out}
# unset: environment variables that the command runs without
# netlist: a copy of the netlist from, written to {tmp}/to, with the regular expression sub[0] replaced by sub[1]
# (count times, or everywhere) or with only its first head lines
# aalna exits 1 on a refusal and make 2

# the lumped input match

[[case]]
name = "input-match, PDK_ROOT unset"
command = ["aalna", "sweep", "lna", "input-match", "--sizes", "{sizes}", "--out", "{out}"]
unset = ["PDK_ROOT"]
says = "aalna: error: PDK_ROOT is not set; it must name the folder that holds the process kits"

[[case]]
name = "input-match, PDK_ROOT without the kit"
command = ["aalna", "sweep", "lna", "input-match", "--sizes", "{sizes}", "--out", "{out}"]
env = {PDK_ROOT = "{tmp}"}
says = "aalna: error: kit 'ihp-sg13g2' not found under PDK_ROOT ({tmp}/ihp-sg13g2 has no libs.tech)"

[[case]]
name = "input-match, PDK of another kit"
command = ["aalna", "sweep", "lna", "input-match", "--sizes", "{sizes}", "--out", "{out}"]
env = {PDK = "nokit"}
says = "aalna: error: PDK=nokit is not supported; aalna-sizer is drawn on ihp-sg13g2 only"

[[case]]
name = "input-match, stage-1 current deleted"
edit = {table = "lna_q1core", key = "ic_ma", line = ""}
command = ["aalna", "sweep", "lna", "input-match", "--sizes", "{sizes}", "--out", "{out}"]
says = "aalna: error: {sizes}: [lna_q1core] has no 'ic_ma'"

[[case]]
name = "input-match, input cap deleted"
edit = {table = "lna_match", key = "cin_um", line = ""}
command = ["aalna", "sweep", "lna", "input-match", "--sizes", "{sizes}", "--out", "{out}"]
says = "aalna: error: {sizes}: [lna_match] has no 'cin_um'"

[[case]]
name = "make input-match, PDK_ROOT unset"
command = ["make", "input-match", "SIZES={sizes}", "STUDY={out}"]
unset = ["PDK_ROOT"]
says = "aalna: error: PDK_ROOT is not set; it must name the folder that holds the process kits"

# the input match on drawn feeds

[[case]]
name = "extracted core, PDK_ROOT unset"
netlist = {from = "build/extracted/lna_q1core.spice", to = "core.spice"}
command = ["aalna", "sweep", "lna", "input-match", "--extracted-core", "{tmp}/core.spice", "--sizes", "{sizes}", "--out", "{out}"]
unset = ["PDK_ROOT"]
says = "aalna: error: PDK_ROOT is not set; it must name the folder that holds the process kits"

[[case]]
name = "extracted core, PDK_ROOT without the kit"
netlist = {from = "build/extracted/lna_q1core.spice", to = "core.spice"}
command = ["aalna", "sweep", "lna", "input-match", "--extracted-core", "{tmp}/core.spice", "--sizes", "{sizes}", "--out", "{out}"]
env = {PDK_ROOT = "{tmp}"}
says = "aalna: error: kit 'ihp-sg13g2' not found under PDK_ROOT ({tmp}/ihp-sg13g2 has no libs.tech)"

[[case]]
name = "extracted core, PDK of another kit"
netlist = {from = "build/extracted/lna_q1core.spice", to = "core.spice"}
command = ["aalna", "sweep", "lna", "input-match", "--extracted-core", "{tmp}/core.spice", "--sizes", "{sizes}", "--out", "{out}"]
env = {PDK = "nokit"}
says = "aalna: error: PDK=nokit is not supported; aalna-sizer is drawn on ihp-sg13g2 only"

[[case]]
name = "extracted core cut short"
netlist = {from = "build/extracted/lna_q1core.spice", to = "core.spice", head = 12}
command = ["aalna", "sweep", "lna", "input-match", "--extracted-core", "{tmp}/core.spice", "--sizes", "{sizes}", "--out", "{out}"]
says = "aalna: error: {tmp}/core.spice: no complete .subckt lna_q1core"

[[case]]
name = "extracted core with a line that is no element"
netlist = {from = "build/extracted/lna_q1core.spice", to = "core.spice", sub = ['(?m)^Rw0 .*$', 'Rw0 vbias'], count = 1}
command = ["aalna", "sweep", "lna", "input-match", "--extracted-core", "{tmp}/core.spice", "--sizes", "{sizes}", "--out", "{out}"]
says = "aalna: error: {tmp}/core.spice: 'Rw0 vbias' is not a two-node element with a value"

[[case]]
name = "extracted core whose Q1 has Nx=4"
netlist = {from = "build/extracted/lna_q1core.spice", to = "core.spice", sub = ['mid in emit gnd npn13g2 nx=8', 'mid in emit gnd npn13g2 nx=4']}
command = ["aalna", "sweep", "lna", "input-match", "--extracted-core", "{tmp}/core.spice", "--sizes", "{sizes}", "--out", "{out}"]
says = "aalna: error: {tmp}/core.spice: no npn13g2 on mid in emit gnd has the schematic's nx = 8"

[[case]]
name = "extracted core with one of the two Q1 devices at Nx=4"
netlist = {from = "build/extracted/lna_q1core.spice", to = "core.spice", sub = ['mid in emit gnd npn13g2 nx=8', 'mid in emit gnd npn13g2 nx=4'], count = 1}
command = ["aalna", "sweep", "lna", "input-match", "--extracted-core", "{tmp}/core.spice", "--sizes", "{sizes}", "--out", "{out}"]
says = "aalna: error: {tmp}/core.spice: no npn13g2 on mid in emit gnd has the schematic's nx = 8"

[[case]]
name = "extracted core, input cap deleted"
edit = {table = "lna_match", key = "cin_um", line = ""}
netlist = {from = "build/extracted/lna_q1core.spice", to = "core.spice"}
command = ["aalna", "sweep", "lna", "input-match", "--extracted-core", "{tmp}/core.spice", "--sizes", "{sizes}", "--out", "{out}"]
says = "aalna: error: {sizes}: [lna_match] has no 'cin_um'"

[[case]]
name = "extracted core, input port rppd length deleted"
edit = {table = "lna_match", key = "pad_l_um", line = ""}
netlist = {from = "build/extracted/lna_q1core.spice", to = "core.spice"}
command = ["aalna", "sweep", "lna", "input-match", "--extracted-core", "{tmp}/core.spice", "--sizes", "{sizes}", "--out", "{out}"]
says = "aalna: error: {sizes}: [lna_match] has no 'pad_l_um'"

[[case]]
name = "extracted core, input port rppd of a width that no unit draws"
edit = {table = "lna_match", key = "pad_w_um", line = "pad_w_um = 1.0"}
netlist = {from = "build/extracted/lna_q1core.spice", to = "core.spice"}
command = ["aalna", "sweep", "lna", "input-match", "--extracted-core", "{tmp}/core.spice", "--sizes", "{sizes}", "--out", "{out}"]
says = "aalna: error: {sizes}: [lna_match] pad_w_um = 1.0"

[[case]]
name = "make input-match-extracted, PDK_ROOT unset"
netlist = {from = "build/extracted/lna_q1core.spice", to = "core.spice"}
command = ["make", "input-match-extracted", "SIZES={sizes}", "STUDY={out}", "CORE_NETLIST={tmp}/core.spice"]
unset = ["PDK_ROOT"]
says = "aalna: error: PDK_ROOT is not set; it must name the folder that holds the process kits"

[[case]]
name = "make input-match-extracted, PDK_ROOT without the kit"
netlist = {from = "build/extracted/lna_q1core.spice", to = "core.spice"}
command = ["make", "input-match-extracted", "SIZES={sizes}", "STUDY={out}", "CORE_NETLIST={tmp}/core.spice"]
env = {PDK_ROOT = "{tmp}"}
says = "aalna: error: kit 'ihp-sg13g2' not found under PDK_ROOT ({tmp}/ihp-sg13g2 has no libs.tech)"

[[case]]
name = "make input-match-extracted, PDK of another kit"
netlist = {from = "build/extracted/lna_q1core.spice", to = "core.spice"}
command = ["make", "input-match-extracted", "SIZES={sizes}", "STUDY={out}", "CORE_NETLIST={tmp}/core.spice"]
env = {PDK = "nokit"}
says = "PDK=nokit is not supported; aalna-sizer is drawn on ihp-sg13g2 only"

[[case]]
name = "make input-match-extracted, core cut short"
netlist = {from = "build/extracted/lna_q1core.spice", to = "core.spice", head = 12}
command = ["make", "input-match-extracted", "SIZES={sizes}", "STUDY={out}", "CORE_NETLIST={tmp}/core.spice"]
says = "aalna: error: {tmp}/core.spice: no complete .subckt lna_q1core"

[[case]]
name = "make input-match-extracted, core whose Q1 has Nx=4"
netlist = {from = "build/extracted/lna_q1core.spice", to = "core.spice", sub = ['mid in emit gnd npn13g2 nx=8', 'mid in emit gnd npn13g2 nx=4']}
command = ["make", "input-match-extracted", "SIZES={sizes}", "STUDY={out}", "CORE_NETLIST={tmp}/core.spice"]
says = "aalna: error: {tmp}/core.spice: no npn13g2 on mid in emit gnd has the schematic's nx = 8"

[[case]]
name = "make input-match-extracted, input cap deleted"
edit = {table = "lna_match", key = "cin_um", line = ""}
netlist = {from = "build/extracted/lna_q1core.spice", to = "core.spice"}
command = ["make", "input-match-extracted", "SIZES={sizes}", "STUDY={out}", "CORE_NETLIST={tmp}/core.spice"]
says = "aalna: error: {sizes}: [lna_match] has no 'cin_um'"

# the interstage

[[case]]
name = "interstage, PDK_ROOT unset"
command = ["aalna", "sweep", "lna", "interstage", "--extracted-stage1", "build/extracted/lna_stage1.spice", "--sizes", "{sizes}", "--out", "{out}"]
unset = ["PDK_ROOT"]
says = "aalna: error: PDK_ROOT is not set; it must name the folder that holds the process kits"

[[case]]
name = "interstage, PDK_ROOT without the kit"
command = ["aalna", "sweep", "lna", "interstage", "--extracted-stage1", "build/extracted/lna_stage1.spice", "--one-notch", "--sizes", "{sizes}", "--out", "{out}"]
env = {PDK_ROOT = "{tmp}"}
says = "aalna: error: kit 'ihp-sg13g2' not found under PDK_ROOT ({tmp}/ihp-sg13g2 has no libs.tech)"

[[case]]
name = "interstage, stage-1 netlist missing"
command = ["aalna", "sweep", "lna", "interstage", "--extracted-stage1", "{tmp}/nothere.spice", "--sizes", "{sizes}", "--out", "{out}"]
says = "aalna: error: {tmp}/nothere.spice: extracted stage-1 netlist (run make signoff first) not found"

[[case]]
name = "interstage, stage-1 netlist cut short"
netlist = {from = "build/extracted/lna_stage1.spice", to = "stage1.spice", head = 12}
command = ["aalna", "sweep", "lna", "interstage", "--extracted-stage1", "{tmp}/stage1.spice", "--sizes", "{sizes}", "--out", "{out}"]
says = "aalna: error: {tmp}/stage1.spice: no complete .subckt lna_stage1"

[[case]]
name = "interstage, stage-1 netlist of another cell"
netlist = {from = "build/extracted/lna_q2core.spice", to = "stage1.spice"}
command = ["aalna", "sweep", "lna", "interstage", "--extracted-stage1", "{tmp}/stage1.spice", "--sizes", "{sizes}", "--out", "{out}"]
says = "aalna: error: {tmp}/stage1.spice: no complete .subckt lna_stage1"

[[case]]
name = "interstage, stage-2 emitter count deleted"
edit = {table = "lna_q2core", key = "q1_nx", line = ""}
command = ["aalna", "sweep", "lna", "interstage", "--extracted-stage1", "build/extracted/lna_stage1.spice", "--sizes", "{sizes}", "--out", "{out}"]
says = "aalna: error: {sizes}: [lna_q2core] has no 'q1_nx'"

[[case]]
name = "interstage, input cap deleted"
edit = {table = "lna_match", key = "cin_um", line = ""}
command = ["aalna", "sweep", "lna", "interstage", "--extracted-stage1", "build/extracted/lna_stage1.spice", "--one-notch", "--sizes", "{sizes}", "--out", "{out}"]
says = "aalna: error: {sizes}: [lna_match] has no 'cin_um'"

[[case]]
name = "interstage, extracted stage-2 core whose Q1 has Nx=2"
netlist = {from = "build/extracted/lna_q2core.spice", to = "core2.spice", sub = ['mid in emit gnd npn13g2 nx=4', 'mid in emit gnd npn13g2 nx=2']}
command = ["aalna", "sweep", "lna", "interstage", "--extracted-stage1", "build/extracted/lna_stage1.spice", "--extracted-core2", "{tmp}/core2.spice", "--sizes", "{sizes}", "--out", "{out}"]
says = "aalna: error: {tmp}/core2.spice: no npn13g2 on mid in emit gnd has the schematic's nx = 4"

[[case]]
name = "interstage refined, a key of the box's centre deleted"
edit = {table = "lna_itx", key = "gap_um", line = ""}
command = ["aalna", "sweep", "lna", "interstage", "--extracted-stage1", "build/extracted/lna_stage1.spice", "--refine", "--extracted-core2", "build/extracted/lna_q2core.spice", "--sizes", "{sizes}", "--out", "{out}"]
says = "aalna: error: {sizes}: [lna_itx] has no 'gap_um'"

[[case]]
name = "make interstage, stage-1 netlist missing"
command = ["make", "interstage", "SIZES={sizes}", "STUDY={out}", "STAGE1_NETLISTS={tmp}/nothere.spice"]
says = "{tmp}/nothere.spice is missing; run make signoff first"

[[case]]
name = "make interstage, stage-1 netlist cut short"
netlist = {from = "build/extracted/lna_stage1.spice", to = "stage1.spice", head = 12}
command = ["make", "interstage", "SIZES={sizes}", "STUDY={out}", "STAGE1_NETLISTS={tmp}/stage1.spice"]
says = "aalna: error: {tmp}/stage1.spice: no complete .subckt lna_stage1"

[[case]]
name = "make interstage, PDK_ROOT unset"
command = ["make", "interstage", "SIZES={sizes}", "STUDY={out}", "STAGE1_NETLISTS=build/extracted/lna_stage1.spice"]
unset = ["PDK_ROOT"]
says = "aalna: error: PDK_ROOT is not set; it must name the folder that holds the process kits"

[[case]]
name = "make interstage, stage-2 emitter count deleted"
edit = {table = "lna_q2core", key = "q1_nx", line = ""}
command = ["make", "interstage", "SIZES={sizes}", "STUDY={out}", "STAGE1_NETLISTS=build/extracted/lna_stage1.spice"]
says = "aalna: error: {sizes}: [lna_q2core] has no 'q1_nx'"

[[case]]
name = "make interstage-extracted, stage-2 core whose Q1 has Nx=2"
netlist = {from = "build/extracted/lna_q2core.spice", to = "core2.spice", sub = ['mid in emit gnd npn13g2 nx=4', 'mid in emit gnd npn13g2 nx=2']}
command = ["make", "interstage-extracted", "SIZES={sizes}", "STUDY={out}", "STAGE1_NETLISTS=build/extracted/lna_stage1.spice", "CORE2_NETLIST={tmp}/core2.spice"]
says = "aalna: error: {tmp}/core2.spice: no npn13g2 on mid in emit gnd has the schematic's nx = 4"

[[case]]
name = "make interstage-refined, a key of the box's centre deleted"
edit = {table = "lna_itx", key = "gap_um", line = ""}
command = ["make", "interstage-refined", "SIZES={sizes}", "STUDY={out}", "CORE2_NETLIST=build/extracted/lna_q2core.spice", "STAGE1_NETLISTS=build/extracted/lna_stage1.spice"]
says = "aalna: error: {sizes}: [lna_itx] has no 'gap_um'"

# the output match and the output load

[[case]]
name = "output-match, PDK_ROOT unset"
command = ["aalna", "sweep", "lna", "output-match", "--sizes", "{sizes}", "--out", "{out}"]
unset = ["PDK_ROOT"]
says = "aalna: error: PDK_ROOT is not set; it must name the folder that holds the process kits"

[[case]]
name = "output-load, PDK_ROOT without the kit"
command = ["aalna", "sweep", "lna", "output-load", "--sizes", "{sizes}", "--out", "{out}"]
env = {PDK_ROOT = "{tmp}"}
says = "aalna: error: kit 'ihp-sg13g2' not found under PDK_ROOT ({tmp}/ihp-sg13g2 has no libs.tech)"
