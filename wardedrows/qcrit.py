import argparse
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from wardedrows import bench as flip_flop
from wardedrows import measure
from wardedrows.bench import (CLOCK_NS, EDGE_NS, RAIL_SHARE, BenchError, Case, add_options,
                              check_options, record_of, run_case)
from wardedrows.measure import MeasureError, OutsideRunError
from wardedrows.netlist import NetlistError, spice_transistors
from wardedrows.record import RecordError
from wardedrows.record import load as load_record
from wardedrows.spice import SpiceError

# COLLECTION, Novel Flip-Flop Designs Tolerant to Soft-Errors and Crosstalk Effects, equation 1.1
QCOLL_PC_PER_UM = 0.01036       # per MeV cm2/mg of LET
DEPTH_UM = 2.0

# STRIKE
TAU_RISE_PS = 20.0
TAU_FALL_PS = 200.0
STRIKE_NS = 1.6                 # eight fall constants; the tail past it holds 0.03 % of the charge
CEILING_PC = 2.0
FLOOR_PC = 0.001
RESOLUTION = 0.05               # the search stops when its bracket is this share wide
MOVE_SHARE = 0.5                # a node struck at the ceiling must move this share of VDD

# A node struck far past its critical charge swings to about 10 V past a rail, where trapezoidal
# integration stalled on a neighbouring net ("timestep too small"). Gear integration and a 1 TOhm
# shunt on every node, 3 pA at VDD, let those runs through.
SOLVER = "method=gear rshunt=1e12"

# TARGETS
REDUNDANT = ("storage copy",)
TARGET_PC = {"storage copy": 0.77}
SINGLE_TARGET_PC = 0.15

# TIME BASE, in ns, on the flip-flop bench's clock
# The struck runs have their first edge 4 ns earlier than the flip-flop bench's, because nothing
# before it is judged. D holds its first level from the operating point on. The earliest strike, the
# start of the multiplexer's window in the scan on the extracted cell at slow, comes 9.1 ns before
# the edge, because LD adds its own delay to the line.
T0_NS = 12.0
E2_NS = T0_NS + CLOCK_NS
STOP_NS = E2_NS + EDGE_NS
EARLIEST_STRIKE_NS = 1.0
NEXT_DATA_NS = 0.5              # D takes the next cycle's value this long after T0, past every hold
SETTLE_NS = 1.0                 # windows that end at the next edge stop this early
VOTER_NS = 1.0                  # the voter is struck over the last part of the high phase
LINE_LEAD_NS = 2.0              # multiplexer and line strikes reach Md from this long before T0
CLK_FALL_NS = T0_NS + CLOCK_NS / 2

# A multiplexer or line node's delay to Md is read in a run of its own, in which D changes while CLK
# is low. A clocked stage in the line then passes the change at once, so the delay holds no wait for
# CLK's fall.
DELAY_DATA_NS = 1.0             # D takes the other value this long after CLK's fall in the delay runs
DELAY_CHANGE_NS = CLK_FALL_NS + DELAY_DATA_NS

# Each class's window at the node: two events of the unstruck run, and the net whose delay from
# the node is taken off both ends.
WINDOWS = {
    "storage copy": ("sync2_rise", "clk_fall", None),
    "storage single": ("clk_fall", "settled", None),
    "voter": ("voter_start", "clk_fall", None),
    "clock": ("sync2_fall", "settled", None),
    "generator": ("sync2_rise", "clk_fall", "sync"),
    "multiplexer": ("line_start", "sync2_rise", "data"),
    "delay line": ("line_start", "sync2_rise", "data"),
}


class QcritError(Exception):
    pass


# CHARGE AND LET

def collected_pc(let, depth_um=DEPTH_UM):
    """Charge in pC that a track of this LET (MeV cm2/mg) leaves along depth_um of silicon."""
    return QCOLL_PC_PER_UM * let * depth_um


def let_of(charge_pc, depth_um=DEPTH_UM):
    return charge_pc / (QCOLL_PC_PER_UM * depth_um)


def target_of(node_class):
    return TARGET_PC.get(node_class, SINGLE_TARGET_PC)


# STRIKE SOURCE

