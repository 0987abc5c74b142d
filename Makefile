# aalna-sizer: views, netlists and layout from source; signoff only in `make signoff`
SHELL := /bin/bash
PYTHON := .venv/bin/python

# the project is drawn on one kit; any other PDK setting is refused rather than replaced
PDK ?= ihp-sg13g2
# an empty PDK is taken as unset, as aalna takes it
ifeq ($(strip $(PDK)),)
override PDK := ihp-sg13g2
endif
ifneq ($(PDK),ihp-sg13g2)
$(error PDK=$(PDK) is not supported; aalna-sizer is drawn on ihp-sg13g2 only, so set PDK=ihp-sg13g2 or leave it unset)
endif
export PDK
export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

CELLS := lna_q1core lna_stage1 lna_q2core lna_itx lna_bias
CONFIGS := signoff/lna.toml
SIZES ?= design/lna.sizes.toml
GDS_DIR ?= build/gds
NETLIST_DIR ?= build/netlist
EXTRACTED_DIR ?= build/extracted
# signoff's RC extraction of the core, which the composed extraction of lna_stage1 and the extracted search take
CORE_NETLIST ?= build/extracted/lna_q1core.spice
# sweep workers; empty means the cores this process may use
WORKERS ?=
WORKERS_FLAG := $(if $(WORKERS),--workers $(WORKERS))

.PHONY: all lna size input-match input-match-extracted interstage interstage-extracted interstage-refined crossings coil-study venv views netlist layout extract signoff test test-nf-hand check-guard-ring check-nf-hand clean

all: views netlist layout extract

venv: .venv/ready

.venv/ready: requirements.txt
	python3 -m venv .venv
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# the views draw lna_stage1 in memory round the drawn core, for the leads and the coupling of its coils
views: .venv/ready build/gds/lna_q1core.gds
	$(PYTHON) -m aalna views lna --sizes $(SIZES) --out build/views

# the lna top schematic is netlisted, and not yet laid out
TOP := lna

# xschem exits 1 with no netlist where HOME has no .xschem folder, and finds the symbols of the project's cells
# only in the folder that it runs in
netlist: $(CELLS:%=$(NETLIST_DIR)/%.spice) $(TOP:%=$(NETLIST_DIR)/%.spice)

$(NETLIST_DIR)/%.spice: xschem/%.sch
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set" >&2; exit 1; }
	@test -f "$(XSCHEMRC)" || { echo "PDK_ROOT=$(PDK_ROOT) holds no ihp-sg13g2 kit ($(XSCHEMRC) is missing)" >&2; exit 1; }
	mkdir -p $(NETLIST_DIR)/.$* $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(abspath $(NETLIST_DIR))/.$* $(notdir $<)
	test -s $(NETLIST_DIR)/.$*/$*.spice && mv -f $(NETLIST_DIR)/.$*/$*.spice $@ && rmdir $(NETLIST_DIR)/.$* || \
	  { rm -rf $(NETLIST_DIR)/.$*; echo "xschem wrote no netlist of $<" >&2; exit 1; }

# a schematic's netlist holds the subcircuits of the cells that it places, so it follows their schematics too
$(NETLIST_DIR)/lna_stage1.spice: xschem/lna_q1core.sch
$(NETLIST_DIR)/lna.spice: xschem/lna_stage1.sch xschem/lna_q1core.sch xschem/lna_q2core.sch xschem/lna_bias.sch

layout: $(CELLS:%=$(GDS_DIR)/%.gds)

# KLayout writes a hidden GDS beside the target, and only a drawn, non-empty one is moved onto the target, so a
# refused or broken run keeps the earlier GDS and leaves make to run the rule again
STAGED_GDS = $(@D)/.$(@F)
KEEP_GDS = test -s $(STAGED_GDS) && mv -f $(STAGED_GDS) $@ || { rm -f $(STAGED_GDS); exit 1; }

# both cascode cores are drawn by one shared module, whose canvas lna_bias also draws on
$(GDS_DIR)/lna_q1core.gds $(GDS_DIR)/lna_q2core.gds $(GDS_DIR)/lna_bias.gds: layout/cascode.py

