from pathlib import Path

import numpy as np
import pytest

from wardedrows import characterise as characterise_module
from wardedrows import liberty, verilog
from wardedrows.characterise import CharacteriseError, Job, jobs_for, measure_edge, read_cell, tables
from wardedrows.grid import CENTRE, LOADS_PF, SLEWS_NS
from wardedrows.liberty import LibertyError
from wardedrows.logic import Function, LogicError, condition
from wardedrows.measure import MeasureError
from wardedrows.spice import Corner, SpiceError, pdk_root, read_corners, read_waveform, run_ngspice

ROOT = Path(__file__).resolve().parent.parent
TYPICAL = Corner("typ_3p30V_25C", "tt", 3.3, 25.0)
SIZE = (len(SLEWS_NS), len(LOADS_PF))


# FUNCTIONS

def test_functions_of_the_library():
    nand = Function("Y = !(A & B)", ["A", "B"])
    assert [nand(state) for state in nand.states()] == [True, True, True, False]
    assert nand.sense("A") == "negative_unate"
    assert nand.side_states("A") == ([{"B": 1}], [{"B": 0}])

    majority = Function("Y = (A & B) | (B & C) | (A & C)", ["A", "B", "C"])
    assert majority.sense("C") == "positive_unate"
    switching, quiet = majority.side_states("A")
    assert switching == [{"B": 0, "C": 1}, {"B": 1, "C": 0}]
    assert quiet == [{"B": 0, "C": 0}, {"B": 1, "C": 1}]


def test_a_function_of_both_senses_is_non_unate():
    xor = Function("Y = (A & !B) | (!A & B)", ["A", "B"])
    assert xor.sense("A") == "non_unate"


@pytest.mark.parametrize("text, message", [
    ("Y = !(A & B", "well-formed"),
    ("Y = A & B &", "well-formed"),
    ("!(A & B)", "form"),
    ("Y = A ^ B", "cannot read"),
    ("Y = A & D", "not an input"),
    ("Y = !A", "do not appear"),
])
def test_garbled_functions_fail(text, message):
    with pytest.raises(LogicError, match=message):
        Function(text, ["A", "B"], label="nokit.yaml")


def test_a_pin_that_never_switches_the_output_fails():
    with pytest.raises(LogicError, match="never switches"):
        Function("Y = A | (A & B)", ["A", "B"]).sense("B")


def test_condition_strings():
    assert condition({"A": 1, "B": 0}) == "A&!B"
    assert condition({}) == ""


# CORNERS AND CELLS

def test_corners_come_from_the_limits():
    corners = read_corners()
    assert [(corner.name, corner.process, corner.vdd, corner.temp) for corner in corners] == [
        ("typ_3p30V_25C", "tt", 3.3, 25.0), ("slow_3p00V_125C", "ss", 3.0, 125.0)]


def test_a_corner_without_a_process_fails(tmp_path):
    limits = tmp_path / "nokit.limits.toml"
    limits.write_text('[[corner]]\nname = "typ"\nvdd = 3.3\ntemp = 25\n')
    with pytest.raises(SpiceError, match="nokit.limits.toml: corner 1"):
        read_corners(limits)
    limits.write_text("[[corner]\n")
    with pytest.raises(SpiceError, match="cannot read"):
        read_corners(limits)


def fake_build(tmp_path, name="inv_1", netlist=True, lef=True, ports="A Y VDD VSS"):
    (tmp_path / "cells").mkdir(exist_ok=True)
    (tmp_path / "cells" / f"{name}.yaml").write_text((ROOT / "cells" / f"{name}.yaml").read_text())
    if netlist:
        (tmp_path / "build" / "extracted").mkdir(parents=True, exist_ok=True)
        (tmp_path / "build" / "extracted" / f"{name}.spice").write_text(
            f".subckt {name} {ports}\nX0 Y A VSS VSS sg13_hv_nmos w=0.8u l=0.45u\n.ends {name}\n")
    if lef:
        (tmp_path / "build" / "lef").mkdir(parents=True, exist_ok=True)
        (tmp_path / "build" / "lef" / f"{name}.lef").write_text(
            f"MACRO {name}\n  CLASS CORE ;\n  SIZE 3.36 BY 7.56 ;\nEND {name}\n")
    return tmp_path


