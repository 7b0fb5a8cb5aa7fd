import itertools
import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import pytest

from wardedrows import measure
from wardedrows.characterise import read_cell
from wardedrows.logic import condition
from wardedrows.measure import MeasureError
from wardedrows.spice import pdk_root, read_corners, read_waveform, run_ngspice

ROOT = Path(__file__).resolve().parents[1]
BLOCK = ROOT / "build" / "block"
CASES = ROOT / "tests" / "cases" / "block"
SDC = ROOT / "block" / "tmr_counter.sdc"
CELLS = ("inv_1", "nand2_1", "maj3_1")
SUPPLIES = ("VDD", "VSS")

TOLERANCE = 0.10          # simulated against STA arrival, share of the STA figure
MAX_STATES = 16           # side-input combinations simulated for one path
RAMP_START_NS = 0.2
RAMP_NS = 0.01            # full swing at the driving cell's input
STEP_MAX_PS = 10.0
QUIET_NS = 0.01

# These tests read the routed block, so they run after the block stage.
pytestmark = pytest.mark.built


class PathError(Exception):
    pass


# STA PATH REPORT

@dataclass
class Point:
    pin: str              # instance/pin, or a port name
    cell: str             # cell name, or "in" and "out" for ports
    rising: bool
    time: float           # ns
    line: int


@dataclass
class TimingPath:
    report: Path
    corner: str
    start: str
    end: str
    origin: float         # input external delay, ns
    points: list
    arrival: float        # ns


POINT = re.compile(r"^\s*(?:-?\d+\.\d+\s+){2,3}(?P<time>-?\d+\.\d+)\s+(?P<edge>[v^])\s+"
                   r"(?P<pin>\S+)\s+\((?P<cell>\w+)\)\s*$")
CLOCK = re.compile(r"^\s*(?:-?\d+\.\d+\s+){1,2}(?P<time>-?\d+\.\d+)\s+(?:[v^]\s+)?"
                   r"(?P<what>clock \S+ \((?:rise|fall) edge\)|clock network delay \(\w+\)|input external delay)\s*$")
ARRIVAL = re.compile(r"^\s*(?P<time>-?\d+\.\d+)\s+data arrival time\s*$")


def read_path(report):
    report = Path(report)
    try:
        lines = report.read_text().splitlines()
    except OSError as error:
        raise PathError(f"{report}: cannot read the path report ({error.strerror})") from None

    heading = {}
    for key in ("Startpoint", "Endpoint", "Path Type", "Corner"):
        found = [line.split(":", 1)[1].split()[0] for line in lines if line.startswith(f"{key}:")]
        if len(found) != 1:
            raise PathError(f"{report}: expected one '{key}:' line, found {len(found)}")
        heading[key] = found[0]
    if heading["Path Type"] != "max":
        raise PathError(f"{report}: path type is {heading['Path Type']}, not max")
    rules = [number for number, line in enumerate(lines) if re.fullmatch(r"-{20,}", line.strip())]
    if not rules:
        raise PathError(f"{report}: no column rule before the path")

    origin, points, arrival = None, [], None
    for number in range(rules[0] + 1, len(lines)):
        line = lines[number]
        if match := ARRIVAL.match(line):
            arrival = float(match["time"])
            break
        if match := POINT.match(line):
            points.append(Point(match["pin"], match["cell"], match["edge"] == "^", float(match["time"]), number + 1))
        elif match := CLOCK.match(line):
            if match["what"] == "input external delay":
                origin = float(match["time"])
        else:
            raise PathError(f"{report} line {number + 1}: cannot read '{line.strip()}'")
    if arrival is None:
        raise PathError(f"{report}: no 'data arrival time' line")
    if origin is None:
        raise PathError(f"{report}: no 'input external delay' line, so the path does not start at an input")

    # in port, then an input and an output pin for every cell, then the out port
    if len(points) < 4 or len(points) % 2 or points[0].cell != "in" or points[-1].cell != "out":
        raise PathError(f"{report}: the path does not run from an input port through cells to an output port")
    if (points[0].pin, points[-1].pin) != (heading["Startpoint"], heading["Endpoint"]):
        raise PathError(f"{report}: the path runs from {points[0].pin} to {points[-1].pin}, "
                        f"not from the start point {heading['Startpoint']} to the end point {heading['Endpoint']}")
    for first, second in zip(points[1:-1:2], points[2:-1:2]):
        if first.pin.rpartition("/")[0] != second.pin.rpartition("/")[0] or first.cell != second.cell \
                or "/" not in first.pin:
            raise PathError(f"{report} line {second.line}: {second.pin} does not follow {first.pin} in the same cell")
    if abs(points[-1].time - arrival) > 2e-4:
        raise PathError(f"{report}: data arrival time {arrival} is not the time {points[-1].time} at {points[-1].pin}")
    return TimingPath(report, heading["Corner"], heading["Startpoint"], heading["Endpoint"], origin, points, arrival)


