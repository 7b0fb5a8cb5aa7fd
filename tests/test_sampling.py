import dataclasses
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from wardedrows import sampling
from wardedrows.bench import E2_NS, T0_NS, Bench, BenchError, Case, check_nets, pwl, read_record
from wardedrows.netlist import spice_of_cdl
from wardedrows.sampling import (SamplingError, boundary, energy_figures, glitches, level, rounds,
                                 setup_and_hold)
from wardedrows.spice import read_corners, spiceinit

ROOT = Path(__file__).resolve().parent.parent
RECORD = ROOT / "cells" / "sdffv_1.yaml"
NETS = {"mux": "mx", "data": "md", "sync1": "sync1", "sync2": "sync2", "slave": "p1m",
        "PH2": "p2m", "LA": "lam", "LB": "lbm"}
VDD = 3.3


def bench(tmp_path, netlist=None, nets=None, stated=None):
    stated = stated or {"setup_ns": {"rise": 3.2, "fall": 3.2}, "hold_ns": {"rise": -0.65, "fall": -0.65}}
    return Bench("sdffv_1", [], netlist or tmp_path / "absent.spice", "", VDD, "typ_3p30V_25C", tmp_path, tmp_path,
                 NETS if nets is None else nets, stated)


def case_with(waves, data=((0.0, 0),), name="case"):
    time = np.linspace(0, 60, 6001)
    case = Case(name, list(data))
    case.waves = {"time": time}
    for net, shape in waves.items():
        case.waves[net] = shape(time)
    case.label = name
    return case


# STIMULUS

def test_pwl_puts_the_50_percent_point_at_the_given_time():
    assert pwl([(0.0, 0), (10.0, 1), (12.0, 0)], VDD) == "pwl(0 0 9.95n 0 10.05n 3.3 11.95n 3.3 12.05n 0)"


def test_pwl_refuses_a_change_inside_its_first_ramp():
    assert pwl([(0.0, 1), (0.051, 0)], VDD).startswith("pwl(0 3.3 0.001n")
    with pytest.raises(BenchError, match="too early"):
        pwl([(0.0, 1), (0.05, 0)], VDD)


# SEARCH

def test_boundary_of_a_monotonic_grid():
    assert boundary([0, 1, 2, 3], [False, False, True, True], "grid") == (1, 2)
    assert boundary([0, 1, 2, 3], [False, False, True, True], "grid", "below") == (1, 2)


def test_boundary_takes_the_safe_side_of_a_grid_that_changes_twice():
    outcomes = [False, True, False, True]
    assert boundary([0, 1, 2, 3], outcomes, "grid") == (2, 3)
    assert boundary([0, 1, 2, 3], outcomes, "grid", "below") == (0, 1)


def test_boundary_needs_a_bracket():
    with pytest.raises(SamplingError, match="grid: the search range does not bracket"):
        boundary([0, 1, 2], [False, False, False], "grid")
    with pytest.raises(SamplingError, match="does not bracket"):
        boundary([0, 1, 2], [True, True, True], "grid")
    with pytest.raises(SamplingError, match="two or more points"):
        boundary([0], [False], "grid")


def test_rounds_stop_at_the_resolution():
    assert rounds(0.0, 0.09, 2) == 2
    assert rounds(0.0, 0.0901, 2) == 3
    assert rounds(0.0, 0.01, 2) == 0


def test_stated_setup_and_hold_are_the_worse_sense_in_either_order():
    first = {"setup_0": (3.0, 3.1), "setup_1": (3.2, 3.3), "hold_0": (0.6, 0.7), "hold_1": (0.8, 0.9)}
    second = {"setup_0": (3.2, 3.3), "setup_1": (3.0, 3.1), "hold_0": (0.8, 0.9), "hold_1": (0.6, 0.7)}
    assert setup_and_hold(first) == setup_and_hold(second) == (3.3, -0.6)


def test_each_sense_has_its_setup_and_hold_in_either_order():
    first = {"setup_0": (3.0, 3.1), "setup_1": (3.2, 3.3), "hold_0": (0.6, 0.7), "hold_1": (0.8, 0.9)}
    second = {"setup_0": (3.2, 3.3), "setup_1": (3.0, 3.1), "hold_0": (0.8, 0.9), "hold_1": (0.6, 0.7)}
    assert sampling.sense_edges(first) == {"setup_rise_ns": 3.1, "hold_rise_ns": -0.6,
                                           "setup_fall_ns": 3.3, "hold_fall_ns": -0.8}
    assert sampling.sense_edges(second) == {"setup_rise_ns": 3.3, "hold_rise_ns": -0.8,
                                            "setup_fall_ns": 3.1, "hold_fall_ns": -0.6}


