# bad inputs of the commands, run by tests/test_bad_inputs.py on copies of design/lna.sizes.toml and specs/lna.toml
#
# edit: the line of key in [table] of the sizes (or spec) copy becomes line; an empty line deletes it
# command: the words of the command; {sizes}, {spec}, {out} and {tmp} are the copies and folders of the case
# says: the one line that the command must print on stderr, apart from make's own closing line
# study: the command may leave study files in {out} before it stops, because the stop needs a run's result

[[case]]
name = "ie_ma negative"
edit = {table = "nfmin_vs_jc", key = "ie_ma", line = "ie_ma = -0.35"}
command = ["aalna", "sweep", "lna", "y21-nk", "--sizes", "{sizes}", "--out", "{out}"]
says = "aalna: error: {sizes}: [nfmin_vs_jc] ie_ma = -0.35 must be a positive number"

[[case]]
name = "ie_ma negative, zopt step"
edit = {table = "nfmin_vs_jc", key = "ie_ma", line = "ie_ma = -0.35"}
command = ["aalna", "sweep", "lna", "zopt-length", "--short", "--sizes", "{sizes}", "--out", "{out}"]
says = "aalna: error: {sizes}: [nfmin_vs_jc] ie_ma = -0.35 must be a positive number"

[[case]]
name = "emitters a word"
edit = {table = "zopt_vs_emitter", key = "emitters", line = "emitters = \"abc\""}
command = ["aalna", "sweep", "lna", "y21-nk", "--sizes", "{sizes}", "--out", "{out}"]
says = "aalna: error: {sizes}: [zopt_vs_emitter] emitters = 'abc' must be a number"

[[case]]
name = "emitters zero"
edit = {table = "zopt_vs_emitter", key = "emitters", line = "emitters = 0"}
command = ["aalna", "sweep", "lna", "y21-nk", "--sizes", "{sizes}", "--out", "{out}"]
says = "aalna: error: {sizes}: [zopt_vs_emitter] emitters = 0 must be a positive number"

[[case]]
name = "emitters a fraction"
edit = {table = "zopt_vs_emitter", key = "emitters", line = "emitters = 1.5"}
command = ["aalna", "sweep", "lna", "y21-nk", "--sizes", "{sizes}", "--out", "{out}"]
says = "aalna: error: {sizes}: [zopt_vs_emitter] emitters = 1.5 must be a whole number of at least 1"

[[case]]
name = "emitters that split into no devices"
edit = {table = "zopt_vs_emitter", key = "emitters", line = "emitters = 13"}
command = ["aalna", "sweep", "lna", "y21-nk", "--sizes", "{sizes}", "--out", "{out}"]
says = "aalna: error: {sizes}: [zopt_vs_emitter] emitters = 13: 13 emitters do not split evenly into 2 devices of at most Nx=10"

[[case]]
name = "input-match emitters a word"
edit = {table = "input_match", key = "emitters", line = "emitters = \"abc\""}
command = ["aalna", "size", "lna", "--sizes", "{sizes}", "--out", "{out}"]
says = "aalna: error: {sizes}: [input_match] emitters = 'abc' must be a number"

[[case]]
name = "Lb below its width"
edit = {table = "lna_tin", key = "lb_d_um", line = "lb_d_um = 3.0"}
command = ["aalna", "views", "lna", "--sizes", "{sizes}", "--out", "{out}"]
says = "aalna: error: {sizes}: [lna_tin] Lb (lb_d_um = 3.0, lb_w_um = 6.5, lb_s_um = 2.1, lb_turns = 1) cannot be drawn: coil diameter 3.0 um is below 36.460 um"

[[case]]
name = "Lb just under the kit's least d"
edit = {table = "lna_tin", key = "lb_d_um", line = "lb_d_um = 36.48"}
command = ["aalna", "views", "lna", "--sizes", "{sizes}", "--out", "{out}"]
says = "aalna: error: {sizes}: [lna_tin] lb_d_um = 36.48 is below 36.49 um, the least d of the kit inductor"

[[case]]
name = "Lb below its width, make layout"
edit = {table = "lna_tin", key = "lb_d_um", line = "lb_d_um = 3.0"}
command = ["make", "{tmp}/gds/lna_stage1.gds", "SIZES={sizes}", "GDS_DIR={tmp}/gds"]
prerequisites = ["gds/lna_q1core.gds"]
says = "layout: error: {sizes}: [lna_tin] Lb (lb_d_um = 3.0, lb_w_um = 6.5, lb_s_um = 2.1, lb_turns = 1) cannot be drawn"

[[case]]
name = "Le just under the kit's least d"
edit = {table = "lna_tin", key = "le_d_um", line = "le_d_um = 19.58"}
command = ["aalna", "views", "lna", "--sizes", "{sizes}", "--out", "{out}"]
says = "aalna: error: {sizes}: [lna_tin] le_d_um = 19.58 is below 19.59 um, the least d of the kit inductor"

[[case]]
name = "stage-2 current deleted"
edit = {table = "lna_q2core", key = "ic_ma", line = ""}
command = ["aalna", "sweep", "lna", "interstage", "--sizes", "{sizes}", "--out", "{out}"]
says = "aalna: error: {sizes}: [lna_q2core] has no 'ic_ma'"

