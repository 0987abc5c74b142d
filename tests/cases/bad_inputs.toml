# bad inputs of the commands, run by tests/test_bad_inputs.py on copies of design/lna.sizes.toml and specs/lna.toml
#
# edit: the line of key in [table] of the sizes (or spec) copy becomes line; an empty line deletes it
# command: the words of the command; {sizes}, {spec}, {out} and {tmp} are the copies and folders of the case
# says: the one line that the command must print on stderr, apart from make's own closing line
# study: the command may leave study files in {out} before it stops, because the stop needs a run's result
# env and unset: environment variables set for the command (with the places above) or taken away
# seed: copies of good build files (from, in the repository) at to (in {tmp}), in order, each newer than the
#   inputs and the copies before it; old and new replace a text in the copy
# keeps: seeded files that every run must leave exactly as they were; runs: how often the command runs
# prerequisites: files that make may write from good inputs before it reaches the bad one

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
command = ["aalna", "sweep", "lna", "interstage", "--extracted-stage1", "build/extracted/lna_stage1.spice", "--sizes", "{sizes}", "--out", "{out}"]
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

[[case]]
name = "Le feed over 20 um, views"
edit = {table = "lna_tin", key = "le_d_um", line = "le_d_um = 80"}
command = ["aalna", "views", "lna", "--sizes", "{sizes}", "--out", "{out}"]
says = "aalna: error: {sizes}: [lna_tin] le_d_um = 80: feed emit of XLE is 25.23 um long, over 20 um"

[[case]]
name = "Le feed just over 20 um, views"
edit = {table = "lna_tin", key = "le_d_um", line = "le_d_um = 62.36"}
command = ["aalna", "views", "lna", "--sizes", "{sizes}", "--out", "{out}"]
says = "aalna: error: {sizes}: [lna_tin] le_d_um = 62.36: feed gnd of XLE is 20.01 um long, over 20 um"

[[case]]
name = "Le feed just over 20 um, stage1 feeds"
edit = {table = "lna_tin", key = "le_d_um", line = "le_d_um = 62.36"}
command = ["stage1", "feeds", "--sizes", "{sizes}", "--core-gds", "{tmp}/gds/lna_q1core.gds"]
seed = [{to = "gds/lna_q1core.gds", from = "build/gds/lna_q1core.gds"}]
says = "stage1: error: {sizes}: [lna_tin] le_d_um = 62.36: feed gnd of XLE is 20.01 um long, over 20 um"

[[case]]
name = "RIN wider than lna_stage1 draws, views"
edit = {table = "lna_match", key = "pad_w_um", line = "pad_w_um = 1.0"}
command = ["aalna", "views", "lna", "--sizes", "{sizes}", "--out", "{out}"]
says = "aalna: error: {sizes}: [lna_match] pad_w_um = 1.0: lna_stage1 draws RIN at w 0.5 um only"

[[case]]
name = "RIN wider than lna_stage1 draws, make layout over a good GDS"
edit = {table = "lna_match", key = "pad_w_um", line = "pad_w_um = 1.0"}
command = ["make", "{tmp}/gds/lna_stage1.gds", "SIZES={sizes}", "GDS_DIR={tmp}/gds"]
# the core is seeded after the unit, so make draws the unit again
seed = [{to = "gds/lna_stage1.gds", from = "build/gds/lna_stage1.gds"},
        {to = "gds/lna_q1core.gds", from = "build/gds/lna_q1core.gds"}]
keeps = ["gds/lna_stage1.gds"]
runs = 2
says = "layout: error: {sizes}: [lna_match] pad_w_um = 1.0: lna_stage1 draws RIN at w 0.5 um only"

# the extractions run on copies of the good build files, and the good extraction must stay as it was; each make
# run names its own copy of the core's netlist, because make would otherwise run signoff extract on the shared one