def strike_points(charge_pc, start_ns):
    """PWL corners of I(t) = Q / (tf - tr) (exp(-t/tf) - exp(-t/tr)), in ns and A.

    ngspice puts a breakpoint at every corner, so the pulse is resolved under the run's own time step.
    The corners are scaled so that the PWL carries exactly the charge."""
    tau_rise, tau_fall = TAU_RISE_PS * 1e-3, TAU_FALL_PS * 1e-3
    times = np.concatenate([np.arange(0.0, 0.04, 0.004), np.arange(0.04, 0.4, 0.02),
                            np.arange(0.4, STRIKE_NS + 1e-9, 0.1)])
    shape = (np.exp(-times / tau_fall) - np.exp(-times / tau_rise)) / (tau_fall - tau_rise)
    shape[-1] = 0.0
    area = float(np.sum(0.5 * (shape[1:] + shape[:-1]) * np.diff(times)))
    current = charge_pc * 1e-12 / (area * 1e-9) * shape
    return list(zip(start_ns + times, current))


def strike_source(node, high, charge_pc, start_ns, low_rail="VSS", high_rail="VDD"):
    """Charge leaves a node at 1 through an n-diffusion and enters a node at 0 through a p-diffusion."""
    points = " ".join(f"{time:.6f}n {current:.6e}" for time, current in strike_points(charge_pc, start_ns))
    ends = f"{node} {low_rail}" if high else f"{high_rail} {node}"
    return f"istrike {ends} pwl(0 0 {points})"


# SEARCH

class Search:
    """Critical charge of one strike: the target, then the ceiling, then a log-scale bisection
    between the highest charge with no upset and the lowest with one."""

    def __init__(self, target, ceiling=CEILING_PC, floor=FLOOR_PC, resolution=RESOLUTION):
        if not floor < target <= ceiling:
            raise QcritError(f"target {target:g} pC is not above {floor:g} pC and at most {ceiling:g} pC")
        self.target, self.ceiling, self.floor, self.resolution = target, ceiling, floor, resolution
        self.tried = {}
        self.low = self.high = None
        self.floor_tried = False

    def next_charges(self):
        """The charges to run next; empty when the search is done."""
        first = [charge for charge in dict.fromkeys((self.target, self.ceiling)) if charge not in self.tried]
        if first:
            return first
        if self.high is None:
            return []
        low = self.low if self.low is not None else self.floor
        if self.high / low > 1 + self.resolution:
            return [math.sqrt(low * self.high)]
        if self.low is None and not self.floor_tried:
            return [self.floor]
        return []

    def record(self, charge, upset):
        self.tried[charge] = upset
        if charge == self.floor:
            self.floor_tried = True
            if upset:
                raise QcritError(f"upsets at the floor of {self.floor:g} pC")
        self.high = min((value for value, flag in self.tried.items() if flag), default=None)
        self.low = max((value for value, flag in self.tried.items()
                        if not flag and (self.high is None or value < self.high)), default=None)

    @property
    def result(self):
        """The critical charge in pC (the lower end of the bracket), or None above the ceiling."""
        if self.next_charges():
            raise QcritError("the search is not finished")
        if self.high is None:
            return None
        return self.low if self.low is not None else self.floor


def run_searches(searches, trial, workers):
    """Runs every search to its end, each round's charges side by side. trial(key, charge, number)
    returns True for an upset."""
    number = 0
    while True:
        jobs = [(key, charge) for key, search in searches.items() for charge in search.next_charges()]
        if not jobs:
            return number
        with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
            found = list(pool.map(lambda job: trial(job[0], job[1], number), jobs))
        for (key, charge), upset in zip(jobs, found):
            try:
                searches[key].record(charge, upset)
            except QcritError as error:
                raise QcritError(f"{key}: {error}") from None
        number += len(jobs)


# INPUTS

@dataclass
class Node:
    net: str
    node_class: str
    state: int
    strike_ns: float = 0.0
    level: float = 0.0
    search: Search = None

    @property
    def key(self):
        return f"{self.net}_{self.state}"


@dataclass
class Bench:
    base: flip_flop.Bench       # corner, header, netlist and the sampling roles
    classes: dict               # net to node class, from the record's probes
    shares: dict                # class to strike time as a share of its window
    resolution: float = RESOLUTION
    runs: int = 0