[[case]]
name = "refine without the extracted core"
command = ["aalna", "sweep", "lna", "interstage", "--refine", "--sizes", "{sizes}", "--out", "{out}"]
says = "aalna: error: --refine searches round the committed interstage on its extraction, so it needs --extracted-core2"

[[case]]
name = "extracted core that is not there"
command = ["aalna", "sweep", "lna", "input-match", "--short", "--extracted-core", "{tmp}/nothere.spice", "--sizes", "{sizes}", "--out", "{out}"]
says = "aalna: error: {tmp}/nothere.spice: --extracted-core netlist not found"

[[case]]
name = "a flag of another step"
command = ["aalna", "sweep", "lna", "y21-nk", "--one-notch", "--sizes", "{sizes}", "--out", "{out}"]
says = "aalna: error: --one-notch belongs to interstage, not to y21-nk"

[[case]]
name = "no trials"
command = ["aalna", "sweep", "lna", "interstage", "--trials", "0", "--sizes", "{sizes}", "--out", "{out}"]
says = "aalna: error: --trials 0 must be at least 1"

[[case]]
name = "stage-1 budget under the least point"
spec_edit = {table = "budget", key = "total_ma", line = "total_ma = 3.9"}
command = ["aalna", "size", "lna", "--spec", "{spec}", "--sizes", "{sizes}", "--out", "{out}"]
says = "aalna: error: {spec}: [budget] total_ma = 3.9 leaves 0.1 mA for stage 1 after stage2_ma_max = 3 and references_ma_max = 0.8, under the 0.2 mA of the least point of the sweeps"

[[case]]
name = "stage-1 budget under the least point at the chosen density"
spec_edit = {table = "budget", key = "total_ma", line = "total_ma = 4.0"}
command = ["aalna", "size", "lna", "--spec", "{spec}", "--sizes", "{sizes}", "--out", "{out}", "--workers", "2"]
says = "aalna: error: {spec}: [budget] total_ma = 4 leaves 0.2 mA for stage 1 after stage2_ma_max = 3 and references_ma_max = 0.8, and the fewest emitters of the sweep (2 at 0.35 mA each) draw 0.7 mA"
study = true

[[case]]
name = "extraction written to a folder"
command = ["extract", "build/gds/lna_tin.gds", "--cell", "lna_tin", "--schematic", "build/netlist/lna_tin.spice", "--out", "{tmp}"]
says = "extract: error: --out {tmp} is a folder; give the netlist file to write"

[[case]]
name = "cells-view plot in a missing folder"
command = ["lna_cells", "--out", "{out}", "--plot", "{tmp}/nothere/cells.png"]
says = "lna_cells: error: --plot {tmp}/nothere/cells.png: the folder {tmp}/nothere does not exist"

[[case]]
name = "cells-view plot of an unknown kind"
command = ["lna_cells", "--out", "{out}", "--plot", "{tmp}/cells.pnx"]
says = "lna_cells: error: --plot {tmp}/cells.pnx: '.pnx' is no plot format"

[[case]]
name = "layout from a sizes file that is not there, over a GDS"
command = ["make", "layout", "SIZES={tmp}/nothere.toml", "GDS_DIR={tmp}/gds"]
says = "SIZES={tmp}/nothere.toml: sizes file not found"
stale_gds = true

[[case]]
name = "layout from a sizes file that is not there"
command = ["make", "layout", "SIZES={tmp}/nothere.toml", "GDS_DIR={tmp}/gds"]
says = "SIZES={tmp}/nothere.toml: sizes file not found"

[[case]]
name = "netlist from a PDK_ROOT without the kit"
command = ["make", "-B", "build/netlist/lna_q1core.spice"]
env = {PDK_ROOT = "{tmp}"}
says = "PDK_ROOT={tmp} holds no ihp-sg13g2 kit ({tmp}/ihp-sg13g2/libs.tech/xschem/xschemrc is missing)"

[[case]]
name = "guard ring of a file that is not there"
command = ["guard_ring", "{tmp}/nothere.gds", "--cell", "lna_q1core"]
says = "guard_ring: ERROR {tmp}/nothere.gds: file not found"
exit = 2

# at the limits above, the same commands go through

[[accepted]]
name = "Lb at the kit's least d"
edit = {table = "lna_tin", key = "lb_d_um", line = "lb_d_um = 36.49"}
command = ["aalna", "views", "lna", "--sizes", "{sizes}", "--out", "{out}"]

[[accepted]]
name = "Le at the kit's least d"
edit = {table = "lna_tin", key = "le_d_um", line = "le_d_um = 19.59"}
command = ["aalna", "views", "lna", "--sizes", "{sizes}", "--out", "{out}"]

[[accepted]]
name = "an empty PDK, by aalna"
command = ["aalna", "views", "lna", "--sizes", "{sizes}", "--out", "{out}"]
env = {PDK = ""}

[[accepted]]
name = "an empty PDK, by make"
command = ["make", "-n", "views"]
env = {PDK = ""}