[[case]]
name = "Le feed over 20 um, make extract"
edit = {table = "lna_tin", key = "le_d_um", line = "le_d_um = 80"}
command = ["make", "extract", "SIZES={sizes}", "GDS_DIR={tmp}/gds", "NETLIST_DIR={tmp}/netlist",
           "EXTRACTED_DIR={tmp}/extracted", "CORE_NETLIST={tmp}/core.spice"]
seed = [{to = "gds/lna_q1core.gds", from = "build/gds/lna_q1core.gds"},
        {to = "gds/lna_itx.gds", from = "build/gds/lna_itx.gds"},
        {to = "netlist/lna_itx.spice", from = "build/netlist/lna_itx.spice"},
        {to = "netlist/lna_stage1.spice", from = "build/netlist/lna_stage1.spice"},
        {to = "core.spice", from = "build/extracted/lna_q1core.spice"},
        {to = "extracted/lna_itx.spice", from = "build/extracted/lna_itx.spice"},
        {to = "extracted/lna_stage1.own.spice", from = "build/extracted/lna_stage1.own.spice"},
        {to = "extracted/lna_stage1.spice", from = "build/extracted/lna_stage1.spice"}]
keeps = ["extracted/lna_stage1.spice", "extracted/lna_stage1.own.spice"]
# make draws lna_stage1 from the bad sizes, and refuses its extraction on both runs
prerequisites = ["gds/lna_stage1.gds"]
runs = 2
says = "stage1: error: {sizes}: [lna_tin] le_d_um = 80: feed emit of XLE is 25.23 um long, over 20 um"

[[case]]
name = "Le drawn unlike the schematic, make extract"
edit = {table = "lna_tin", key = "le_d_um", line = "le_d_um = 30"}
command = ["make", "extract", "SIZES={sizes}", "GDS_DIR={tmp}/gds", "NETLIST_DIR={tmp}/netlist",
           "EXTRACTED_DIR={tmp}/extracted", "CORE_NETLIST={tmp}/core.spice"]
seed = [{to = "gds/lna_q1core.gds", from = "build/gds/lna_q1core.gds"},
        {to = "gds/lna_itx.gds", from = "build/gds/lna_itx.gds"},
        {to = "netlist/lna_itx.spice", from = "build/netlist/lna_itx.spice"},
        {to = "netlist/lna_stage1.spice", from = "build/netlist/lna_stage1.spice"},
        {to = "core.spice", from = "build/extracted/lna_q1core.spice"},
        {to = "extracted/lna_itx.spice", from = "build/extracted/lna_itx.spice"},
        {to = "extracted/lna_stage1.own.spice", from = "build/extracted/lna_stage1.own.spice"},
        {to = "extracted/lna_stage1.spice", from = "build/extracted/lna_stage1.spice"}]
keeps = ["extracted/lna_stage1.spice", "extracted/lna_stage1.own.spice"]
prerequisites = ["gds/lna_stage1.gds"]
runs = 2
says = "stage1: error: {tmp}/gds/lna_stage1.gds: no inductor on emit gnd gnd has the schematic's d = 20.0e-6 of XLE (XLE has d = 30e-6)"

[[case]]
name = "core netlist with nx = 4, stage1 extract over a good extraction"
command = ["stage1", "extract", "{tmp}/gds/lna_stage1.gds", "--schematic", "{tmp}/netlist/lna_stage1.spice",
           "--core", "{tmp}/core.spice", "--out", "{tmp}/extracted/lna_stage1.spice"]
seed = [{to = "gds/lna_stage1.gds", from = "build/gds/lna_stage1.gds"},
        {to = "netlist/lna_stage1.spice", from = "build/netlist/lna_stage1.spice"},
        {to = "extracted/lna_stage1.own.spice", from = "build/extracted/lna_stage1.own.spice"},
        {to = "extracted/lna_stage1.spice", from = "build/extracted/lna_stage1.spice"},
        {to = "core.spice", from = "build/extracted/lna_q1core.spice", old = "nx=8", new = "nx=4"}]
keeps = ["extracted/lna_stage1.spice", "extracted/lna_stage1.own.spice"]
says = "stage1: error: {tmp}/core.spice: no npn13g2 on xcore1_mid base emit gnd has the schematic's nx = 8 of xcore1.XQ1_0 (X8 has nx = 4)"

