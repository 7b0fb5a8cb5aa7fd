import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
import yaml

from wardedrows import qcrit, qcrit_scan
from wardedrows.bench import STEP_PS, Bench, BenchError
from wardedrows.netlist import NetlistError, spice_of_cdl, spice_transistors
from wardedrows.qcrit import Node, QcritError, Search

ROOT = Path(__file__).resolve().parent.parent
RECORD = ROOT / "cells" / "sdffv_1.yaml"
VDD = 3.3


def searched(threshold, target=qcrit.SINGLE_TARGET_PC, **options):
    """A search run to its end against a node that upsets at and above the threshold, and its run count."""
    search = Search(target, **options)
    runs = 0
    while search.next_charges():
        for charge in search.next_charges():
            search.record(charge, charge >= threshold)
            runs += 1
    return search, runs


def node(net, node_class, state, threshold):
    return Node(net, node_class, state, search=searched(threshold, qcrit.target_of(node_class))[0])


def schematic(tmp_path):
    netlist = tmp_path / "sdffv_1.spice"
    netlist.write_text(spice_of_cdl(ROOT / "cells" / "sdffv_1.cdl"))
    return netlist


def waves_of(net, shape):
    time = np.linspace(0, qcrit.STOP_NS, 4112)
    return {"time": time, net: shape(time)}


# CHARGE AND LET

def test_collection_constant_from_silicon():
    electron_c = 1.602176634e-19
    density_mg_per_cm3 = 2330.0
    pair_ev = 3.6
    let_mev_cm2_per_mg = 1.0
    deposited_ev_per_um = let_mev_cm2_per_mg * density_mg_per_cm3 * 1e6 / 1e4
    charge_pc_per_um = deposited_ev_per_um / pair_ev * electron_c * 1e12
    assert qcrit.QCOLL_PC_PER_UM == pytest.approx(charge_pc_per_um, rel=0.005)


def test_let_and_charge_invert_each_other():
    assert qcrit.collected_pc(qcrit.let_of(0.3, 2.0), 2.0) == pytest.approx(0.3, rel=1e-12)
    assert qcrit.let_of(qcrit.collected_pc(20.0, 2.0), 2.0) == pytest.approx(20.0, rel=1e-12)
    assert qcrit.let_of(0.15) == pytest.approx(7.24, abs=0.005)
    assert qcrit.let_of(0.77) == pytest.approx(37.2, abs=0.05)


# STRIKE SOURCE

def analytic_current(charge_pc, time_ns):
    tau_rise, tau_fall = 0.020, 0.200
    return charge_pc * 1e-12 / ((tau_fall - tau_rise) * 1e-9) * (np.exp(-time_ns / tau_fall)
                                                                 - np.exp(-time_ns / tau_rise))


def test_strike_carries_its_charge_from_zero_to_zero():
    points = np.array(qcrit.strike_points(0.15, 10.0))
    times, current = points[:, 0], points[:, 1]
    charge_pc = np.sum(0.5 * (current[1:] + current[:-1]) * np.diff(times)) * 1e-9 * 1e12
    assert charge_pc == pytest.approx(0.15, rel=0.001)
    assert times[0] == 10.0 and current[0] == 0.0
    assert current[-1] == 0.0
    assert np.all(np.diff(times) > 0)


def test_strike_peak_by_hand():
    tau_rise, tau_fall = 0.020, 0.200
    peak_ns = math.log(tau_fall / tau_rise) * tau_rise * tau_fall / (tau_fall - tau_rise)
    assert peak_ns == pytest.approx(0.0512, abs=0.0001)
    points = np.array(qcrit.strike_points(0.15, 0.0))
    times, current = points[:, 0], points[:, 1]
    assert current.max() == pytest.approx(analytic_current(0.15, peak_ns), rel=0.03)

    # The corners lie 20 ps apart around the peak, so the peak time comes from a parabola through three.
    index = int(np.argmax(current))
    before, at, after = current[index - 1:index + 2]
    step = times[index + 1] - times[index]
    vertex = times[index] - step * (after - before) / (2 * (after - 2 * at + before))
    assert vertex == pytest.approx(peak_ns, rel=0.1)


def test_strike_follows_both_time_constants():
    points = np.array(qcrit.strike_points(0.15, 0.0))
    for time in (0.012, 0.2, 1.0):
        assert np.interp(time, points[:, 0], points[:, 1]) == pytest.approx(analytic_current(0.15, time), rel=0.03)


def test_strike_sense():
    assert qcrit.strike_source("xdut.p1m", True, 0.15, 20.0).startswith("istrike xdut.p1m VSS pwl(0 0 20.000000n 0")
    assert qcrit.strike_source("xdut.p1m", False, 0.15, 20.0).startswith("istrike VDD xdut.p1m pwl(0 0 20.000000n 0")


# SEARCH

def test_search_brackets_a_threshold_within_its_resolution():
    for threshold in (0.5, 0.003):
        search, runs = searched(threshold)
        assert search.result <= threshold < search.result * (1 + qcrit.RESOLUTION)
        assert runs <= 2 + 7