$(GDS_DIR)/lna_itx.gds: layout/coils.py layout/coil_draw.py

# stage 1 is drawn round the drawn core, which it places as a subcell
$(GDS_DIR)/lna_stage1.gds: layout/lna_stage1.py layout/lna_itx.py layout/coils.py layout/coil_draw.py layout/inputs.py \
  aalna/sizes.py $(SIZES) $(GDS_DIR)/lna_q1core.gds
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set" >&2; exit 1; }
	mkdir -p $(GDS_DIR) build/tmp/lna_stage1
	TMPDIR=$(CURDIR)/build/tmp/lna_stage1 klayout -zz -r $< -rd sizes=$(SIZES) -rd core=$(GDS_DIR)/lna_q1core.gds \
	  -rd gds=$(STAGED_GDS) && $(KEEP_GDS)

# the kit's PCell library writes its preprocessed modules under one fixed name in the temp folder and deletes
# them after loading, so KLayout runs that start together get a temp folder each
$(GDS_DIR)/%.gds: layout/%.py layout/inputs.py aalna/sizes.py $(SIZES)
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set" >&2; exit 1; }
	@test -d "$(KLAYOUT_PATH)/tech" || { echo "PDK_ROOT=$(PDK_ROOT) holds no ihp-sg13g2 kit ($(KLAYOUT_PATH)/tech is missing)" >&2; exit 1; }
	mkdir -p $(GDS_DIR) build/tmp/$*
	TMPDIR=$(CURDIR)/build/tmp/$* klayout -zz -r $< -rd sizes=$(SIZES) -rd gds=$(STAGED_GDS) && $(KEEP_GDS)

# a sizes file that is not there is an error, never a reason to keep an old GDS
$(SIZES):
	@echo "SIZES=$(SIZES): sizes file not found" >&2; exit 1

# Magic cannot extract the kit inductors, so cells that hold coils get the project's own extraction; stage 1 gets
# the composed one, the own extraction of its coils, caps and wires with signoff's RC extraction of its core
COIL_CELLS := lna_itx
extract: $(COIL_CELLS:%=$(EXTRACTED_DIR)/%.spice) $(EXTRACTED_DIR)/lna_stage1.spice

$(EXTRACTED_DIR)/%.spice: $(GDS_DIR)/%.gds $(NETLIST_DIR)/%.spice aalna/extract.py aalna/passives.py .venv/ready
	$(PYTHON) -m aalna.extract $< --cell $* --schematic $(NETLIST_DIR)/$*.spice --out $@

# signoff extract reads the layout that [library] names in signoff/lna.toml, build/gds/{cell}.gds
build/extracted/lna_q1core.spice: build/gds/lna_q1core.gds build/netlist/lna_q1core.spice
build/extracted/lna_q2core.spice: build/gds/lna_q2core.gds build/netlist/lna_q2core.spice
build/extracted/lna_bias.spice: build/gds/lna_bias.gds build/netlist/lna_bias.spice
build/extracted/lna_q1core.spice build/extracted/lna_q2core.spice build/extracted/lna_bias.spice:
	mkdir -p build/extracted
	signoff extract signoff/lna.toml $(basename $(@F))
	test -s $@

# the feeds are checked before the extraction, which writes the target last and only once it matches the
# schematic, so a refusal leaves no newer target behind. A CORE_NETLIST outside build/extracted and EXTRACTED_DIR
# is read as it is, and no rule rewrites it
$(EXTRACTED_DIR)/lna_stage1.spice: $(GDS_DIR)/lna_stage1.gds $(NETLIST_DIR)/lna_stage1.spice $(CORE_NETLIST) \
  aalna/stage1.py aalna/extract.py aalna/passives.py .venv/ready
	$(PYTHON) -m aalna.stage1 feeds --sizes $(SIZES) --core-gds $(GDS_DIR)/lna_q1core.gds
	$(PYTHON) -m aalna.stage1 extract $< --schematic $(NETLIST_DIR)/lna_stage1.spice --core $(CORE_NETLIST) --out $@