def read_qcrit_record(path, cell):
    path = Path(path)
    try:
        record = load_record(path, cell)
    except RecordError as error:
        raise QcritError(str(error)) from None
    probes = record.probes
    if not probes:
        raise QcritError(f"{path}: no probes")
    for net, node_class in probes.items():
        if node_class not in WINDOWS:
            raise QcritError(f"{path}: probe {net} has class '{node_class}', which has no strike window "
                             f"(known: {', '.join(WINDOWS)})")
    shares = record.qcrit.get("shares") or {}
    if not isinstance(shares, dict):
        raise QcritError(f"{path}: the qcrit section must hold a mapping of shares")
    for node_class, share in shares.items():
        if node_class not in WINDOWS or not isinstance(share, (int, float)) or not 0 <= share <= 1:
            raise QcritError(f"{path}: qcrit share of '{node_class}' must be a known class and a number from 0 to 1")
    return dict(probes), dict(shares)


def check_nets(bench):
    """Every probe must be a net of the netlist; ngspice would strike an absent one without a word."""
    base = bench.base
    ports = flip_flop.check_nets(base, bench.classes.items(), " of the record")
    for role in ("data", "sync1", "sync2", "mux"):
        if role not in base.nets:
            raise QcritError(f"{base.cell}: the record's sampling section names no {role} net")
    return ports


# RUNS

def run(bench, ports, name, state, probes, strike=None, change_ns=T0_NS + NEXT_DATA_NS):
    case = Case(name, [(0.0, state), (change_ns, 1 - state)], T0_NS, STOP_NS, "strike")
    run_case(bench.base, case, ports, ["CLK", "Q"] + [f"xdut.{net}" for net in probes], "qcrit", (SOLVER,),
             [strike] if strike else [])
    return case.waves, case.label


def value_at(waves, net, at_ns, label):
    try:
        return measure.value(waves["time"], waves[net], at_ns, f"{label} {net}", "ns")
    except MeasureError as error:
        raise QcritError(str(error)) from None


def first_change(waves, net, after_ns, vdd, label):
    """First crossing of half of VDD either way after a time, or None."""
    found = []
    for rising in (True, False):
        try:
            found.append(measure.crossing(waves["time"], waves[net], vdd / 2, rising, after_ns, label, "ns"))
        except OutsideRunError as error:
            raise QcritError(str(error)) from None
        except MeasureError:
            pass
    return min(found, default=None)


def events(bench, waves, label):
    """The unstruck run's clock and Sync events that bound the strike windows, in ns."""
    base, vdd = bench.base, bench.base.vdd
    nets = base.nets

    def cross(net, rising, after):
        try:
            return measure.crossing(waves["time"], waves[net], vdd / 2, rising, after, f"{label} {net}", "ns")
        except MeasureError as error:
            raise QcritError(str(error)) from None

    found = {"clk_rise": cross("CLK", True, T0_NS - 1)}
    found["clk_fall"] = cross("CLK", False, found["clk_rise"])
    found["sync2_rise"] = cross(nets["sync2"], True, found["clk_rise"])
    found["sync2_fall"] = cross(nets["sync2"], False, found["clk_fall"])
    found["next_edge"] = cross("CLK", True, found["clk_fall"])
    found["settled"] = found["next_edge"] - SETTLE_NS
    found["voter_start"] = found["clk_fall"] - VOTER_NS
    found["line_start"] = found["clk_rise"] - LINE_LEAD_NS
    return found


def sync_targets(bench):
    """For each generator net, the Sync nets that it reaches through generator stages."""
    base = bench.base
    try:
        transistors = spice_transistors(base.netlist, base.cell)
    except NetlistError as error:
        raise QcritError(str(error)) from None
    sync = {base.nets["sync1"].upper(), base.nets["sync2"].upper()}
    generators = {net.upper() for net, node_class in bench.classes.items() if node_class == "generator"}
    reached = {}
    for net in generators:
        seen, frontier, found = {net}, [net], set()
        if net in sync:
            found.add(net)
        while frontier:
            gate = frontier.pop()
            for drain, gate_net, source in transistors:
                if gate_net != gate:
                    continue
                for output in (drain, source):
                    if output in sync:
                        found.add(output)
                    if output in generators and output not in seen:
                        seen.add(output)
                        frontier.append(output)
        if not found:
            raise QcritError(f"{base.netlist}: generator net {net.lower()} reaches neither Sync net")
        reached[net] = found
    return reached


