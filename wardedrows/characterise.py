import json
import os
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from wardedrows import measure
from wardedrows.grid import CENTRE, LOADS_PF, LOWER, SLEWS_NS, UPPER
from wardedrows.liberty import write_library
from wardedrows.logic import Function, condition
from wardedrows.record import RecordError
from wardedrows.record import load as load_record
from wardedrows.record import path_of as record_file
from wardedrows.spice import Corner, pdk_root, read_corners, read_waveform, run_ngspice

ROOT = Path(__file__).resolve().parent.parent

# TRANSIENT
EDGE_START_NS = 1.0
SETTLE_NS = 6.0           # after each ramp; every window is checked for a settled output
STEP_MIN_PS, STEP_MAX_PS = 1.0, 5.0
STEPS_PER_RAMP = 40
SETTLE_SHARE = 0.02        # output within 2 % of VDD of its rail at the end of a window
TAIL_NS = 0.5              # simulated past the last window
QUIET_NS = 0.01            # before a ramp, where the circuit is at rest

SUPPLIES = ("VDD", "VSS")


class CharacteriseError(Exception):
    pass


# CELLS

@dataclass
class Cell:
    name: str
    ports: list
    inputs: list
    outputs: list
    functions: dict
    area_um2: float
    netlist: Path


def read_cell(name, root=ROOT, build=None):
    build = Path(build) if build else root / "build"
    netlist = build / "extracted" / f"{name}.spice"
    record_path = record_file(name, root)
    lef_path = build / "lef" / f"{name}.lef"

    ports = _subckt_ports(netlist, name)
    try:
        record = load_record(record_path, name)
    except RecordError as error:
        raise CharacteriseError(str(error)) from None
    outputs, texts = record.outputs, record.functions

    missing = [pin for pin in outputs + list(SUPPLIES) if pin not in ports]
    if missing:
        raise CharacteriseError(f"{netlist}: {name} has no port {' '.join(missing)}")
    inputs = [pin for pin in ports if pin not in outputs and pin not in SUPPLIES]

    functions = {}
    for text in texts:
        function = Function(text, inputs, label=f"{record_path} function")
        if function.output not in outputs:
            raise CharacteriseError(f"{record_path}: function of {function.output}, which is not an output")
        functions[function.output] = function
    unset = [pin for pin in outputs if pin not in functions]
    if unset:
        raise CharacteriseError(f"{record_path}: no function for {' '.join(unset)}")

    return Cell(name, ports, inputs, outputs, functions, _lef_area(lef_path, name), netlist)


def _subckt_ports(path, name):
    try:
        text = path.read_text()
    except OSError as error:
        raise CharacteriseError(f"{path}: cannot read the extracted netlist ({error.strerror}); "
                                f"run signoff extract first") from None
    match = re.search(rf"^\.subckt\s+{re.escape(name)}\s+([^\n]*)$", text, re.IGNORECASE | re.MULTILINE)
    if not match or not re.search(rf"^\.ends\b", text, re.IGNORECASE | re.MULTILINE):
        raise CharacteriseError(f"{path}: no complete .subckt {name}")
    return match.group(1).split()


def _lef_area(path, name):
    try:
        text = path.read_text()
    except OSError as error:
        raise CharacteriseError(f"{path}: cannot read the LEF of {name} ({error.strerror})") from None
    match = re.search(rf"MACRO\s+{re.escape(name)}\b.*?\bSIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", text, re.DOTALL)
    if not match:
        raise CharacteriseError(f"{path}: no SIZE for MACRO {name}")
    return round(float(match.group(1)) * float(match.group(2)), 6)


# JOBS

@dataclass
class Job:
    cell: Cell
    corner: Corner
    pin: str
    output: str
    side: dict
    switching: bool
    slew_index: int
    load_indices: list
    folder: Path = None
    results: list = field(default_factory=list)

    @property
    def name(self):
        side = "_".join(f"{pin}{level}" for pin, level in self.side.items()) or "alone"
        return f"{self.pin}_{self.output}_{side}_s{self.slew_index}"


def jobs_for(cell, corner, out):
    jobs = []
    for output, function in cell.functions.items():
        for pin in cell.inputs:
            switching, quiet = function.side_states(pin)
            for side in switching:
                for slew in range(len(SLEWS_NS)):
                    jobs.append(Job(cell, corner, pin, output, side, True, slew, list(range(len(LOADS_PF)))))
            for side in quiet:
                for slew in range(len(SLEWS_NS)):
                    jobs.append(Job(cell, corner, pin, output, side, False, slew, [CENTRE]))
    for job in jobs:
        job.folder = Path(out) / corner.name / cell.name / job.name
    return jobs


def ramp_ns(slew_ns):
    return slew_ns / (UPPER - LOWER)


def edges(slew_ns):
    ramp = ramp_ns(slew_ns)
    first = EDGE_START_NS
    second = first + ramp + SETTLE_NS
    return first, second, second + ramp + SETTLE_NS