[[case]]
name = "core netlist with nx = 4, make extract"
command = ["make", "extract", "SIZES={sizes}", "GDS_DIR={tmp}/gds", "NETLIST_DIR={tmp}/netlist",
           "EXTRACTED_DIR={tmp}/extracted", "CORE_NETLIST={tmp}/core.spice"]
seed = [{to = "gds/lna_q1core.gds", from = "build/gds/lna_q1core.gds"},
        {to = "gds/lna_itx.gds", from = "build/gds/lna_itx.gds"},
        {to = "gds/lna_stage1.gds", from = "build/gds/lna_stage1.gds"},
        {to = "netlist/lna_itx.spice", from = "build/netlist/lna_itx.spice"},
        {to = "netlist/lna_stage1.spice", from = "build/netlist/lna_stage1.spice"},
        {to = "extracted/lna_itx.spice", from = "build/extracted/lna_itx.spice"},
        {to = "extracted/lna_stage1.own.spice", from = "build/extracted/lna_stage1.own.spice"},
        {to = "extracted/lna_stage1.spice", from = "build/extracted/lna_stage1.spice"},
        {to = "core.spice", from = "build/extracted/lna_q1core.spice", old = "nx=8", new = "nx=4"}]
keeps = ["extracted/lna_stage1.spice", "extracted/lna_stage1.own.spice"]
runs = 2
says = "stage1: error: {tmp}/core.spice: no npn13g2 on xcore1_mid base emit gnd has the schematic's nx = 8 of xcore1.XQ1_0 (X8 has nx = 4)"

# the commands that read the kit's metal table refuse another kit, a PDK_ROOT without the kit and none

[[case]]
name = "stage1 feeds on another kit"
command = ["stage1", "feeds", "--sizes", "{sizes}", "--core-gds", "{tmp}/gds/lna_q1core.gds"]
seed = [{to = "gds/lna_q1core.gds", from = "build/gds/lna_q1core.gds"}]
env = {PDK = "nokit"}
says = "stage1: error: PDK=nokit is not supported"

[[case]]
name = "stage1 feeds from a PDK_ROOT without the kit"
command = ["stage1", "feeds", "--sizes", "{sizes}", "--core-gds", "{tmp}/gds/lna_q1core.gds"]
seed = [{to = "gds/lna_q1core.gds", from = "build/gds/lna_q1core.gds"}]
env = {PDK_ROOT = "{tmp}"}
says = "stage1: error: kit 'ihp-sg13g2' not found under PDK_ROOT ({tmp}/ihp-sg13g2 has no libs.tech)"

[[case]]
name = "stage1 feeds without PDK_ROOT"
command = ["stage1", "feeds", "--sizes", "{sizes}", "--core-gds", "{tmp}/gds/lna_q1core.gds"]
seed = [{to = "gds/lna_q1core.gds", from = "build/gds/lna_q1core.gds"}]
unset = ["PDK_ROOT"]
says = "stage1: error: PDK_ROOT is not set"

[[case]]
name = "stage1 extract on another kit"
command = ["stage1", "extract", "{tmp}/gds/lna_stage1.gds", "--schematic", "{tmp}/netlist/lna_stage1.spice",
           "--core", "{tmp}/core.spice", "--out", "{tmp}/extracted/lna_stage1.spice"]
seed = [{to = "gds/lna_stage1.gds", from = "build/gds/lna_stage1.gds"},
        {to = "netlist/lna_stage1.spice", from = "build/netlist/lna_stage1.spice"},
        {to = "core.spice", from = "build/extracted/lna_q1core.spice"},
        {to = "extracted/lna_stage1.own.spice", from = "build/extracted/lna_stage1.own.spice"},
        {to = "extracted/lna_stage1.spice", from = "build/extracted/lna_stage1.spice"}]
keeps = ["extracted/lna_stage1.spice", "extracted/lna_stage1.own.spice"]
env = {PDK = "nokit"}
says = "stage1: error: PDK=nokit is not supported"

