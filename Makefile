# mestick: `make` installs what is missing and builds the library; `make test` signs it off.
SHELL := /bin/bash
TEMPLATE ?= templates/sg13g2_8t.toml
PYTHON311 ?= $(shell command -v python3.11 || command -v python3)
VENV := .venv
PY := $(VENV)/bin/python
BUILD := build
JOBS ?= $(shell nproc)
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
export PYTHON_EXE ?= /opt/eda/bin/python3
# the stamps of the layout and extraction stages of this template (their rules are below)
LAYOUT_STAMP := $(BUILD)/.layout-$(notdir $(basename $(TEMPLATE))).stamp

.PHONY: layout drc lvs xor
.PHONY: clockquality-ci compare clkswitch icg-glitch
.PHONY: all sticks venv tools netlists verilog functional test pytest clean kpex-venv extract postlayout sizing sizing-check lef block block-damage block-damage-routed characterize liberty liberty-all liberty-check liberty-ci clockquality views

all: netlists verilog sticks layout lef liberty

$(VENV)/.ok: requirements.txt
	@test -n "$(PYTHON311)" || { echo "error: no python3.11 on PATH"; exit 2; }
	$(PYTHON311) -m venv $(VENV)
	$(VENV)/bin/pip install -q --upgrade pip
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

venv: $(VENV)/.ok

# tools the chip image carries; a missing one is named, not a traceback later
tools:
	@for t in ngspice iverilog vvp klayout openroad sta; do \
	  command -v $$t >/dev/null || { echo "error: required tool '$$t' is not on PATH"; exit 2; }; done
	@test -x "$(PYTHON_EXE)" || { echo "error: PYTHON_EXE ($(PYTHON_EXE)) is missing"; exit 2; }
	@test -d "$(PDK_ROOT)/ihp-sg13g2" || { echo "error: no ihp-sg13g2 under PDK_ROOT ($(PDK_ROOT))"; exit 2; }

# klayout-pex in its own Python 3.12 venv (it pins its own klayout wheel)
KPEX_VENV := .venv-kpex
PYTHON312 ?= $(shell for p in $$(ls /root/.pyenv/versions/3.12*/bin/python3.12 2>/dev/null) python3.12; do \
  $$p -c 'import sys; assert sys.version_info[:2] == (3, 12)' 2>/dev/null && { echo $$p; break; }; done)
$(KPEX_VENV)/.ok: requirements-kpex.txt
	@test -n "$(PYTHON312)" || { echo "error: no python3.12 on PATH (klayout-pex needs it)"; exit 2; }
	$(PYTHON312) -m venv $(KPEX_VENV)
	$(KPEX_VENV)/bin/pip install -q --upgrade pip
	$(KPEX_VENV)/bin/pip install -q -r requirements-kpex.txt
	touch $@

kpex-venv: $(KPEX_VENV)/.ok

# parasitic extraction of every cell layout into build/<t>/pex/ (kpex 2.5D, CC), once per layout: the
# stamp is redone when the layout is (any source, the template, a stick or a sizing table) or kpex's pins
# change, so postlayout, sizing-check, liberty-ci and the clock-quality bench read the same extraction
PEX_DIR = $(BUILD)/$(notdir $(basename $(TEMPLATE)))/pex
EXTRACT_STAMP := $(BUILD)/.extract-$(notdir $(basename $(TEMPLATE))).stamp
$(EXTRACT_STAMP): $(LAYOUT_STAMP) requirements-kpex.txt | venv tools kpex-venv
	$(PY) -m mestick.extract --template $(TEMPLATE) --jobs $(JOBS)
	@touch $@
extract: $(EXTRACT_STAMP)

# post-layout functional check: every logic cell's extracted netlist against its Verilog model, tt and ss
postlayout: $(EXTRACT_STAMP) verilog
	$(PY) -m mestick --template $(TEMPLATE) functional --netlist-dir $(abspath $(PEX_DIR)) --jobs $(JOBS) \
	  $$(cd $(PEX_DIR) && ls *.spice | sed 's/\.spice$$//')