def test_search_just_past_and_under_the_ceiling():
    assert searched(2.01)[0].result is None
    assert searched(1.99)[0].result == pytest.approx(1.99, rel=qcrit.RESOLUTION)


def test_search_just_under_and_over_the_target():
    assert searched(0.149)[0].result < 0.15
    assert searched(0.151)[0].result >= 0.15


def test_search_upset_at_the_floor_fails():
    with pytest.raises(QcritError, match="upsets at the floor of 0.001 pC"):
        searched(0.0009)
    assert searched(0.00101)[0].result == 0.001


def test_search_target_outside_floor_and_ceiling_fails():
    for target in (0.001, 2.01):
        with pytest.raises(QcritError, match=f"target {target:g} pC is not above 0.001 pC and at most 2 pC"):
            Search(target)
    assert Search(qcrit.CEILING_PC).target == qcrit.CEILING_PC


def test_search_with_its_target_at_the_ceiling_asks_each_charge_once():
    charges = Search(qcrit.CEILING_PC).next_charges()
    assert len(set(charges)) == len(charges)


def test_search_result_before_the_end_fails():
    search, _ = searched(0.5)
    assert search.result
    with pytest.raises(QcritError, match="the search is not finished"):
        Search(0.15).result


def test_search_with_only_its_target_run_is_not_finished():
    search = Search(0.15)
    search.record(0.15, False)
    assert search.next_charges() == [qcrit.CEILING_PC]
    with pytest.raises(QcritError, match="the search is not finished"):
        search.result


def test_searches_side_by_side():
    thresholds = {"p1m_0": 0.5, "p1m_1": 2.5}
    searches = {key: Search(0.15) for key in thresholds}
    tried = []

    def trial(key, charge, number):
        tried.append((key, charge))
        return charge >= thresholds[key]

    assert qcrit.run_searches(searches, trial, 2) == len(tried) == len(set(tried))
    assert searches["p1m_0"].result == searched(0.5)[0].result
    assert searches["p1m_1"].result is None
    with pytest.raises(QcritError, match="p1m_0: upsets at the floor"):
        qcrit.run_searches({"p1m_0": Search(0.15)}, lambda key, charge, number: True, 1)


# FIGURES

def test_least_in_both_orders():
    assert qcrit.least(0.3, 0.2) == qcrit.least(0.2, 0.3) == 0.2
    assert qcrit.least(None, 0.2) == qcrit.least(0.2, None) == 0.2
    assert qcrit.least(None, None) is None


def test_node_table_takes_the_lower_state_in_both_orders():
    lower, higher = node("p1m", "storage single", 1, 0.2), node("p1m", "storage single", 0, 0.3)
    above = node("p1m", "storage single", 0, 2.5)
    for nodes in ([lower, higher], [higher, lower], [lower, above], [above, lower]):
        assert qcrit.node_table(nodes) == [lower]
    first, second = node("p1o", "storage single", 0, 0.4), node("p1o", "storage single", 1, 0.4)
    assert qcrit.node_table([first, second]) == [first]


def test_figures_keep_redundant_and_single_apart_in_both_orders():
    nodes = [node("p2m", "storage copy", 0, 0.5), node("p2m", "storage copy", 1, 0.9),
             node("p1m", "storage single", 0, 0.3), node("vo", "voter", 1, 0.2)]
    for order in (nodes, nodes[::-1]):
        found = qcrit.figures(order)
        assert found["redundant_min_pc"] == nodes[0].search.result
        assert found["single_min_pc"] == nodes[3].search.result
    nodes = [node("lam", "storage copy", 0, 0.1), node("ck", "clock", 0, 0.3), node("ckn", "clock", 1, 2.5)]
    for order in (nodes, nodes[::-1]):
        assert qcrit.figures(order) == {"redundant_min_pc": nodes[0].search.result,
                                        "single_min_pc": nodes[1].search.result}
    assert qcrit.figures([node("lam", "storage copy", 0, 2.5)]) == {"redundant_min_pc": 2.0, "single_min_pc": 2.0}


def test_misses_just_under_and_over_the_target():
    under = [node("p1m", "storage single", 0, 0.149), node("lam", "storage copy", 1, 0.76)]
    over = [node("p1o", "storage single", 0, 0.151), node("lbm", "storage copy", 1, 0.78)]
    assert qcrit.misses(under + over) == under
    assert qcrit.misses(over[::-1] + under[::-1]) == under[::-1]


# INPUTS

HEAD = 'function: "Q = D"\noutputs: [Q]\ngroups: [{name: n1, kind: nmos, devices: [MN1]}]\n'   # the keys every cell record holds

def test_committed_record_reads():
    classes, _ = qcrit.read_qcrit_record(RECORD, "sdffv_1")
    assert len(classes) == len(yaml.safe_load(RECORD.read_text())["probes"])
    assert classes["p1fn"] == "storage single" and classes["p2fp"] == "storage copy"


