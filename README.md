# aalna-sizer

aalna-sizer sizes a two-stage cascode LNA for 17.7 to 21.2 GHz, with an embedded notch at 27 to 30 GHz, on the
IHP SG13G2 process kit from a written specification. It writes device sizes, xschem schematics, ngspice
testbenches and klayout.db layout, and hands the result to the machine's `signoff` command. The stage-1 cascode
core `lna_q1core` is sized by the reference sizing flow (`doc/lna_sizing.rst`, `doc/lna_q1core.rst`). Stage 1 is
drawn as one unit, `lna_stage1`: the core, the input transformer Lb and Le, the input DC block and the input
pad's rppd. Its transformer is found by the input-match search on drawn feeds (step 4 of `doc/lna_sizing.rst`),
with coils drawn as in the coupled-coil and multi-turn studies (`doc/coupled_coils.rst`,
`doc/multiturn_coils.rst`). The interstage notch transformer `lna_itx` and the stage-2 core `lna_q2core` follow
from step 5 (`doc/interstage.rst`). The bias cell `lna_bias`, the output match with its shunt load, the top
schematic `lna` and the cells view, which simulates the whole LNA with every cell extracted, are described in
`doc/lna.rst`.

The five cells are laid out and pass DRC, LVS and extraction in signoff. Stage 1 is held to its rows on the
composed extraction of `lna_stage1` (the own extraction of its coils, caps and wires, joined to signoff's RC
extraction of the core), and the two stages on the extracted cells, at every corner; the two-stage S21 row
misses at slow_hot. The coil model holds each coil's own capacitance and its drawn leads, so the `lna` schematic
and the cells view agree. The LNA is not laid out whole, so its own rows are judged on the `lna` schematic, where
every binding row and the kick row are met at every corner with an ideal 1.8 V supply at vdd, and its P1dB
bench is not built. The register file of the specification is not started. The review table is
`doc/design_review.rst`, and `signoff/pending` lists what is open.

## Set-up

`PDK_ROOT` must name the folder that holds the process kits, so that `$PDK_ROOT/ihp-sg13g2/libs.tech` is
the kit's tool folder. On a fresh machine, from the repository root:

    export PDK=ihp-sg13g2
    make lna     # sizes both cores, writes views, netlists and layout, runs signoff, prints signoff/pending
    make test    # the test command

`make lna` exits 0 when signoff ends in `SIGNOFF OPEN`, as it does today, because every failing item is on
`signoff/pending`. Read the last line of signoff's output: only `SIGNOFF PASS` is signed off. `make clean`
removes `build/`.

`make` refuses any `PDK` other than `ihp-sg13g2`, and so does `aalna`, because the project is drawn on that kit
alone. An unset `PDK` and an empty one (`PDK=`) are both taken as `ihp-sg13g2`, by `make` and by `aalna` alike.
This machine's default `PDK` names another kit, so set it first.

The first `make` creates `.venv` from the pinned `requirements.txt` before anything else happens. `make venv` on
a clean tree took 29 s on this machine (`rm -rf .venv && time make venv`, with pip's cache of an earlier
install), and the whole install step of a clean CI run, apt packages included, 38 s (the run named under the
CI table). Every pinned package is in use:

| package | use |
|---|---|
| numpy | the arithmetic of the sweeps and post scripts, and mu and mu' |
| scipy | the coil solution of the interstage's first pass (`fsolve`) and the mutual inductance of coaxial loops (elliptic integrals) |
| scikit-rf | the Smith charts, and the Network from which the post scripts take S-parameters |
| spicelib | the raw files of the benches that sweep frequency |
| optuna | the TPE searches of the input match (step 4) and the interstage (step 5) |
| jinja2 | schematics and benches from `templates/` |
| matplotlib | the plots of the sweeps and of the cells view |
| klayout | `klayout.db` in the own extraction, the guard-ring check and the tests that read layout (the layout is drawn by the KLayout program) |
| pytest | the tests |