def test_window_cases_sit_at_the_stated_edge_of_their_own_sense(tmp_path):
    stated = {"setup_ns": {"rise": 3.0, "fall": 3.5}, "hold_ns": {"rise": -0.1, "fall": -0.3}}
    figures = {"t_s2_ns": 2.0, "t_s3_ns": 1.3, "delta_rise_ns": 3.4, "delta_fall_ns": 3.3}
    cases = sampling.window_cases(bench(tmp_path, stated=stated), figures)
    changes = {case.name: case.data[1][0] for case in cases["window"] + cases["late"]}
    assert changes == pytest.approx({
        "setup_at_0": T0_NS - 3.0, "setup_late_0": T0_NS - 2.1, "hold_at_0": T0_NS - 0.1, "hold_early_0": T0_NS - 0.13,
        "setup_at_1": T0_NS - 3.5, "setup_late_1": T0_NS - 2.45, "hold_at_1": T0_NS - 0.3, "hold_early_1": T0_NS - 0.39,
        "late_0": T0_NS - 3.0 + sampling.MAXDELAY_NS, "late_1": T0_NS - 3.5 + sampling.MAXDELAY_NS})


# READING WAVEFORMS

def test_level_just_inside_and_just_past_the_rail_share():
    case = case_with({"n": lambda time: np.full_like(time, 0.33)})
    assert level(case, "n", 10.0, VDD) == 0
    case = case_with({"n": lambda time: np.full_like(time, 0.331)})
    with pytest.raises(SamplingError, match="n is at 0.331 V at 10 ns, between the rails"):
        level(case, "n", 10.0, VDD)
    case = case_with({"n": lambda time: np.full_like(time, 2.97)})
    assert level(case, "n", 10.0, VDD) == 1


def test_level_just_inside_and_just_outside_each_end_of_the_run():
    case = case_with({"Q": lambda time: np.full_like(time, VDD)}, name="edge_0")
    assert level(case, "Q", 60.0009, VDD) == level(case, "Q", -0.0009, VDD) == 1
    for at in (60.0011, -0.0011):
        with pytest.raises(SamplingError, match=f"edge_0 Q: read at {at:g} ns, outside the simulated 0 to 60 ns"):
            level(case, "Q", at, VDD)


def test_glitches_past_the_run_fail():
    case = case_with({"q": lambda time: np.zeros_like(time)}, name="set_0_1")
    with pytest.raises(SamplingError, match="set_0_1 q: read at 61 ns"):
        glitches(case, "q", 16.0, 61.0, VDD)


def test_a_waveform_that_never_crosses_fails():
    case = case_with({"n": lambda time: np.zeros_like(time)})
    with pytest.raises(SamplingError, match="case n: never crosses"):
        sampling.cross(case, "n", True, 0.0, VDD)


def test_glitches_are_counted_and_the_widest_taken_in_either_order():
    def pulses(first, second):
        return lambda time: np.where(((time > 10) & (time < 10 + first)) | ((time > 20) & (time < 20 + second)), VDD, 0.0)
    assert glitches(case_with({"q": pulses(0.3, 0.5)}), "q", 0, 50, VDD) == pytest.approx((2, 0.5), abs=0.02)
    assert glitches(case_with({"q": pulses(0.5, 0.3)}), "q", 0, 50, VDD) == pytest.approx((2, 0.5), abs=0.02)
    settled = case_with({"q": lambda time: np.where(time > 30, VDD, 0.0)})
    assert glitches(settled, "q", 0, 50, VDD) == (0, 0.0)