# finger sizing, the whole enumeration and, on a template that searches widths, each combination's width
# search: first the budgets (sizing/KIT.csv: the kit peers extracted and simulated on our sizing bench), then
# the committed tables sizing/<template>/<CELL>.csv and their traces sizing/<template>/trace/<CELL>.csv
# (CELLS="A B" for some cells only), then sizing/<template>/SUMMARY.md from every table
sizing: venv tools kpex-venv
	$(PY) -m mestick.kitpeer --template $(TEMPLATE) --jobs $(JOBS) $(CELLS)
	$(PY) -m mestick.sizing --template $(TEMPLATE) --jobs $(JOBS) $(CELLS)
	$(PY) -m mestick.sizing --template $(TEMPLATE) --summary > /dev/null

# CI: the budgets are measured again (kit peers extracted and simulated; within kitpeer.KIT_TOL of
# sizing/KIT.csv); the committed tables pass the choice check; the chosen row and one neighbour per cell are rerun
sizing-check: venv tools kpex-venv
	$(PY) -m mestick.kitpeer --check --template $(TEMPLATE) --jobs $(JOBS) $(CELLS)
	$(PY) -m mestick.sizing --check --template $(TEMPLATE) --jobs $(JOBS) $(CELLS)

netlists: venv tools
	$(PY) -m mestick --template $(TEMPLATE) netlist

# Euler search + stick router: reports/sticks/<t>/<CELL>.{txt,svg} (committed), build/<t>/sticks/<CELL>.json
sticks: venv
	$(PY) -m mestick --template $(TEMPLATE) stick --jobs $(JOBS)

# Verilog models (specify blocks) into build/<t>/verilog/, plus the library file
verilog: venv tools
	$(PY) -m mestick --template $(TEMPLATE) verilog

# pre-layout functional check: ngspice vs Icarus, tt and ss, all cells; then its two damage cases, tests
# that swap two nets in a copy of a built netlist (tests/damage/, on this height)
DAMAGE_TEST = MESTICK_TNAME=$(TNAME) $(PY) -m pytest -q -p no:cacheprovider
functional: netlists
	@rc=0; \
	$(PY) -m mestick --template $(TEMPLATE) functional --jobs $(JOBS) || rc=1; \
	$(DAMAGE_TEST) tests/damage/test_functional_faults.py || rc=1; \
	exit $$rc

# (tests/test_characterize.py runs in liberty-ci and liberty-check, on each height's committed lib/)
pytest: venv tools kpex-venv
	$(PY) -m pytest -q -n $(JOBS) tests --ignore=tests/test_characterize.py --ignore=tests/damage

# every stage of the sign-off, timed (mestick/stages.py prints the table, then the damage table of
# mestick/damage.py: a damage case a stage must catch that is missed or not run fails the run); each builds what it needs
# (block after liberty-ci: the block is timed with as much of our Liberty as CI builds)
STAGES := netlists verilog sticks layout lef pytest functional drc lvs xor extract postlayout \
  sizing-check liberty-ci clockquality-ci icg-glitch block block-damage clkswitch
# the 7-track library from the same sources: its sticks, layout, DRC (cells, array, damage), LVS,
# XOR, pre- and post-layout functional checks (stage@name runs on templates/name.toml)
STAGES += $(addsuffix @sg13g2_7t,netlists verilog sticks layout drc lvs xor functional extract postlayout \
  icg-glitch lef liberty-ci block block-damage)
test: venv tools
	MESTICK_TEMPLATE=$(TNAME) $(PY) -m mestick.stages $(STAGES)

# LEF of every cell layout in build/<t>/gds/ into build/<t>/lef/ (and checked against the layout);
# the committed lef/ must equal it byte for byte (`make views` refreshes it)
lef: layout
	$(PY) -m mestick.lef --template $(TEMPLATE)
	@if [ -z "$(LEF_NO_COMMITTED)" ]; then $(PY) -m mestick.views --template $(TEMPLATE) lef; fi

# the clock-bank block on our OpenROAD platform: flow, kit DRC and LVS, clock skew report.
# Timing from our typical Liberty as far as it is built (make liberty; CI builds a subset):
# cells it lacks get stand-in delays, named in the output, and the clock report is not written.
block: lef tools
	$(PY) -m mestick.block --template $(TEMPLATE) --jobs $(JOBS)

# the damage case, a test on a copy of the built LEF: a pin moved one site off its shape must be caught
# by the LEF-vs-layout check (CI); `make block-damage-routed` also routes a small bank on that copy and
# shows the router or the block's LVS catch it too (3-5 min per height on 2 cores, not in CI). Both need
# the last undamaged `make block` run (build/<t>/block/result.json) to be clean.
block-damage: lef tools
	$(DAMAGE_TEST) tests/damage/test_block_lef.py
