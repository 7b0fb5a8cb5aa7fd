#!/usr/bin/env python3
"""Delay, slew, energy and sites of candidate delay stages for the sdffv_1 chains, at both corners."""
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from wardedrows.measure import MeasureError, crossing, integral, settled, slew  # noqa: E402
from wardedrows.spice import SpiceError, pdk_root, read_corners, read_waveform, run_ngspice  # noqa: E402
from wardedrows.template import Template  # noqa: E402

OUT = Path("/tmp/delay_stages")
WORKERS = 4

# BENCH
PERIOD_NS = 25.0
EDGE_NS = 0.1
START_NS = 1.0
CYCLES = 6
MEASURED = (2, 3)          # cycles; the ones before let a lopsided chain reach its steady pulse width
WIRE_FF = 2.0
LENGTH = 8
MIDDLE = (3, 4, 5, 6)
MAX_STEP_PS = 5
SETTLE_SHARE = 0.05
PERIODIC_SHARE = 0.01

# TARGETS AT TYPICAL
SYNC_TARGETS = (("Sync1", 1.25), ("Sync2", 2.4))
DATA_TARGET_NS = 2.9
DATA_MARGIN_NS = 0.3
SAMPLE_GAP_NS = 1.1        # T_s3 = Sync2 - Sync1
SAMPLE_SKEW_NS = 0.15      # T_s2 - T_s3
SLEW_LIMIT_NS = 1.5
LONGEST = 60


class StudyError(Exception):
    pass


# STAGES

@dataclass(frozen=True)
class Device:
    w: float
    l: float
    gate: str = "in"


@dataclass(frozen=True)
class Stage:
    nmos: tuple        # output to VSS
    pmos: tuple        # output to VDD


@dataclass(frozen=True)
class Candidate:
    name: str
    unit: tuple        # stages repeated along the chain
    data: str = None   # candidate for the data line where this one times the lead wave only


def inverter(wn, ln, wp, lp, count=1):
    return Stage((Device(wn, ln),) * count, (Device(wp, lp),) * count)


def starved(n_starver=None, p_starver=None, inner=(0.3, 0.45, 0.6, 0.4)):
    wn, ln, wp, lp = inner
    nmos = (Device(wn, ln),) + ((Device(*n_starver, "on"),) if n_starver else ())
    pmos = (Device(wp, lp),) + ((Device(*p_starver, "on"),) if p_starver else ())
    return Stage(nmos, pmos)


DRIVER = inverter(0.8, 0.45, 1.6, 0.4)

CANDIDATES = (
    Candidate("trial_n0p6_p1p6_l2", (inverter(0.6, 2.0, 1.6, 2.0),)),
    Candidate("narrow_l2", (inverter(0.3, 2.0, 0.6, 2.0),)),
    Candidate("narrow_l3", (inverter(0.3, 3.0, 0.6, 3.0),)),
    Candidate("narrow_l4", (inverter(0.3, 4.0, 0.6, 4.0),)),
    Candidate("starved_l2", (starved((0.3, 2.0), (0.9, 2.0)),)),
    Candidate("starved_l4", (starved((0.3, 4.0), (0.9, 4.0)),)),
    Candidate("starved_l6", (starved((0.3, 6.0), (0.9, 6.0)),)),
    Candidate("stacked2_l1", (inverter(0.3, 1.0, 0.6, 1.0, 2),)),
    Candidate("stacked3_l1", (inverter(0.3, 1.0, 0.6, 1.0, 3),)),
    Candidate("stacked2_l2", (inverter(0.3, 2.0, 0.6, 2.0, 2),)),
    Candidate("thin_n2_p1", (inverter(0.3, 2.0, 0.3, 1.0),)),
    Candidate("thin_n2p5_p1", (inverter(0.3, 2.5, 0.3, 1.0),)),
    Candidate("thin_n3_p1", (inverter(0.3, 3.0, 0.3, 1.0),)),
    Candidate("thin_n3_p1p5", (inverter(0.3, 3.0, 0.3, 1.5),)),
    Candidate("thin_n3p5_p1p2", (inverter(0.3, 3.5, 0.3, 1.2),)),
    Candidate("mid_n2p5_p1p5", (inverter(0.3, 2.5, 0.45, 1.5),)),

    # Pairs that are slow only on the wave started by the CLK rise: the first stage pulls up through a long
    # PMOS, the second pulls down through a long NMOS, and the other edge is fast. They suit the Sync chains
    # only, so the data line is sized from the named symmetric stage with the same long devices.
    Candidate("skew_p1p2_n3p5", (inverter(0.3, 0.45, 0.3, 1.2), inverter(0.3, 3.5, 0.3, 0.4)), "thin_n3p5_p1p2"),
    Candidate("skew_p1_n3", (inverter(0.3, 0.45, 0.3, 1.0), inverter(0.3, 3.0, 0.3, 0.4)), "thin_n3_p1"),
    Candidate("skew_starved_l4", (starved(p_starver=(0.9, 4.0)), starved(n_starver=(0.3, 4.0))), "starved_l4"),
)