def test_window_cases_are_judged_at_their_latch(tmp_path):
    setup = bench(tmp_path)
    at = sampling.JUDGE_NS
    high, low = (lambda time: np.full_like(time, VDD)), (lambda time: np.zeros_like(time))
    for old in (0, 1):
        new = high if old == 0 else low
        kept = low if old == 0 else high
        assert sampling.judge_window(setup, case_with({"p2m": new}, [(0.0, old)], f"setup_at_{old}")) == 0
        assert sampling.judge_window(setup, case_with({"p2m": kept}, [(0.0, old)], f"setup_at_{old}")) == 1
        assert sampling.judge_window(setup, case_with({"p2m": kept}, [(0.0, old)], f"setup_late_{old}")) == 0
        assert sampling.judge_window(setup, case_with({"lbm": kept}, [(0.0, old)], f"hold_at_{old}")) == 0
        assert sampling.judge_window(setup, case_with({"lbm": new}, [(0.0, old)], f"hold_early_{old}")) == 0
        assert sampling.judge_window(setup, case_with({"lbm": kept}, [(0.0, old)], f"hold_early_{old}")) == 1
    assert at < T0_NS + sampling.CLOCK_NS / 2


def test_decision_delay_is_the_worse_sense_in_either_order(tmp_path):
    setup = bench(tmp_path)
    figures = {"t_s2_ns": 1.0}
    t0 = T0_NS

    def decided(old, delay):
        step = (lambda at: (lambda time: np.where(time > at, VDD, 0.0))) if old == 1 else \
            (lambda at: (lambda time: np.where(time > at, 0.0, VDD)))
        held = (lambda time: np.full_like(time, VDD * old))
        other = (lambda time: np.full_like(time, VDD * (1 - old)))
        return case_with({"p2m": held, "lam": other, "lbm": step(t0 + 2.0), "p1m": step(t0 + 2.0 + delay)},
                         [(0.0, old)], f"xedcu_{old}")

    assert sampling.xedcu(setup, [decided(0, 0.3), decided(1, 0.5)], figures) == pytest.approx(0.5, abs=0.02)
    assert sampling.xedcu(setup, [decided(0, 0.5), decided(1, 0.3)], figures) == pytest.approx(0.5, abs=0.02)


def test_decision_delay_needs_la_against_ph2(tmp_path):
    setup = bench(tmp_path)
    held = lambda time: np.zeros_like(time)
    case = case_with({"p2m": held, "lam": held, "lbm": held, "p1m": held}, [(0.0, 0)], "xedcu_0")
    with pytest.raises(SamplingError, match="LA does not hold 1, so the decision is not LB's"):
        sampling.xedcu(setup, [case], {"t_s2_ns": 1.0})


def test_energy_of_a_constant_current_by_hand(tmp_path):
    # 1 mA from a 3.3 V supply for one 25 ns cycle is 82.5 pJ.
    case = case_with({"supply": lambda time: np.full_like(time, -1e-3)}, name="energy_constant")
    case.waves["time"] = np.linspace(0, 100, 10001)
    case.waves["supply"] = np.full_like(case.waves["time"], -1e-3)
    assert energy_figures(bench(tmp_path), [case]) == {"energy_constant_pj": pytest.approx(82.5, rel=1e-6)}


# INPUTS

HEAD = 'function: "Q = D"\noutputs: [Q]\ngroups: [{name: n1, kind: nmos, devices: [MN1]}]\n'   # the keys every cell record holds

def test_record_of_sdffv_1():
    nets, stated = read_record(RECORD, "sdffv_1", "typ_3p30V_25C")
    assert nets == NETS
    assert set(stated) == {"setup_ns", "hold_ns"}


def test_bad_records(tmp_path):
    with pytest.raises(BenchError, match="absent.yaml: cell record of sdffv_1 not found"):
        read_record(tmp_path / "absent.yaml", "sdffv_1", "typ_3p30V_25C")
    path = tmp_path / "record.yaml"
    path.write_text(HEAD + "sampling: {mux: mx\n")
    with pytest.raises(BenchError, match="record.yaml: not valid YAML"):
        read_record(path, "sdffv_1", "typ_3p30V_25C")
    path.write_text(HEAD)
    with pytest.raises(BenchError, match="record.yaml: no sampling section"):
        read_record(path, "sdffv_1", "typ_3p30V_25C")
    path.write_text(HEAD + "sampling: {mux: mx, data: md, sync1: s1, sync2: s2, slave: p1m, latches: {PH2: a, LA: b}}\n")
    with pytest.raises(BenchError, match="record.yaml: sampling section lacks LB"):
        read_record(path, "sdffv_1", "typ_3p30V_25C")
    for stated in ("{setup_ns: soon}", "{setup_ns: true}", "{hold_ns: {rise: 0.1}}", "{hold_ns: {rise: 0.1, fall: x}}",
                   "{hold_ns: {rise: 0.1, fall: 0.2, both: 0.3}}"):
        path.write_text(HEAD + f"sampling: {{stated: {{typ_3p30V_25C: {stated}}}}}\n")
        key = stated[1:].split(":")[0]
        with pytest.raises(BenchError, match=f"record.yaml: stated {key} at typ_3p30V_25C is not a number of ns, "
                                             "nor a rise and a fall in ns"):
            read_record(path, "sdffv_1", "typ_3p30V_25C")
    path.write_text(HEAD + "sampling: {stated: {typ_3p30V_25C: {setup: 0.1}}}\n")
    with pytest.raises(BenchError, match="record.yaml: stated setup at typ_3p30V_25C is neither setup_ns nor hold_ns"):
        read_record(path, "sdffv_1", "typ_3p30V_25C")