# the flow is deterministic and leaves an unchanged sizes file untouched, so a clean tree stays clean
size: .venv/ready
	$(PYTHON) -m aalna size lna --spec specs/lna.toml --sizes $(SIZES) $(WORKERS_FLAG)

# outside CI: step 4, the TPE search over drawable input transformers, first on the lumped stage 1 (300 trials,
# which also choose Q1's emitter count), then on drawn feeds (300 trials): each candidate lna_stage1 drawn round
# the committed core, on its composed extraction with signoff's RC extraction of that core. STUDY takes the
# searches' tables, plots and studies
STUDY ?= build/study/lna
input-match: .venv/ready
	$(PYTHON) -m aalna sweep lna input-match --spec specs/lna.toml --sizes $(SIZES) --out $(STUDY) $(WORKERS_FLAG)

input-match-extracted: .venv/ready $(CORE_NETLIST)
	$(PYTHON) -m aalna sweep lna input-match --spec specs/lna.toml --sizes $(SIZES) --out $(STUDY) --trials 300 \
	  --extracted-core $(CORE_NETLIST) $(WORKERS_FLAG)

# outside CI: step 5, the interstage; the first pass from the extracted stage 1 of the last signoff run, then the
# TPE search with the transformer notch alone (200 trials) and with the stage-2 emitter tank (300 trials)
STAGE1_NETLISTS := build/signoff/lna/netlists/lna_stage1.spice
interstage: .venv/ready
	@for netlist in $(STAGE1_NETLISTS); do test -s $$netlist || { echo "$$netlist is missing; run make signoff first" >&2; exit 1; }; done
	$(PYTHON) -m aalna sweep lna interstage --one-notch --trials 200 --spec specs/lna.toml --sizes $(SIZES) \
	  --out $(STUDY) --extracted-stage1 $(STAGE1_NETLISTS) $(WORKERS_FLAG)
	$(PYTHON) -m aalna sweep lna interstage --spec specs/lna.toml --sizes $(SIZES) --out $(STUDY) \
	  --extracted-stage1 $(STAGE1_NETLISTS) $(WORKERS_FLAG)

# outside CI: step 5 again, 200 trials, each on its own extracted lna_itx and the lna_q2core of the last signoff run
CORE2_NETLIST := build/signoff/lna/netlists/lna_q2core.spice
interstage-extracted: .venv/ready
	@for netlist in $(STAGE1_NETLISTS) $(CORE2_NETLIST); do test -s $$netlist || { echo "$$netlist is missing; run make signoff first" >&2; exit 1; }; done
	$(PYTHON) -m aalna sweep lna interstage --trials 200 --extracted-core2 $(CORE2_NETLIST) --spec specs/lna.toml \
	  --sizes $(SIZES) --out $(STUDY) --extracted-stage1 $(STAGE1_NETLISTS) $(WORKERS_FLAG)

# outside CI: step 5 once more, 150 trials in a box round the committed interstage, on the extraction
interstage-refined: .venv/ready
	@for netlist in $(STAGE1_NETLISTS) $(CORE2_NETLIST); do test -s $$netlist || { echo "$$netlist is missing; run make signoff first" >&2; exit 1; }; done
	$(PYTHON) -m aalna sweep lna interstage --trials 150 --refine --extracted-core2 $(CORE2_NETLIST) \
	  --spec specs/lna.toml --sizes $(SIZES) --out $(STUDY) --extracted-stage1 $(STAGE1_NETLISTS) $(WORKERS_FLAG)

lna: size
	$(MAKE) all
	signoff run signoff/lna.toml
	@echo "=== signoff/pending"
	@cat signoff/pending

signoff: all
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

# the tests of the searches' input checks read the extracted stage-2 core and bias cell, which make signoff gives
# only after them; make all leaves them out, because the faults' builds run it on layouts that LVS refuses
TEST_EXTRACTED := build/extracted/lna_q2core.spice build/extracted/lna_bias.spice
test: .venv/ready layout netlist extract $(TEST_EXTRACTED)
	$(PYTHON) -m pytest -q tests