def test_cell_from_its_record_netlist_and_lef(tmp_path):
    cell = read_cell("inv_1", fake_build(tmp_path))
    assert (cell.inputs, cell.outputs, cell.area_um2) == (["A"], ["Y"], pytest.approx(25.4016))


def test_a_missing_extracted_netlist_names_the_file(tmp_path):
    with pytest.raises(CharacteriseError, match=r"extracted/inv_1.spice.*signoff extract"):
        read_cell("inv_1", fake_build(tmp_path, netlist=False))


def test_a_missing_lef_names_the_file(tmp_path):
    with pytest.raises(CharacteriseError, match=r"lef/inv_1.lef"):
        read_cell("inv_1", fake_build(tmp_path, lef=False))


def test_a_netlist_without_the_output_fails(tmp_path):
    with pytest.raises(CharacteriseError, match="no port Y"):
        read_cell("inv_1", fake_build(tmp_path, ports="A Z VDD VSS"))


def test_jobs_cover_every_side_state(tmp_path):
    cell = read_cell("inv_1", fake_build(tmp_path))
    cell.functions = {"Y": Function("Y = (A & B) | (B & C) | (A & C)", ["A", "B", "C"])}
    cell.inputs = ["A", "B", "C"]
    jobs = jobs_for(cell, TYPICAL, tmp_path / "runs")
    switching = [job for job in jobs if job.switching]
    assert len(switching) == 3 * 2 * len(SLEWS_NS)
    assert all(job.load_indices == list(range(len(LOADS_PF))) for job in switching)
    assert len({job.folder for job in jobs}) == len(jobs)


# ONE EDGE

def edge_waveforms(output_reaches=1.0, vdd=3.3):
    time = np.linspace(0.0, 10e-9, 10001)
    source = vdd * np.clip((time - 1e-9) / 0.5e-9, 0, 1)
    target = vdd * (1 - output_reaches * np.clip((time - 1.3e-9) / 0.4e-9, 0, 1))
    supply = np.where((time > 1.3e-9) & (time < 1.7e-9), -1e-5, -1e-12)
    driver = np.where((time > 1e-9) & (time < 1.5e-9), -2e-5, 0.0)
    return time, source, target, supply, driver


def test_one_edge_gives_delay_slew_energy_and_charge():
    figures = measure_edge(*edge_waveforms(), 3.3, 0.01, (0.9e-9, 9e-9), True, False, "edge")
    assert figures["delay"] == pytest.approx(0.25, abs=1e-4)
    assert figures["slew"] == pytest.approx(0.24, abs=1e-4)
    # 10 uA for 0.4 ns from 3.3 V; the falling output takes nothing from the load
    assert figures["energy"] == pytest.approx(3.3 * 1e-5 * 0.4e-9 * 1e12, rel=1e-2)
    assert figures["charge"] == pytest.approx(2e-5 * 0.5e-9 * 1e12, rel=1e-2)


def test_an_output_that_stops_short_of_its_rail_fails():
    """The output must end within 2 % of VDD of its rail."""
    with pytest.raises(MeasureError, match="not settled"):
        measure_edge(*edge_waveforms(output_reaches=0.975), 3.3, 0.01, (0.9e-9, 9e-9), True, False, "edge")
    measure_edge(*edge_waveforms(output_reaches=0.985), 3.3, 0.01, (0.9e-9, 9e-9), True, False, "edge")


def test_an_output_that_never_switches_fails():
    with pytest.raises(MeasureError, match="never crosses"):
        measure_edge(*edge_waveforms(output_reaches=0.0), 3.3, 0.01, (0.9e-9, 9e-9), True, False, "edge")


def test_a_window_past_the_end_of_the_run_fails():
    with pytest.raises(MeasureError, match=r"edge: read at 1\.049e-08 s, outside the simulated 0 to 1e-08 s"):
        measure_edge(*edge_waveforms(), 3.3, 0.01, (0.9e-9, 10.5e-9), True, False, "edge")


# TABLES

def fake_cell():
    cell = characterise_module.Cell("maj", ["A", "B", "C", "Y", "VDD", "VSS"], ["A", "B", "C"], ["Y"],
                                    {"Y": Function("Y = (A & B) | (B & C) | (A & C)", ["A", "B", "C"])},
                                    10.0, Path("nokit.spice"))
    return cell