def test_plain_record_has_no_nets(tmp_path):
    path = tmp_path / "plain.yaml"
    path.write_text(HEAD + "sampling: {stated: {typ_3p30V_25C: {setup_ns: 0.3, hold_ns: 0.1}}}\n")
    assert read_record(path, "plain", "typ_3p30V_25C") == ({}, {"setup_ns": {"rise": 0.3, "fall": 0.3},
                                                                "hold_ns": {"rise": 0.1, "fall": 0.1}})
    path.write_text(HEAD + "sampling: {stated: {typ_3p30V_25C: {setup_ns: {rise: 0.3, fall: 0.4}, hold_ns: 0}}}\n")
    assert read_record(path, "plain", "typ_3p30V_25C")[1] == {"setup_ns": {"rise": 0.3, "fall": 0.4},
                                                              "hold_ns": {"rise": 0.0, "fall": 0.0}}


def schematic(tmp_path):
    netlist = tmp_path / "sdffv_1.spice"
    netlist.write_text(spice_of_cdl(ROOT / "cells" / "sdffv_1.cdl"))
    return netlist


def test_misspelled_net_fails(tmp_path):
    nets = dict(NETS, LB="lbmm")
    with pytest.raises(BenchError, match="net lbmm \\(LB\\) is not a net of sdffv_1"):
        check_nets(bench(tmp_path, schematic(tmp_path), nets))
    assert check_nets(bench(tmp_path, schematic(tmp_path))) == ["CLK", "D", "SI", "SE", "Q", "VDD", "VSS"]


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(BenchError, match="absent.spice: cannot read the netlist"):
        check_nets(bench(tmp_path))


def test_command_outside_signoff_prints_no_figure(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, "-m", "wardedrows.sampling", "sdffv_1"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER SIGNOFF_VDD SIGNOFF_DIR not set" in result.stderr


# SECOND MEASUREMENT

def test_sync_delays_against_ngspice_meas(tmp_path):
    """T_s2 and T_s3 from the bench's timing run against a deck of its own that ngspice measures."""
    corner = {corner.name: corner for corner in read_corners()}["typ_3p30V_25C"]
    pdk = Path(os.environ["PDK_ROOT"])
    netlist = schematic(tmp_path)
    setup = Bench("sdffv_1", [], netlist, corner.header(pdk), corner.vdd, corner.name, tmp_path / "bench", pdk,
                  NETS, {}, 1)
    figures = sampling.timing(setup, check_nets(setup))

    folder = tmp_path / "meas"
    folder.mkdir()
    (folder / ".spiceinit").write_text(spiceinit(pdk))
    (folder / "deck.sp").write_text("\n".join([
        "* sync delays of sdffv_1 by .meas",
        corner.header(pdk).rstrip(),
        f".include {netlist}",
        "vdd VDD 0 3.3", "vss VSS 0 0", "vd D 0 0", "vsi SI 0 0", "vse SE 0 0",
        "vclk CLK 0 pulse(0 3.3 20n 0.1n 0.1n 12.4n 25n)",
        "x1 CLK D SI SE Q VDD VSS sdffv_1",
        ".tran 1p 40n 0 5p",
        ".meas tran s2 trig v(CLK) val=1.65 rise=1 targ v(x1.sync1) val=1.65 rise=1",
        ".meas tran s12 trig v(CLK) val=1.65 rise=1 targ v(x1.sync2) val=1.65 rise=1",
        ".end", ""]))
    output = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True).stdout
    measured = {}
    for line in output.splitlines():
        words = line.replace("=", " = ").split()
        if len(words) >= 3 and words[0] in ("s2", "s12") and words[1] == "=":
            measured[words[0]] = float(words[2]) * 1e9
    assert set(measured) == {"s2", "s12"}, output[-2000:]
    assert figures["t_s2_ns"] == pytest.approx(measured["s2"], rel=0.01)
    assert figures["t_s3_ns"] == pytest.approx(measured["s12"] - measured["s2"], rel=0.01)