def delay_to(waves, net, targets, after_ns, vdd, label):
    """From the node's first change after a time to the earliest following change of a target net."""
    start = first_change(waves, net, after_ns, vdd, label)
    if start is None:
        return None
    ends = [first_change(waves, target, start, vdd, label) for target in targets]
    ends = [end for end in ends if end is not None]
    if not ends:
        raise QcritError(f"{label}: {', '.join(targets)} never follows {net}")
    return min(ends) - start


def windows(bench, waves, label, delay_run=None):
    """Each node's strike window in one state, in ns: two events of the unstruck run, both less the
    node's own delay. delay_run holds the waveforms and label of the state's delay run."""
    base, vdd = bench.base, bench.base.vdd
    data, mux = base.nets["data"], base.nets["mux"]
    found = events(bench, waves, label)
    reached = sync_targets(bench)
    mux_delay = None
    if delay_run is not None:
        delay_waves, delay_label = delay_run
        mux_delay = delay_to(delay_waves, mux, [data], DELAY_CHANGE_NS, vdd, delay_label)
        if mux_delay is None:
            raise QcritError(f"{delay_label}: {mux} never follows D")
    spans = {}
    for net, node_class in bench.classes.items():
        start, end, towards = WINDOWS[node_class]
        delay = 0.0
        if towards == "sync":
            targets = sorted(target.lower() for target in reached[net.upper()])
            delay = 0.0 if net.upper() in reached[net.upper()] else \
                delay_to(waves, net, targets, found["clk_rise"] - EDGE_NS, vdd, label)
            if delay is None:
                raise QcritError(f"{label}: generator net {net} does not switch with CLK")
        elif towards == "data":
            if delay_run is None:
                raise QcritError(f"{label}: {node_class} net {net} needs a delay run")
            delay = 0.0 if net == data else delay_to(delay_waves, net, [data], DELAY_CHANGE_NS, vdd, delay_label)
            if delay is None:
                delay = mux_delay
        spans[net] = (found[start] - delay, found[end] - delay)
    return spans


def check_start(net, time, label):
    if time < EARLIEST_STRIKE_NS:
        raise QcritError(f"{label}: {net} would be struck at {time:.3f} ns, before "
                         f"{EARLIEST_STRIKE_NS:g} ns into the run")


def strike_times(bench, waves, label, delay_run=None):
    """Each node's strike time in one state: its class's share of its window."""
    times = {}
    for net, (start, end) in windows(bench, waves, label, delay_run).items():
        node_class = bench.classes[net]
        if node_class not in bench.shares:
            raise QcritError(f"{bench.base.cell}: the record's qcrit section gives no strike share for '{node_class}'")
        times[net] = start + bench.shares[node_class] * (end - start)
        check_start(net, times[net], label)
    return times


def judge(base, waves, state, label):
    """True for an upset: Q at the next edge is not at the rail of the stored value."""
    value = value_at(waves, "Q", E2_NS, label)
    return abs(value - state * base.vdd) > RAIL_SHARE * base.vdd


def moved(node, waves, vdd, label):
    """How far the struck node went toward the other rail after the strike, in V."""
    time = waves["time"]
    try:
        measure.check_time(time, node.strike_ns, f"{label} {node.net}", "ns")
    except MeasureError as error:
        raise QcritError(str(error)) from None
    inside = (time >= node.strike_ns) & (time <= node.strike_ns + STRIKE_NS + 1.0)
    wave = waves[node.net][inside]
    if not wave.size:
        return 0.0
    return node.level - float(wave.min()) if node.level > vdd / 2 else float(wave.max()) - node.level


# BENCH

def unstruck(bench, ports, state):
    """The runs of one state without a strike: the struck runs' own vector, in which Q must hold, and
    the delay run where a class needs it. Returns the first's waveforms and label, and the delay run's
    or None."""
    base = bench.base
    probes = sorted(set(bench.classes) | {base.nets[role] for role in ("data", "sync1", "sync2", "mux")})
    waves, label = run(bench, ports, f"unstruck_{state}", state, probes)
    bench.runs += 1
    if judge(base, waves, state, label):
        raise QcritError(f"{label}: Q does not hold {state} at the next edge with no strike")
    delay_run = None
    if any(WINDOWS[node_class][2] == "data" for node_class in bench.classes.values()):
        delay_run = run(bench, ports, f"delay_{state}", state, probes, change_ns=DELAY_CHANGE_NS)
        bench.runs += 1
    return waves, label, delay_run