block-damage-routed: lef tools
	$(DAMAGE_TEST) -s tests/damage/test_block_routed.py

# the block three ways (reports/block_compare.md): the routed 8-track and 7-track blocks (`make block`
# on each template, run here if they have not been) and the same design on the kit's sg13g2_stdcell
# cells on the kit's own ORFS platform, routed here; OpenSTA measures all three alike (mestick/compare.py).
# With the kit's DRC and LVS of the kit-cell block. Not in `make test` (CPU minutes in reports/block_compare.md).
compare: venv tools
	@test -f $(BUILD)/sg13g2_8t/block/result.json || $(MAKE) --no-print-directory block TEMPLATE=templates/sg13g2_8t.toml
	@test -f $(BUILD)/sg13g2_7t/block/result.json || $(MAKE) --no-print-directory block TEMPLATE=templates/sg13g2_7t.toml
	$(PY) -m mestick.compare --kit-drc --jobs $(JOBS)

# the glitch-free clock switch macro CLKSWITCH (mestick/macros/clkswitch.py): committed sources, ORFS
# flow on our platform, kit DRC (--no_density) and LVS, the abstract LEF and timing model against lef/ and
# lib/, kpex extraction (all skipped when their inputs are unchanged since the last passing run), the Icarus
# check of its Verilog model, then the glitch bench (mestick/glitch.py: independent ngspice runs, JOBS at a
# time) on the extracted macro at CLKSWITCH_CORNERS, then its damage case, a test (a plain CKMUX2_1 in the switch's place must fail)
CLKSWITCH_CORNERS ?= tt
clkswitch: lef tools kpex-venv
	@ls $(PEX_DIR)/CKMUX2_1.spice >/dev/null 2>&1 || $(PY) -m mestick.extract --template $(TEMPLATE) CKMUX2_1
	$(PY) -m mestick.macro CLKSWITCH --template $(TEMPLATE) --jobs $(JOBS)
	$(PY) -m mestick.macro CLKSWITCH --template $(TEMPLATE) --model-check
	@rc=0; \
	$(PY) -m mestick.glitch --template $(TEMPLATE) --corners $(CLKSWITCH_CORNERS) --jobs $(JOBS) || rc=1; \
	$(DAMAGE_TEST) tests/damage/test_glitch_damage.py || rc=1; \
	exit $$rc