[[case]]
name = "stage1 extract from a PDK_ROOT without the kit"
command = ["stage1", "extract", "{tmp}/gds/lna_stage1.gds", "--schematic", "{tmp}/netlist/lna_stage1.spice",
           "--core", "{tmp}/core.spice", "--out", "{tmp}/extracted/lna_stage1.spice"]
seed = [{to = "gds/lna_stage1.gds", from = "build/gds/lna_stage1.gds"},
        {to = "netlist/lna_stage1.spice", from = "build/netlist/lna_stage1.spice"},
        {to = "core.spice", from = "build/extracted/lna_q1core.spice"},
        {to = "extracted/lna_stage1.own.spice", from = "build/extracted/lna_stage1.own.spice"},
        {to = "extracted/lna_stage1.spice", from = "build/extracted/lna_stage1.spice"}]
keeps = ["extracted/lna_stage1.spice", "extracted/lna_stage1.own.spice"]
env = {PDK_ROOT = "{tmp}"}
says = "stage1: error: kit 'ihp-sg13g2' not found under PDK_ROOT ({tmp}/ihp-sg13g2 has no libs.tech)"

[[case]]
name = "stage1 extract without PDK_ROOT"
command = ["stage1", "extract", "{tmp}/gds/lna_stage1.gds", "--schematic", "{tmp}/netlist/lna_stage1.spice",
           "--core", "{tmp}/core.spice", "--out", "{tmp}/extracted/lna_stage1.spice"]
seed = [{to = "gds/lna_stage1.gds", from = "build/gds/lna_stage1.gds"},
        {to = "netlist/lna_stage1.spice", from = "build/netlist/lna_stage1.spice"},
        {to = "core.spice", from = "build/extracted/lna_q1core.spice"},
        {to = "extracted/lna_stage1.own.spice", from = "build/extracted/lna_stage1.own.spice"},
        {to = "extracted/lna_stage1.spice", from = "build/extracted/lna_stage1.spice"}]
keeps = ["extracted/lna_stage1.spice", "extracted/lna_stage1.own.spice"]
unset = ["PDK_ROOT"]
says = "stage1: error: PDK_ROOT is not set"

[[case]]
name = "own extraction on another kit"
command = ["extract", "{tmp}/gds/lna_itx.gds", "--cell", "lna_itx", "--schematic", "{tmp}/netlist/lna_itx.spice",
           "--out", "{tmp}/extracted/lna_itx.spice"]
seed = [{to = "gds/lna_itx.gds", from = "build/gds/lna_itx.gds"},
        {to = "netlist/lna_itx.spice", from = "build/netlist/lna_itx.spice"},
        {to = "extracted/lna_itx.spice", from = "build/extracted/lna_itx.spice"}]
keeps = ["extracted/lna_itx.spice"]
env = {PDK = "nokit"}
says = "extract: error: PDK=nokit is not supported"

[[case]]
name = "own extraction from a PDK_ROOT without the kit"
command = ["extract", "{tmp}/gds/lna_itx.gds", "--cell", "lna_itx", "--schematic", "{tmp}/netlist/lna_itx.spice",
           "--out", "{tmp}/extracted/lna_itx.spice"]
seed = [{to = "gds/lna_itx.gds", from = "build/gds/lna_itx.gds"},
        {to = "netlist/lna_itx.spice", from = "build/netlist/lna_itx.spice"},
        {to = "extracted/lna_itx.spice", from = "build/extracted/lna_itx.spice"}]
keeps = ["extracted/lna_itx.spice"]
env = {PDK_ROOT = "{tmp}"}
says = "extract: error: kit 'ihp-sg13g2' not found under PDK_ROOT ({tmp}/ihp-sg13g2 has no libs.tech)"

[[case]]
name = "own extraction without PDK_ROOT"
command = ["extract", "{tmp}/gds/lna_itx.gds", "--cell", "lna_itx", "--schematic", "{tmp}/netlist/lna_itx.spice",
           "--out", "{tmp}/extracted/lna_itx.spice"]
