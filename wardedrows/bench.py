import os
from dataclasses import dataclass, field
from pathlib import Path

from wardedrows.netlist import NetlistError, short_wires, spice_ports, spice_subckt
from wardedrows.record import RecordError
from wardedrows.record import load as load_record
from wardedrows.spice import pdk_root, read_corners, read_waveform, run_ngspice

ROOT = Path(__file__).resolve().parent.parent

# TIME BASE, in ns
# A case starts with CLK low, judges the capture at its edge T0 and reads Q at the next edge.
CLOCK_NS = 25.0
EDGE_NS = 0.1                   # 0 to 100 % ramp of every input
T0_NS = 16.0
E2_NS = T0_NS + CLOCK_NS
STOP_NS = E2_NS + EDGE_NS
# Largest time step of each kind of run. 50 ps moved T_s2 by 2 ps against 10 ps. The critical-charge
# runs take 100 ps, which left every storage node's figure as at 50 ps (doc/qcrit.rst, Time step).
STEP_PS = {"timing": 10, "other": 50, "strike": 100}
LOAD_FF = 10.0                  # on Q, the centre load of the Liberty tables
RAIL_SHARE = 0.1                # a judged level must lie this close to a rail

PORTS = ("CLK", "D", "SI", "SE", "Q", "VDD", "VSS")
SENSES = ("rise", "fall")       # of D, from 0 and from 1
SAMPLED_ROLES = {"mux", "data", "sync1", "sync2", "slave", "PH2", "LA", "LB"}


class BenchError(Exception):
    pass


# INPUTS

@dataclass
class Bench:
    """One corner of one cell: where its netlist is, how it is simulated and which nets it probes."""
    cell: str
    ports: list
    netlist: Path
    header: str
    vdd: float
    corner: str
    out: Path
    pdk: Path
    nets: dict                  # role to net, from the record's sampling section
    stated: dict                # setup_ns and hold_ns at this corner, each by sense of D, or empty
    workers: int = 1

    @property
    def sampled(self):
        """True for a cell with Sync chains and sample latches, False for a plain flip-flop."""
        return "sync1" in self.nets


def read_record(path, cell, corner):
    path = Path(path)
    try:
        section = load_record(path, cell).sampling
    except RecordError as error:
        raise BenchError(str(error)) from None
    if not section:
        raise BenchError(f"{path}: no sampling section")
    nets = {}
    for role in ("mux", "data", "sync1", "sync2", "slave"):
        if role in section:
            nets[role] = str(section[role])
    for name, net in (section.get("latches") or {}).items():
        nets[name] = str(net)
    if nets and set(nets) != SAMPLED_ROLES:
        missing = sorted(SAMPLED_ROLES - set(nets))
        raise BenchError(f"{path}: sampling section lacks {' '.join(missing)}")
    stated = (section.get("stated") or {}).get(corner) or {}
    return nets, {key: stated_senses(path, corner, key, value) for key, value in stated.items()}


def stated_senses(path, corner, key, value):
    """A stated setup or hold for D rising and for D falling: one number of ns for both, or a rise
    and a fall."""

    def number(item):
        return isinstance(item, (int, float)) and not isinstance(item, bool)

    if key not in ("setup_ns", "hold_ns"):
        raise BenchError(f"{path}: stated {key} at {corner} is neither setup_ns nor hold_ns")
    if number(value):
        return dict.fromkeys(SENSES, float(value))
    if isinstance(value, dict) and set(value) == set(SENSES) and all(number(value[sense]) for sense in SENSES):
        return {sense: float(value[sense]) for sense in SENSES}
    raise BenchError(f"{path}: stated {key} at {corner} is not a number of ns, nor a rise and a fall in ns")


def check_nets(bench, named=None, where=""):
    """The cell's ports, once every named net (pairs of net and role, by default the sampling roles) is a
    net of the netlist and the cell has the flip-flop's ports. ngspice reads an absent probe as an error
    too late, and strikes an absent net without a word."""
    try:
        ports, nets = spice_ports(bench.netlist, bench.cell)
    except NetlistError as error:
        raise BenchError(str(error)) from None
    if named is None:
        named = [(net, role) for role, net in bench.nets.items()]
    for net, role in named:
        if net.upper() not in nets:
            raise BenchError(f"{bench.netlist}: net {net} ({role}){where} is not a net of {bench.cell}")
    for port in PORTS:
        if port not in ports:
            raise BenchError(f"{bench.netlist}: {bench.cell} has no port {port}")
    return ports


# CASES

@dataclass
class Case:
    """One transient: D starts at data[0][1] and takes each later level at its time (50 % point, ns).

    CLK rises at first_edge and every clock period after it."""
    name: str
    data: list
    first_edge: float = T0_NS
    stop_ns: float = STOP_NS
    step: str = "other"
    waves: dict = field(default_factory=dict)
    label: str = ""


def pwl(points, vdd):
    """PWL text of a waveform given by its levels and the 50 % times of its changes."""
    text = [f"0 {points[0][1] * vdd:g}"]
    for time, level in points[1:]:
        start = time - EDGE_NS / 2
        if start <= 0:
            raise BenchError(f"an input change at {time:g} ns is too early for its {EDGE_NS:g} ns ramp")
        text.append(f"{start:.6g}n {(1 - level) * vdd:g} {start + EDGE_NS:.6g}n {level * vdd:g}")
    return "pwl(" + " ".join(text) + ")"