def deck(job, pdk):
    cell, corner = job.cell, job.corner
    vdd = corner.vdd
    ramp = ramp_ns(SLEWS_NS[job.slew_index])
    first, second, stop = edges(SLEWS_NS[job.slew_index])
    step_ps = min(max(ramp * 1000 / STEPS_PER_RAMP, STEP_MIN_PS), STEP_MAX_PS)

    lines = [f"* {cell.name} {job.pin} to {job.output} at {corner.name}, input slew {SLEWS_NS[job.slew_index]} ns",
             corner.header(pdk).rstrip(),
             f".include {cell.netlist.resolve()}",
             f"vdd VDD 0 {vdd:g}",
             "vss VSS 0 0",
             f"vin {job.pin} 0 pwl(0 0 {first:g}n 0 {first + ramp:.6g}n {vdd:g} "
             f"{second:.6g}n {vdd:g} {second + ramp:.6g}n 0)"]
    for pin, level in job.side.items():
        lines.append(f"v{pin} {pin} 0 {vdd * level:g}")
    lines.append(f"x1 {' '.join(cell.ports)} {cell.name}")
    for output in cell.outputs:
        lines.append(f"c{output} {output} 0 {LOADS_PF[CENTRE]:g}p")

    lines += [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=12"]
    for index in job.load_indices:
        lines += [f"alter c{job.output} = {LOADS_PF[index]:g}p",
                  f"tran 1p {stop + TAIL_NS:.6g}n 0 {step_ps:.3g}p",
                  f"wrdata load{index}.txt v({job.pin}) v({job.output}) i(vdd) i(vin)"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def measure_edge(time, source, target, supply, driver, vdd, load_pf, window, input_rising, output_rising,
                 label):
    """Delay, slew, internal energy and input charge of one input edge, in ns, pJ and pC."""
    start, end = window
    before, after = start - QUIET_NS * 1e-9, end - QUIET_NS * 1e-9
    if output_rising is not None:
        delay = measure.delay(time, source, target, vdd, input_rising, output_rising, start, label)
        slew = measure.slew(time, target, vdd, output_rising, start, LOWER, UPPER, label)
        final = vdd if output_rising else 0.0
    else:
        delay = slew = None
        final = measure.value(time, target, before, f"{label} output before the ramp")
    measure.settled(time, target, final, vdd, after, SETTLE_SHARE, label)

    # ngspice gives a source's current into its positive node, so delivered power is -v * i.
    # Leakage is read just before each ramp, since the sample at the ramp's start already carries its current.
    leakage = 0.5 * (measure.value(time, supply, before, f"{label} supply before the ramp")
                     + measure.value(time, supply, after, f"{label} supply at the end"))
    energy = -vdd * (measure.integral(time, supply, start, end, label) - leakage * (end - start))
    if output_rising:
        energy -= load_pf * 1e-12 * vdd * vdd
    charge = -measure.integral(time, driver, start, end, label)
    return {"delay": None if delay is None else delay * 1e9,
            "slew": None if slew is None else slew * 1e9,
            "energy": energy * 1e12,
            "charge": charge * 1e12}


def run_job(job, pdk):
    label = f"{job.cell.name} {job.pin} {job.corner.name} {job.name}"
    run_ngspice(job.folder, deck(job, pdk), pdk, label)
    vdd = job.corner.vdd
    first, second, stop = edges(SLEWS_NS[job.slew_index])
    function = job.cell.functions[job.output]
    rises_with_input = function({**job.side, job.pin: 1})
    windows = {True: (first * 1e-9, second * 1e-9), False: (second * 1e-9, stop * 1e-9)}

    results = []
    for index in job.load_indices:
        time, source, target, supply, driver = read_waveform(job.folder / f"load{index}.txt", label, 5).T
        entry = {"load": index}
        for input_rising, window in windows.items():
            output_rising = (rises_with_input == input_rising) if job.switching else None
            edge = "rise" if input_rising else "fall"
            entry[edge] = measure_edge(time, source, target, supply, driver, vdd, LOADS_PF[index], window,
                                       input_rising, output_rising, f"{label} load {index} input {edge}")
        results.append(entry)
    job.results = results
    return job


def leakage(cell, corner, out, pdk):
    folder = Path(out) / corner.name / cell.name / "leakage"
    states = list(cell.functions[cell.outputs[0]].states())
    lines = [f"* {cell.name} leakage at {corner.name}", corner.header(pdk).rstrip(),
             f".include {cell.netlist.resolve()}", f"vdd VDD 0 {corner.vdd:g}", "vss VSS 0 0"]
    lines += [f"v{pin} {pin} 0 0" for pin in cell.inputs]
    lines.append(f"x1 {' '.join(cell.ports)} {cell.name}")
    lines += [".control", "option numdgt=12"]
    for number, state in enumerate(states):
        lines += [f"alter v{pin} dc = {corner.vdd * level:g}" for pin, level in state.items()]
        lines += ["op", f"echo state {number} $&i(vdd)"]
    lines += [".endc", ".end", ""]
    output = run_ngspice(folder, "\n".join(lines), pdk, f"{cell.name} leakage {corner.name}")

    found = dict(re.findall(r"^state (\d+) (\S+)$", output, re.MULTILINE))
    powers = []
    for number, state in enumerate(states):
        try:
            current = float(found[str(number)])
        except (KeyError, ValueError):
            raise CharacteriseError(f"{folder / 'deck.sp'}: no supply current for state {condition(state)}") from None
        powers.append({"when": condition(state), "nw": -current * corner.vdd * 1e9})
    return powers


# TABLES

def tables(cell, corner, jobs, powers):
    """The Liberty data of one cell at one corner from its finished jobs."""
    pins = {}
    for pin in cell.inputs:
        charges = {"rise": [], "fall": []}
        for job in jobs:
            if job.pin != pin or job.slew_index != CENTRE:
                continue
            for entry in job.results:
                if entry["load"] == CENTRE:
                    for edge in charges:
                        charges[edge].append(abs(entry[edge]["charge"]) / corner.vdd)
        if not charges["rise"]:
            raise CharacteriseError(f"{cell.name} {corner.name}: no run gives the capacitance of {pin}")
        pins[pin] = {"rise_capacitance": max(charges["rise"]), "fall_capacitance": max(charges["fall"])}

    arcs = []
    for output, function in cell.functions.items():
        for pin in cell.inputs:
            arcs.append(_arc(cell, corner, jobs, function, pin, output))

    hidden = []
    for output, function in cell.functions.items():
        for pin in cell.inputs:
            for side in function.side_states(pin)[1]:
                rise, fall = [], []
                for slew in range(len(SLEWS_NS)):
                    job = _find(jobs, pin, output, side, slew, cell, corner)
                    rise.append(job.results[0]["rise"]["energy"])
                    fall.append(job.results[0]["fall"]["energy"])
                hidden.append({"pin": pin, "when": condition(side), "rise": rise, "fall": fall})

    return {"cell": cell.name, "area": cell.area_um2, "inputs": cell.inputs, "outputs": cell.outputs,
            "functions": {output: function.expression for output, function in cell.functions.items()},
            "pins": pins, "arcs": arcs, "hidden_power": hidden, "leakage": powers}


def _find(jobs, pin, output, side, slew, cell, corner):
    for job in jobs:
        if (job.pin, job.output, job.side, job.slew_index) == (pin, output, side, slew):
            return job
    raise CharacteriseError(f"{cell.name} {corner.name}: no run for {pin} to {output} "
                            f"with {condition(side) or 'no side inputs'} at slew {SLEWS_NS[slew]} ns")


def _arc(cell, corner, jobs, function, pin, output):
    """Per table point, the side state with the longest delay gives the delay and slew; energy is
    the mean over the side states, as power analysis takes it for an arc with no condition."""
    sense = function.sense(pin)
    switching = function.side_states(pin)[0]
    size = (len(SLEWS_NS), len(LOADS_PF))
    arc = {"pin": pin, "output": output, "sense": sense}
    for output_edge in ("rise", "fall"):
        delay, slew, energy = np.zeros(size), np.zeros(size), np.zeros(size)
        worst = np.full(size, -np.inf)
        for side in switching:
            rises_with_input = function({**side, pin: 1})
            input_edge = "rise" if rises_with_input == (output_edge == "rise") else "fall"
            for slew_index in range(len(SLEWS_NS)):
                job = _find(jobs, pin, output, side, slew_index, cell, corner)
                for entry in job.results:
                    point = (slew_index, entry["load"])
                    edge = entry[input_edge]
                    energy[point] += edge["energy"] / len(switching)
                    if edge["delay"] > worst[point]:
                        worst[point] = edge["delay"]
                        delay[point], slew[point] = edge["delay"], edge["slew"]
        if not np.all(np.isfinite(worst)):
            raise CharacteriseError(f"{cell.name} {corner.name}: {pin} to {output} {output_edge} has empty points")
        arc[f"cell_{output_edge}"] = delay.tolist()
        arc[f"{output_edge}_transition"] = slew.tolist()
        arc[f"{output_edge}_power"] = energy.tolist()
    return arc


# DRIVER

def characterise(cells, root=ROOT, out=None, workers=None, corners=None, library_folder=None):
    out = Path(out) if out else root / "build" / "characterise"
    corners = corners or read_corners()
    library_folder = Path(library_folder) if library_folder else root / "build" / "lib"

    # A failed run must not leave an older library looking current.
    for corner in corners:
        (library_folder / f"wardedrows_{corner.name}.lib").unlink(missing_ok=True)

    pdk = pdk_root()
    models = [read_cell(name, root) for name in cells]
    workers = workers or len(os.sched_getaffinity(0))

    written = []
    for corner in corners:
        jobs = [job for cell in models for job in jobs_for(cell, corner, out)]
        with ThreadPoolExecutor(max_workers=workers) as pool:
            finished = list(pool.map(lambda job: run_job(job, pdk), jobs))
            powers = list(pool.map(lambda cell: leakage(cell, corner, out, pdk), models))

        data = [tables(cell, corner, [job for job in finished if job.cell is cell], power)
                for cell, power in zip(models, powers)]
        (out / corner.name).mkdir(parents=True, exist_ok=True)
        (out / corner.name / "tables.json").write_text(json.dumps(data, indent=1))
        written.append(write_library(corner, data, library_folder))
    return written