def fake_jobs(cell, delays, energies=(0.0, 0.0), charges=(1.0, 1.0)):
    """Jobs whose every delay is delays[k] for the k-th switching side state of each pin."""
    jobs = []
    function = cell.functions["Y"]
    for pin in cell.inputs:
        switching, quiet = function.side_states(pin)
        for number, side in enumerate(switching):
            for slew in range(len(SLEWS_NS)):
                job = Job(cell, TYPICAL, pin, "Y", side, True, slew, list(range(len(LOADS_PF))))
                edge = {"delay": delays[number], "slew": 0.1 + delays[number], "energy": energies[number],
                        "charge": charges[number] * TYPICAL.vdd}
                job.results = [{"load": load, "rise": dict(edge), "fall": dict(edge)}
                               for load in range(len(LOADS_PF))]
                jobs.append(job)
        for side in quiet:
            for slew in range(len(SLEWS_NS)):
                job = Job(cell, TYPICAL, pin, "Y", side, False, slew, [CENTRE])
                edge = {"delay": None, "slew": None, "energy": 0.5, "charge": 0.5 * TYPICAL.vdd}
                job.results = [{"load": CENTRE, "rise": dict(edge), "fall": dict(edge)}]
                jobs.append(job)
    return jobs


@pytest.mark.parametrize("delays", [(0.2, 0.3), (0.3, 0.2)])
def test_the_slowest_side_state_gives_the_delay_and_its_slew(delays):
    cell = fake_cell()
    data = tables(cell, TYPICAL, fake_jobs(cell, delays, energies=(1.0, 3.0)), [])
    arc = data["arcs"][0]
    assert np.all(np.asarray(arc["cell_rise"]) == 0.3)
    assert np.all(np.asarray(arc["rise_transition"]) == pytest.approx(0.4))
    assert np.all(np.asarray(arc["fall_power"]) == pytest.approx(2.0))


@pytest.mark.parametrize("charges", [(1.0, 2.0), (2.0, 1.0)])
def test_the_largest_charge_gives_the_capacitance(charges):
    cell = fake_cell()
    data = tables(cell, TYPICAL, fake_jobs(cell, (0.2, 0.2), charges=charges), [])
    assert data["pins"]["A"]["rise_capacitance"] == pytest.approx(2.0)


def test_a_missing_run_fails():
    cell = fake_cell()
    jobs = [job for job in fake_jobs(cell, (0.2, 0.2)) if not (job.pin == "B" and job.slew_index == 5)]
    with pytest.raises(CharacteriseError, match="no run for B to Y"):
        tables(cell, TYPICAL, jobs, [])


# NGSPICE RUNS

def test_a_failing_deck_names_the_deck(tmp_path):
    deck = "* broken\nr1 a 0 1k\nv1 a 0 1\nx1 a b nokit_cell\n.op\n.end\n"
    with pytest.raises(SpiceError, match=r"deck.sp: ngspice failed in broken case"):
        run_ngspice(tmp_path / "run", deck, pdk_root(), "broken case")


def test_a_missing_or_garbled_waveform_names_the_file(tmp_path):
    with pytest.raises(SpiceError, match=r"absent.txt: cannot read the waveforms of case"):
        read_waveform(tmp_path / "absent.txt", "case", 5)
    path = tmp_path / "load3.txt"
    path.write_text("time v(a) v(y)\n" + "".join(f"{step}e-12 0 3.3\n" for step in range(20)))
    with pytest.raises(SpiceError, match=r"load3.txt: expected 5 columns and many rows, got \(20, 3\)"):
        read_waveform(path, "case", 5)
    assert read_waveform(path, "case", 3).shape == (20, 3)