seed = [{to = "gds/lna_itx.gds", from = "build/gds/lna_itx.gds"},
        {to = "netlist/lna_itx.spice", from = "build/netlist/lna_itx.spice"},
        {to = "extracted/lna_itx.spice", from = "build/extracted/lna_itx.spice"}]
keeps = ["extracted/lna_itx.spice"]
unset = ["PDK_ROOT"]
says = "extract: error: PDK_ROOT is not set"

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

[[accepted]]
name = "Le feeds at 20 um, views"
edit = {table = "lna_tin", key = "le_d_um", line = "le_d_um = 62.34"}
command = ["aalna", "views", "lna", "--sizes", "{sizes}", "--out", "{out}"]

[[accepted]]
name = "Le feeds at 20 um, stage1 feeds"
edit = {table = "lna_tin", key = "le_d_um", line = "le_d_um = 62.34"}
command = ["stage1", "feeds", "--sizes", "{sizes}", "--core-gds", "{tmp}/gds/lna_q1core.gds"]
seed = [{to = "gds/lna_q1core.gds", from = "build/gds/lna_q1core.gds"}]

# every command refuses another kit, and each that reads the kit refuses a PDK_ROOT without it

[[case]]
name = "post script on another kit"
command = ["post", "stage1-sp", "--dir", "{tmp}"]
env = {PDK = "nokit"}
says = "post: error: PDK=nokit is not supported"

[[case]]
name = "guard-ring check on another kit"
command = ["guard_ring", "build/gds/lna_q1core.gds", "--cell", "lna_q1core"]
env = {PDK = "nokit"}
says = "guard_ring: ERROR PDK=nokit is not supported"

[[case]]
name = "guard-ring check from a PDK_ROOT without the kit"
command = ["guard_ring", "build/gds/lna_q1core.gds", "--cell", "lna_q1core"]
env = {PDK_ROOT = "{tmp}"}
says = "guard_ring: ERROR kit 'ihp-sg13g2' not found under PDK_ROOT"

[[case]]
name = "input_whole study on another kit"
command = ["study", "study/lna/input_whole.py", "--lb", "183.5", "--le", "20", "--out", "{out}"]
env = {PDK = "nokit"}
says = "input_whole: error: PDK=nokit is not supported"

[[case]]
name = "input_whole study from a PDK_ROOT without the kit"
command = ["study", "study/lna/input_whole.py", "--lb", "183.5", "--le", "20", "--out", "{out}"]
env = {PDK_ROOT = "{tmp}"}
says = "input_whole: error: kit 'ihp-sg13g2' not found under PDK_ROOT"

[[case]]
name = "interstage_whole study on another kit"
command = ["study", "study/lna/interstage_whole.py", "--trials", "2", "--out", "{out}"]
env = {PDK = "nokit"}
says = "interstage_whole: error: PDK=nokit is not supported"

[[case]]
name = "interstage_whole study from a PDK_ROOT without the kit"
command = ["study", "study/lna/interstage_whole.py", "--trials", "2", "--out", "{out}"]
env = {PDK_ROOT = "{tmp}"}
says = "interstage_whole: error: kit 'ihp-sg13g2' not found under PDK_ROOT"

[[case]]
name = "nf_band study on another kit"
command = ["study", "study/lna/nf_band.py", "--runs", "{tmp}"]
env = {PDK = "nokit"}
says = "nf_band: error: PDK=nokit is not supported"

[[case]]
name = "schematic_notch study on another kit"
command = ["study", "study/lna/schematic_notch.py", "--out", "{out}"]
env = {PDK = "nokit"}
says = "schematic_notch: error: PDK=nokit is not supported"

[[case]]
name = "schematic_notch study from a PDK_ROOT without the kit"
command = ["study", "study/lna/schematic_notch.py", "--out", "{out}"]
env = {PDK_ROOT = "{tmp}"}
says = "schematic_notch: error: kit 'ihp-sg13g2' not found under PDK_ROOT"