scikit-rf has no mu of its own, so mu and mu' are worked by the Edwards-Sinsky formulas in numpy on the
scikit-rf Network (`edwards_sinsky` in `aalna/rf.py`).

`design/lna.sizes.toml` is written by `aalna size lna` (`make size`). Edit the specification in
`specs/lna.toml` and size again rather than editing the sizes file. The file is replaced only when the
whole flow succeeds, and it is left untouched (with its time) when its content does not change, so a
repeated `make lna` rebuilds no layout.

Sweeps run as many ngspice processes at once as the cores this process may use (its CPU affinity, as
`taskset` sets it), never every core of the machine. `make size WORKERS=N` and `make lna WORKERS=N` set
the number.

A search reads everything that its trials share before the first trial: the kit (`PDK` and `PDK_ROOT`
with its `.spiceinit`), each netlist it runs on, and the sizes that its candidates are drawn and simulated
with. An extracted core must hold the kit devices of its schematic's netlist in `build/netlist/`, with
their nets and sizes. Any fault stops the search with one line and writes nothing. The make targets of
the searches write their tables, plots and studies to `STUDY` (default `build/study/lna`).

A search gives the same choice when it is run again on its own committed sizes: its seed, trial count and
first trial are fixed (the pass on drawn feeds starts from the transformer of the separate cells, and
`--refine` from the point recorded in `[interstage_refined]`), and the trials of the input-match search are
written beside the sizes it changes (`design/input_match_extracted.csv` for the committed transformer).
`make input-match-extracted WORKERS=2` chose the committed trial 273 again on the tree of c34010b. The other
searches, run again on today's models and cells, choose other sizes than the committed ones; these are listed
on `signoff/pending` with their records in `doc/reruns/` (`doc/lna_sizing.rst`, Reruns).

Nothing that a command has built is replaced by a refused run. The own and composed extractions, the views,
the GDS and the xschem netlists are written to temporary files beside their targets and renamed only after
every check has passed, so a refused run leaves the earlier file as it was, and the next `make` runs the rule
again. The stage-1 rule checks the feeds before it extracts.

## Tools the project needs

| tool | use |
|---|---|
| `signoff` | the sign-off: DRC, LVS and extraction of every cell, corners of every bench, faults. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means every failing item is on `signoff/pending`. |
| ngspice, xschem, KLayout, Magic, Netgen | simulation, schematics, layout, extraction |
| the `ihp-sg13g2` kit under `$PDK_ROOT` | models, PCells, decks. Every deck runs with `PDK=ihp-sg13g2` and the kit `.spiceinit` beside it. |

## Make targets

