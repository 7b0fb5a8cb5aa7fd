SHELL := /bin/bash
.SHELLFLAGS := -eu -o pipefail -c
.DEFAULT_GOAL := all

CELLS = inv_1 nand2_1 maj3_1 sdffv_1
# sdffv_1 is drawn and signed off as a layout; its Liberty and Verilog views come later.
LIB_CELLS = inv_1 nand2_1 maj3_1
PYTHON3 ?= python3
VENV = .venv
PY := $(VENV)/bin/python
VENV_STAMP = $(VENV)/requirements.stamp
CONFIG = signoff/wardedrows.toml

# PYTHON SET-UP
# A failed or interrupted step removes .venv, so a half-made one is never taken for finished.
venv_steps = command -v $(PYTHON3) > /dev/null \
	|| { echo "make: $(PYTHON3) is not on PATH; install Python 3.11" >&2; exit 1; }; \
	$(PYTHON3) -c 'import ensurepip, venv' 2> /dev/null \
	|| { echo "make: $(PYTHON3) has no venv module; install the Debian package python3-venv (apt-get install python3-venv)" >&2; exit 1; }; \
	trap 'rm -rf $(VENV); exit 1' INT TERM; \
	rm -rf $(VENV); \
	{ $(PYTHON3) -m venv $(VENV) \
	&& $(PY) -m pip install --no-cache-dir -r requirements.txt \
	&& touch $(VENV_STAMP); } \
	|| { rm -rf $(VENV); echo "make: the Python set-up failed, so $(VENV) was removed" >&2; exit 1; }

# DRAWN CELLS
# A cell is rebuilt when its netlist or record, the rule table or template, a module that the build
# imports or the venv changes. The benches, the characteriser and the views written from Liberty are
# left out, because they draw nothing.
UNDRAWN = bench blockgrid characterise grid liberty logic measure qcrit qcrit_scan sampling spice verilog checks/rings
DRAWING_SOURCES = $(filter-out $(UNDRAWN:%=wardedrows/%.py),$(wildcard wardedrows/*.py wardedrows/*/*.py))
CELL_GDS = $(CELLS:%=build/gds/%.gds)

# STAGE STEPS
setup_steps = $(MAKE) -s --no-print-directory $(VENV_STAMP)

cells_steps = $(PY) -m wardedrows build $(CELLS)

# One line per tap ring of every cell; fails on an open ring, a foreign device or a wrong tie.
rings_steps = $(PY) -m wardedrows.checks.rings $(CELLS)

# Committed views are refreshed only by make; make test compares them with the rebuilt ones.
views_steps = mkdir -p lef lib verilog; \
	cp build/lef/*.lef lef/; \
	cp build/lib/*.lib lib/; \
	cp build/verilog/*.v verilog/

# pytest exits 0 when every test is skipped, so the JUnit report is read as well.
pytest_run = mkdir -p build; \
	$(PY) -m pytest -q -n auto tests -m "$(2)" --junitxml=build/$(1).xml; \
	$(PY) -c 'import sys, xml.etree.ElementTree as tree; \
	suite = tree.parse(sys.argv[1]).find("testsuite"); \
	sys.exit(sys.argv[1] + ": no test ran" if suite.get("tests") == suite.get("skipped") else 0)' build/$(1).xml

unit_steps = $(call pytest_run,unit,not built)

# Tests that read the extracted netlists, the Liberty and the routed block.
built_steps = $(call pytest_run,built,built)

characterise_steps = $(PY) -m wardedrows characterise $(LIB_CELLS); \
	$(PY) -m wardedrows verilog $(LIB_CELLS)

extract_steps = signoff extract $(CONFIG) $(CELLS)

BLOCK_TYP_LIB = build/lib/wardedrows_typ_3p30V_25C.lib
BLOCK_SLOW_LIB = build/lib/wardedrows_slow_3p00V_125C.lib

# The block is synthesised, placed and routed, streamed and timed at both corners.
block_steps = mkdir -p build/block; \
	$(PY) -m wardedrows.blockgrid tcl build/block/template.tcl; \
	TYP_LIB=$(BLOCK_TYP_LIB) NETLIST=build/block/tmr_counter.v TMPDIR=/tmp \
	yosys -q -l build/block/synth.log -c block/synth.tcl; \
	TYP_LIB=$(BLOCK_TYP_LIB) NETLIST=build/block/tmr_counter.v SDC=block/tmr_counter.sdc \
	CELL_LEF_DIR=build/lef BLOCK_DIR=build/block TEMPLATE_TCL=build/block/template.tcl \
	openroad -no_splash -exit block/flow.tcl > build/block/flow.log 2>&1 \
	|| { tail -n 20 build/block/flow.log; echo "block/flow.tcl failed (build/block/flow.log)" >&2; exit 1; }; \
	$(PY) block/stream.py; \
	TYP_LIB=$(BLOCK_TYP_LIB) SLOW_LIB=$(BLOCK_SLOW_LIB) NETLIST=build/block/final.v \
	SPEF=build/block/final.spef SDC=block/tmr_counter.sdc REPORT=build/block/timing.txt \
	sta -no_splash -exit block/timing.tcl

# sdffv_1's sampling rows on its schematic at both corners. A row that is not met fails the stage
# unless signoff/pending lists it as miss:sampling_ROW. signoff sim exits non-zero on a missed row,
# so its status is kept and every row it prints is judged here instead.
sampling_steps = mkdir -p build; \
	status=0; signoff sim signoff/sdffv_1.toml sampling --schematic > build/sampling.txt || status=$$?; \
	cat build/sampling.txt; \
	[ $$status = 0 ] || echo "signoff sim exited with status $$status, so each row is judged below"; \
	grep -q '^row ' build/sampling.txt || { echo "signoff sim printed no row (build/sampling.txt)" >&2; exit 1; }; \
	for row in $$(sed -n '/^row [a-z0-9_]*, met on the schematic/d; s/^row \([a-z0-9_]*\),.*/\1/p' build/sampling.txt); do \
	grep -q "^miss:sampling_$$row " signoff/pending \
	|| { echo "row $$row is not met on the schematic and signoff/pending has no miss:sampling_$$row" >&2; exit 1; }; \
	done

