# ----------------------------------------------------------------------
# refine.py  Refinement of the start sizes over word-bench runs
# ----------------------------------------------------------------------

import copy
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.optimize import minimize

from . import word
from .spec import SizingError
from .start import GRID, WIDEST

VARIABLES = (("word", "precharge"), ("word", "cmp_tail"), ("word", "mlp_sink"))
EVALUATIONS = 10
# Nelder-Mead calls per bench evaluation at most, since snapped points repeat
CALLS_PER_EVALUATION = 4
SEED = 1
SIMPLEX_STEP = 0.2
DELAY_GUARD = 0.03
MARGIN_GUARD_MV = 30.0
PENALTY = 50.0
WRONG_COST = 1000.0
ENERGY_CASES = ("miss_c00", "wildcard")
DELAY_CASES = ("miss_c00",)


@dataclass
class Evaluation:
    """Word-bench figures of one set of widths."""

    index: int
    widths: tuple
    energy_fj: float = math.nan
    delays: dict = field(default_factory=dict)
    trips: dict = field(default_factory=dict)
    margins: dict = field(default_factory=dict)
    headroom: dict = field(default_factory=dict)
    misses: list = field(default_factory=list)
    violation: float = 0.0

    @property
    def feasible(self):
        return not self.misses and self.violation <= 0.0

    @property
    def cost(self):
        if self.misses and not math.isfinite(self.energy_fj):
            return WRONG_COST
        return self.energy_fj + PENALTY * (self.violation + (1.0 if self.misses else 0.0))


class Budget(Exception):
    """The fixed count of bench evaluations is spent."""


def snapped(widths, least):
    return tuple(round(min(max(round(w / GRID) * GRID, least), WIDEST[device]), 3)
                 for w, (_, device) in zip(widths, VARIABLES))


def with_widths(sizes, widths):
    trial = copy.deepcopy(sizes)
    for (table, device), w in zip(VARIABLES, widths):
        trial[table][device]["w"] = w
    return trial


class Refine:
    """Nelder-Mead over the log widths of VARIABLES, each point a batch of word-bench runs."""

    def __init__(self, sizes, table, targets, fit, timing, folder, delay_corners, jobs=2, seed=SEED,
                 evaluations=EVALUATIONS, least=0.15, progress=True, bench=None):
        self.sizes = sizes
        self.table = table
        self.targets = targets
        self.fit = fit
        self.timing = timing
        self.folder = Path(folder)
        self.delay_corners = tuple(delay_corners)
        self.corners = tuple(dict.fromkeys(targets.energy_corners + self.delay_corners))
        self.jobs = jobs
        self.seed = seed
        self.evaluations = evaluations
        self.least = least
        self.progress = progress
        self.bench = bench or self.word_bench
        self.done = {}

    # ------------------------------------------------------------------
    # One point
    # ------------------------------------------------------------------
    def word_bench(self, trial, folder):
        """The energy corners with a miss and a match, the delay corners with the miss alone."""
        cases = {case.name: case for case in word.default_cases(trial["array"]["bits"])}
        energy = [name for name in self.corners if name in self.targets.energy_corners]
        delay = [name for name in self.corners if name not in energy]
        plans = [(energy, [cases[name] for name in ENERGY_CASES]), (delay, [cases[name] for name in DELAY_CASES])]
        plans = [(names, chosen) for names, chosen in plans if names]
        share = max(1, self.jobs // len(plans))
        with ThreadPoolExecutor(max_workers=len(plans)) as pool:
            batches = list(pool.map(lambda plan: word.run(trial, self.table, plan[0], self.fit.wiring, cases=plan[1],
                                                          folder=folder, jobs=share, timing=self.timing,
                                                          progress=False), plans))
        return [result for batch in batches for result in batch]

    def judge(self, evaluation, results, trial):
        evaluation.misses = word.misses(results, self.table)
        if any(entry.wrong for entry in results):
            return evaluation
        estimates = word.estimates([entry for entry in results if entry.corner in self.targets.energy_corners],
                                   self.fit, trial)
        evaluation.energy_fj = max(entry.per_bit_fj for entry in estimates)
        delay_bound = (1 - DELAY_GUARD) * self.targets.delay_ps
        margin_bound = self.targets.margin_mv + MARGIN_GUARD_MV
        for entry in results:
            if entry.measured_match:
                evaluation.headroom[entry.corner] = entry.offset_mv[0]
                continue
            values = [value for _, value in entry.delays if value is not None]
            if not values:
                continue
            delay = max(values)
            evaluation.delays[entry.corner] = delay
            evaluation.trips[entry.corner] = entry.trip_ps(entry.measured)
            evaluation.margins[entry.corner] = entry.margin_mv
            if entry.corner in self.delay_corners:
                evaluation.violation += max(0.0, delay / delay_bound - 1)
            evaluation.violation += max(0.0, 1 - entry.margin_mv / margin_bound)
        return evaluation

    def evaluate(self, widths):
        if widths in self.done:
            return self.done[widths]
        if len(self.done) >= self.evaluations:
            raise Budget()
        index = len(self.done) + 1
        trial = with_widths(self.sizes, widths)
        results = self.bench(trial, self.folder / f"eval_{index:02d}")
        evaluation = self.judge(Evaluation(index, widths), results, trial)
        self.done[widths] = evaluation
        if self.progress:
            print(f"  [{index}/{self.evaluations}] {line(evaluation)}", file=sys.stderr, flush=True)
        return evaluation

    # ------------------------------------------------------------------
    # Search
    # ------------------------------------------------------------------
    def simplex(self, start):
        rng = np.random.default_rng(self.seed)
        signs = rng.choice((-1.0, 1.0), size=len(start))
        points = [start]
        origin = snapped(np.exp(start), self.least)
        for k, sign in enumerate(signs):
            point = np.array(start, dtype=float)
            point[k] += sign * SIMPLEX_STEP
            # a step into a bound snaps back onto the start, so it goes the other way
            if snapped(np.exp(point), self.least) == origin:
                point[k] -= 2 * sign * SIMPLEX_STEP
            points.append(point)
        return np.array(points)

    def run(self):
        start = np.log([self.sizes[table][device]["w"] for table, device in VARIABLES])
        cost = lambda x: self.evaluate(snapped(np.exp(x), self.least)).cost
        try:
            minimize(cost, start, method="Nelder-Mead",
                     options={"maxfev": CALLS_PER_EVALUATION * self.evaluations, "initial_simplex": self.simplex(start), "xatol": 1e-3,
                              "fatol": 1e-3})
        except Budget:
            pass
        feasible = [entry for entry in self.done.values() if entry.feasible]
        if not feasible:
            best = min(self.done.values(), key=lambda entry: entry.cost)
            raise SizingError(f"infeasible: no refined point meets the word bench's bounds; "
                              f"the best was {line(best)}")
        best = min(feasible, key=lambda entry: (entry.cost, entry.index))
        return best, sorted(self.done.values(), key=lambda entry: entry.index)


def line(evaluation):
    widths = " ".join(f"{device} {w:.2f}" for (_, device), w in zip(VARIABLES, evaluation.widths))
    if not math.isfinite(evaluation.energy_fj):
        return f"{widths}: wrong result"
    delays = " ".join(f"{corner} {value:.0f} ps" for corner, value in evaluation.delays.items())
    margin = min(evaluation.margins.values()) if evaluation.margins else math.nan
    state = "feasible" if evaluation.feasible else "outside the bounds"
    return f"{widths}: {evaluation.energy_fj:.2f} fJ/bit, {delays}, margin {margin:.0f} mV, {state}"