def describe(stage):
    def side(devices):
        return "+".join(f"{d.w:g}/{d.l:g}" + ("(on)" if d.gate == "on" else "") for d in devices)
    return f"N {side(stage.nmos)}, P {side(stage.pmos)}"


# SITES

def fingers(device, kind, template):
    return max(1, math.ceil(round(device.w * 1000 / template.max_width[kind], 9)))


def row_length(devices, kind, template):
    """Gate edge to gate edge of one stage's diffusion row, contacted ends included, in nm."""
    counts = [fingers(device, kind, template) for device in devices]
    length = 2 * template.end
    for index, (device, count) in enumerate(zip(devices, counts)):
        length += count * round(device.l * 1000) + (count - 1) * template.contacted
        if index:
            shared_plain = counts[index - 1] == 1 and count == 1
            length += template.plain if shared_plain else template.contacted
    return length


def sites_per_stage(candidate, template):
    """A unit of several stages puts all its NMOS in one row and all its PMOS in the other."""
    nmos = sum(row_length(stage.nmos, "nmos", template) for stage in candidate.unit)
    pmos = sum(row_length(stage.pmos, "pmos", template) for stage in candidate.unit)
    half_sites = -(-max(nmos, pmos) // (template.site // 2))
    return half_sites / 2 / len(candidate.unit)


# DECK

def stage_lines(stage, label, source, target, supply, template):
    lines = []
    for kind, devices, rail, bulk, on in (("nmos", stage.nmos, "0", "0", supply),
                                          ("pmos", stage.pmos, supply, supply, "0")):
        nodes = [target] + [f"{label}_{kind[0]}{index}" for index in range(1, len(devices))] + [rail]
        for index, device in enumerate(devices):
            gate = source if device.gate == "in" else on
            lines.append(f"x{label}_{kind[0]}{index} {nodes[index]} {gate} {nodes[index + 1]} {bulk} "
                         f"{template.model[kind]} w={device.w:g}u l={device.l:g}u "
                         f"ng={fingers(device, kind, template)}")
    return lines


def deck(candidate, corner, pdk, template):
    vdd = corner.vdd
    high_ns = PERIOD_NS / 2 - EDGE_NS
    stop_ns = START_NS + CYCLES * PERIOD_NS
    lines = [f"* delay chain of {candidate.name} at {corner.name}", corner.header(pdk).rstrip(),
             f"vclk clk 0 pulse(0 {vdd:g} {START_NS:g}n {EDGE_NS:g}n {EDGE_NS:g}n {high_ns:g}n {PERIOD_NS:g}n)",
             f"vdriver supply0 0 {vdd:g}"]
    lines += stage_lines(DRIVER, "driver", "clk", "n0", "supply0", template)

    for k in range(1, LENGTH + 1):
        stage = candidate.unit[(k - 1) % len(candidate.unit)]
        lines.append(f"vs{k} supply{k} 0 {vdd:g}")
        lines += stage_lines(stage, f"s{k}", f"n{k - 1}", f"n{k}", f"supply{k}", template)
        lines.append(f"cwire{k} n{k} 0 {WIRE_FF:g}f")

    lines.append(f"vload supply_load 0 {vdd:g}")
    lines += stage_lines(DRIVER, "load", f"n{LENGTH}", "load_out", "supply_load", template)

    voltages = " ".join(f"v(n{k})" for k in range(LENGTH + 1))
    currents = " ".join(f"i(vs{k})" for k in range(1, LENGTH + 1))
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
              f"tran 1p {stop_ns:g}n 0 {MAX_STEP_PS}p",
              f"wrdata chain.txt {voltages} {currents}", ".endc", ".end", ""]
    return "\n".join(lines)