def prepare(bench, ports):
    """The unstruck runs of each state, and every node's strike time, level and search."""
    nodes = []
    for state in (0, 1):
        waves, label, delay_run = unstruck(bench, ports, state)
        times = strike_times(bench, waves, label, delay_run)
        for net, node_class in bench.classes.items():
            level = value_at(waves, net, times[net], label)
            nodes.append(Node(net, node_class, state, times[net], level,
                              Search(target_of(node_class), resolution=bench.resolution)))
    return nodes


def strike(bench, ports, node, charge, name=None):
    """One strike on the node at its time: whether Q is upset, and how far the node moved (V). The run
    is named after the node's key, or after name."""
    vdd = bench.base.vdd
    source = strike_source(f"xdut.{node.net}", node.level > vdd / 2, charge, node.strike_ns)
    waves, label = run(bench, ports, f"{name or node.key}_{charge:.5f}", node.state, [node.net], source)
    swing = moved(node, waves, vdd, label)
    if charge == CEILING_PC and swing < MOVE_SHARE * vdd:
        raise QcritError(f"{label}: {node.net} moved {swing:.3g} V at {CEILING_PC:g} pC, "
                         f"less than half of VDD, so the strike does not reach it")
    return judge(bench.base, waves, node.state, label), swing


def qcrit(bench):
    """Every node's critical charge at one corner, or QcritError with nothing printed."""
    ports = check_nets(bench)
    nodes = prepare(bench, ports)
    by_key = {node.key: node for node in nodes}

    def trial(key, charge, number):
        return strike(bench, ports, by_key[key], charge)[0]

    bench.runs += run_searches({node.key: node.search for node in nodes}, trial, bench.base.workers)
    return nodes


# ONE-STRIKE PROBE

def probe(bench, net, charge_pc=None):
    """One strike on one node in each state, at its class's time and, unless a charge is given, at its
    class's target. Returns (node, charge, upset, swing) a state."""
    if net not in bench.classes:
        raise QcritError(f"{bench.base.cell}: {net} is not a probe of the record, so it has no class")
    if charge_pc is not None and not FLOOR_PC <= charge_pc <= CEILING_PC:
        raise QcritError(f"probe charge {charge_pc:g} pC lies outside {FLOOR_PC:g} to {CEILING_PC:g} pC")
    ports = check_nets(bench)
    results = []
    for node in prepare(bench, ports):
        if node.net != net:
            continue
        charge = target_of(node.node_class) if charge_pc is None else charge_pc
        upset, swing = strike(bench, ports, node, charge)
        bench.runs += 1
        results.append((node, charge, upset, swing))
    return results


def probe_report(results, bench):
    lines = [f"probe {node.net} ({node.node_class}), state {node.state}: {charge:.3f} pC at {node.strike_ns:.3f} ns, "
             f"node moved {swing:.2f} V, Q {'upset' if upset else 'holds'}" for node, charge, upset, swing in results]
    net, charge = results[0][0].net, results[0][1]
    verdict = "upsets Q" if any(upset for _, _, upset, _ in results) else "leaves Q right"
    lines.append(f"probe {net} {verdict} at {charge:.3f} pC, {bench.base.corner}, {bench.runs} runs")
    return lines


def least(first, second):
    """The lower of two critical charges, where None stands above the ceiling."""
    if first is None:
        return second
    if second is None:
        return first
    return min(first, second)


def node_table(nodes):
    """One row a net: the state with the lower critical charge, the first state on a tie."""
    rows = {}
    for node in nodes:
        current = rows.get(node.net)
        if current is None or (least(node.search.result, current.search.result) == node.search.result
                                and node.search.result != current.search.result):
            rows[node.net] = node
    return list(rows.values())


def figures(nodes):
    redundant, single = None, None
    for node in nodes:
        if node.node_class in REDUNDANT:
            redundant = least(redundant, node.search.result)
        else:
            single = least(single, node.search.result)
    return {"redundant_min_pc": CEILING_PC if redundant is None else redundant,
            "single_min_pc": CEILING_PC if single is None else single}