test-nf-hand: .venv/ready
	$(PYTHON) -m pytest -q tests/test_nf_hand.py

check-nf-hand: .venv/ready
	$(PYTHON) -m aalna.checks.nf_hand --out build/study/nf_hand

# on the core, and on Q1 where lna_stage1 places the core
check-guard-ring: .venv/ready $(GDS_DIR)/lna_q1core.gds $(GDS_DIR)/lna_stage1.gds
	$(PYTHON) -m aalna.checks.guard_ring $(GDS_DIR)/lna_q1core.gds --cell lna_q1core --input in --ground gnd
	$(PYTHON) -m aalna.checks.guard_ring $(GDS_DIR)/lna_stage1.gds --cell lna_stage1 --input base --ground gnd

# outside CI: the core's shortest benches and the stage-1 benches on the composed extraction of lna_stage1 where
# corners cross, once before the corners count as closed; then the two-stage sp bench, and the whole LNA's sp,
# noise, op and kick benches on its schematic
CROSSING_BENCHES := core_op core_sp stage1_sp stage1_noise
# signoff sim exits 1 when a row is missed, and the crossings record such a run and go on; any other failure,
# and a failure that names no missed row, stops them. pipefail keeps tee from hiding the stop
SIM := sim() { out=$$(signoff sim "$$@" 2>&1); status=$$?; printf '%s\n' "$$out"; [ $$status -eq 0 ] || \
  { [ $$status -eq 1 ] && printf '%s\n' "$$out" | grep -q '^row .*, missed'; }; };
crossings: all
	mkdir -p build/crossings
	set -o pipefail; $(SIM) for bench in $(CROSSING_BENCHES); do \
	  for corner in slow_cold fast_hot; do \
	    sim signoff/lna.toml $$bench --corner $$corner --at vdd=1.71 || exit 1; \
	  done; \
	  for corner in hbt_fast_rc_slow_cold hbt_fast_rc_slow_hot hbt_slow_rc_fast_cold hbt_slow_rc_fast_hot; do \
	    sim signoff/lna_crossings.toml $$bench --corner $$corner || exit 1; \
	  done; \
	done 2>&1 | tee build/crossings/report.txt
	set -o pipefail; $(SIM) { for corner in slow_cold fast_hot; do \
	    sim signoff/lna.toml twostage_sp --corner $$corner --at vdd=1.71 || exit 1; \
	  done; \
	  for corner in cap_fast cap_slow hbt_fast_rc_slow_cold hbt_fast_rc_slow_hot hbt_slow_rc_fast_cold hbt_slow_rc_fast_hot; do \
	    sim signoff/lna_crossings.toml twostage_sp --corner $$corner || exit 1; \
	  done; } 2>&1 | tee build/crossings/twostage.txt
	set -o pipefail; $(SIM) for bench in sp noise op kick; do \
	  for corner in slow_cold fast_hot; do \
	    sim signoff/lna.toml $$bench --corner $$corner --at vdd=1.71 || exit 1; \
	  done; \
	  for corner in cap_fast cap_slow hbt_fast_rc_slow_cold hbt_fast_rc_slow_hot hbt_slow_rc_fast_cold hbt_slow_rc_fast_hot; do \
	    sim signoff/lna_crossings.toml $$bench --corner $$corner || exit 1; \
	  done; \
	done 2>&1 | tee build/crossings/lna.txt

# outside CI: the attempts of the coupled-coil study; attempt 3 fails LVS by design (doc/coupled_coils.rst)
coil-study: layout extract
	klayout -zz -r study/coils/coil_study.py -rd out=build/study/coils
	signoff run signoff/lna_coils.toml --only drc,lvs -v
	klayout -zz -r study/coils/multiturn_study.py -rd out=build/study/multiturn
	signoff run signoff/lna_multiturn.toml --only drc,lvs -v

clean:
	rm -rf build