# MEASUREMENT

def rises(k, edge):
    """Stage k's output rises on the wave started by the CLK rise (lead) when k is odd."""
    return (k % 2 == 1) == (edge == "lead")


def measure_chain(candidate, corner, folder):
    data = read_waveform(folder / "chain.txt", f"{candidate.name} {corner.name}", 2 * LENGTH + 2, 100)
    time = data[:, 0]
    node = {k: data[:, 1 + k] for k in range(LENGTH + 1)}
    supply = {k: data[:, 1 + LENGTH + k] for k in range(1, LENGTH + 1)}
    vdd = corner.vdd
    period = PERIOD_NS * 1e-9
    size = len(candidate.unit)

    delays, slews, lead_times = {}, {}, {}
    for cycle in MEASURED:
        for edge in ("lead", "trail"):
            anchor = (START_NS + cycle * PERIOD_NS + (PERIOD_NS / 2 if edge == "trail" else 0)) * 1e-9
            label = f"cycle {cycle} {edge}"
            before = crossing(time, node[0], vdd / 2, edge == "trail", anchor, f"{label} n0")
            for k in range(1, LENGTH + 1):
                rising = rises(k, edge)
                moment = crossing(time, node[k], vdd / 2, rising, before, f"{label} n{k}")
                if k in MIDDLE:
                    key = ((k - 1) % size, rising)
                    delays.setdefault(key, []).append(moment - before)
                    slews.setdefault(key, []).append(
                        slew(time, node[k], vdd, rising, moment - period / 2, label=f"{label} n{k} slew"))
                    if cycle == MEASURED[0] and edge == "lead":
                        lead_times[k] = moment
                before = moment

    # Each stage has its own supply, so one period of its current holds its own short-circuit charge and the
    # charge of everything on its output, the next stage's gate included. The window starts halfway between
    # the stage's trail and lead crossings, where its output should be near rest, and two periods must agree.
    energies = {}
    for k in MIDDLE:
        lead = lead_times[k]
        start = 0.5 * (lead + crossing(time, node[k], vdd / 2, not rises(k, "lead"), lead - period, f"n{k} trail"))
        resting = 0.0 if rises(k, "lead") else vdd
        cycle_energies = []
        for cycle in range(2):
            begin, end = start + cycle * period, start + (cycle + 1) * period
            for moment in (begin, end):
                settled(time, node[k], resting, vdd, moment, SETTLE_SHARE, f"n{k} between edges")
            cycle_energies.append(-vdd * integral(time, supply[k], begin, end, f"vs{k}") * 1e12)
        first, second = cycle_energies
        if not first > 0 or abs(first - second) > PERIODIC_SHARE * first:
            raise StudyError(f"stage {k} takes {first:.5g} pJ and then {second:.5g} pJ a cycle")
        energies.setdefault((k - 1) % size, []).append(0.5 * (first + second))

    for key, values in delays.items():
        if min(values) <= 0:
            raise StudyError(f"a delay of {min(values) * 1e9:.4g} ns at position {key}")
    return {"delay": {key: float(np.mean(values)) * 1e9 for key, values in delays.items()},
            "slew": {key: float(np.mean(values)) * 1e9 for key, values in slews.items()},
            "energy": {key: float(np.mean(values)) for key, values in energies.items()},
            "spread": max((max(values) - min(values)) / np.mean(values)
                          for values in [*delays.values(), *energies.values()])}