def misses(nodes):
    return [node for node in node_table(nodes)
            if node.search.result is not None and node.search.result < target_of(node.node_class)]


def report(nodes, bench):
    lines = [f"{name} = {value:.4f}" for name, value in figures(nodes).items()]
    lines.append(f"runs = {bench.runs}")
    lines.append(f"LET from Qcrit / ({QCOLL_PC_PER_UM} pC/um per MeV cm2/mg x {DEPTH_UM:g} um); "
                 f"strike tau rise {TAU_RISE_PS:g} ps, fall {TAU_FALL_PS:g} ps; search to {bench.resolution:.0%}")
    lines.append(f"{'node':<8} {'class':<15} {'state':>5} {'strike_ns':>9} {'qcrit_pc':>12} "
                 f"{'let':>7} {'target_pc':>9}  result")
    for node in node_table(nodes):
        value = node.search.result
        charge = f"above {CEILING_PC:.1f}" if value is None else f"{value:.4f}"
        let = f"> {let_of(CEILING_PC):.1f}" if value is None else f"{let_of(value):.1f}"
        target = target_of(node.node_class)
        result = "miss" if value is not None and value < target else "met"
        lines.append(f"{node.net:<8} {node.node_class:<15} {node.state:>5} {node.strike_ns - T0_NS:>9.3f} "
                     f"{charge:>12} {let:>7} {target:>9.2f}  {result}")
    missed = misses(nodes)
    lines.append("misses: " + (" ".join(f"{node.net}" for node in missed) if missed else "none"))
    return lines


# SWEEP OF STRIKE TIMES

SWEEP_SHARES = tuple(round(0.1 * step, 1) for step in range(11))


def sweep(make, grid=SWEEP_SHARES):
    """Each class's least critical charge at each share of its window, and the worst share: the least
    charge, where None (no upset up to the ceiling) counts above every charge, the first share on a tie."""
    found = {}
    for share in grid:
        bench = make(share)
        nodes = qcrit(bench)
        for node_class in sorted(set(bench.classes.values())):
            value = None
            for node in nodes:
                if node.node_class == node_class:
                    value = least(value, node.search.result)
            found.setdefault(node_class, []).append((share, value))
    worst = {}
    for node_class, values in found.items():
        ranked = sorted(values, key=lambda item: math.inf if item[1] is None else item[1])
        worst[node_class] = ranked[0][0]
    return found, worst


def sweep_report(found, worst, corner, resolution):
    lines = [f"# Written by python -m wardedrows.qcrit --sweep at {corner}, search to {resolution:.0%}. The sweep",
             "# gives each class's least critical charge in pC at each share of its window, and the shares",
             "# are the worst of each class, the first on a tie.",
             "qcrit:", "  shares:"]
    lines += [f"    {node_class}: {share:g}" for node_class, share in sorted(worst.items())]
    lines.append("  sweep:")
    for node_class, values in sorted(found.items()):
        text = ", ".join(f"{share:g}: {'above' if value is None else f'{value:.4f}'}" for share, value in values)
        lines.append(f"    {node_class}: {{{text}}}")
    return lines


# SCAN OF STRIKE TIMES

SCAN_CLASSES = ("multiplexer", "delay line")
SCAN_STEP_NS = 0.05


@dataclass
class Scan:
    """One node in one state, struck at its target at every time of its window."""
    net: str
    node_class: str
    state: int
    start_ns: float
    end_ns: float
    times: list
    levels: list = field(default_factory=list)      # the unstruck run's level at each time, in V
    upsets: list = field(default_factory=list)      # at the target, one a time
    charges: dict = field(default_factory=dict)     # time to critical charge, at every upsetting time

    @property
    def key(self):
        return f"{self.net}_{self.state}"

    def point(self, index):
        return f"{self.key}_{index:03d}"

    @property
    def missed(self):
        return any(self.upsets)

    @property
    def least(self):
        return least_at(self.charges)


def check_step(step_ns):
    if not (math.isfinite(step_ns) and step_ns > 0):
        raise QcritError(f"scan step {step_ns:g} ns is not above 0")