def test_bad_records(tmp_path):
    with pytest.raises(QcritError, match="absent.yaml: cell record of sdffv_1 not found"):
        qcrit.read_qcrit_record(tmp_path / "absent.yaml", "sdffv_1")
    path = tmp_path / "record.yaml"
    path.write_text(HEAD + "probes: {p1m: storage single\n")
    with pytest.raises(QcritError, match="record.yaml: not valid YAML"):
        qcrit.read_qcrit_record(path, "sdffv_1")
    for text, message in (("sampling: {mux: mx}\n", "no probes"),
                          ("probes: {}\n", "no probes"),
                          ("probes: {p1m: storage}\n", "probe p1m has class 'storage', which has no strike window"),
                          ("probes: {p1m: voter}\nqcrit: {shares: {voter: 1.01}}\n", "qcrit share of 'voter' must be"),
                          ("probes: {p1m: voter}\nqcrit: {shares: {voter: -0.01}}\n", "qcrit share of 'voter' must be"),
                          ("probes: {p1m: voter}\nqcrit: {shares: {vote: 0.5}}\n", "qcrit share of 'vote' must be")):
        path.write_text(HEAD + text)
        with pytest.raises(QcritError, match=f"record.yaml: {message}"):
            qcrit.read_qcrit_record(path, "sdffv_1")
    path.write_text(HEAD + "probes: {p1m: voter}\nqcrit: {shares: {voter: 1.0, clock: 0}}\n")
    assert qcrit.read_qcrit_record(path, "sdffv_1") == ({"p1m": "voter"}, {"voter": 1.0, "clock": 0})


def test_a_qcrit_section_that_is_not_a_mapping_fails(tmp_path):
    path = tmp_path / "record.yaml"
    for text in ("probes: {p1m: voter}\nqcrit: [0.5]\n", "probes: {p1m: voter}\nqcrit: {shares: [0.5]}\n"):
        path.write_text(HEAD + text)
        with pytest.raises(QcritError, match="record.yaml"):
            qcrit.read_qcrit_record(path, "sdffv_1")


def test_misspelled_net_fails(tmp_path):
    record = yaml.safe_load(RECORD.read_text())
    record["probes"]["p1mm"] = record["probes"].pop("p1m")
    path = tmp_path / "sdffv_1.yaml"
    path.write_text(yaml.safe_dump(record))
    bench = qcrit.make_bench("sdffv_1", path, schematic(tmp_path), "typ_3p30V_25C", tmp_path, 1,
                             shares={node_class: 0.5 for node_class in qcrit.WINDOWS})
    with pytest.raises(BenchError, match="net p1mm \\(storage single\\) of the record is not a net of sdffv_1"):
        qcrit.check_nets(bench)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(BenchError, match="absent.spice: cannot read the netlist"):
        qcrit.make_bench("sdffv_1", RECORD, tmp_path / "absent.spice", "typ_3p30V_25C", tmp_path, 1,
                         shares={node_class: 0.5 for node_class in qcrit.WINDOWS})


# JUDGING A RUN

def test_a_struck_node_that_does_not_move_enough():
    limit = qcrit.MOVE_SHARE * VDD
    for level, sense in ((VDD, -1), (0.0, 1)):
        struck = Node("p1m", "storage single", int(level > 0), strike_ns=20.0, level=level)
        for swing in (1.6, 1.7):
            waves = waves_of("p1m", lambda time: np.where((time > 20.5) & (time < 21.5), level + sense * swing, level))
            assert qcrit.moved(struck, waves, VDD, "run") == pytest.approx(swing)
        late = waves_of("p1m", lambda time: np.where((time > 23.0) & (time < 24.0), level + sense * VDD, level))
        assert qcrit.moved(struck, late, VDD, "run") == 0.0
    assert 1.6 < limit < 1.7


def test_q_judged_at_the_next_edge_in_both_states(tmp_path):
    base = Bench("sdffv_1", [], tmp_path / "absent.spice", "", VDD, "typ_3p30V_25C", tmp_path, tmp_path, {}, {})
    for state in (0, 1):
        rail = state * VDD
        away = 1 - 2 * state
        kept = waves_of("Q", lambda time: np.full_like(time, rail + away * 0.329))
        lost = waves_of("Q", lambda time: np.full_like(time, rail + away * 0.331))
        assert not qcrit.judge(base, kept, state, "run")
        assert qcrit.judge(base, lost, state, "run")


