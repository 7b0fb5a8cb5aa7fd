SHELL := /bin/bash
.SHELLFLAGS := -eu -o pipefail -c

CELLS = inv_1 nand2_1 maj3_1
PY := $(if $(wildcard .venv/bin/python),.venv/bin/python,python3)
CONFIG = signoff/wardedrows.toml

# STAGE STEPS
cells_steps = $(PY) -m wardedrows build $(CELLS)

# Committed views are refreshed only by make; make test compares them with the rebuilt ones.
views_steps = mkdir -p lef; cp build/lef/*.lef lef/

# pytest exits 0 when every test is skipped, so the JUnit report is read as well.
unit_steps = mkdir -p build; \
	$(PY) -m pytest -q -n auto tests --junitxml=build/unit.xml; \
	$(PY) -c 'import sys, xml.etree.ElementTree as tree; \
	suite = tree.parse(sys.argv[1]).find("testsuite"); \
	sys.exit(sys.argv[1] + ": no unit test ran" if suite.get("tests") == suite.get("skipped") else 0)' build/unit.xml

extract_steps = signoff extract $(CONFIG) $(CELLS)

# signoff exits 0 on PARTIAL too, so the verdict line is checked.
signoff_steps = mkdir -p build; \
	signoff run $(CONFIG) | tee build/signoff.txt; \
	tail -n 1 build/signoff.txt | grep -Eq '^SIGNOFF (PASS|OPEN) ' \
	|| { echo "signoff run did not end in SIGNOFF PASS or SIGNOFF OPEN (build/signoff.txt)" >&2; exit 1; }

# The subshell lets time print a failed stage too.
stage = TIMEFORMAT='stage $(1): %1R s'; time ( $($(1)_steps) )

# TARGETS
.PHONY: all cells unit extract signoff test rules clean

all: cells
	$(views_steps)

cells:
	$(cells_steps)

unit:
	$(unit_steps)

extract: cells
	$(extract_steps)

signoff: extract
	$(signoff_steps)

test:
	$(call stage,unit)
	$(call stage,cells)
	$(call stage,extract)
	$(call stage,signoff)

rules:
	$(PY) scripts/import_rules.py

clean:
	rm -rf build