| target | does |
|---|---|
| `make venv` | `.venv` from the pinned `requirements.txt`, again whenever that file changes |
| `make size` | `aalna size lna`: the reference sizing flow (NFmin against density, Zopt against emitter length, n/k from Y21) and the stage-2 emitter sweep, 32 ngspice runs, into `design/lna.sizes.toml` and `build/study/lna/`; `WORKERS=N` sets the ngspice runs at once |
| `make all` | `make views`, `make netlist`, `make layout` and `make extract`. Never runs signoff. |
| `make views` | `aalna views lna`: the schematics and symbols of the cells and of `lna`, the benches, the coil models and the K lines, from `design/lna.sizes.toml` into `build/views/` |
| `make netlist` | xschem netlists of the five cells and of the `lna` top schematic from `xschem/`, into `build/netlist/` |
| `make layout` | klayout.db layout of the five cells from `layout/` and the sizes, into `build/gds/` |
| `make extract` | `aalna/extract.py` on `lna_itx`, `signoff extract` on `lna_q1core`, and `aalna/stage1.py` on `lna_stage1` (its feeds first), into `build/extracted/` |
| `make lna` | `make size`, `make all`, then `signoff run signoff/lna.toml`, and prints `signoff/pending` at its end, as CI does |
| `make crossings` | outside CI: the core's op and sp benches where the corners cross, the two-stage sp bench and the whole LNA's sp, noise, op and kick benches on its schematic at the crossings and at cap_cmim bcs and wcs against typical transistors |
| `make check-nf-hand` | the NF script against a hand-worked common-emitter stage at 1 GHz |
| `make input-match` | outside CI: step 4 on the lumped stage 1, each candidate's leads and K from the unit drawn round the core, 300 trials, which also choose Q1's emitter count |
| `make input-match-extracted` | outside CI: step 4 again, 300 trials, each candidate `lna_stage1` drawn with its feeds round the committed core and run on the stage-1 benches on its composed extraction; this pass chose the committed transformer (`doc/lna_sizing.rst`, Stage 1 drawn as one unit) |
| `make interstage` | outside CI: step 5, the first pass of the interstage and its TPE search on the lumped cell, 200 trials with the transformer notch alone and 300 with the stage-2 emitter tank |
| `make interstage-extracted` | outside CI: step 5 again, 200 trials, each on its own extracted `lna_itx` and the `lna_q2core` of the last signoff run, with a kick transient on every trial that would lead the search |
| `make interstage-refined` | outside CI: step 5 once more, 150 trials in a box round the point recorded in `[interstage_refined]` (the committed interstage where no point is recorded), each on its own extracted `lna_itx` and the `lna_q2core` of the last signoff run; this pass chose the committed `lna_itx`, on the separate stage-1 cells and the coil models of its day (`doc/interstage.rst`, Reruns) |
| `make coil-study` | outside CI: the attempts of the coupled-coil study and the multi-turn study cells through DRC and LVS |
| `make signoff` | `signoff run` once for each configuration |
| `make test` | pytest, after building the layout, netlists and extractions that some tests read, with `signoff extract` of `lna_q2core` and `lna_bias` for the tests of the searches' input checks |
| `make test-nf-hand` | the tests of the NF hand check alone |
| `make check-guard-ring` | the guard-ring check on the built `lna_q1core` (input `in`) and on Q1 where `lna_stage1` places the core (input `base`) |
| `make clean` | removes `build/` |

