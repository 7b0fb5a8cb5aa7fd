import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from wardedrows import measure
from wardedrows.bench import (CLOCK_NS, E2_NS, EDGE_NS, RAIL_SHARE, SENSES, T0_NS, BenchError, Case,
                              add_options, check_nets, check_options, make_bench, record_of, run_case)
from wardedrows.measure import MeasureError
from wardedrows.spice import SpiceError

# TIME BASE, in ns
# The timing and energy runs have an earlier edge, so that Q has a known value before T0.
FIRST_EDGE_NS = 10.0            # of the timing and energy runs
TIMING_T0_NS = FIRST_EDGE_NS + CLOCK_NS
JUDGE_NS = T0_NS + CLOCK_NS / 2 - EDGE_NS   # every sample latch closed, none reopened
TAIL_NS = 3.0                   # after the timing run's last edge, for the falling clock-to-Q
LOW_PHASE_NS = 1.0              # D changes this long after CLK's fall, while the line's latch is open

# RATED TOLERANCES AND CASES
XPULSE_NS = 1.0
MAXDELAY_NS = 0.5
WINDOW_SHARE = 0.3              # the window cases sit 30 % off the stated setup and hold
PULSE_STEP_NS = 0.2             # offsets of the T_xpulse pulse across the window
PULSE_MARGIN_NS = (1.5, 0.5)    # the offsets start this far before the first sample and end after the last
WIDE_OFFSETS = (-0.5, -0.25, 0.0)   # starts of the 2 x T_s2 pulse before the first sample, in T_s2
SEARCH_RESOLUTION_NS = 0.01
SEARCH_POINTS = 2               # runs of each search a round, fixed so that no figure depends on the core count
XEDCU_SHARES = (0.25, 0.5)      # Md leaves its value this share of T_s2 after T0 and returns this share of T_s3 after T1
ENERGY_CYCLES = 2               # measured after one cycle that settles the chains


class SamplingError(Exception):
    pass


# CASES

def pulse(level, start_ns, width_ns):
    """D at level, with a pulse to the other level between two 50 % points."""
    return [(0.0, level), (start_ns, 1 - level), (start_ns + width_ns, level)]


def step(level, at_ns):
    return [(0.0, level), (at_ns, 1 - level)]


def probes_of(bench):
    return ["CLK", "D", "Q"] + [f"xdut.{net}" for net in bench.nets.values()]


def run_one(bench, case, ports):
    return run_case(bench, case, ports, probes_of(bench), "sampling", supply=True)


def run_all(bench, cases, ports):
    names = [case.name for case in cases]
    if len(set(names)) != len(names):
        raise SamplingError(f"{bench.cell}: two cases share a name")
    with ThreadPoolExecutor(max_workers=max(1, bench.workers)) as pool:
        return list(pool.map(lambda case: run_one(bench, case, ports), cases))


# READING A CASE

def level(case, net, at_ns, vdd):
    """0 or 1 for a net at a time; a net between the rails there is an error, not a guess."""
    try:
        value = measure.value(case.waves["time"], case.waves[net], at_ns, f"{case.label} {net}", "ns")
    except MeasureError as error:
        raise SamplingError(str(error)) from None
    if value <= RAIL_SHARE * vdd:
        return 0
    if value >= (1 - RAIL_SHARE) * vdd:
        return 1
    raise SamplingError(f"{case.label}: {net} is at {value:.3g} V at {at_ns:g} ns, between the rails")


def cross(case, net, rising, after_ns, vdd):
    try:
        return measure.crossing(case.waves["time"], case.waves[net], vdd / 2, rising, after_ns,
                                f"{case.label} {net}", "ns")
    except MeasureError as error:
        raise SamplingError(str(error)) from None