def clock_pwl(first_edge, stop_ns, vdd):
    points = [(0.0, 0)]
    edge = first_edge
    while edge < stop_ns:
        points.append((edge, 1))
        if edge + CLOCK_NS / 2 < stop_ns:
            points.append((edge + CLOCK_NS / 2, 0))
        edge += CLOCK_NS
    return pwl(points, vdd)


def deck(bench, case, ports, probes, title, options=(), extra=(), supply=False):
    """The flip-flop with CLK and D driven, SI and SE low and Q loaded, writing the probed voltages and,
    with supply, the current of VDD."""
    columns = [f"v({probe})" for probe in probes] + (["i(vdd)"] if supply else [])
    lines = [f"* {title} {bench.cell} {case.name} at {bench.corner}",
             bench.header.rstrip(),
             f".include {Path(bench.netlist).resolve()}",
             f"vdd VDD 0 {bench.vdd:g}",
             "vss VSS 0 0",
             f"vclk CLK 0 {clock_pwl(case.first_edge, case.stop_ns, bench.vdd)}",
             f"vd D 0 {pwl(case.data, bench.vdd)}",
             "vsi SI 0 0",
             "vse SE 0 0",
             f"xdut {' '.join(ports)} {bench.cell}",
             f"cq Q 0 {LOAD_FF:g}f",
             *extra,
             ".control", "set wr_singlescale", "set wr_vecnames", " ".join(["option numdgt=12", *options]),
             f"tran 1p {case.stop_ns:.6g}n 0 {STEP_PS[case.step]}p",
             "wrdata waves.txt " + " ".join(columns),
             ".endc", ".end", ""]
    return "\n".join(lines)


def run_case(bench, case, ports, probes, title, options=(), extra=(), supply=False):
    """Runs one case and keeps its waveforms in ns under each probe's net name, and VDD's current as supply."""
    folder = bench.out / case.name
    label = f"{bench.cell} {case.name} at {bench.corner}"
    run_ngspice(folder, deck(bench, case, ports, probes, title, options, extra, supply), bench.pdk, label)
    data = read_waveform(folder / "waves.txt", label, len(probes) + (2 if supply else 1), 100)
    case.waves = {"time": data[:, 0] * 1e9}
    for index, probe in enumerate(probes):
        case.waves[probe.split(".")[-1]] = data[:, index + 1]
    if supply:
        case.waves["supply"] = data[:, -1]
    case.label = label
    return case


# COMMAND LINE

def add_options(parser, out):
    parser.add_argument("cell")
    parser.add_argument("--record", help="cell record (default cells/CELL.yaml)")
    parser.add_argument("--netlist", help="run outside signoff on this netlist, at --corner")
    parser.add_argument("--corner")
    parser.add_argument("--out", default=out)
    parser.add_argument("--workers", type=int)


def record_of(options):
    return options.record or ROOT / "cells" / f"{options.cell}.yaml"


def check_options(options):
    if options.netlist and not options.corner:
        raise BenchError("--netlist needs --corner")


def make_bench(cell, record, netlist, corner, out, workers=None):
    """Outside signoff on a netlist at a corner of the limits file, under signoff from its variables."""
    if netlist:
        return bench_from_corner(cell, netlist, record, corner, out, workers)
    return bench_from_signoff(cell, record, out, workers)


# Pieces of extracted wire joined by less than this are simulated as one node. A piece holds a few
# fF at most, so R x C stays under 0.1 ps against the 1 ps time step, and a run of the RC-extracted
# sdffv_1 takes a third of the time (doc/qcrit.rst, "Extracted netlist").
WIRE_SHORT_OHMS = 30


def simulated(netlist, cell, folder):
    """The netlist that the decks include: an RC extraction with its short wire pieces joined, and
    any other netlist as it is."""
    try:
        elements = spice_subckt(netlist, cell)[1]
        if not any(line.split()[0][0].lower() == "r" for line in elements):
            return Path(netlist)
        out = Path(folder) / f"{cell}.wires.spice"
        short_wires(netlist, cell, WIRE_SHORT_OHMS, out)
    except NetlistError as error:
        raise BenchError(str(error)) from None
    return out


def bench_from_signoff(cell, record, out=None, workers=None):
    """The corner, header and netlist that signoff hands a command bench."""
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_DIR")
               if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{' '.join(missing)} not set; the bench runs under signoff")
    header_path = Path(os.environ["SIGNOFF_HEADER"])
    try:
        header = header_path.read_text()
    except OSError as error:
        raise BenchError(f"{header_path}: cannot read the header ({error})") from None
    corner = os.environ["SIGNOFF_CORNER"]
    nets, stated = read_record(record, cell, corner)
    folder = Path(out or os.environ["SIGNOFF_DIR"])
    netlist = simulated(os.environ["SIGNOFF_NETLIST"], cell, folder)
    return Bench(cell, [], netlist, header, float(os.environ["SIGNOFF_VDD"]),
                 corner, folder / "runs", pdk_root(), nets, stated,
                 workers or len(os.sched_getaffinity(0)))


def bench_from_corner(cell, netlist, record, corner_name, out, workers=None):
    """The same bench outside signoff, with the corners of the limits file."""
    corners = {corner.name: corner for corner in read_corners()}
    root = pdk_root()
    if corner_name not in corners:
        raise BenchError(f"no corner {corner_name} in the limits file")
    corner = corners[corner_name]
    nets, stated = read_record(record, cell, corner_name)
    netlist = simulated(netlist, cell, Path(out) / corner_name)
    return Bench(cell, [], netlist, corner.header(root), corner.vdd, corner_name, Path(out) / corner_name,
                 root, nets, stated, workers or len(os.sched_getaffinity(0)))
