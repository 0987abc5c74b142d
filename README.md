# aalna-sizer

aalna-sizer sizes circuits on the IHP SG13G2 process kit from a written specification. It writes device
sizes, xschem schematics, ngspice testbenches and klayout.db layout, and hands the result to the machine's
`signoff` command. Its first block is the stage-1 cascode core `lna_q1core` of a 17.7 to 21.2 GHz LNA with
an embedded 27 to 30 GHz notch, sized by the reference sizing flow (`doc/lna_sizing.rst`) and documented
in `doc/lna_q1core.rst`. The input transformer `lna_tin` is found by the input-match search (step 4 of
`doc/lna_sizing.rst`) among coils drawn as in the coupled-coil study (`doc/coupled_coils.rst`,
`doc/multiturn_coils.rst`), and stage 1 is held to its S11 and NF rows on the extracted cells at every
corner. The interstage `lna_itx` (a three-coil notch transformer with a stage-2 emitter tank) and the
stage-2 core `lna_q2core` follow from step 5 (`doc/interstage.rst`), and both stages are held to their gain,
rejection and kick rows on the extracted cells at every corner. The bias cell `lna_bias`, the output match
and the top schematic `lna` are described in `doc/lna.rst`. The project's review table is
`doc/design_review.rst`.

## Set-up

On a fresh machine with the kit under `$PDK_ROOT`, from the repository root:

    export PDK=ihp-sg13g2
    make lna     # sizes the stage-1 core, writes views, builds layout and netlists, runs signoff run signoff/lna.toml
    make test    # the test command

`make` refuses any `PDK` other than `ihp-sg13g2` (an unset `PDK` is taken as `ihp-sg13g2`), and so does
`aalna`, because the project is drawn on that kit alone. This machine's default `PDK` names another kit,
so set it first.

The first `make` creates `.venv` from the pinned `requirements.txt` and spends about half a minute on pip
before anything else happens. Of the packages named in the plan, these are in use now: numpy, scipy,
scikit-rf (the Smith chart of the Zopt sweep and the S-parameter figures of the stage-1 benches), spicelib
(the raw files of the benches that sweep frequency), jinja2, matplotlib, klayout and pytest. optuna comes
with the input-match search and is pinned on the day that code lands.

`design/lna.sizes.toml` is written by `aalna size lna` (`make size`). Edit the specification in
`specs/lna.toml` and size again rather than editing the sizes file. The file is replaced only when the
whole flow succeeds, and it is left untouched (with its time) when its content does not change, so a
repeated `make lna` rebuilds no layout.

Sweeps run as many ngspice processes at once as the cores this process may use (its CPU affinity, as
`taskset` sets it), never every core of the machine. `make size WORKERS=N` and `make lna WORKERS=N` set
the number.

## Tools the project needs

| tool | use |
|---|---|
| `signoff` | the sign-off: DRC, LVS and extraction of every cell, corners of every bench, faults. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means every failing item is on `signoff/pending`. |
| ngspice, xschem, KLayout, Magic, Netgen | simulation, schematics, layout, extraction |
| the `ihp-sg13g2` kit under `$PDK_ROOT` | models, PCells, decks. Every deck runs with `PDK=ihp-sg13g2` and the kit `.spiceinit` beside it. |

## Make targets

| target | does |
|---|---|
| `make size` | `aalna size lna`: the reference sizing flow (NFmin against density, Zopt against emitter length, n/k from Y21) and the stage-2 emitter sweep, 32 ngspice runs, into `design/lna.sizes.toml` and `build/study/lna/`; `WORKERS=N` sets the ngspice runs at once |
| `make all` | views (`aalna views lna`: schematics, benches, coil models and coupling), schematic netlists (xschem), layout (klayout.db), and the own extraction of cells with coils. Never runs signoff. |
| `make extract` | `aalna/extract.py` on every cell that holds coils, into `build/extracted/` |
| `make lna` | `make size`, `make all`, then `signoff run signoff/lna.toml` |
| `make crossings` | outside CI: the core's op and sp benches where the corners cross, the two-stage sp bench and the whole LNA's sp and op benches on its schematic at the crossings and at cap_cmim bcs and wcs against typical transistors |
| `make check-nf-hand` | the NF script against a hand-worked common-emitter stage at 1 GHz |
| `make input-match` | outside CI: step 4 on the lumped stage 1, 300 trials, which also choose Q1's emitter count |
| `make input-match-extracted` | outside CI: step 4 again, 150 trials, each on the stage-1 benches with its own extracted `lna_tin` and the `lna_q1core` of the last signoff run; this pass chose the committed `lna_tin` |
| `make interstage` | outside CI: step 5, the first pass of the interstage and its TPE search on the lumped cell, 200 trials with the transformer notch alone and 300 with the stage-2 emitter tank |
| `make interstage-extracted` | outside CI: step 5 again, 200 trials, each on its own extracted `lna_itx` and the `lna_q2core` of the last signoff run, with a kick transient on every trial that would lead the search; this pass chose the committed `lna_itx` |
| `make coil-study` | outside CI: the attempts of the coupled-coil study and the multi-turn study cells through DRC and LVS |
| `make signoff` | `signoff run` once for each configuration |
| `make test` | pytest, after building the layout that some tests read |
| `make check-guard-ring` | the guard-ring check on the built `lna_q1core` |