def run(job):
    candidate, corner, pdk, template = job
    folder = OUT / candidate.name / corner.name
    try:
        run_ngspice(folder, deck(candidate, corner, pdk, template), pdk, f"{candidate.name} {corner.name}")
        return candidate.name, corner.name, measure_chain(candidate, corner, folder)
    except (MeasureError, StudyError) as error:
        raise StudyError(f"{folder}: {error}") from None


# CHAINS

@dataclass
class Measured:
    candidate: Candidate
    sites: float
    results: dict      # corner name -> measure_chain result

    def delay(self, corner, count, edge):
        size = len(self.candidate.unit)
        return sum(self.results[corner]["delay"][((k - 1) % size, rises(k, edge))] for k in range(1, count + 1))

    def both(self, corner, count):
        return min(self.delay(corner, count, "lead"), self.delay(corner, count, "trail"))

    def energy(self, corner, count):
        size = len(self.candidate.unit)
        return sum(self.results[corner]["energy"][(k - 1) % size] for k in range(1, count + 1))

    def chain_sites(self, count):
        return math.ceil(2 * count * self.sites) / 2


def smallest(test, label):
    for count in range(1, LONGEST + 1):
        if test(count):
            return count
    raise StudyError(f"{label}: no chain of up to {LONGEST} stages meets its target")


def size_data(measured, data, sync2_count, typ, slow):
    """The data line must hold both data edges, reach its target at typical and stay the margin above the
    Sync2 chain at both corners."""
    sync2 = {corner: measured.delay(corner, sync2_count, "lead") for corner in (typ, slow)}
    return smallest(lambda n: data.both(typ, n) >= DATA_TARGET_NS
                    and all(data.both(c, n) - sync2[c] >= DATA_MARGIN_NS for c in (typ, slow)),
                    f"{measured.candidate.name} data")


def size_to_targets(measured, data, typ, slow):
    counts = {name: smallest(lambda n: measured.delay(typ, n, "lead") >= target, f"{measured.candidate.name} {name}")
              for name, target in SYNC_TARGETS}
    counts["data"] = size_data(measured, data, counts["Sync2"], typ, slow)
    return counts


def size_to_samples(measured, data, typ, slow):
    """Whole stages rarely land on both targets, so this sizing asks for T_s3 and T_s2 themselves at typical
    and takes the pair of Sync chains with the least energy."""
    pairs = []
    for sync2 in range(2, LONGEST + 1):
        for sync1 in range(1, sync2):
            t_s2 = measured.delay(typ, sync1, "lead")
            t_s3 = measured.delay(typ, sync2, "lead") - t_s2
            if t_s3 >= SAMPLE_GAP_NS and t_s2 >= t_s3 + SAMPLE_SKEW_NS:
                pairs.append((measured.energy(typ, sync1) + measured.energy(typ, sync2), sync2, sync1))
    if not pairs:
        raise StudyError(f"{measured.candidate.name}: no Sync chains of up to {LONGEST} stages give T_s2 and T_s3")
    _, sync2, sync1 = min(pairs)
    return {"Sync1": sync1, "Sync2": sync2, "data": size_data(measured, data, sync2, typ, slow)}


# REPORT

def edge_mean(result, rising):
    return np.mean([value for (_, rise), value in result["delay"].items() if rise == rising])


def worst_slew(result, rising=None):
    return max(value for (_, rise), value in result["slew"].items() if rising is None or rise == rising)