def test_a_missing_kit_fails(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/nokit")
    with pytest.raises(SpiceError, match="does not hold ihp-sg13g2"):
        pdk_root()


# LIBERTY AND VERILOG

def synthetic_data():
    """One inverter whose table entries are all distinct, so each entry can be told apart."""
    grid = np.arange(SIZE[0] * SIZE[1], dtype=float).reshape(SIZE) / 100 + 0.01
    arc = {"pin": "A", "output": "Y", "sense": "negative_unate",
           "cell_rise": (grid + 1).tolist(), "rise_transition": (grid + 2).tolist(),
           "cell_fall": (grid + 3).tolist(), "fall_transition": (grid + 4).tolist(),
           "rise_power": grid.tolist(), "fall_power": grid.tolist()}
    return [{"cell": "inv_1", "area": 25.4016, "inputs": ["A"], "outputs": ["Y"], "functions": {"Y": "!A"},
             "pins": {"A": {"rise_capacitance": 0.005, "fall_capacitance": 0.004}}, "arcs": [arc],
             "hidden_power": [], "leakage": [{"when": "!A", "nw": 0.001}, {"when": "A", "nw": 0.002}]}]


def test_liberty_is_read_back(tmp_path):
    path = liberty.write_library(TYPICAL, synthetic_data(), tmp_path)
    assert path.name == "wardedrows_typ_3p30V_25C.lib"
    assert path.read_text().startswith("/* Generated by python -m wardedrows characterise")
    group = liberty.read(path).get_group("cell", "inv_1")
    assert float(group.get_group("pin", "A")["rise_capacitance"]) == pytest.approx(0.005)
    assert not list(tmp_path.glob("*.partial"))


def test_a_table_of_the_wrong_size_is_not_put_in_place(tmp_path, monkeypatch):
    data = synthetic_data()
    data[0]["arcs"][0]["cell_rise"] = np.ones((SIZE[0], SIZE[1] - 1)).tolist()
    with pytest.raises(LibertyError, match="cell_rise"):
        liberty.write_library(TYPICAL, data, tmp_path)
    assert not list(tmp_path.iterdir())


def test_a_zero_transition_is_not_put_in_place(tmp_path):
    data = synthetic_data()
    data[0]["arcs"][0]["fall_transition"] = np.zeros(SIZE).tolist()
    with pytest.raises(LibertyError, match="fall_transition"):
        liberty.write_library(TYPICAL, data, tmp_path)


def test_garbled_liberty_names_the_file(tmp_path):
    path = tmp_path / "nokit.lib"
    path.write_text("library (nokit) {\n  cell (inv_1) {\n    area : 1;\n")
    with pytest.raises(LibertyError, match="nokit.lib: liberty-parser"):
        liberty.read(path)
    with pytest.raises(LibertyError, match="cannot read"):
        liberty.read(tmp_path / "missing.lib")


def test_verilog_delays_are_the_centre_entries(tmp_path):
    path = liberty.write_library(TYPICAL, synthetic_data(), tmp_path)
    (written,) = verilog.write_models(["inv_1"], path, tmp_path / "verilog")
    text = written.read_text()
    assert text.startswith("// Generated by python -m wardedrows verilog from wardedrows_typ_3p30V_25C.lib")
    grid = np.arange(SIZE[0] * SIZE[1], dtype=float).reshape(SIZE) / 100 + 0.01
    rise, fall = grid[CENTRE, CENTRE] + 1, grid[CENTRE, CENTRE] + 3
    assert f"(A => Y) = ({rise:.4f}, {fall:.4f});" in text
    assert "assign Y = !A;" in text


def test_verilog_of_a_cell_that_is_not_in_the_liberty_fails(tmp_path):
    path = liberty.write_library(TYPICAL, synthetic_data(), tmp_path)
    with pytest.raises(LibertyError, match="no cell nand2_1"):
        verilog.write_models(["nand2_1"], path, tmp_path / "verilog")


def test_a_failed_run_removes_the_older_library(tmp_path, monkeypatch):
    folder = tmp_path / "lib"
    folder.mkdir()
    stale = folder / "wardedrows_typ_3p30V_25C.lib"
    stale.write_text("library (older) { }\n")
    monkeypatch.setattr(characterise_module, "read_cell", lambda name, root: (_ for _ in ()).throw(
        CharacteriseError(f"{name}: no netlist")))
    with pytest.raises(CharacteriseError):
        characterise_module.characterise(["nokit_cell"], corners=[TYPICAL], library_folder=folder)
    assert not stale.exists()


def test_a_failed_verilog_run_removes_the_older_model(tmp_path):
    out = tmp_path / "verilog"
    out.mkdir()
    (out / "inv_1.v").write_text("module inv_1; endmodule\n")
    with pytest.raises(LibertyError, match="cannot read"):
        verilog.write_models(["inv_1"], tmp_path / "missing.lib", out)
    assert not (out / "inv_1.v").exists()