def glitches(case, net, start_ns, end_ns, vdd):
    """Excursions of a net past half of VDD that come back before end_ns, and the widest, in ns."""
    time, wave = case.waves["time"], case.waves[net]
    try:
        for moment in (start_ns, end_ns):
            measure.check_time(time, moment, f"{case.label} {net}", "ns")
    except MeasureError as error:
        raise SamplingError(str(error)) from None
    inside = (time > start_ns) & (time < end_ns)
    high = wave[inside] > vdd / 2
    moments = time[inside]
    changes = np.nonzero(high[1:] != high[:-1])[0]
    widths = [moments[changes[k + 1]] - moments[changes[k]] for k in range(0, len(changes) - 1, 2)]
    return len(widths), max(widths, default=0.0)


# SEARCH

def boundary(values, outcomes, name, safe="above"):
    """The pair of grid points around the change of outcome, from a grid in rising order.

    The outcome must be False at the low end and True at the high end. Where the grid changes
    more than once, the pair is taken on the safe side: with safe = "above" every point above the
    pair is True (a setup), with safe = "below" every point below it is False (a hold).
    """
    if len(values) != len(outcomes) or len(values) < 2:
        raise SamplingError(f"{name}: needs a grid of two or more points")
    if outcomes[0] or not outcomes[-1]:
        raise SamplingError(f"{name}: the search range does not bracket the boundary "
                            f"({outcomes[0]} at {values[0]:.4g}, {outcomes[-1]} at {values[-1]:.4g})")
    if safe == "above":
        index = max(i for i in range(len(outcomes)) if not outcomes[i])
    else:
        index = min(i for i in range(len(outcomes)) if outcomes[i]) - 1
    return values[index], values[index + 1]


@dataclass
class Search:
    """A boundary in one value, True above it: the case for a value, its outcome, and the safe side."""
    name: str
    low: float
    high: float
    make_case: object
    outcome: object
    safe: str = "above"


def rounds(low, high, points):
    """Rounds of a grid search with this many points a round until the bracket is SEARCH_RESOLUTION_NS."""
    count = 0
    while (high - low) / (points + 1) ** count > SEARCH_RESOLUTION_NS:
        count += 1
    return count


def search_all(bench, ports, searches, extra=()):
    """Runs the searches side by side, SEARCH_POINTS runs each a round, and the extra cases with the
    first round. Returns each search's bracket and the extra cases, run."""
    points = SEARCH_POINTS
    brackets = {search.name: (search.low, search.high) for search in searches}
    total = max(rounds(search.low, search.high, points) for search in searches)
    done_extra = []
    for number in range(total):
        grids, cases = {}, list(extra) if number == 0 else []
        for search in searches:
            low, high = brackets[search.name]
            grids[search.name] = list(np.linspace(low, high, points + 2))
            cases += [search.make_case(f"{search.name}_{number}_{index}", value)
                      for index, value in enumerate(grids[search.name][1:-1], 1)]
        results = {case.name: case for case in run_all(bench, cases, ports)}
        if number == 0:
            done_extra = [results[case.name] for case in extra]
        for search in searches:
            found = [False] + [search.outcome(results[f"{search.name}_{number}_{index}"])
                               for index in range(1, points + 1)] + [True]
            brackets[search.name] = boundary(grids[search.name], found,
                                             f"{bench.cell} {search.name} at {bench.corner}", search.safe)
    if not total:
        done_extra = run_all(bench, list(extra), ports)
    return brackets, done_extra


# FIGURES

def timing(bench, ports):
    """T_s2, T_s3, the line's delay each way and clock-to-Q, from one run."""
    t0 = TIMING_T0_NS
    rise_at, fall_at = t0 - CLOCK_NS / 2 + LOW_PHASE_NS, t0 + CLOCK_NS / 2 + LOW_PHASE_NS
    case = Case("timing", [(0.0, 0), (rise_at, 1), (fall_at, 0)], FIRST_EDGE_NS, t0 + CLOCK_NS + TAIL_NS, "timing")
    case = run_all(bench, [case], ports)[0]
    vdd = bench.vdd
    figures = {}
    clock = cross(case, "CLK", True, t0 - 1, vdd)
    figures["clock_to_q_rise_ns"] = cross(case, "Q", True, clock, vdd) - clock
    second = cross(case, "CLK", True, t0 + CLOCK_NS - 1, vdd)
    figures["clock_to_q_fall_ns"] = cross(case, "Q", False, second, vdd) - second
    if bench.sampled:
        nets = bench.nets
        sync1 = cross(case, nets["sync1"], True, clock, vdd)
        sync2 = cross(case, nets["sync2"], True, clock, vdd)
        figures["t_s2_ns"] = sync1 - clock
        figures["t_s3_ns"] = sync2 - sync1
        for sense, start in (("rise", rise_at), ("fall", fall_at)):
            mux = cross(case, nets["mux"], sense == "fall", start - 1, vdd)
            figures[f"delta_{sense}_ns"] = cross(case, nets["data"], sense == "rise", mux, vdd) - mux
    return figures