# sdffv_1's critical charge on its schematic, at both corners or at CORNER. A row that is not met
# fails the stage unless signoff/pending lists miss:qcrit_ROW, and a node that misses its target
# fails it unless signoff/pending lists miss:qcrit_NODE.
QCRIT_LOGS = build/signoff/sdffv_1.sim.qcrit/spec/qcrit
qcrit_steps = mkdir -p build; rm -rf $(QCRIT_LOGS); \
	status=0; signoff sim signoff/sdffv_1.toml qcrit --schematic $(if $(CORNER),--corner $(CORNER)) > build/qcrit.txt || status=$$?; \
	cat build/qcrit.txt; \
	[ $$status = 0 ] || echo "signoff sim exited with status $$status, so each row is judged below"; \
	grep -q '^row ' build/qcrit.txt || { echo "signoff sim printed no row (build/qcrit.txt)" >&2; exit 1; }; \
	for log in $(QCRIT_LOGS)/*/command.log; do echo "$$log"; sed -n '/^node /,$$p' "$$log"; \
	grep -q '^misses: ' "$$log" || { echo "no node table in $$log" >&2; exit 1; }; done; \
	for node in $$(sed -n 's/^misses: //p' $(QCRIT_LOGS)/*/command.log | grep -v '^none$$' | tr ' ' '\n' | sort -u); do \
	grep -q "^miss:qcrit_$$node " signoff/pending \
	|| { echo "node $$node misses its target and signoff/pending has no miss:qcrit_$$node" >&2; exit 1; }; \
	done; \
	for row in $$(sed -n '/^row [a-z0-9_]*, met on the schematic/d; s/^row \([a-z0-9_]*\),.*/\1/p' build/qcrit.txt); do \
	grep -q "^miss:qcrit_$$row " signoff/pending \
	|| { echo "row $$row is not met on the schematic and signoff/pending has no miss:qcrit_$$row" >&2; exit 1; }; \
	done

# The 1 % search over every share of each class's window, outside make test.
QCRIT_STUDY_CORNERS = typ_3p30V_25C slow_3p00V_125C
qcrit-study: $(VENV_STAMP)
	mkdir -p build/qcrit-study
	$(PY) -m wardedrows.netlist spice cells/sdffv_1.cdl build/qcrit-study/sdffv_1.spice
	for corner in $(QCRIT_STUDY_CORNERS); do \
	$(PY) -m wardedrows.qcrit sdffv_1 --sweep --resolution 0.01 --netlist build/qcrit-study/sdffv_1.spice \
	--corner $$corner --out build/qcrit-study > build/qcrit-study/$$corner.txt || exit 1; \
	cat build/qcrit-study/$$corner.txt; \
	done