def worst_path(folder, corner):
    files = {"TYP_LIB": liberty("typ"), "SLOW_LIB": liberty("slow"), "NETLIST": str(BLOCK / "final.v"),
             "SPEF": str(BLOCK / "final.spef"), "SDC": str(SDC), "CORNER": corner,
             "REPORT": str(folder / f"path_{corner}.txt")}
    run = subprocess.run(["sta", "-no_splash", "-exit", str(CASES / "worst_path.tcl")], cwd=ROOT,
                         env=os.environ | files, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    return Path(files["REPORT"])


def liberty(corner):
    name = {"typ": "TYP_LIB", "slow": "SLOW_LIB"}[corner]
    default = {"typ": "build/lib/wardedrows_typ_3p30V_25C.lib",
               "slow": "build/lib/wardedrows_slow_3p00V_125C.lib"}[corner]
    return str(ROOT / os.environ.get(name, default))


# NETLIST, PARASITICS AND CONSTRAINTS

def plain(name):
    """Verilog or SPEF spelling of a name, without escapes and spaces."""
    return re.sub(r"[\\\s]", "", name)


def read_netlist(path):
    text = Path(path).read_text()
    ports = {}
    for direction, msb, lsb, name in re.findall(r"^\s*(input|output|inout)\s+(?:\[(\d+):(\d+)\]\s+)?(\S+?)\s*;",
                                                text, re.MULTILINE):
        bits = [name] if not msb else [f"{name}[{index}]" for index in range(int(lsb), int(msb) + 1)]
        ports.update({bit: direction for bit in bits})

    instances = {}
    for cell, name, body in re.findall(r"^\s*(\w+)\s+(\\\S+|\w+)\s*\((\s*\..*?)\);", text, re.MULTILINE | re.DOTALL):
        pins = {pin: plain(net) for pin, net in re.findall(r"\.(\w+)\(([^()]*)\)", body)}
        if not pins or any(net == "" for net in pins.values()):
            raise PathError(f"{path}: cannot read the connections of {plain(name)}")
        instances[plain(name)] = (cell, pins)
    if not ports or not instances:
        raise PathError(f"{path}: no ports or no cell instances")
    return ports, instances


def read_spef(path):
    """Total capacitance of every net in pF."""
    text = Path(path).read_text()
    unit = re.search(r"^\*C_UNIT\s+(\S+)\s+(PF|FF)\s*$", text, re.MULTILINE)
    if not unit:
        raise PathError(f"{path}: no *C_UNIT in PF or FF")
    scale = float(unit[1]) * (1.0 if unit[2] == "PF" else 1e-3)
    names = dict(re.findall(r"^(\*\d+)\s+(\S+)\s*$", text, re.MULTILINE))
    totals = {}
    for name, total in re.findall(r"^\*D_NET\s+(\S+)\s+(\S+)", text, re.MULTILINE):
        totals[plain(names.get(name, name))] = float(total) * scale
    if not totals:
        raise PathError(f"{path}: no *D_NET")
    return totals


def read_constraints(path):
    text = Path(path).read_text()
    driving = re.search(r"^set_driving_cell\s+-lib_cell\s+(\w+)\s+-pin\s+(\w+)", text, re.MULTILINE)
    load = re.search(r"^set_load\s+(\S+)", text, re.MULTILINE)
    if not driving or not load:
        raise PathError(f"{path}: no set_driving_cell -lib_cell CELL -pin PIN or no set_load")
    return driving[1], driving[2], float(load[1])


# SENSITISATION

@dataclass
class Stage:
    instance: str
    cell: str
    pin: str
    output: str
    rising: bool          # at the input pin
    output_rising: bool
    time: float           # STA arrival at the output pin, ns


def stages_of(path):
    return [Stage(first.pin.rpartition("/")[0], first.cell, first.pin.rpartition("/")[2],
                  second.pin.rpartition("/")[2], first.rising, second.rising, second.time)
            for first, second in zip(path.points[1:-1:2], path.points[2:-1:2])]


def side_states(path, stages, instances, cells):
    """Every set of side-input levels that lets each stage pass the edges STA reports."""
    choices = []
    for stage in stages:
        function = cells[stage.cell].functions[stage.output]
        pins = instances[stage.instance][1]
        fitting = [{pins[pin]: level for pin, level in side.items()}
                   for side in function.side_states(stage.pin)[0]
                   if function({**side, stage.pin: int(stage.rising)}) == stage.output_rising]
        if not fitting:
            edges = ["falls", "rises"]
            raise PathError(f"{path.report}: no level of the other inputs of {stage.instance} ({stage.cell}) "
                            f"lets {stage.pin} as it {edges[stage.rising]} make {stage.output} as it "
                            f"{edges[stage.output_rising]}")
        choices.append(fitting)

    driven = path_nets(path, stages, instances)
    states = [state for combination in itertools.product(*choices)
              if (state := merge(combination, driven)) is not None]
    if not states:
        raise PathError(f"{path.report}: the side inputs of the path cannot be set so that it propagates")
    if len(states) > MAX_STATES:
        raise PathError(f"{path.report}: {len(states)} side-input states, more than the {MAX_STATES} simulated")
    return states


def merge(sides, driven):
    state = {}
    for side in sides:
        for net, level in side.items():
            if net in driven or state.setdefault(net, level) != level:
                return None
    return state


def path_nets(path, stages, instances):
    nets = [path.start] + [instances[stage.instance][1][stage.output] for stage in stages]
    if nets[-1] != path.end:
        raise PathError(f"{path.report}: the last cell drives {nets[-1]}, not the end point {path.end}")
    return nets


def fill_levels(levels, loads, driven, instances, cells):
    """Other inputs of fan-out cells off the path, set so that each cell follows its path input."""
    levels = dict(levels)
    for name in loads:
        cell, pins = instances[name]
        function = cells[cell].functions[cells[cell].outputs[0]]
        pin = next(pin for pin in cells[cell].inputs if pins[pin] in driven)
        switching, quiet = function.side_states(pin)
        for side in switching + quiet:
            nets = {pins[other]: level for other, level in side.items() if pins[other] not in driven}
            if all(levels.get(net, level) == level for net, level in nets.items()):
                levels.update(nets)
                break
    return levels


def slowest(delays):
    return max(delays, key=delays.get)


# DECK
# The deck simplifies the routed block in these points:
# - Every net is its SPEF total capacitance lumped to ground. Coupling capacitance is grounded and wire
#   resistance is left out, as the routed nets have tens of ohms.
# - Side inputs and the other inputs of fan-out cells are ideal sources, so they never glitch as the real
#   nets would.
# - Fan-out cells off the path drive their own net's capacitance on a node of their own, so that they never
#   fight a held input, and their own fan-out is left out.
# - The driving cell's input is a 10 ps ramp where STA takes a step.

@dataclass
class Deck:
    text: str
    columns: list         # path nets written after the time and ramp columns
    states: list
    stop: float           # ns
    vdd: float
    ramp_rising: bool


def node(net):
    return "n_" + re.sub(r"\W", "_", net)


def build_deck(path, corner, pdk, overrides=None, count=None):
    netlist, spef = BLOCK / "final.v", BLOCK / "final.spef"
    ports, instances = read_netlist(netlist)
    totals = read_spef(spef)
    driver, driver_pin, port_load = read_constraints(SDC)
    cells = {name: read_cell(name, ROOT) for name in CELLS}
    for name, (cell, pins) in instances.items():
        if cell not in cells:
            raise PathError(f"{netlist}: {name} is a {cell}, not one of {' '.join(CELLS)}")
        unconnected = [port for port in cells[cell].ports if port not in SUPPLIES and port not in pins]
        if unconnected:
            raise PathError(f"{netlist}: {name} leaves {' '.join(unconnected)} open")

    # path, fan-out and held levels
    stages = stages_of(path)
    for stage in stages:
        if instances.get(stage.instance, ("", {}))[0] != stage.cell:
            raise PathError(f"{path.report}: {stage.instance} ({stage.cell}) is not in {netlist}")
    driven = path_nets(path, stages, instances)
    on_path = [stage.instance for stage in stages]
    loads = [name for name, (cell, pins) in instances.items() if name not in on_path
             and any(pins[pin] in driven for pin in cells[cell].inputs)]
    states = [fill_levels({**state, **(overrides or {})}, loads, driven, instances, cells)
              for state in side_states(path, stages, instances, cells)[:count]]
    held = sorted(states[0])
    if any(sorted(state) != held for state in states):
        raise PathError(f"{path.report}: the side-input states do not all set the same nets")

    nodes = {net: node(net) for net in driven + held}
    private = {}
    for name in loads:
        cell, pins = instances[name]
        private.update({pins[pin]: node(pins[pin]) + "_load" for pin in cells[cell].outputs})
    missing = sorted(net for net in driven + list(private) if net not in totals)
    if missing:
        raise PathError(f"{spef}: no *D_NET for {' '.join(missing)}")
    names = list(nodes.values()) + list(private.values())
    if len({name.lower() for name in names}) != len(names):
        raise PathError(f"{netlist}: net names collide once made SPICE nodes")

    # driving cell, as set_driving_cell gives it
    function = cells[driver].functions[driver_pin]
    if cells[driver].ports != [*function.inputs, driver_pin, *SUPPLIES] or len(function.inputs) != 1:
        raise PathError(f"{SDC}: driving cell {driver} is not a one-input cell with ports A Y VDD VSS")
    start_rising = path.points[0].rising
    ramp_rising = function({function.inputs[0]: 1}) == start_rising
    if function({function.inputs[0]: int(ramp_rising)}) == function({function.inputs[0]: int(not ramp_rising)}):
        raise PathError(f"{SDC}: driving cell {driver} does not pass an edge")

    vdd = corner.vdd
    low, high = (0.0, vdd) if ramp_rising else (vdd, 0.0)
    # The run lasts 2.5 times STA's arrival, so a path twice as slow as STA has it is still measured.
    stop = RAMP_START_NS + 2.5 * (path.arrival - path.origin) + 0.5
    lines = [f"* generated by tests/test_block_path.py: worst setup path {path.start} to {path.end} at {corner.name}",
             corner.header(pdk).rstrip()]
    lines += [f".include {cells[name].netlist.resolve()}" for name in CELLS]
    lines += [f"vdd VDD 0 {vdd:g}", "vss VSS 0 0",
              f"vramp ramp 0 pwl(0 {low:g} {RAMP_START_NS:g}n {low:g} {RAMP_START_NS + RAMP_NS:g}n {high:g})",
              f"xdriver ramp {nodes[path.start]} VDD VSS {driver}"]

    # cells on the path and their fan-out
    for number, name in enumerate(on_path + loads):
        cell, pins = instances[name]
        connections = [port if port in SUPPLIES else private[pins[port]] if port in cells[cell].outputs
                       and name in loads else nodes[pins[port]] for port in cells[cell].ports]
        lines.append(f"x{number} {' '.join(connections)} {cell}  $ {name}")

    # net loads and held levels
    loaded = [(net, nodes[net]) for net in driven] + list(private.items())
    for number, (net, name) in enumerate(loaded):
        load = totals[net] + (port_load if ports.get(net) == "output" else 0.0)
        lines.append(f"cnet{number} {name} 0 {load:.6g}p  $ {net}")
    for number, net in enumerate(held):
        lines.append(f"vheld{number} {nodes[net]} 0 dc {states[0][net] * vdd:g}  $ {net}")

    lines += [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=12"]
    for index, state in enumerate(states):
        lines += [f"alter vheld{number} dc = {state[net] * vdd:g}" for number, net in enumerate(held)]
        lines += [f"tran 1p {stop:.6g}n 0 {STEP_MAX_PS:g}p",
                  f"wrdata state{index}.txt v(ramp) " + " ".join(f"v({nodes[net]})" for net in driven)]
    lines += [".endc", ".end", ""]
    return Deck("\n".join(lines), driven, states, stop, vdd, ramp_rising)


# SIMULATION

@dataclass
class Result:
    arrival: float        # driving cell input to end point, ns
    port: float           # start point to end point, ns
    stages: list          # arrival at each path net, ns


def simulate(path, corner, folder, overrides=None, count=None):
    pdk = pdk_root()
    deck = build_deck(path, corner, pdk, overrides, count)
    run_ngspice(folder, deck.text, pdk, f"worst path {corner.name}")
    stages = stages_of(path)
    rising = [path.points[0].rising] + [stage.output_rising for stage in stages]

    results = {}
    for index, state in enumerate(deck.states):
        label = f"{folder / f'state{index}.txt'} ({condition(state)})"
        data = read_waveform(folder / f"state{index}.txt", label, len(deck.columns) + 2)
        time, ramp, waves = data[:, 0], data[:, 1], data[:, 2:].T
        after = RAMP_START_NS * 1e-9
        end = measure.delay(time, ramp, waves[-1], deck.vdd, deck.ramp_rising, rising[-1], after,
                            f"{label} {path.end}")
        arrivals = []
        for net, wave, net_rising in zip(deck.columns, waves, rising):
            measure.settled(time, wave, 0.0 if net_rising else deck.vdd, deck.vdd, after - QUIET_NS * 1e-9,
                            label=f"{label} {net} before the edge")
            measure.settled(time, wave, deck.vdd if net_rising else 0.0, deck.vdd, deck.stop * 1e-9,
                            label=f"{label} {net} at the end")
            arrivals.append(measure.delay(time, ramp, wave, deck.vdd, deck.ramp_rising, net_rising, after,
                                          f"{label} {net}") * 1e9)
        results[condition(state)] = Result(end * 1e9, end * 1e9 - arrivals[0], arrivals)
    return results


# TESTS

def corner_of(name):
    found = [corner for corner in read_corners() if corner.name.split("_")[0] == name]
    assert len(found) == 1, f"no single corner named {name}_* in the limits"
    return found[0]


@pytest.mark.parametrize("name", ["typ", "slow"])
def test_worst_setup_path_agrees_with_ngspice(tmp_path, name):
    path = read_path(worst_path(tmp_path, name))
    assert path.corner == name
    results = simulate(path, corner_of(name), tmp_path / "ngspice")
    state = slowest({key: result.arrival for key, result in results.items()})
    result = results[state]

    expected = path.arrival - path.origin
    expected_port = path.arrival - path.points[0].time
    stages = stages_of(path)
    table = "\n".join(f"  {net:24} STA {sta:7.4f} ns  ngspice {simulated:7.4f} ns" for net, sta, simulated in
                      zip(path_nets(path, stages, read_netlist(BLOCK / "final.v")[1]),
                          [path.points[0].time] + [stage.time for stage in stages], result.stages))
    summary = (f"{name}: {path.start} to {path.end}, slowest side state {state}\n{table}\n"
               f"  arrival: STA {expected:.4f} ns, ngspice {result.arrival:.4f} ns "
               f"({(result.arrival - expected) / expected:+.1%})\n"
               f"  port to port: STA {expected_port:.4f} ns, ngspice {result.port:.4f} ns "
               f"({(result.port - expected_port) / expected_port:+.1%})\n"
               + "".join(f"  side state {key}: arrival {other.arrival:.4f} ns\n" for key, other in results.items()))
    print(summary)
    assert result.arrival == pytest.approx(expected, rel=TOLERANCE), summary
    assert result.port == pytest.approx(expected_port, rel=TOLERANCE), summary


def test_path_that_never_switches_fails(tmp_path):
    path = read_path(worst_path(tmp_path, "typ"))
    _, instances = read_netlist(BLOCK / "final.v")
    last = stages_of(path)[-1]
    cell, pins = read_cell(last.cell, ROOT), instances[last.instance][1]
    quiet = cell.functions[last.output].side_states(last.pin)[1]
    assert quiet, f"{last.instance} ({last.cell}) has no controlling level on its other inputs"
    blocked = {pins[pin]: level for pin, level in quiet[0].items()}
    with pytest.raises(MeasureError, match=rf"{re.escape(path.end)} output: never crosses"):
        simulate(path, corner_of("typ"), tmp_path / "ngspice", overrides=blocked, count=1)


def test_garbled_path_report_fails():
    report = CASES / "garbled_path.txt"
    with pytest.raises(PathError, match=rf"garbled_path.txt line 14: cannot read '.*_058_/Y nand2_1'"):
        read_path(report)


def test_cut_and_missing_path_reports_fail(tmp_path):
    text = worst_path(tmp_path, "typ").read_text()
    cut = tmp_path / "cut.txt"
    cut.write_text(text[:text.index("data arrival time")].rpartition("\n")[0] + "\n")
    with pytest.raises(PathError, match=rf"{re.escape(str(cut))}: no 'data arrival time' line"):
        read_path(cut)
    with pytest.raises(PathError, match=rf"{re.escape(str(tmp_path / 'none.txt'))}: cannot read the path report"):
        read_path(tmp_path / "none.txt")


def test_swapped_edge_in_the_report_fails(tmp_path):
    report = worst_path(tmp_path, "typ")
    lines = report.read_text().splitlines()
    number = next(number for number, line in enumerate(lines) if re.search(r"[v^] \S+/Y \(", line))
    lines[number] = re.sub(r"([v^])( \S+/Y \()", lambda match: {"v": "^", "^": "v"}[match[1]] + match[2],
                           lines[number])
    swapped = tmp_path / "swapped.txt"
    swapped.write_text("\n".join(lines) + "\n")
    path = read_path(swapped)
    with pytest.raises(PathError, match=rf"{re.escape(str(swapped))}: no level of the other inputs"):
        build_deck(path, corner_of("typ"), pdk_root())


@pytest.mark.parametrize("delays, worst", [({"B&!C": 1.2, "!B&C": 1.3}, "!B&C"),
                                           ({"B&!C": 1.3, "!B&C": 1.2}, "B&!C")])
def test_slowest_side_state_in_either_order(delays, worst):
    assert slowest(delays) == worst