# the clock gates' glitch bench (mestick/icg_glitch.py): every ICG this height offers, extracted (build/<t>/pex,
# made by `make extract` when missing), E (and TE) toggled at phases across the clock period and around the
# capturing and opening edges, both directions, at ICG_GLITCH_CORNERS; every toggle outside the setup/hold
# window of the committed lib/ must give whole GCLK pulses in exactly the enabled cycles and a quiet GCLK in the
# gated ones (independent ngspice runs, JOBS at a time; build/<t>/icg_glitch/summary.json); then its damage
# case, a test (a copy of the extracted ICGP_1 with its latch always open must fail the bench)
ICG_GLITCH_CORNERS ?= tt,ss
icg-glitch: netlists kpex-venv
	@ls $(PEX_DIR)/*.spice >/dev/null 2>&1 || $(MAKE) --no-print-directory extract
	@rc=0; \
	$(PY) -m mestick.icg_glitch --template $(TEMPLATE) --corners $(ICG_GLITCH_CORNERS) --jobs $(JOBS) || rc=1; \
	$(DAMAGE_TEST) tests/damage/test_icg_glitch_damage.py || rc=1; \
	exit $$rc

# our own ngspice characterization (mestick/characterize.py) into build/<t>/char/<corner>/<CELL>.json,
# and the Liberty files build/<t>/lib/mestick_<t>_<corner>.lib. CI runs the typical corner (the default
# CORNERS); `make liberty-all` runs all three. NETLIST_DIR picks the netlists: by default the extracted
# ones (build/<t>/pex, made by `make extract` when missing), then the pre-layout ones for the cells an
# extractor has nothing to extract from (TAP, FILL: no devices); `mestick.views sources` checks that.
CORNERS ?= typ_1p20V_25C
CORNERS_ALL := typ_1p20V_25C slow_1p08V_125C fast_1p32V_m40C
TNAME := $(notdir $(basename $(TEMPLATE)))
# the clock-quality report of this height (the datasheets read it): the 8-track one keeps its first name
CQ_REPORT := $(if $(filter sg13g2_8t,$(TNAME)),reports/clock_quality.md,reports/clock_quality_$(TNAME).md)
# cells this height does not offer (templates' [library] not_offered) drop out of cell lists
NOT_OFFERED = $(shell $(PY) -c 'import sys; from mestick import template; print(" ".join(n for n, _ in template.load(sys.argv[1]).not_offered))' $(TEMPLATE))
NETLIST_DIR ?= $(PEX_DIR):$(BUILD)/$(TNAME)/netlists
LIB_OUT ?= $(BUILD)/$(TNAME)/lib
characterize: netlists
	@ls $(PEX_DIR)/*.spice >/dev/null 2>&1 || $(MAKE) --no-print-directory extract
	$(PY) -m mestick --template $(TEMPLATE) characterize $(CELLS) $(foreach c,$(CORNERS),--corner $(c)) --netlists $(NETLIST_DIR) --jobs $(JOBS)

liberty: characterize
	$(PY) -m mestick --template $(TEMPLATE) liberty $(CELLS) $(foreach c,$(CORNERS),--corner $(c)) --out $(LIB_OUT)

liberty-all:
	$(MAKE) liberty CORNERS="$(CORNERS_ALL)"

# The committed views, refreshed in one command after any netlist or layout change: extract, the LEF,
# all cells at the three corners from the extracted netlists (results whose inputs did not change are
# kept), then lef/, lib/, reports/clock_quality.md and datasheets/<t>/ (one page and one SVG plot per cell).
# Commit what it changes.
views: venv tools
	$(MAKE) --no-print-directory extract lef LEF_NO_COMMITTED=1
	$(MAKE) --no-print-directory characterize CELLS= CORNERS="$(CORNERS_ALL)"
	$(PY) -m mestick.views --template $(TEMPLATE) sources $(foreach c,$(CORNERS_ALL),--corner $(c))
	$(PY) -m mestick --template $(TEMPLATE) liberty $(foreach c,$(CORNERS_ALL),--corner $(c)) --out lib
	mkdir -p lef && cp $(BUILD)/$(TNAME)/lef/mestick_$(TNAME).lef lef/
	$(MAKE) --no-print-directory clockquality
	$(PY) -m mestick --template $(TEMPLATE) datasheet --clock-quality $(CQ_REPORT) --out datasheets/$(TNAME)

# OpenSTA reads every committed Liberty; one arc per cell re-simulated within 10 % (printed seed); a halved
# delay caught; a small circuit timed through every arc type
liberty-check: venv tools
	MESTICK_REQUIRE_LIB=1 MESTICK_TNAME=$(TNAME) $(PY) -m pytest -q -s tests/test_characterize.py

# CI: the committed Liberty against a regenerated subset. CI cannot characterize everything at three
# corners on 2 cores, so it characterizes CI_CELLS (one cell of every kind of arc: combinational with
# `when`, latch D/G->Q, clear, recovery/removal, min pulse width, clock gate with test enable) at the
# typical corner from the extracted netlists and compares them number by number with lib/ (within the
# simulator's measured repeatability, mestick/views.py); the datasheets must equal the pages regenerated
# from lib/; then the Liberty checks above on the committed lib/ (all cells, three corners).
# Results whose inputs did not change are not simulated again (characterize.inputs_key).
# (a height that does not offer ICGPT_1 checks ICGP_1 for the clock-gate arcs instead)
CI_CELLS ?= CKINV_1 CKBUF_2 CKNAND2_1 CKMUX2_1 DLATRN_1 ICGPT_1 TIEHI DECAP4
CI_CELLS_T = $(filter-out $(NOT_OFFERED),$(CI_CELLS)) $(if $(filter ICGPT_1,$(NOT_OFFERED)),ICGP_1)
liberty-ci: venv tools
	@rc=0; \
	$(MAKE) --no-print-directory liberty CELLS="$(CI_CELLS_T)" CORNERS=typ_1p20V_25C LIB_OUT=$(BUILD)/$(TNAME)/lib-ci || rc=1; \
	$(PY) -m mestick.views --template $(TEMPLATE) sources $(CI_CELLS_T) || rc=1; \
	$(PY) -m mestick.views --template $(TEMPLATE) liberty $(CI_CELLS_T) --regenerated $(BUILD)/$(TNAME)/lib-ci || rc=1; \
	$(PY) -m mestick --template $(TEMPLATE) datasheet --clock-quality $(CQ_REPORT) --out $(BUILD)/$(TNAME)/datasheets && \
	  $(PY) -m mestick.views --template $(TEMPLATE) datasheets --regenerated $(BUILD)/$(TNAME)/datasheets || rc=1; \
	MESTICK_REQUIRE_LIB=1 MESTICK_TNAME=$(TNAME) $(PY) -m pytest -q -s tests/test_characterize.py || rc=1; \
	exit $$rc

# clock-quality figures beside the kit's cells (pre-layout, like the kit's netlists; and ours extracted): reports/clock_quality.md;
# its clock-power table (clock-pin capacitance, energy per cycle) has our extracted netlists beside the kit
# peers' (mestick.kitpeer.extract_peer into build/kit/pex: the same kpex run, measurement only)
clockquality: netlists kpex-venv
	@ls $(PEX_DIR)/*.spice >/dev/null 2>&1 || $(MAKE) --no-print-directory extract
	$(PY) -m mestick --template $(TEMPLATE) clockquality --netlists $(BUILD)/$(TNAME)/netlists --extracted $(PEX_DIR) --jobs $(JOBS) --out $(CQ_REPORT)

# CI: the clock-quality bench re-run on CQ_CI_CELLS (the CI cells that have a kit peer: one of every
# clock family's arcs), pre-layout, extracted and kit, into build/<t>/; every row must agree with the
# committed report (mestick.views clockquality: delays, clock-pin capacitances and energies within the
# measured repeatability). `make views` writes the whole report (every cell, 33 CPU-min).
CQ_CI_CELLS ?= CKINV_1 CKBUF_2 CKNAND2_1 CKMUX2_1 DLATRN_1 ICGPT_1
clockquality-ci: netlists kpex-venv
	@ls $(PEX_DIR)/*.spice >/dev/null 2>&1 || $(MAKE) --no-print-directory extract
	$(PY) -m mestick --template $(TEMPLATE) clockquality $(CQ_CI_CELLS) --netlists $(BUILD)/$(TNAME)/netlists \
	  --extracted $(PEX_DIR) --jobs $(JOBS) --out $(BUILD)/$(TNAME)/clock_quality_ci.md
	$(PY) -m mestick.views --template $(TEMPLATE) clockquality --regenerated $(BUILD)/$(TNAME)/clock_quality_ci.md \
	  --committed $(CQ_REPORT)

# every cell's layout (klayout.db from its stick; TAP/FILL drawn) into build/<t>/gds/;
# redone when a source, the template, a stick or a sizing table (the chosen rows) changes (the stamp), so drc/lvs/xor do not redo it
# (the macro, its glitch bench and the clock gates' glitch bench, read by no cell stage, do not make the cells'
# layout out of date)
$(LAYOUT_STAMP): $(filter-out mestick/macro.py mestick/glitch.py mestick/icg_glitch.py,$(wildcard mestick/*.py mestick/cells/*.py)) $(TEMPLATE) \
  $(wildcard $(BUILD)/$(notdir $(basename $(TEMPLATE)))/sticks/*.json) $(wildcard sizing/$(TNAME)/*.csv) | venv
	$(PY) -m mestick.layout --template $(TEMPLATE) --jobs $(JOBS)
	@touch $@
layout: $(LAYOUT_STAMP)

# kit DRC, full deck with --no_density (never --disable_extra_rules), errors counted from the .lyrdb:
# every cell framed between TAPs, the abutment array's blocks, and the damaged copies that must fail
# (m1_spacing, poly_spacing, each beside its undamaged control), all in ONE kit DRC run per height,
# a verdict per cell, per block and per damage case (mestick/signoff.py drc_suite)
drc: layout
	$(PY) -m mestick.signoff --template $(TEMPLATE) drc-suite

# kit LVS of every cell framed between TAPs against its framed CDL (read from the .lvsdb), and two damaged copies
lvs: layout
	@rc=0; \
	$(PY) -m mestick.signoff --template $(TEMPLATE) lvs || rc=1; \
	$(PY) -m mestick.signoff --template $(TEMPLATE) damage inner_cut feedback_contact tap_no_ntap tap_no_ptap || rc=1; \
	exit $$rc

# no cell equals a kit cell of the same width (XOR of Activ, GatPoly, Metal1)
xor: layout
	$(PY) -m mestick.signoff --template $(TEMPLATE) xor

clean:
	rm -rf $(BUILD)