def test_a_run_that_stops_before_the_next_edge_fails_where_q_is_read(tmp_path):
    """The edge case with its stop 0.1 ns before the next clock edge, where Q is read."""
    corner = {corner.name: corner for corner in read_corners()}["typ_3p30V_25C"]
    pdk = Path(os.environ["PDK_ROOT"])
    setup = Bench("sdffv_1", [], schematic(tmp_path), corner.header(pdk), corner.vdd, corner.name, tmp_path / "bench",
                  pdk, NETS, {}, 1)
    short = dataclasses.replace(Case("edge_0", sampling.step(0, T0_NS)), stop_ns=E2_NS - 0.1)
    (short,) = sampling.run_all(setup, [short], check_nets(setup))
    assert short.waves["time"][-1] == pytest.approx(E2_NS - 0.1)
    with pytest.raises(SamplingError, match="sdffv_1 edge_0 at typ_3p30V_25C Q: read at 41 ns, "
                                            "outside the simulated 0 to 40.9 ns"):
        sampling.q_at_edge(setup, short)


# STRUCTURE

def driving_cone(subckt, net, stop):
    """Nets whose change can reach net through the gates of the devices that drive it."""
    cone, todo = set(), [net]
    while todo:
        current = todo.pop()
        if current in cone or current in stop:
            continue
        cone.add(current)
        for device in subckt.devices:
            if current in (device.drain, device.source):
                todo += [device.gate] + [end for end in (device.drain, device.source) if end != current]
    return cone


def test_sync_chains_start_at_clk_and_share_no_net():
    from wardedrows.netlist import read_cdl
    subckt = read_cdl(ROOT / "cells" / "sdffv_1.cdl", "sdffv_1")
    stop = {"CLK", "VDD", "VSS"}
    first, second = driving_cone(subckt, "sync1", stop), driving_cone(subckt, "sync2", stop)
    assert first & second == set()
    assert {"s1a", "s1b", "sync1n"} <= first and {"s2a", "s2b", "s2c", "s2d", "sync2n"} <= second
    gates = {device.gate for device in subckt.devices if device.drain in ("s1a", "s2a")}
    assert gates == {"CLK"}


def test_a_shared_first_stage_is_found():
    from wardedrows.netlist import read_cdl
    subckt = read_cdl(ROOT / "cells" / "sdffv_1.cdl", "sdffv_1")
    for device in subckt.devices:
        if device.name in ("MNB2", "MPB2"):
            device.gate = "s1a"
    stop = {"CLK", "VDD", "VSS"}
    assert driving_cone(subckt, "sync1", stop) & driving_cone(subckt, "sync2", stop) == {"s1a"}


def test_plain_reference_case_reads_as_a_plain_flip_flop(tmp_path):
    """The comparison's reference: its record names no nets, and its schematic has the cell's ports
    and sdffv_1's multiplexer, clock and latch devices in fewer numbers."""
    import yaml
    from wardedrows.netlist import read_cdl
    cases = ROOT / "tests" / "cases" / "sampling"
    nets, stated = read_record(cases / "sdff_plain.yaml", "sdff_plain", "slow_3p00V_125C")
    assert nets == {} and set(stated) == {"setup_ns", "hold_ns"}
    plain = read_cdl(cases / "sdff_plain.cdl", "sdff_plain")
    voted = read_cdl(ROOT / "cells" / "sdffv_1.cdl", "sdffv_1")
    assert plain.ports == voted.ports
    assert len(plain.devices) == 32 < len(voted.devices)
    sizes = {(device.model, device.w_um, device.l_um) for device in plain.devices}
    assert sizes <= {(device.model, device.w_um, device.l_um) for device in voted.devices}
    grouped = [name for group in yaml.safe_load((cases / "sdff_plain.yaml").read_text())["groups"]
               for name in group["devices"]]
    assert sorted(grouped) == sorted(device.name for device in plain.devices)