def test_reads_past_a_run_that_stops_before_the_next_edge_fail(tmp_path):
    base = Bench("sdffv_1", [], tmp_path / "absent.spice", "", VDD, "typ_3p30V_25C", tmp_path, tmp_path, {}, {})
    time = np.linspace(0, qcrit.E2_NS - 0.1, 4112)
    short = {"time": time, "Q": np.where(time > 20.0, VDD, 0.0)}
    edge = f"{qcrit.E2_NS:g}"
    with pytest.raises(QcritError, match=f"unstruck_0 at typ_3p30V_25C Q: read at {edge} ns, outside the simulated "
                                         f"0 to {qcrit.E2_NS - 0.1:g} ns"):
        qcrit.judge(base, short, 0, "sdffv_1 unstruck_0 at typ_3p30V_25C")
    assert qcrit.first_change(short, "Q", 19.0, VDD, "run") == pytest.approx(20.0, abs=0.01)
    with pytest.raises(QcritError, match=f"run: read at {edge} ns"):
        qcrit.first_change(short, "Q", qcrit.E2_NS, VDD, "run")
    struck = Node("Q", "storage single", 0, strike_ns=qcrit.E2_NS, level=0.0)
    with pytest.raises(QcritError, match=f"run Q: read at {edge} ns"):
        qcrit.moved(struck, short, VDD, "run")


# NGSPICE

def test_critical_charge_of_a_bare_capacitor_by_hand(tmp_path):
    capacitance_ff = 10.0

    def trial(key, charge, number):
        folder = tmp_path / f"{key}_{charge:.6f}"
        folder.mkdir()
        (folder / "deck.sp").write_text("\n".join([
            "* bare capacitor struck from 3.3 V", "vss VSS 0 0", f"cn n 0 {capacitance_ff:g}f",
            qcrit.strike_source("n", True, charge, 1.0), f".ic v(n)={VDD:g}",
            ".control", "set wr_singlescale", f"option {qcrit.SOLVER}",
            f"tran 1p 4n 0 {STEP_PS['strike']}p uic", "wrdata waves.txt v(n)",
            ".endc", ".end", ""]))
        subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, check=True,
                       env={**os.environ, "OMP_NUM_THREADS": "1"})
        data = np.loadtxt(folder / "waves.txt", ndmin=2)
        return data[-1, 1] < VDD / 2

    search = Search(0.15, resolution=0.01)
    qcrit.run_searches({"cap": search}, trial, 1)
    assert search.result == pytest.approx(capacitance_ff * 1e-3 * VDD / 2, rel=0.02)


def test_stack_node_levels_come_from_the_unstruck_run(tmp_path):
    bench = qcrit.make_bench("sdffv_1", RECORD, schematic(tmp_path), "typ_3p30V_25C", tmp_path / "bench", 1,
                             shares={node_class: 0.5 for node_class in qcrit.WINDOWS})
    nodes = {item.key: item for item in qcrit.prepare(bench, qcrit.check_nets(bench))}
    vdd = bench.base.vdd
    assert bench.runs == 4

    # PH1's NMOS stack node sits a threshold below VDD and is struck toward VSS.
    assert 0.55 * vdd < nodes["p1fn_1"].level < 0.85 * vdd
    assert nodes["p1fn_1"].level > vdd / 2

    # PH1's PMOS stack node sits a threshold above VSS. PH2's floats in the hold phase, where the
    # falling ckn has coupled it below VSS; both are struck toward VDD.
    assert 0.1 * vdd < nodes["p1fp_0"].level < 0.45 * vdd
    assert -0.2 * vdd < nodes["p2fp_0"].level < -0.05 * vdd


# COMMAND LINE

def test_command_outside_signoff_prints_no_figure():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    unset = "SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER SIGNOFF_VDD SIGNOFF_DIR not set"
    for arguments, message in ((["sdffv_1"], unset),
                               (["sdffv_1", "--netlist", "cells/sdffv_1.cdl"], "--netlist needs --corner")):
        result = subprocess.run([sys.executable, "-m", "wardedrows.qcrit", *arguments], cwd=ROOT, env=environment,
                                capture_output=True, text=True)
        assert result.returncode != 0
        assert "_min_pc =" not in result.stdout
        assert message in result.stderr


# NETLIST TRACING