# Each case of tests/cases/qcrit strikes its classes at every step of their windows on the cell's
# extraction from make extract, outside make test. A case with a miss fails the target unless
# signoff/pending lists miss:qcrit_scan_CASE.
QCRIT_SCAN_CASES = $(wildcard tests/cases/qcrit/*.yaml)
qcrit-scan: $(VENV_STAMP)
	[ -n "$(QCRIT_SCAN_CASES)" ] || { echo "make qcrit-scan found no case in tests/cases/qcrit" >&2; exit 1; }
	mkdir -p build/qcrit-scan
	for path in $(QCRIT_SCAN_CASES); do \
	name=$$(basename $$path .yaml); \
	$(PY) -m wardedrows.qcrit_scan $$path --netlists build/extracted --out build/qcrit-scan \
	> build/qcrit-scan/$$name.txt || exit 1; \
	cat build/qcrit-scan/$$name.txt; \
	done
	for path in $(QCRIT_SCAN_CASES); do \
	name=$$(basename $$path .yaml); \
	grep -q '^misses: ' build/qcrit-scan/$$name.txt || { echo "no misses line in build/qcrit-scan/$$name.txt" >&2; exit 1; }; \
	grep -q '^misses: none$$' build/qcrit-scan/$$name.txt || grep -q "^miss:qcrit_scan_$$name " signoff/pending \
	|| { echo "case $$name misses and signoff/pending has no miss:qcrit_scan_$$name" >&2; exit 1; }; \
	done

# One strike on one node of sdffv_1's schematic in each state, at its class's time and at its target
# or CHARGE (pC), at CORNER (typical by default). Fails when Q is upset; the shared-stage fault uses it.
qcrit-probe: $(VENV_STAMP)
	[ -n "$(PROBE)" ] || { echo "make qcrit-probe needs PROBE=NET, a probe of cells/sdffv_1.yaml" >&2; exit 1; }
	mkdir -p build/qcrit-probe
	$(PY) -m wardedrows.netlist spice cells/sdffv_1.cdl build/qcrit-probe/sdffv_1.spice
	$(PY) -m wardedrows.qcrit sdffv_1 --probe $(PROBE) $(if $(CHARGE),--charge $(CHARGE)) \
	--netlist build/qcrit-probe/sdffv_1.spice --corner $(or $(CORNER),typ_3p30V_25C) --out build/qcrit-probe

# signoff exits 0 on PARTIAL too, so the verdict line is checked.
signoff_steps = mkdir -p build; \
	signoff run $(CONFIG) | tee build/signoff.txt; \
	tail -n 1 build/signoff.txt | grep -Eq '^SIGNOFF (PASS|OPEN) ' \
	|| { echo "signoff run did not end in SIGNOFF PASS or SIGNOFF OPEN (build/signoff.txt)" >&2; exit 1; }

# The subshell lets time print a failed stage too.
stage = TIMEFORMAT='stage $(1): %1R s'; time ( $($(1)_steps) )

# TARGETS
.PHONY: all cells rings unit sampling qcrit qcrit-probe qcrit-study qcrit-scan plain-ff extract characterise block built signoff test rules clean

all: characterise
	$(views_steps)

cells: $(CELL_GDS)

# The build writes the cell's LEF, claims and report next to its GDS.
build/gds/%.gds: cells/%.cdl cells/%.yaml $(wildcard rules/*.yaml) $(DRAWING_SOURCES) $(VENV_STAMP)
	$(PY) -m wardedrows build $*

rings: $(VENV_STAMP) $(CELL_GDS)
	$(rings_steps)

sampling: $(VENV_STAMP)
	$(sampling_steps)

qcrit: $(VENV_STAMP)
	$(qcrit_steps)

unit: $(VENV_STAMP)
	$(unit_steps)

extract: $(VENV_STAMP) $(CELL_GDS)
	$(extract_steps)

characterise: $(VENV_STAMP) extract
	$(characterise_steps)

block: $(VENV_STAMP) characterise
	$(block_steps)

built: $(VENV_STAMP) block
	$(built_steps)

signoff: $(VENV_STAMP) block
	$(signoff_steps)

test:
	$(call stage,setup)
	$(call stage,unit)
	$(call stage,cells)
	$(call stage,rings)
	$(call stage,extract)
	$(call stage,characterise)
	$(call stage,block)
	$(call stage,built)
	$(call stage,signoff)

rules: $(VENV_STAMP)
	$(PY) scripts/import_rules.py

# The plain scan flip-flop of tests/cases, measured by the sampling bench's code at both corners
# for the comparison in doc/sdffv_1.rst. Not part of make test.
plain-ff: $(VENV_STAMP)
	mkdir -p build/plain-ff
	$(PY) -m wardedrows.netlist spice tests/cases/sampling/sdff_plain.cdl build/plain-ff/sdff_plain.spice
	for corner in typ_3p30V_25C slow_3p00V_125C; do \
	$(PY) -m wardedrows.sampling sdff_plain --netlist build/plain-ff/sdff_plain.spice \
	--record tests/cases/sampling/sdff_plain.yaml --corner $$corner --out build/plain-ff > build/plain-ff/$$corner.txt || exit 1; \
	echo "corner $$corner"; cat build/plain-ff/$$corner.txt; \
	done

$(VENV_STAMP): requirements.txt
	$(venv_steps)

clean:
	rm -rf build