def xedcu_cases(figures):
    """PH2 keeps the old value, Md leaves it for LA's sample and returns before LB's, so LB decides."""
    t_s2, t_s3 = figures["t_s2_ns"], figures["t_s3_ns"]
    cases = []
    for old in (0, 1):
        into = figures["delta_rise_ns" if old == 0 else "delta_fall_ns"]
        back = figures["delta_fall_ns" if old == 0 else "delta_rise_ns"]
        first = T0_NS + XEDCU_SHARES[0] * t_s2 - into
        second = T0_NS + t_s2 + XEDCU_SHARES[1] * t_s3 - back
        cases.append(Case(f"xedcu_{old}", [(0.0, old), (first, 1 - old), (second, old)]))
    return cases


def xedcu(bench, cases, figures):
    """Decision delay, LB's storage node to PH1's, the worse of the two senses."""
    worst = 0.0
    for case in cases:
        old = case.data[0][1]
        for name in ("PH2", "LA", "LB"):
            expected = 1 - old if name == "LA" else old
            if not stored(bench, case, name, expected):
                raise SamplingError(f"{case.label}: {name} does not hold {expected}, so the decision is not LB's")
        latch = cross(case, bench.nets["LB"], old == 1, T0_NS + figures["t_s2_ns"], bench.vdd)
        slave = cross(case, bench.nets["slave"], old == 1, latch - 1.0, bench.vdd)
        worst = max(worst, slave - latch)
    return worst


def stored(bench, case, net_role, value):
    return level(case, bench.nets[net_role], JUDGE_NS, bench.vdd) == value


def q_at_edge(bench, case):
    return level(case, "Q", E2_NS, bench.vdd)


def searches(bench, figures):
    """Setup (the new value is still caught) and hold (a change is first taken), each sense.

    A sampled cell is judged at PH2 for setup and at LB for hold; a plain flip-flop at Q. The hold
    search runs on the negated hold, so that its outcome is True at the high end too.
    """
    if bench.sampled:
        low_delta = min(figures["delta_rise_ns"], figures["delta_fall_ns"])
        high_delta = max(figures["delta_rise_ns"], figures["delta_fall_ns"])
        setup_range = (low_delta - 2.0, high_delta + 2.5)
        hold_range = (low_delta - figures["t_s2_ns"] - figures["t_s3_ns"] - 2.0, high_delta + 0.5)
    else:
        setup_range, hold_range = (-1.5, 3.0), (-3.0, 1.5)
    found = []
    for old in (0, 1):
        if bench.sampled:
            caught = lambda case, old=old: stored(bench, case, "PH2", 1 - old)
            taken = lambda case, old=old: stored(bench, case, "LB", 1 - old)
        else:
            caught = taken = lambda case, old=old: q_at_edge(bench, case) == 1 - old
        found.append(Search(f"setup_{old}", *setup_range,
                            lambda name, value, old=old: Case(name, step(old, T0_NS - value)), caught))
        found.append(Search(f"hold_{old}", *hold_range,
                            lambda name, value, old=old: Case(name, step(old, T0_NS - value)), taken, "below"))
    return found


