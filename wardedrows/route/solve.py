import time

import z3

from wardedrows.route.errors import RoutingError, RoutingLimit
from wardedrows.route.guide import guide
from wardedrows.route.model import area_cuts
from wardedrows.route.trim import components


def solve(problem, model, x, paths, settings, started):
    """z3's solution of the model as element -> net, and the attempt's statistics. Raises
    RoutingError on unsat and RoutingLimit when z3 stops undecided."""
    context = z3.Context()
    solver = z3.SolverFor("QF_FD", ctx=context)
    solver.set("random_seed", settings.seed)
    solver.set("rlimit", settings.rlimit)
    text = model.take()
    solver.from_string(text)
    size = {"variables": len(model.names), "assertions": text.count("(assert "), "paths": paths}

    # A maze route with negotiated congestion proposes the elements of every net. z3 first
    # looks for a solution that keeps them, then drops those in each unsat core, then searches
    # freely. Every constraint holds throughout, so a sat model is a real routing, and only
    # unsat without any assumption is a proof.
    hint = guide(problem, settings.guide_rounds)
    size["guide_rounds"], size["guide_overlaps"] = hint["rounds"], hint["overlaps"]
    assumptions = [z3.Bool(x[index, net], context) for index, net in sorted(hint["used"].items())
                   if (index, net) in x] if settings.guided else []
    search = Search(solver, context, settings, assumptions)
    search.run(problem, model, x)
    size["relaxed"] = search.relaxed
    size["guided"] = bool(search.assumptions)

    stats = search.statistics(len(problem.nets), size, started)
    if search.solution is None:
        search.fail(problem, stats)
    return search.solution, stats


class Search:
    """z3's calls of one attempt, within the resource count and the round count of the settings."""

    def __init__(self, solver, context, settings, assumptions):
        self.solver = solver
        self.context = context
        self.settings = settings
        self.assumptions = assumptions
        self.spent = 0
        self.relaxed = 0
        self.cuts = 0
        self.rounds = 0
        self.solution = None
        self.verdict = None
        self.reason = ""

    def run(self, problem, model, x):
        """Call z3 until a solution keeps every area rule, adding the area cuts of each one that
        does not."""
        solver, settings = self.solver, self.settings
        while self.rounds < settings.rounds:
            self.rounds += 1
            if self.spent >= settings.rlimit:
                self.verdict = z3.unknown
                self.reason = "resource count spent"
                break
            solver.set("rlimit", settings.rlimit - self.spent)
            before = rlimit_count(solver)
            self.verdict = solver.check(*self.assumptions)
            self.spent += rlimit_count(solver) - before
            self.reason = solver.reason_unknown() if self.verdict == z3.unknown else ""
            if self.verdict == z3.unsat and self.assumptions:
                self.relax()
                continue
            if self.verdict != z3.sat:
                break
            chosen = self.chosen(x)
            connected(problem, chosen)
            new = area_cuts(model, problem, x, chosen)
            if not new:
                self.solution = chosen
                break
            self.cuts += new
            solver.from_string(model.take())

    def relax(self):
        """Drop the assumptions in the unsat core, or all of them once the core is empty or the
        relaxations are spent."""
        core = {str(literal) for literal in self.solver.unsat_core()}
        self.relaxed += 1
        if not core or self.relaxed > self.settings.relax:
            self.assumptions = []
        else:
            self.assumptions = [literal for literal in self.assumptions if str(literal) not in core]

    def chosen(self, x):
        result = self.solver.model()
        chosen = {}
        for (index, net), name in x.items():
            if z3.is_true(result.eval(z3.Bool(name, self.context), model_completion=True)):
                chosen[index] = net
        return chosen

    def statistics(self, nets, size, started):
        settings, verdict = self.settings, self.verdict
        statistics = self.solver.statistics()
        values = {key: statistics.get_key_value(key) for key in statistics.keys()}
        return {"result": str(verdict) if self.solution is not None or verdict != z3.sat else "limit",
                "conflicts": values.get("sat conflicts", values.get("conflicts", 0)),
                "decisions": values.get("sat decisions", values.get("decisions", 0)),
                "rlimit_count": self.spent, "rlimit": settings.rlimit,
                "rounds": self.rounds, "round_limit": settings.rounds, "cuts": self.cuts,
                "margin_sites": settings.margin_sites, "nets": nets, **size,
                "wall_time": round(time.perf_counter() - started, 3)}

    def fail(self, problem, stats):
        name, rounds, cuts = problem.cell.name, self.rounds, self.cuts
        if self.verdict == z3.unsat:
            raise RoutingError(f"{name}: z3 returned unsat after {rounds} rounds and {cuts} cuts: "
                               f"no routing on {problem.width_sites} sites", stats)
        if self.verdict == z3.unknown:
            raise RoutingLimit(f"{name}: z3 returned unknown ({self.reason}) after {rounds} rounds, "
                               f"rlimit count {stats['rlimit_count']} of {self.settings.rlimit}", stats)
        raise RoutingLimit(f"{name}: after {rounds} solver calls, the round limit, a piece of metal still breaks "
                           f"its area rule or a net is still in pieces", stats)


def rlimit_count(solver):
    statistics = solver.statistics()
    return statistics.get_key_value("rlimit count") if "rlimit count" in statistics.keys() else 0


def connected(problem, chosen):
    """Stop the build on a net in pieces or a pin with no vertical Metal2. The paths make both
    impossible, so either is a fault in the model."""
    elements, groups = problem.elements, problem.groups
    for net in problem.nets:
        parts = components(elements, chosen, net, groups)
        holding = [part for part in parts if any(members[0] in part for name, members, _ in groups if name == net)]
        pinned = net not in problem.ports or any(chosen.get(e) == net and elements[e].kind == "m2v"
                                                 and elements[e].ends[0] in holding[0] for e in range(len(elements)))
        if len(holding) != 1 or not pinned:
            raise RoutingError(f"z3's model leaves net {net} in {len(holding)} pieces"
                               + ("" if pinned else " without a vertical Metal2 pin"))
