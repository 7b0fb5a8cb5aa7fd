SHELL := /bin/bash
.SHELLFLAGS := -eu -o pipefail -c

CELLS = inv_1 nand2_1 maj3_1
PY := $(if $(wildcard .venv/bin/python),.venv/bin/python,python3)
CONFIG = signoff/wardedrows.toml

# STAGE STEPS
cells_steps = $(PY) -m wardedrows build $(CELLS)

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

characterise_steps = $(PY) -m wardedrows characterise $(CELLS); \
	$(PY) -m wardedrows verilog $(CELLS)

extract_steps = signoff extract $(CONFIG) $(CELLS)

# signoff exits 0 on PARTIAL too, so the verdict line is checked.
signoff_steps = mkdir -p build; \
	signoff run $(CONFIG) | tee build/signoff.txt; \
	tail -n 1 build/signoff.txt | grep -Eq '^SIGNOFF (PASS|OPEN) ' \
	|| { echo "signoff run did not end in SIGNOFF PASS or SIGNOFF OPEN (build/signoff.txt)" >&2; exit 1; }

# The subshell lets time print a failed stage too.
stage = TIMEFORMAT='stage $(1): %1R s'; time ( $($(1)_steps) )

# TARGETS
.PHONY: all cells unit extract characterise built signoff test rules clean

all: characterise
	$(views_steps)

cells:
	$(cells_steps)

unit:
	$(unit_steps)

extract: cells
	$(extract_steps)

characterise: extract
	$(characterise_steps)

built: characterise
	$(built_steps)

signoff: characterise
	$(signoff_steps)

test:
	$(call stage,unit)
	$(call stage,cells)
	$(call stage,extract)
	$(call stage,characterise)
	$(call stage,built)
	$(call stage,signoff)

rules:
	$(PY) scripts/import_rules.py

clean:
	rm -rf build