def setup_and_hold(brackets):
    """The stated sides of the brackets, worst of both senses: setup at the upper end, hold at the
    lower end of the negated hold."""
    setup = max(brackets[f"setup_{old}"][1] for old in (0, 1))
    hold = max(-brackets[f"hold_{old}"][0] for old in (0, 1))
    return setup, hold


def sense_edges(brackets):
    """The stated sides of the brackets for D rising and for D falling."""
    figures = {}
    for old, sense in enumerate(SENSES):
        figures[f"setup_{sense}_ns"] = brackets[f"setup_{old}"][1]
        figures[f"hold_{sense}_ns"] = -brackets[f"hold_{old}"][0]
    return figures


def window_cases(bench, figures):
    """Every case of the pulse, late data, edge, wide pulse and window lists, each in both senses."""
    stated = bench.stated
    for key in ("setup_ns", "hold_ns"):
        if key not in stated:
            raise SamplingError(f"{bench.cell}: the record states no {key} at {bench.corner}")
    t_s2, t_s3 = figures["t_s2_ns"], figures["t_s3_ns"]
    delta_low = min(figures["delta_rise_ns"], figures["delta_fall_ns"])
    delta_high = max(figures["delta_rise_ns"], figures["delta_fall_ns"])
    first = -delta_high - XPULSE_NS - PULSE_MARGIN_NS[0]
    last = -delta_low + t_s2 + t_s3 + PULSE_MARGIN_NS[1]
    offsets = np.arange(first, last + PULSE_STEP_NS / 2, PULSE_STEP_NS)

    cases = {"set": [], "late": [], "edge": [], "wide": [], "window": []}
    for old in (0, 1):
        setup, hold = stated["setup_ns"][SENSES[old]], stated["hold_ns"][SENSES[old]]
        for index, offset in enumerate(offsets):
            cases["set"].append(Case(f"set_{old}_{index}", pulse(old, T0_NS + offset, XPULSE_NS)))
        cases["late"].append(Case(f"late_{old}", step(old, T0_NS - setup + MAXDELAY_NS)))
        cases["edge"].append(Case(f"edge_{old}", step(old, T0_NS)))
        for index, share in enumerate(WIDE_OFFSETS):
            start = T0_NS - delta_high + share * t_s2
            cases["wide"].append(Case(f"wide_{old}_{index}", pulse(old, start, 2 * t_s2)))
        window = {"setup_at": T0_NS - setup, "setup_late": T0_NS - (1 - WINDOW_SHARE) * setup,
                  "hold_at": T0_NS + hold, "hold_early": T0_NS + hold - WINDOW_SHARE * abs(hold)}
        for name, at in window.items():
            cases["window"].append(Case(f"{name}_{old}", step(old, at)))
    return cases


def judge_window(bench, case):
    """1 where a window case goes the wrong way: PH2 catches at setup and misses 30 % later,
    LB keeps its value at hold and takes the change 30 % earlier."""
    old = case.data[0][1]
    kind = case.name.rsplit("_", 1)[0]
    expect = {"setup_at": ("PH2", 1 - old), "setup_late": ("PH2", old),
              "hold_at": ("LB", old), "hold_early": ("LB", 1 - old)}[kind]
    return 0 if stored(bench, case, *expect) else 1


