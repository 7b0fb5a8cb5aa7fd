import time
from dataclasses import dataclass

from wardedrows.route.errors import RoutingError, RoutingLimit
from wardedrows.route.grid import LAYERS, Grid, Spacing, between, gap
from wardedrows.route.model import write
from wardedrows.route.problem import Problem
from wardedrows.route.shapes import draw, element_counts, pin_columns
from wardedrows.route.solve import solve
from wardedrows.route.trim import trim

__all__ = ["LAYERS", "Grid", "RoutingError", "RoutingLimit", "Settings", "Spacing", "between", "gap", "route"]


@dataclass
class Settings:
    rlimit: int = 20_000_000    # z3 resource count over all rounds of one attempt
    rounds: int = 400           # solver calls, each adding the area cuts of the last solution
    margin_sites: int = 2       # a net stays inside its terminals' box grown by this many sites
    seed: int = 1
    guide_rounds: int = 100     # rip-up and reroute passes of the maze route that gives z3 its hints
    guided: bool = True         # start from the maze route's elements
    relax: int = 20             # unsat cores on the maze route's elements before z3 searches freely


def route(template, cell, width_sites, settings=None):
    """Route the cell's signal nets and add their metal to it. Returns z3's statistics, each port's
    pin columns and the elements that each net uses."""
    settings = settings or Settings()
    started = time.perf_counter()
    problem = Problem(template, cell, width_sites, settings.margin_sites)
    model, x, paths = write(problem)
    solution, stats = solve(problem, model, x, paths, settings, started)
    kept = trim(problem, solution)
    draw(problem, kept)
    return {"stats": stats, "pins": pin_columns(problem, kept), "elements": element_counts(problem, kept)}