def scan_times(start_ns, end_ns, step_ns):
    """Strike times from start to end every step, both ends included; the last step may be short."""
    check_step(step_ns)
    if end_ns < start_ns:
        raise QcritError(f"window {start_ns:.3f} to {end_ns:.3f} ns ends before it starts")
    # A last step under a millionth of a step is float noise, not a time of its own.
    count = math.ceil((end_ns - start_ns) / step_ns - 1e-6)
    return [start_ns + index * step_ns for index in range(count)] + [end_ns]


def least_at(charges):
    """The least critical charge and its time, the earliest time on a tie, or None for no charge."""
    found = None
    for time in sorted(charges):
        if found is None or charges[time] < found[0]:
            found = (charges[time], time)
    return found


def scan_strikes(scans, trial, workers, resolution=RESOLUTION):
    """Strikes every scan at its target at each of its times, side by side, then searches the critical
    charge at every time that upsets. trial(scan, index, charge) returns True for an upset. Returns the
    number of runs."""
    points = {scan.point(index): (scan, index) for scan in scans for index in range(len(scan.times))}
    keys = list(points)
    with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        found = list(pool.map(lambda key: trial(*points[key], target_of(points[key][0].node_class)), keys))

    searches = {}
    for scan in scans:
        scan.upsets = [False] * len(scan.times)
    for key, upset in zip(keys, found):
        scan, index = points[key]
        scan.upsets[index] = upset
        if upset:
            target = target_of(scan.node_class)
            searches[key] = Search(target, resolution=resolution)
            searches[key].record(target, True)
    runs = len(keys) + run_searches(searches, lambda key, charge, number: trial(*points[key], charge), workers)
    for key, search in searches.items():
        scan, index = points[key]
        scan.charges[scan.times[index]] = search.result
    return runs


def scan(bench, step_ns):
    """Every node of the bench's classes struck at its target at each step of its window, in both
    states, with the critical charge at each time that upsets."""
    ports = check_nets(bench)
    spans, runs = {}, {}
    for state in (0, 1):
        waves, label, delay_run = unstruck(bench, ports, state)
        runs[state] = (waves, label)
        spans[state] = windows(bench, waves, label, delay_run)
    scans = []
    for net, node_class in bench.classes.items():
        for state in (0, 1):
            waves, label = runs[state]
            start, end = spans[state][net]
            times = scan_times(start, end, step_ns)
            check_start(net, times[0], label)
            levels = [value_at(waves, net, time, label) for time in times]
            scans.append(Scan(net, node_class, state, start, end, times, levels))

    def trial(item, index, charge):
        node = Node(item.net, item.node_class, item.state, item.times[index], item.levels[index])
        return strike(bench, ports, node, charge, item.point(index))[0]

    bench.runs += scan_strikes(scans, trial, bench.base.workers, bench.resolution)
    return scans


def upset_ranges(scan):
    """The upsetting times as runs of neighbouring grid times, in ns after T0."""
    ranges, first = [], None
    for index, upset in enumerate(scan.upsets):
        if upset and first is None:
            first = index
        if first is not None and (not upset or index == len(scan.upsets) - 1):
            last = index if upset else index - 1
            ranges.append((scan.times[first] - T0_NS, scan.times[last] - T0_NS))
            first = None
    return ranges


def scan_report(scans, bench, step_ns):
    classes = ", ".join(dict.fromkeys(scan.node_class for scan in scans))
    lines = [f"scan of {classes} at {bench.base.corner}: each node at its target every {step_ns:g} ns of its "
             f"window, both ends included; search to {bench.resolution:.0%} at every time that upsets",
             f"{'node':<8} {'class':<15} {'state':>5} {'start_ns':>9} {'end_ns':>9} {'times':>5} "
             f"{'least_pc':>11} {'at_ns':>9} {'target_pc':>9}  result  upsets at (ns)"]
    for item in scans:
        target = target_of(item.node_class)
        least = item.least
        charge, time = (f"above {target:.2f}", "-") if least is None else (f"{least[0]:.4f}", f"{least[1] - T0_NS:.3f}")
        ranges = ", ".join(f"{first:.3f}" if first == last else f"{first:.3f}..{last:.3f}"
                           for first, last in upset_ranges(item)) or "none"
        lines.append(f"{item.net:<8} {item.node_class:<15} {item.state:>5} {item.start_ns - T0_NS:>9.3f} "
                     f"{item.end_ns - T0_NS:>9.3f} {len(item.times):>5} {charge:>11} {time:>9} {target:>9.2f}  "
                     f"{'miss' if item.missed else 'met':<6}  {ranges}")
    lines.append(f"runs = {bench.runs}")
    missed = [item.key for item in scans if item.missed]
    lines.append("misses: " + (" ".join(missed) if missed else "none"))
    return lines


