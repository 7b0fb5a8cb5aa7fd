import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from wardedrows.grid import CENTRE, LOADS_PF, SLEWS_NS, UPPER, LOWER
from wardedrows.liberty import one, read
from wardedrows.spice import read_corners

ROOT = Path(__file__).resolve().parent.parent
CELLS = ["inv_1", "nand2_1", "maj3_1"]
TYPICAL = ROOT / "lib" / "wardedrows_typ_3p30V_25C.lib"


def delays_of(library_path, cell):
    group = one(read(library_path), "cell", cell, library_path)
    found = {}
    for pin in group.get_groups("pin"):
        for timing in pin.get_groups("timing"):
            related = str(timing["related_pin"]).strip('"')
            found[related] = {kind: one(timing, kind, None, library_path).get_array("values")
                              for kind in ("cell_rise", "cell_fall")}
    return found


@pytest.mark.parametrize("cell", CELLS)
def test_committed_verilog_delays_are_the_centre_entries(cell):
    text = (ROOT / "verilog" / f"{cell}.v").read_text()
    paths = dict((pin, (float(rise), float(fall))) for pin, rise, fall in
                 re.findall(r"\((\w+) => \w+\) = \(([\d.]+), ([\d.]+)\);", text))
    tables = delays_of(TYPICAL, cell)
    assert sorted(paths) == sorted(tables)
    for pin, (rise, fall) in paths.items():
        for value, table in ((rise, tables[pin]["cell_rise"]), (fall, tables[pin]["cell_fall"])):
            distance = np.abs(table - value)
            assert np.unravel_index(np.argmin(distance), distance.shape) == (CENTRE, CENTRE)
            assert distance[CENTRE, CENTRE] < 5e-5


# SECOND SIMULATION

DECK = """* inv_1 at the centre of its tables, measured by ngspice itself
.lib {models}/cornerMOShv.lib mos_{process}
.temp {temp}
.include {netlist}
vdd vdd 0 {vdd}
vin a 0 pwl(0 0 1n 0 {rise_end}n {vdd} 6n {vdd} {fall_end}n 0)
x1 a y vdd 0 inv_1
cload y 0 {load}p
.tran 1p 12n 0 2p
.meas tran fall_delay trig v(a) val={half} rise=1 targ v(y) val={half} fall=1
.meas tran rise_delay trig v(a) val={half} fall=1 targ v(y) val={half} rise=1
.end
"""


@pytest.mark.built
@pytest.mark.parametrize("corner", read_corners(), ids=lambda corner: corner.name)
def test_inv_1_centre_delays_agree_with_a_second_simulation(tmp_path, corner):
    """An independent deck, measured by ngspice's own .meas, catches a factor of two or swapped edges."""
    import os
    netlist = ROOT / "build" / "extracted" / "inv_1.spice"
    assert netlist.exists(), f"{netlist} is missing: run make extract"
    pdk = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    ramp = SLEWS_NS[CENTRE] / (UPPER - LOWER)
    (tmp_path / ".spiceinit").write_text(
        "set num_threads=1\n" + "".join(f"osdi {pdk / 'osdi' / name}\n" for name in ("psp103.osdi",)))
    (tmp_path / "deck.sp").write_text(DECK.format(
        models=pdk / "models", process=corner.process, temp=corner.temp, netlist=netlist, vdd=corner.vdd,
        half=corner.vdd / 2, rise_end=1 + ramp, fall_end=6 + ramp, load=LOADS_PF[CENTRE]))
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    measured = {name: float(value) * 1e9 for name, value in
                re.findall(r"^(rise_delay|fall_delay)\s*=\s*(\S+)", result.stdout, re.MULTILINE)}
    assert sorted(measured) == ["fall_delay", "rise_delay"], result.stdout

    tables = delays_of(ROOT / "lib" / f"wardedrows_{corner.name}.lib", "inv_1")["A"]
    rise, fall = tables["cell_rise"][CENTRE, CENTRE], tables["cell_fall"][CENTRE, CENTRE]
    assert abs(rise - fall) / fall > 0.06, "edges too alike to tell a swap"
    assert rise == pytest.approx(measured["rise_delay"], rel=0.02)
    assert fall == pytest.approx(measured["fall_delay"], rel=0.02)