The make variables `SIZES` (default `design/lna.sizes.toml`), `GDS_DIR` (`build/gds`), `NETLIST_DIR`
(`build/netlist`), `EXTRACTED_DIR` (`build/extracted`), `CORE_NETLIST` (`build/extracted/lna_q1core.spice`,
signoff's extraction of the core), `STUDY` (`build/study/lna`) and `WORKERS` move a build or a search to other
files. `signoff` itself always reads `build/`.

## Commands

Commands run from the repository root with the venv's Python. Where this file and `doc/` name a command in
prose, `aalna` stands for `.venv/bin/python -m aalna`.

| command | does |
|---|---|
| `.venv/bin/python -m aalna size lna` | the three sizing steps and the stage-2 emitter sweep in order, then the cores' sizes, into `design/lna.sizes.toml` |
| `.venv/bin/python -m aalna sweep lna nfmin-jc`, `zopt-length`, `y21-nk` | one step; `--short` runs a few points and leaves the sizes alone; `--workers N` runs N ngspice processes at once (default: the cores this process may use) |
| `.venv/bin/python -m aalna sweep lna input-match` | step 4, the TPE search over drawable input transformers; `--trials N`, `--short` (6 trials, sizes untouched), `--extracted-core NETLIST`; without `--short` its trials go beside the sizes file (`input_match.csv` or `input_match_extracted.csv`) |
| `.venv/bin/python -m aalna sweep lna interstage` | step 5: the first pass (stage-2 sweep, Zout1, L1 and L2 from the equivalent circuit) and the TPE search over drawable interstages; `--one-notch`, `--trials N`, `--short`, `--extracted-core2 NETLIST`, `--extracted-stage1 NETLIST` (default: `build/signoff/lna/netlists/lna_stage1.spice`), and `--refine` (with `--extracted-core2` only), which searches a box round the point recorded in `[interstage_refined]`, or round the committed interstage where none is recorded, and writes `[interstage_refined]` |
| `.venv/bin/python -m aalna sweep lna output-match` | the output match on the two stages: a grid of coils and series caps at tt, fast_hot and slow_hot, into `[lna_match]` |
| `.venv/bin/python -m aalna sweep lna output-load` | the stage-2 collector's shunt rppd: five values on the schematic and in the cells view at seven corners, into `[lna_load]` (after `make signoff`) |
| `.venv/bin/python -m aalna.lna_cells [--plot PNG]` | the schematic and the cells view (the whole LNA with every cell extracted: own extraction of the coil cells, signoff's of the cores and the bias cell), the sp and op benches at seven corners; prints each row of both views with their difference and the notch of each, rows in `build/study/lna_cells/rows.csv` and `schematic/rows.csv` (after `make signoff`) |
| `.venv/bin/python study/lna/schematic_notch.py` | C3 and CT on the schematic and in the cells view: rejection, S21 and S11 of both (`doc/lna.rst`, Rows) |
| `.venv/bin/python study/lna/input_whole.py --lb D.. --le D..` | Lb and Le of `lna_stage1`, each point drawn and extracted as the unit, on the whole LNA in both views (`doc/lna.rst`, Rows; after `make signoff`) |
| `.venv/bin/python study/lna/interstage_whole.py [--wide]` | the interstage search on the extracted `lna_stage1` of the last signoff run, then each candidate that meets the two-stage rows on the whole LNA in both views (`doc/interstage.rst`) |
| `.venv/bin/python study/lna/rl_current.py [--cells]` | the DC current of the shunt load RL at seven corners on the schematic, or in the cells view after `make signoff`, beside the current divider of LOUT's model resistance and RL (`doc/lna.rst`) |
| `.venv/bin/python study/lna/kick_strap.py [--cells]` | the kick bench of the whole LNA with a shared ground strap of design review L2, beside the unmodified LNA, at fast_cold or `--corners`; `--strap SHARED_PH ONWARD_PH` repeatable (`doc/lna.rst`, Kick) |
| `.venv/bin/python -m aalna views lna` | schematics, benches and coil models from the sizes, into `build/views/` |
| `.venv/bin/python -m aalna.checks.guard_ring GDS --cell CELL` | the guard-ring check; exit 0 pass, 1 fail, 2 for a file it cannot read |
| `.venv/bin/python -m aalna.checks.nf_hand` | the NF hand check; prints the script, mirrored and textbook values |
| `.venv/bin/python -m aalna.checks.nf_hand --rbp-20g` | NFmin of the stage-1 cascode at 20 GHz with and without the RBP noise that ngspice 45 places across RE |
| `.venv/bin/python -m aalna.extract GDS --cell CELL --schematic NETLIST --out FILE` | the own extraction of a cell with coils |
| `.venv/bin/python -m aalna.stage1 extract GDS --schematic NETLIST --core NETLIST --out FILE` | the composed extraction of `lna_stage1`: the own extraction of its coils, caps and wires with the core left out, joined to signoff's extraction of the core, and checked device by device against the schematic before it is written |
| `.venv/bin/python -m aalna.stage1 feeds` | length, R, L and C of every feed of `lna_stage1` as drawn from the committed sizes; exits 1 on a feed over 20 um |
| `.venv/bin/python -m aalna.post stage1-sp`, `stage1-noise`, `twostage-sp`, `lna-sp` | the post scripts of the stage-1, two-stage and whole-LNA sp benches: S11, S21, S22 and NF over the band, rejection, slope, the notch, and mu and mu' over 0.1 to 60 GHz with 50 points a decade below 1 GHz (Edwards-Sinsky formulas in numpy on the scikit-rf Network), from the raw files in `--dir FOLDER`, which defaults to `$SIGNOFF_DIR`, the run folder that signoff sets when it runs a bench's post script (by hand, for example `--dir build/signoff/lna/spec/stage1_sp/tt`) |

Each command stops with one line that names the file, key or setting at fault and a non-zero exit on bad
input: a `PDK` other than `ihp-sg13g2`, a missing or unreadable file, a specification or sizes file with a
missing key, a word where a number is due or values out of order (an inverted band, a stop band not above the
band), a feed of `lna_stage1` over 20 um (named with the size that sets it), and an ngspice output it cannot
parse. Each command that reads the kit also refuses a missing `PDK_ROOT` or one without the kit; the post
script and `study/lna/nf_band.py` read only raw files and need none. `make layout` reads the sizes through the
same checks as `aalna views`. The cases are in `tests/cases/bad_inputs.toml` and
`tests/cases/search_inputs.toml`.

## Documents

`doc/` holds the design documents as reStructuredText: the sizing flow (`lna_sizing.rst`), the stage-1 core
(`lna_q1core.rst`), the coils (`coupled_coils.rst`, `multiturn_coils.rst`), the interstage (`interstage.rst`),
the whole LNA (`lna.rst`) and the review table (`design_review.rst`). Their plots are in `doc/figures/`, each
named in the document that shows it with the command that drew it, and the trial records of the searches' reruns
are in `doc/reruns/`.

## CI

`.ci/run` installs the Debian packages it uses and the venv, runs `make all`, `make test` and `make signoff`,
and prints `signoff/pending`. It fails when any step fails. The times below come from the run named under
the table.

| step | runs | time |
|---|---|---|
| install (apt packages, venv) | none | 38 s |
| `make all` | none (views, xschem netlists of 5 cells and the `lna` top schematic, klayout.db layout of 5 cells, own extraction of `lna_itx`, the table of the feeds of `lna_stage1`, then its composed extraction with `signoff extract` of its core) | 21 s |
| `make test` | 703 tests (`signoff extract` of `lna_q2core` and `lna_bias` first): short sweeps, a 3-trial input-match search, a 2-trial interstage search at tt and a one-point output match, NF hand check, noise parameters, the notch formula against simulated zeros, mu and mu' by hand and on a narrow dip below 1 GHz, pdc_mw against the bias bench's currents, RL's DC current against its divider, the cells view's netlist and the shunt-load choice, coil model against the extraction of one coil drawn alone, coupling, extraction, the whole LNA's noise bench on hand-known stand-ins and raw files and its kick bench's nodes, post scripts on hand-known decks and traces, the bad inputs of `tests/cases/bad_inputs.toml`, and the layout make rule on bad sizes files, `lna_stage1`'s feeds, composed extraction and rppd, the cases of `tests/cases/search_inputs.toml`, the staged writers' cases with the good files' hashes, the import order below `aalna/extract.py`, and two 4-trial searches on drawn feeds, the second on the first one's sizes | 229 s |
| `make signoff` (`signoff/lna.toml`) | DRC, LVS and extraction of 5 cells, 15 benches at 7 corners (105 deck runs, the stage-1 benches on the composed extraction of `lna_stage1`, the whole LNA's sp, noise, op and kick on its schematic), 9 faults | 113 s |
| `.ci/run` whole | | 401 s |

The times are from `.ci/run` on a clean clone of commit 317b884, run under `taskset -c 0,1` with an empty
HOME and the shared folder beside it. It ended in SIGNOFF OPEN, with every failing item on `signoff/pending`.
The commit after it changes this file alone. The sizing flow, the searches of steps 4 and 5 and the
output-match grid are not run in CI; `make test` runs their short forms.

The lock comparison (`signoff lock`, and the lock item of `signoff run`) reads the lock of the shared
folder beside the checkout. Without that folder the comparison has nothing to compare and is not
applicable, so a clone checked alone does not prove the locked files unchanged.

Only `signoff/pending` lists what is not met or not built. A row leaves it on the day it is met.