def test_transistors_of_x_and_m_lines(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(".subckt other A Y VDD VSS\nM1 Y A VSS VSS sg13_hv_nmos w=1u l=1u\n.ends\n"
                    ".subckt cell A Y VDD VSS\nX0 Y A VDD VDD sg13_hv_pmos ad=0.5p w=1.6u l=0.4u\n"
                    "M1 Y A VSS VSS sg13_hv_nmos\n+ w=0.8u l=0.45u\nCw0 A Y 1e-16\n.ends cell\n")
    assert spice_transistors(path, "cell") == [("Y", "A", "VDD"), ("Y", "A", "VSS")]
    with pytest.raises(NetlistError, match="no subcircuit absent"):
        spice_transistors(path, "absent")


def test_each_generator_net_reaches_its_own_sync_net(tmp_path):
    bench = qcrit.make_bench("sdffv_1", RECORD, schematic(tmp_path), "typ_3p30V_25C", tmp_path, 1,
                             shares={node_class: 0.5 for node_class in qcrit.WINDOWS})
    reached = qcrit.sync_targets(bench)
    for net, found in reached.items():
        assert found == ({"SYNC1"} if net.startswith("S1") or net.startswith("SYNC1") else {"SYNC2"}), net


def test_a_shared_first_stage_reaches_both_sync_nets(tmp_path):
    netlist = schematic(tmp_path)
    netlist.write_text(netlist.read_text().replace("XMNB2 s2b s2a", "XMNB2 s2b s1a")
                       .replace("XMPB2 s2b s2a", "XMPB2 s2b s1a"))
    bench = qcrit.make_bench("sdffv_1", RECORD, netlist, "typ_3p30V_25C", tmp_path, 1,
                             shares={node_class: 0.5 for node_class in qcrit.WINDOWS})
    with pytest.raises(QcritError, match="generator net s2a reaches neither Sync net"):
        qcrit.sync_targets(bench)
    del bench.classes["s2a"]
    assert qcrit.sync_targets(bench)["S1A"] == {"SYNC1", "SYNC2"}


# STRIKE TIMES FROM A KNOWN WAVEFORM

# Every event of the unstruck run at a round time, in ns after T0. Generator net g1 reaches sync1
# 1.0 ns after it switches. In this run md waits for CLK's fall, as behind a clocked stage, so the
# line delays come from the delay run below instead.
EDGES = {"CLK": [0.0, 12.5, 25.0], "sync2": [2.5, 15.0], "sync1": [1.2], "md": [12.8], "mx": [1.0],
         "g1": [0.2], "d1": [2.0], "m1": [0.5]}

# The delay run, with D changing 1.0 ns after CLK's fall: d1 reaches md 2.0 ns after it switches, m1
# 3.5 ns after, and mx 3.0 ns after.
DELAY_EDGES = {"CLK": [0.0, 12.5, 25.0], "md": [17.5], "mx": [14.5], "d1": [15.5], "m1": [14.0]}
CLASSES = {"c1": "storage copy", "s1": "storage single", "v1": "voter", "k1": "clock",
           "g1": "generator", "m1": "multiplexer", "d1": "delay line"}

# Windows by hand from the events above: each class's start and end, less the node's delay.
# The settled end is 1.0 ns before the next edge at 25.0, the voter starts 1.0 ns before CLK
# falls, and the line window starts 2.0 ns before CLK rises.
HAND = {"c1": (2.5, 12.5), "s1": (12.5, 24.0), "v1": (11.5, 12.5), "k1": (15.0, 24.0),
        "g1": (2.5 - 1.0, 12.5 - 1.0), "m1": (-2.0 - 3.5, 2.5 - 3.5), "d1": (-2.0 - 2.0, 2.5 - 2.0)}


def known_waves(edges=EDGES):
    """Each edge is a 0.1 ns ramp centred on its time, so half of VDD is crossed exactly there."""
    time = np.round(np.arange(0.0, qcrit.STOP_NS + 0.005, 0.01), 6)
    waves = {"time": time}
    for net in ("CLK", "sync2", "sync1", "md", "mx", "g1", "d1", "m1", "c1", "s1", "v1", "k1"):
        corners, level = [(0.0, 0.0)], 0.0
        for edge in edges.get(net, []):
            edge += qcrit.T0_NS
            corners += [(edge - 0.05, level), (edge + 0.05, 1.0 - level)]
            level = 1.0 - level
        corners.append((qcrit.STOP_NS, level))
        waves[net] = VDD * np.interp(time, *zip(*corners))
    return waves


def known_delay_run():
    return known_waves(DELAY_EDGES), "known delay run"


def known_bench(tmp_path, share):
    netlist = tmp_path / "ff.spice"
    netlist.write_text(".subckt ff CLK D SI SE Q VDD VSS\nXMN1 sync1 g1 VSS VSS sg13_hv_nmos w=1u l=0.45u\n.ends\n")
    nets = {"mux": "mx", "data": "md", "sync1": "sync1", "sync2": "sync2", "slave": "s1",
            "PH2": "c1", "LA": "c1", "LB": "c1"}
    base = Bench("ff", [], netlist, "", VDD, "typ_3p30V_25C", tmp_path, tmp_path, nets, {})
    return qcrit.Bench(base, dict(CLASSES), {node_class: share for node_class in CLASSES.values()})


def test_the_delay_run_changes_d_after_clk_falls():
    assert qcrit.DELAY_CHANGE_NS == qcrit.T0_NS + 12.5 + qcrit.DELAY_DATA_NS == qcrit.T0_NS + 13.5


@pytest.mark.parametrize("share", [0, 0.5, 1])
def test_strike_time_at_each_share_of_every_window(tmp_path, share):
    times = qcrit.strike_times(known_bench(tmp_path, share), known_waves(), "known run", known_delay_run())
    expected = {net: qcrit.T0_NS + start + share * (end - start) for net, (start, end) in HAND.items()}
    assert times == pytest.approx(expected, abs=1e-6)


def test_a_node_that_does_not_change_takes_the_multiplexer_delay(tmp_path):
    edges = dict(DELAY_EDGES)
    del edges["m1"]
    spans = qcrit.windows(known_bench(tmp_path, 0), known_waves(), "known run", (known_waves(edges), "run"))
    assert spans["m1"] == pytest.approx((qcrit.T0_NS - 2.0 - 3.0, qcrit.T0_NS + 2.5 - 3.0), abs=1e-6)


def test_missing_delay_run_or_events_fail(tmp_path):
    with pytest.raises(QcritError, match="known run: multiplexer net m1 needs a delay run"):
        qcrit.windows(known_bench(tmp_path, 0), known_waves(), "known run")
    edges = dict(DELAY_EDGES)
    del edges["mx"]
    with pytest.raises(QcritError, match="run: mx never follows D"):
        qcrit.windows(known_bench(tmp_path, 0), known_waves(), "known run", (known_waves(edges), "run"))
    edges = dict(EDGES)
    del edges["sync2"]
    with pytest.raises(QcritError, match="known run sync2"):
        qcrit.windows(known_bench(tmp_path, 0), known_waves(edges), "known run", known_delay_run())


def test_a_strike_before_the_start_of_the_run_fails(tmp_path):
    # The line window opens 2.0 ns before the edge at T0, and m1 takes a delay to md off it that
    # leaves it 0.02 ns before or after the earliest strike 1 ns into the run.
    waves = known_waves(DELAY_EDGES)
    switch = qcrit.DELAY_CHANGE_NS + 0.5
    waves["m1"] = VDD * np.interp(waves["time"], [0.0, switch - 0.05, switch + 0.05, qcrit.STOP_NS], [0, 0, 1, 1])
    lead = qcrit.T0_NS - 2.0 - 1.0
    for delay, strike in ((lead + 0.02, None), (lead - 0.02, 1.02)):
        change = switch + delay
        waves["md"] = VDD * np.interp(waves["time"], [0.0, change - 0.05, change + 0.05, qcrit.STOP_NS], [0, 0, 1, 1])
        if strike is None:
            with pytest.raises(QcritError, match="known run: m1 would be struck at 0.980 ns, before 1 ns into the run"):
                qcrit.strike_times(known_bench(tmp_path, 0), known_waves(), "known run", (waves, "run"))
        else:
            times = qcrit.strike_times(known_bench(tmp_path, 0), known_waves(), "known run", (waves, "run"))
            assert times["m1"] == pytest.approx(strike, abs=1e-6)


# SCAN OF STRIKE TIMES

def test_scan_grid_holds_both_ends():
    times = qcrit.scan_times(10.0, 11.0, 0.05)
    assert len(times) == 21
    assert times[0] == 10.0 and times[-1] == 11.0
    assert np.diff(times) == pytest.approx(np.full(20, 0.05))
    times = qcrit.scan_times(10.0, 11.01, 0.05)
    assert len(times) == 22 and times[-1] == 11.01
    assert times[-1] - times[-2] == pytest.approx(0.01)


def test_a_window_shorter_than_a_step_strikes_both_ends():
    assert qcrit.scan_times(10.0, 10.03, 0.05) == [10.0, 10.03]
    assert qcrit.scan_times(10.0, 10.0, 0.05) == [10.0]


def test_scan_step_just_past_its_limit_fails():
    for step in (0.0, -0.001, math.nan, math.inf):
        with pytest.raises(QcritError, match="scan step .* ns is not above 0"):
            qcrit.scan_times(10.0, 11.0, step)
    assert len(qcrit.scan_times(10.0, 11.0, 0.001)) == 1001
    with pytest.raises(QcritError, match="window 11.000 to 10.990 ns ends before it starts"):
        qcrit.scan_times(11.0, 10.99, 0.05)


def test_least_charge_and_its_time_in_both_orders():
    assert qcrit.least_at({10.0: 0.14, 10.5: 0.13}) == (0.13, 10.5)
    assert qcrit.least_at({10.0: 0.13, 10.5: 0.14}) == (0.13, 10.0)
    assert qcrit.least_at({10.5: 0.13, 10.0: 0.14}) == (0.13, 10.5)
    assert qcrit.least_at({10.5: 0.13, 10.0: 0.13}) == (0.13, 10.0)
    assert qcrit.least_at({}) is None


def scanned(thresholds, node_class="delay line"):
    """One scan a node, struck 2.0, 2.05, ... ns after T0 against a threshold per time (None: no upset
    up to the ceiling), with its run count."""
    first = qcrit.T0_NS + 2.0
    scans = [qcrit.Scan(net, node_class, 0, first, first + 0.05 * (len(values) - 1),
                        [first + 0.05 * index for index in range(len(values))])
             for net, values in thresholds.items()]
    tried = []

    def trial(scan, index, charge):
        tried.append((scan.point(index), charge))
        threshold = thresholds[scan.net][index]
        return threshold is not None and charge >= threshold

    runs = qcrit.scan_strikes(scans, trial, 2)
    assert runs == len(tried) == len(set(tried))
    return scans, runs


def test_scan_upset_exactly_at_the_target_misses_and_just_above_does_not():
    scans, runs = scanned({"d1": [None, 0.15, None], "d2": [None, 0.1501, 0.3]})
    assert scans[0].upsets == [False, True, False] and scans[0].missed
    assert scans[0].least[0] <= 0.15 < scans[0].least[0] * (1 + qcrit.RESOLUTION)
    assert scans[0].least[1] == pytest.approx(qcrit.T0_NS + 2.05)
    assert not any(scans[1].upsets) and not scans[1].missed and scans[1].least is None
    assert runs == 6 + searched(0.15)[1] - 1


def test_scan_keeps_the_least_charge_in_both_orders():
    for values, at in (([0.12, 0.14], 2.0), ([0.14, 0.12], 2.05)):
        scans, _ = scanned({"d3": values})
        assert scans[0].least[1] == pytest.approx(qcrit.T0_NS + at)
        assert scans[0].least[0] == searched(0.12)[0].result
        assert set(scans[0].charges.values()) == {searched(0.12)[0].result, searched(0.14)[0].result}


def test_scan_report():
    scans, _ = scanned({"d1": [None, 0.1, 0.1, None, 0.1], "mx": [None, None]})
    bench = qcrit.Bench(Bench("sdffv_1", [], Path("x"), "", VDD, "slow_3p00V_125C", Path("."), Path("."), {}, {}),
                        {}, {}, runs=42)
    lines = qcrit.scan_report(scans, bench, 0.05)
    assert lines[2].split() == ["d1", "delay", "line", "0", "2.000", "2.200", "5", "0.0975", "2.050", "0.15",
                                "miss", "2.050..2.100,", "2.200"]
    assert lines[3].split() == ["mx", "delay", "line", "0", "2.000", "2.050", "2", "above", "0.15", "-", "0.15",
                                "met", "none"]
    assert lines[-2:] == ["runs = 42", "misses: d1_0"]
    scans[0].upsets = [False] * len(scans[0].upsets)
    assert qcrit.scan_report(scans, bench, 0.05)[-1] == "misses: none"


def test_scan_options_outside_a_scan_fail(capsys):
    assert qcrit.main(["sdffv_1", "--step", "0.05"]) == 1
    assert "--classes and --step go with --scan" in capsys.readouterr().err
    assert qcrit.main(["sdffv_1", "--scan", "--netlist", "x.spice", "--corner", "typ_3p30V_25C", "--step", "0"]) == 1
    assert "scan step 0 ns is not above 0" in capsys.readouterr().err


def test_scan_bench_takes_only_its_classes(tmp_path):
    netlist = schematic(tmp_path)
    bench = qcrit.scan_bench("sdffv_1", RECORD, netlist, "typ_3p30V_25C", tmp_path, 1, 0.05, ["multiplexer"])
    assert set(bench.classes.values()) == {"multiplexer"} and "mx" in bench.classes
    with pytest.raises(QcritError, match="unknown class 'line'"):
        qcrit.scan_bench("sdffv_1", RECORD, netlist, "typ_3p30V_25C", tmp_path, 1, 0.05, ["line"])
    record = yaml.safe_load(RECORD.read_text())
    record["probes"] = {net: node_class for net, node_class in record["probes"].items() if node_class != "delay line"}
    path = tmp_path / "sdffv_1.yaml"
    path.write_text(yaml.safe_dump(record))
    with pytest.raises(QcritError, match="sdffv_1.yaml: no probe of class 'delay line'"):
        qcrit.scan_bench("sdffv_1", path, netlist, "typ_3p30V_25C", tmp_path, 1, 0.05, ["multiplexer", "delay line"])


# SCAN CASES

CASE = "cell: sdffv_1\ncorner: slow_3p00V_125C\nclasses: [multiplexer, delay line]\nstep_ns: 0.05\n"


def test_committed_scan_cases_read():
    for name, corner in (("line_slow", "slow_3p00V_125C"), ("line_typ", "typ_3p30V_25C")):
        case = qcrit_scan.read_case(ROOT / "tests" / "cases" / "qcrit" / f"{name}.yaml")
        assert (case.name, case.cell, case.corner, case.classes, case.step_ns) == \
            (name, "sdffv_1", corner, ["multiplexer", "delay line"], 0.05)


@pytest.mark.parametrize("text, message", [
    (CASE.replace("cell: sdffv_1\n", ""), "missing cell"),
    (CASE.replace("step_ns: 0.05\n", ""), "missing step_ns"),
    (CASE + "steps: 3\n", "unknown key steps"),
    (CASE.replace("delay line", "line"), "classes holds 'line', which is not a node class"),
    (CASE.replace("[multiplexer, delay line]", "[]"), "classes must be a list"),
    (CASE.replace("[multiplexer, delay line]", "multiplexer"), "classes must be a list"),
    (CASE.replace("delay line", "multiplexer"), "classes names a class twice"),
    (CASE.replace("0.05", "0"), "step_ns must be a number of ns above 0, not 0"),
    (CASE.replace("0.05", "-0.05"), "step_ns must be a number of ns above 0, not -0.05"),
    (CASE.replace("0.05", "fast"), "step_ns must be a number of ns above 0, not 'fast'"),
    (CASE.replace("0.05", "true"), "step_ns must be a number of ns above 0, not True"),
    (CASE.replace("slow_3p00V_125C", "nokit_tt"), "corner nokit_tt is not in the limits file"),
    (CASE.replace("sdffv_1", "[sdffv_1]"), "cell must be a cell name"),
    ("cell: [sdffv_1\n", "not valid YAML"),
    ("- sdffv_1\n", "a scan case is a mapping"),
])
def test_garbled_scan_case_fails_naming_file_and_key(tmp_path, text, message):
    path = tmp_path / "garbled.yaml"
    path.write_text(text)
    with pytest.raises(QcritError, match=f"garbled.yaml: {message}"):
        qcrit_scan.read_case(path)


def test_scan_case_just_inside_the_step_limit_reads(tmp_path):
    path = tmp_path / "fine.yaml"
    path.write_text(CASE.replace("0.05", "0.001"))
    assert qcrit_scan.read_case(path).step_ns == 0.001


def test_missing_scan_case_or_netlist_fails(tmp_path, capsys):
    assert qcrit_scan.main([str(tmp_path / "absent.yaml")]) == 1
    assert "absent.yaml: scan case not found" in capsys.readouterr().err
    path = tmp_path / "line_slow.yaml"
    path.write_text(CASE)
    assert qcrit_scan.main([str(path), "--netlists", str(tmp_path / "extracted")]) == 1
    assert "extracted/sdffv_1.spice: no extracted netlist of sdffv_1; make extract writes it" in capsys.readouterr().err
    assert capsys.readouterr().out == ""


# ONE-STRIKE PROBE

def probe_copy(tmp_path, patched):
    """sdffv_1's CDL and record in a folder, with the shared-stage fault's patch applied if asked."""
    (tmp_path / "cells").mkdir()
    for suffix in (".cdl", ".yaml"):
        (tmp_path / "cells" / f"sdffv_1{suffix}").write_text((ROOT / "cells" / f"sdffv_1{suffix}").read_text())
    if patched:
        subprocess.run(["patch", "-p1", "-s", "-i", str(ROOT / "tests" / "faults" / "shared_sync_stage.patch")],
                       cwd=tmp_path, check=True)
    netlist = tmp_path / "sdffv_1.spice"
    netlist.write_text(spice_of_cdl(tmp_path / "cells" / "sdffv_1.cdl"))
    return ["sdffv_1", "--record", str(tmp_path / "cells" / "sdffv_1.yaml"), "--netlist", str(netlist),
            "--corner", "typ_3p30V_25C", "--out", str(tmp_path / "out"), "--workers", "1"]


# With LD the line holds the old value while CLK is high, so the patched copy's reopened LA and LB
# take the right value and the probe no longer upsets Q. The case stays in as a listed miss.
SHARED_STAGE_MISS = "qcrit_shared_stage"


def test_shared_stage_miss_is_listed():
    rows = [line.split(None, 1) for line in (ROOT / "signoff" / "pending").read_text().splitlines() if line.strip()]
    assert any(key == f"miss:{SHARED_STAGE_MISS}" for key, *_ in rows)


@pytest.mark.parametrize("patched, status, verdict", [
    (False, 0, "probe s1a leaves Q right at 0.150 pC"),
    pytest.param(True, 1, "probe s1a upsets Q at 0.150 pC",
                 marks=pytest.mark.xfail(strict=True, reason=f"listed as miss:{SHARED_STAGE_MISS}"))])
def test_shared_stage_probe(tmp_path, capsys, patched, status, verdict):
    assert qcrit.main(probe_copy(tmp_path, patched) + ["--probe", "s1a"]) == status
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 3 and lines[-1].startswith(verdict)
    assert all(("Q upset" in line) == patched for line in lines[:2])


def test_probe_needs_a_probe_of_the_record(tmp_path, capsys):
    arguments = probe_copy(tmp_path, False)
    assert qcrit.main(arguments + ["--probe", "s1aa"]) == 1
    assert "s1aa is not a probe of the record" in capsys.readouterr().err
    assert qcrit.main(arguments + ["--charge", "0.15"]) == 1
    assert "--charge goes with --probe" in capsys.readouterr().err


@pytest.mark.parametrize("charge, message", [(0.0009, "0.0009 pC lies outside"), (2.01, "2.01 pC lies outside")])
def test_probe_charge_outside_the_search_range_fails(tmp_path, capsys, charge, message):
    assert qcrit.main(probe_copy(tmp_path, False) + ["--probe", "s1a", "--charge", str(charge)]) == 1
    assert message in capsys.readouterr().err