## Commands

| command | does |
|---|---|
| `aalna size lna` | the three sizing steps in order, then the core's sizes, into `design/lna.sizes.toml` |
| `aalna sweep lna nfmin-jc`, `zopt-length`, `y21-nk` | one step; `--short` runs a few points and leaves the sizes alone; `--workers N` runs N ngspice processes at once (default: the cores this process may use) |
| `aalna sweep lna input-match` | step 4, the TPE search over drawable input transformers; `--trials N`, `--short` (6 trials, sizes untouched), `--extracted-core NETLIST` |
| `aalna sweep lna interstage` | step 5: the first pass (stage-2 sweep, Zout1, L1 and L2 from the equivalent circuit) and the TPE search over drawable interstages; `--one-notch`, `--trials N`, `--short`, `--extracted-core2 NETLIST` |
| `aalna sweep lna output-match` | the output match on the two stages: a grid of coils and series caps at tt, fast_hot and slow_hot, into `[lna_match]` |
| `aalna sweep lna output-load` | the stage-2 collector's shunt rppd: five values on the schematic and in the cells view at seven corners, into `[lna_load]` (after `make signoff`) |
| `python -m aalna.lna_cells [--plot PNG]` | the cells view: the whole LNA with every cell extracted (own extraction of the coil cells, signoff's of the cores and the bias cell), the sp and op benches at seven corners, rows in `build/study/lna_cells/rows.csv` (after `make signoff`) |
| `.venv/bin/python study/lna/schematic_notch.py` | the attempts at rejection_db on the schematic: C3 and CT on the schematic and in the cells view (`doc/lna.rst`) |
| `aalna views lna` | schematics, benches and coil models from the sizes, into `build/views/` |
| `python -m aalna.checks.guard_ring GDS --cell CELL` | the guard-ring check; exit 0 pass, 1 fail, 2 for a file it cannot read |
| `python -m aalna.checks.nf_hand` | the NF hand check; prints the script, mirrored and textbook values |
| `python -m aalna.checks.nf_hand --rbp-20g` | NFmin of the stage-1 cascode at 20 GHz with and without the RBP noise that ngspice 45 places across RE |
| `python -m aalna.extract GDS --cell CELL --schematic NETLIST --out FILE` | the own extraction of a cell with coils |
| `python -m aalna.post stage1-sp`, `stage1-noise`, `twostage-sp`, `lna-sp` | the post scripts of the stage-1, two-stage and whole-LNA sp benches: S11, S21, S22 and NF over the band, rejection, slope, the notch, and mu and mu' over 0.1 to 60 GHz (50 points a decade below 1 GHz), from the raw files in `$SIGNOFF_DIR` |

Each command stops with one line that names the file, key or setting at fault and a non-zero exit on bad
input: a missing `PDK_ROOT` or one without the kit, a `PDK` other than `ihp-sg13g2`, a missing or
unreadable file, a specification or sizes file with a missing key, a word where a number is due or values
out of order (an inverted band, a stop band not above the band), and an ngspice output it cannot parse.
`make layout` reads the sizes through the same checks as `aalna views`.

## CI

`.ci/run` installs the Debian packages it uses and the venv, runs `make all`, `make test` and `make signoff`,
and prints `signoff/pending`. It fails when any step fails. The times below come from the run named under
the table.

| step | runs | time |
|---|---|---|
| install (apt packages, venv) | none | 53 s |
| `make all` | none (views, xschem netlists of 5 cells and the `lna` top schematic, klayout.db layout of 5 cells, own extraction of `lna_tin` and `lna_itx`) | 23 s |
| `make test` | 463 tests: short sweeps, a 3-trial input-match search, a 2-trial interstage search at tt and a one-point output match, NF hand check, noise parameters, the notch formula against simulated zeros, mu and mu' by hand, pdc_mw against the bias bench's currents, the cells view's netlist and the shunt-load choice, coil model and coupling, extraction, post scripts on hand-known decks and traces, and the layout make rule on bad sizes files | 114 s |
| `make signoff` (`signoff/lna.toml`) | DRC, LVS and extraction of 5 cells, 13 benches at 7 corners (91 deck runs, the whole LNA's sp and op on its schematic), 7 faults | 104 s |
| `.ci/run` whole | | 294 s |

The times are from `.ci/run` on a clean clone of commit 05be419, run under `taskset -c 0,1` with an empty
HOME and the shared folder beside it. The clean run of the commit before it, 59373f2, took 538 s, with 308 s
of `make test`, over the plan's 5 minutes for that step: its install and `make all` also ran 1.6 times
slower than on cf8c58d, and the bad-sizes layout tests ran `make layout` for every cell. They now make only
the cell that they test. The sizing flow, the searches of steps 4 and 5 and the output-match
grid are not run in CI; `make test` runs their short forms.

The lock comparison (`signoff lock`, and the lock item of `signoff run`) reads the shared folder beside
the checkout, `../shared/lock`. Without that folder the comparison has nothing to compare and is not
applicable, so a clone checked alone does not prove the locked files unchanged.

Only `signoff/pending` lists what is not met or not built. A row leaves it on the day it is met.
