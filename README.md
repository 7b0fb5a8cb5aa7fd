# wardedrows

wardedrows is an upset-hardened 3.3 V standard-cell library for IHP SG13G2, built from Python. It is meant for detector and payload slow-control designs that need radiation-tolerant logic next to sg13g2_io. Every cell is drawn with sg13_hv_nmos and sg13_hv_pmos devices only.

The cells are placed in rows of a separate site, WardedSite, which declares its Metal1 and Metal2 tracks. These rows do not abut sg13g2_stdcell rows.

The row template (site, tracks, rails, tap rings and the vertical stack) and the figures of the drawn cells are in doc/template.rst. sdffv_1 is drawn as a row of tiles joined on Metal3 (doc/router.rst, doc/sdffv_1.rst). The review findings that the design must follow are in doc/design_review.rst.

Each cell is generated from its CDL netlist and the rule table. OR-Tools CP-SAT orders the devices for diffusion sharing and lines up the two halves, z3 routes Metal1 and Metal2 on a grid of our tracks and pin columns, and klayout.db draws the layout. The router is described in doc/router.rst, with the effort it takes on every cell and test case (`scripts/router_effort.py`). GDS is generated in build/ and is never committed.

The Liberty files (lib/wardedrows_typ_3p30V_25C.lib and lib/wardedrows_slow_3p00V_125C.lib) are measured in ngspice on the extracted netlists by `python -m wardedrows characterise`, and the Verilog models are written from the typical Liberty by `python -m wardedrows verilog` (doc/characterisation.rst). The test block in block/ is synthesised by Yosys, placed and routed by OpenROAD on our rows, streamed by KLayout and timed by OpenSTA at both corners. sdffv_1, the voter-based scan flip-flop, is drawn and signed off as a layout; its Liberty and Verilog views are not written yet. Its sampling and critical-charge benches (benches/sampling, benches/qcrit) run on its extracted netlist in the sign-off at both corners (doc/sdffv_1.rst, doc/qcrit.rst).

## Set-up

A fresh machine needs the following before the first build:
- signoff, KLayout, Magic, Netgen, ngspice, Yosys, OpenROAD and OpenSTA (as `sta`) on PATH
- PDK_ROOT set to a folder that holds ihp-sg13g2
- Python 3.11 with its venv module (the Debian package python3-venv)
- make
- network access to PyPI for the pinned packages of requirements.txt on the first run

We use two commands from the repository root:

```
make        # builds the library
make test   # runs the tests and the sign-off
```

`make` builds the cells, extracts them with `signoff extract`, characterises them and writes the committed views in lef/, lib/ and verilog/. `make test` runs the unit tests, rebuilds the cells, checks their tap rings (`make rings`, doc/template.rst), extracts and characterises them, builds and times the test block, runs the tests that read those results and then the sign-off, in that order, and prints the wall time of each stage. doc/characterisation.rst holds the stage table with the two-core budget. It never writes the committed views, and the sign-off compares them with the rebuilt ones.

`make qcrit-probe PROBE=NET` strikes one node of sdffv_1's schematic once in each state at its class's target and fails when Q is upset; the shared-stage fault uses it. `make qcrit-study`, outside `make test`, searches every node of sdffv_1 to 1 % at each of eleven strike times of its class, at both corners. `make plain-ff`, also outside `make test`, measures the plain scan flip-flop of tests/cases/sampling with the sampling bench's code at both corners, for the comparison in doc/sdffv_1.rst.

On its first run, `make` (or `make test`, in its setup stage) creates .venv with python3 and installs the pinned packages of requirements.txt into it. It does so again whenever requirements.txt is newer than .venv/requirements.stamp. Every Python step runs .venv/bin/python. If the set-up fails, .venv is removed and make stops with an error. CI runs .ci/run in a fresh clone, which installs the Debian packages (make, git, time and python3-venv where python3 lacks venv) and then calls `make test`.

## Sign-off

The library is judged by `signoff`, which is installed on the machine (see `signoff help`). It is configured in signoff/wardedrows.toml. signoff/sdffv_1.toml holds sdffv_1's schematic entry for `signoff sim`, which `make sampling` and `make qcrit` use outside `make test`. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every check that failed is listed in signoff/pending, and `make test` accepts it while the first release is being drawn. Any other verdict fails `make test`.

## Tools

The following must be on the machine:
- signoff
- KLayout, Magic, Netgen, ngspice, Yosys, OpenROAD and OpenSTA (sta)
- Python 3.11 with venv (make installs the packages of requirements.txt into .venv)
- the IHP SG13G2 PDK under PDK_ROOT (as $PDK_ROOT/ihp-sg13g2)

The specification names OR-Tools, z3 and klayout. On PyPI they are served as ortools, z3-solver (the Python bindings of z3) and klayout (which provides klayout.db), and those are the packages we install. pytest-xdist runs the unit tests on every core.

## Repository layout

| Path | Contents |
|---|---|
| README.md, Makefile, requirements.txt, .ci/run | set-up, build targets, Python pins and the CI script |
| rules/, scripts/import_rules.py | the rule table rules/sg13g2_hv.yaml, generated from the kit's DRC deck by `make rules`, and the template record rules/template.yaml |
| cells/ | transistor netlists in CDL, written from the circuit and never from layout |
| wardedrows/ | the Python package that places, routes and draws the cells (`python -m wardedrows build CELL`) |
| benches/ | ngspice testbenches |
| block/ | the test block that uses every row cell: RTL, SDC, Yosys script, OpenROAD flow, stream-out and timing script |
| lef/, lib/, verilog/ | committed LEF, Liberty and Verilog views |
| signoff/ | sign-off configuration and the pending list |
| doc/ | engineering notes and datasheets |
| tests/ | pytest tests, with inputs we write in tests/cases, files from elsewhere in tests/fixtures and fault patches in tests/faults |