def tables(results, template, typ, slow):
    measured = {candidate.name: Measured(candidate, sites_per_stage(candidate, template),
                                         {corner: results[(candidate.name, corner)] for corner in (typ, slow)})
                for candidate in CANDIDATES}

    stage_rows = ["| stage | devices | sites | typ rise / fall / mean ns | slow rise / fall / mean ns | slow/typ "
                  "| lead / trail typ ns | slew rise / fall typ ns | slew rise / fall slow ns "
                  "| pJ/cycle typ | pJ/cycle slow |",
                  "|" + "---|" * 11]
    heading = [f"| stage | slow slew ≤ {SLEW_LIMIT_NS:g} ns | Sync1 stages / pJ / sites | Sync2 stages / pJ / sites "
               "| data stages / pJ / sites | Sync1+Sync2 pJ | all sites | T_s2 / T_s3 typ ns | Sync2 typ / slow ns "
               "| data typ / slow ns | data−Sync2 typ / slow ns |",
               "|" + "---|" * 11]
    target_rows, sample_rows = list(heading), list(heading)
    losses = []
    for candidate in CANDIDATES:
        m = measured[candidate.name]
        means = {corner: [edge_mean(m.results[corner], rising) for rising in (True, False)] for corner in (typ, slow)}
        for corner in means:
            means[corner].append(sum(means[corner]) / 2)
        size = len(candidate.unit)
        lead, trail = (m.delay(typ, 2 * size, edge) / (2 * size) for edge in ("lead", "trail"))
        slews = {corner: f"{worst_slew(m.results[corner], True):.2f} / {worst_slew(m.results[corner], False):.2f}"
                 for corner in (typ, slow)}
        energy = {corner: np.mean(list(m.results[corner]["energy"].values())) for corner in (typ, slow)}
        stage_rows.append(
            f"| {candidate.name} | {'; '.join(describe(stage) for stage in candidate.unit)} | {m.sites:g} "
            f"| {' / '.join(f'{value:.3f}' for value in means[typ])} "
            f"| {' / '.join(f'{value:.3f}' for value in means[slow])} | {means[slow][2] / means[typ][2]:.2f} "
            f"| {lead:.3f} / {trail:.3f} | {slews[typ]} | {slews[slow]} "
            f"| {energy[typ]:.4f} | {energy[slow]:.4f} |")

        data = measured[candidate.data] if candidate.data else m
        chains = {name: m for name in ("Sync1", "Sync2")} | {"data": data}
        slowest = max(worst_slew(chain.results[slow]) for chain in chains.values())
        for rows, sizing in ((target_rows, size_to_targets), (sample_rows, size_to_samples)):
            counts = sizing(m, data, typ, slow)
            cells = []
            for name, chain in chains.items():
                count = counts[name]
                text = f"{count} / {chain.energy(typ, count):.3f} / {chain.chain_sites(count):g}"
                cells.append(text + (f" ({candidate.data})" if name == "data" and candidate.data else ""))
            sync_energy = sum(m.energy(typ, counts[name]) for name in ("Sync1", "Sync2"))
            all_sites = sum(chain.chain_sites(counts[name]) for name, chain in chains.items())
            t_s2 = m.delay(typ, counts["Sync1"], "lead")
            sync2 = {corner: m.delay(corner, counts["Sync2"], "lead") for corner in (typ, slow)}
            line = {corner: data.both(corner, counts["data"]) for corner in (typ, slow)}
            rows.append(
                f"| {candidate.name} | {'yes' if slowest <= SLEW_LIMIT_NS else 'no'} ({slowest:.2f}) | {' | '.join(cells)} "
                f"| {sync_energy:.3f} | {all_sites:g} | {t_s2:.2f} / {sync2[typ] - t_s2:.2f} "
                f"| {sync2[typ]:.2f} / {sync2[slow]:.2f} | {line[typ]:.2f} / {line[slow]:.2f} "
                f"| {line[typ] - sync2[typ]:.2f} / {line[slow] - sync2[slow]:.2f} |")
            if candidate.data and sizing is size_to_samples:
                loss = sync2[slow] - m.delay(slow, counts["Sync2"], "trail")
                losses.append(f"{candidate.name} {loss:.2f} ns")
    return stage_rows, target_rows, sample_rows, losses