def scan_bench(cell, record, netlist, corner, out, workers, resolution, classes):
    """The bench with only the named classes' nodes."""
    unknown = [node_class for node_class in classes if node_class not in WINDOWS]
    if unknown:
        raise QcritError(f"unknown class '{unknown[0]}' (known: {', '.join(WINDOWS)})")
    bench = make_bench(cell, record, netlist, corner, out, workers, resolution)
    bench.classes = {net: node_class for net, node_class in bench.classes.items() if node_class in classes}
    for node_class in classes:
        if node_class not in bench.classes.values():
            raise QcritError(f"{record}: no probe of class '{node_class}'")
    return bench


# COMMAND LINE

def make_bench(cell, record, netlist, corner, out, workers, resolution=RESOLUTION, shares=None):
    base = flip_flop.make_bench(cell, record, netlist, corner, out, workers)
    classes, recorded = read_qcrit_record(record, cell)
    return Bench(base, classes, recorded if shares is None else shares, resolution)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m wardedrows.qcrit")
    add_options(parser, "build/qcrit")
    parser.add_argument("--resolution", type=float, default=RESOLUTION)
    parser.add_argument("--sweep", action="store_true", help="strike every class at each share of its window")
    parser.add_argument("--probe", metavar="NET", help="strike one node once in each state; exit 1 if Q is upset")
    parser.add_argument("--charge", type=float, metavar="PC", help="the probe's charge (default: its class's target)")
    parser.add_argument("--scan", action="store_true",
                        help="strike each node of the classes at its target at every step of its window")
    parser.add_argument("--classes", nargs="+", metavar="CLASS",
                        help=f"the scan's classes (default: {', '.join(SCAN_CLASSES)})")
    parser.add_argument("--step", type=float, metavar="NS", help=f"the scan's step (default: {SCAN_STEP_NS:g})")
    options = parser.parse_args(argv)
    record = record_of(options)
    try:
        check_options(options)
        if not 0 < options.resolution <= 1:
            raise QcritError(f"--resolution {options.resolution:g} is not a share between 0 and 1")
        if (options.classes or options.step is not None) and not options.scan:
            raise QcritError("--classes and --step go with --scan")
        if options.scan:
            if not options.netlist:
                raise QcritError("--scan runs outside signoff, with --netlist and --corner")
            step = SCAN_STEP_NS if options.step is None else options.step
            check_step(step)
            bench = scan_bench(options.cell, record, options.netlist, options.corner, Path(options.out) / options.cell,
                               options.workers, options.resolution, options.classes or SCAN_CLASSES)
            scans = scan(bench, step)
            print("\n".join(scan_report(scans, bench, step)))
            return 0
        if options.sweep:
            if not options.netlist:
                raise QcritError("--sweep runs outside signoff, with --netlist and --corner")

            def make(share):
                out = Path(options.out) / options.cell / f"share_{share:g}"
                return make_bench(options.cell, record, options.netlist, options.corner, out, options.workers,
                                  options.resolution, {node_class: share for node_class in WINDOWS})

            found, worst = sweep(make)
            print("\n".join(sweep_report(found, worst, options.corner, options.resolution)))
            return 0
        if options.charge is not None and not options.probe:
            raise QcritError("--charge goes with --probe")
        out = Path(options.out) / options.cell if options.netlist else None
        bench = make_bench(options.cell, record, options.netlist, options.corner, out, options.workers,
                           options.resolution)
        if options.probe:
            results = probe(bench, options.probe, options.charge)
            print("\n".join(probe_report(results, bench)))
            return 1 if any(upset for _, _, upset, _ in results) else 0
        nodes = qcrit(bench)
    except (QcritError, BenchError, SpiceError) as error:
        print(f"qcrit: {error}", file=sys.stderr)
        return 1
    print("\n".join(report(nodes, bench)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