def sampling(bench):
    """Every figure of the sampling bench at one corner, or an error with nothing printed."""
    ports = check_nets(bench)
    figures = timing(bench, ports)
    if not bench.sampled:
        brackets, done = search_all(bench, ports, searches(bench, figures), energy_cases())
        figures["setup_ns"], figures["hold_ns"] = setup_and_hold(brackets)
        figures.update(sense_edges(brackets))
        figures.update(energy_figures(bench, done))
        return figures

    t_s2, t_s3 = figures["t_s2_ns"], figures["t_s3_ns"]
    figures["s2_minus_s3_ns"] = t_s2 - t_s3
    figures["delta_ns"] = min(figures["delta_rise_ns"], figures["delta_fall_ns"])
    cases = window_cases(bench, figures)
    extra = xedcu_cases(figures) + [case for group in cases.values() for case in group] + energy_cases()
    brackets, done = search_all(bench, ports, searches(bench, figures), extra)
    by_name = {case.name: case for case in done}

    figures["t_xedcu_ns"] = xedcu(bench, [by_name["xedcu_0"], by_name["xedcu_1"]], figures)
    figures["decision_ns"] = t_s2 + t_s3 + figures["t_xedcu_ns"]
    figures["s2_minus_xedcu_ns"] = t_s2 - figures["t_xedcu_ns"]
    figures["setup_ns"], figures["hold_ns"] = setup_and_hold(brackets)
    figures.update(sense_edges(brackets))
    figures["delta_margin_ns"] = -figures["hold_ns"]

    def wrong(group, expected):
        return sum(q_at_edge(bench, by_name[case.name]) != expected(case) for case in cases[group])

    figures["set_upsets"] = wrong("set", lambda case: case.data[0][1])
    figures["late_upsets"] = wrong("late", lambda case: 1 - case.data[0][1])
    figures["wide_upsets"] = wrong("wide", lambda case: case.data[0][1])
    figures["edge_corruptions"] = sum(not stored(bench, by_name[case.name], latch, case.data[0][1])
                                      for case in cases["edge"] for latch in ("PH2", "LA", "LB"))
    figures["edge_upsets"] = wrong("edge", lambda case: case.data[0][1])
    wrong_way = {f"window_{case.name}": judge_window(bench, by_name[case.name]) for case in cases["window"]}
    figures["window_errors"] = sum(wrong_way.values())
    figures.update(wrong_way)
    counted = [glitches(by_name[case.name], "Q", T0_NS, E2_NS - EDGE_NS, bench.vdd) for case in cases["set"]]
    figures["glitches"] = sum(count for count, _ in counted)
    figures["glitch_max_ns"] = max(width for _, width in counted)
    figures.update(energy_figures(bench, [by_name["energy_constant"], by_name["energy_toggle"]]))
    return figures


def energy_cases():
    """D constant and D changing once a cycle, over whole cycles after one that settles the chains."""
    start = FIRST_EDGE_NS + CLOCK_NS
    stop = start + ENERGY_CYCLES * CLOCK_NS
    toggles = [(0.0, 0)] + [(start + (k - 0.5) * CLOCK_NS, (k + 1) % 2) for k in range(ENERGY_CYCLES + 1)]
    return [Case("energy_constant", [(0.0, 1)], FIRST_EDGE_NS, stop + 1.0),
            Case("energy_toggle", toggles, FIRST_EDGE_NS, stop + 1.0)]


def energy_figures(bench, cases):
    """Supply energy a cycle at 40 MHz with D constant and with D changing every cycle, in pJ."""
    start = FIRST_EDGE_NS + CLOCK_NS
    stop = start + ENERGY_CYCLES * CLOCK_NS
    figures = {}
    for case in cases:
        try:
            charge = measure.integral(case.waves["time"], case.waves["supply"], start, stop, case.label)
        except MeasureError as error:
            raise SamplingError(str(error)) from None
        # ngspice gives the source's current into its positive node, so delivered energy is -v * q.
        # The time axis is in ns, so the charge is in nC and the energy in nJ.
        figures[f"energy_{case.name.split('_')[1]}_pj"] = -bench.vdd * charge / ENERGY_CYCLES * 1e3
    return figures


# COMMAND LINE

def printed(figures):
    lines = []
    for name, value in figures.items():
        if isinstance(value, (int, np.integer)):
            lines.append(f"{name} = {int(value)}")
        else:
            lines.append(f"{name} = {value:.4f}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m wardedrows.sampling")
    add_options(parser, "build/sampling")
    options = parser.parse_args(argv)
    try:
        check_options(options)
        out = Path(options.out) / options.cell if options.netlist else None
        bench = make_bench(options.cell, record_of(options), options.netlist, options.corner, out, options.workers)
        figures = sampling(bench)
    except (SamplingError, BenchError, SpiceError) as error:
        print(f"sampling: {error}", file=sys.stderr)
        return 1
    print("\n".join(printed(figures)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