def main():
    try:
        pdk = pdk_root()
        corners = read_corners()
        template = Template.load()
    except SpiceError as error:
        print(f"delay_stages: {error}", file=sys.stderr)
        return 1
    typ = next(corner for corner in corners if corner.process == "tt")
    slow = next(corner for corner in corners if corner.process == "ss")

    jobs = [(candidate, corner, pdk, template) for candidate in CANDIDATES for corner in (typ, slow)]
    results = {}
    pool = ThreadPoolExecutor(max_workers=WORKERS)
    try:
        for name, corner_name, result in pool.map(run, jobs):
            results[(name, corner_name)] = result
        stage_rows, target_rows, sample_rows, losses = tables(results, template, typ.name, slow.name)
    except (SpiceError, StudyError) as error:
        print(f"delay_stages: {error}", file=sys.stderr)
        return 1
    finally:
        pool.shutdown(cancel_futures=True)

    within = [key for key in results if max(results[key]["slew"].values()) <= SLEW_LIMIT_NS]
    worst = max(results, key=lambda key: results[key]["spread"])
    notes = [
        f"Bench: {LENGTH}-stage chain driven by a {PERIOD_NS:g} ns clock with {EDGE_NS:g} ns edges through an "
        f"inverter ({describe(DRIVER)}), {WIRE_FF:g} fF on every stage output, the last stage loaded by the "
        f"same inverter; stages {MIDDLE[0]} to {MIDDLE[-1]} measured in cycles {MEASURED[0] + 1} and "
        f"{MEASURED[1] + 1} of {CYCLES}; corners {typ.name} and {slow.name}.",
        "Delay at 50 % of VDD; slew 20–80 %, the worst measured stage; energy from each stage's own supply over "
        "one clock period, so both edges, its short-circuit charge and the next stage's gate charge; two "
        "consecutive periods agree within 1 %. The spread of a delay or energy over the measured stages of one "
        f"kind is at most {max(results[key]['spread'] for key in within) * 100:.1f} % in runs whose slew is within "
        f"{SLEW_LIMIT_NS:g} ns, and {results[worst]['spread'] * 100:.1f} % in {worst[0]} at {worst[1]}, whose "
        "edges have not settled before the next one.",
        "Sites: 2·end + gate lengths + gaps for each row, the longer row, rounded up to a half site; the two "
        "stages of a skew pair share their rows. lead / trail: delay per stage on the wave started by the CLK "
        "rise and by the CLK fall.",
        "Chains sized to the targets: Sync1 ≥ 1.25 ns and Sync2 ≥ 2.4 ns on the lead wave at typical. Sized to "
        f"the samples: T_s3 = Sync2 − Sync1 ≥ {SAMPLE_GAP_NS:g} ns and T_s2 = Sync1 ≥ T_s3 + {SAMPLE_SKEW_NS:g} ns "
        "at typical, the pair with the least energy. Both sizings: data ≥ "
        f"{DATA_TARGET_NS:g} ns on both data edges at typical and ≥ Sync2 + {DATA_MARGIN_NS:g} ns at both corners. "
        "Each stage is timed as a middle stage of the bench; pJ per clock cycle with the chain switching both "
        "ways once.",
        "Skew pairs, Sync2 sized to the samples: its high time shrinks at slow by " + ", ".join(losses) + ".",
    ]
    text = "\n".join(["## Stages", "", *stage_rows, "", "## Chains sized to the targets at typical", "",
                      *target_rows, "", "## Chains sized to T_s3 and T_s2 at typical", "", *sample_rows, "",
                      *[f"- {note}" for note in notes], ""])
    (OUT / "results.md").write_text(text)
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
