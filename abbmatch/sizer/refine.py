# ----------------------------------------------------------------------
# refine.py  Searched refinement over word-bench runs and its log
# ----------------------------------------------------------------------

import copy
import csv
import io
import math
import sys
import warnings
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import optuna

from ..model.spice import SpiceError
from . import word
from .spec import SizingError

EVALUATIONS = 150
BATCH = 8
STARTUP = 16
SEED = 1
DELAY_GUARD = 0.10
HEADROOM_MV = 40.0
LEVEL_LIMIT_PCT = 100 * word.LEVEL_LIMIT
REPLAY_TOLERANCE = 0.01
WRONG_ENERGY = 100.0
CASES = ("miss_c00", "wildcard")


@dataclass(frozen=True)
class Variable:
    table: str
    name: str
    low: float
    high: float
    step: float
    unit: str

    @property
    def column(self):
        return self.name if self.table == "timing" else f"{self.name}_{self.unit}"

    def snapped(self, value):
        count = round((value - self.low) / self.step)
        return round(min(max(self.low + count * self.step, self.low), self.high), 3)


# Widths of the word and the two timing choices of the search cycle
VARIABLES = (
    Variable("word",   "precharge",       0.30, 1.50,  0.05, "um"),
    Variable("word",   "cmp_tail",        1.00, 8.00,  0.05, "um"),
    Variable("word",   "mlp_sink",        0.15, 0.60,  0.05, "um"),
    Variable("timing", "mlp_release_ps",  40,   200,   10,   "ps"),
    Variable("timing", "compare_lead_ps", 100,  350,   25,   "ps"),
)

# Start of the search's timing choices, so that the start sizes never depend on an earlier choice
START_TIMING = {"mlp_release_ps": 80, "compare_lead_ps": 300}


# ----------------------------------------------------------------------
# Points
# ----------------------------------------------------------------------

def with_values(sizes, timing, values):
    """The sizes and timing records of one point of the search."""
    trial_sizes = copy.deepcopy(sizes)
    trial_timing = copy.deepcopy(timing)
    for variable, value in zip(VARIABLES, values):
        if variable.table == "timing":
            trial_timing["search"][variable.name] = int(round(value))
        else:
            trial_sizes[variable.table][variable.name]["w"] = value
    return trial_sizes, trial_timing


def values_of(sizes, timing):
    return tuple(timing["search"][variable.name] if variable.table == "timing" else sizes[variable.table][variable.name]["w"]
                 for variable in VARIABLES)


def start_timing(timing):
    found = copy.deepcopy(timing)
    found["search"].update(START_TIMING)
    return found


@dataclass
class Evaluation:
    """Word-bench figures of one point."""

    index: int
    values: tuple
    correct: bool = False
    energy_fj: float = math.nan
    delays: dict = field(default_factory=dict)
    trips: dict = field(default_factory=dict)
    ml_distance_mv: float = math.nan
    margin_holds: bool = False
    headroom_holds: bool = False
    level_pct: float = math.nan
    closes: bool = False
    delay_bound_ps: float = math.inf

    @property
    def feasible(self):
        return (self.correct and self.closes and self.margin_holds and self.headroom_holds
                and self.level_pct <= LEVEL_LIMIT_PCT
                and bool(self.delays) and all(value <= self.delay_bound_ps for value in self.delays.values()))

    @property
    def objective(self):
        return self.energy_fj if self.correct and math.isfinite(self.energy_fj) else WRONG_ENERGY

    def constraints(self):
        """Values that Optuna reads as met when at or below zero."""
        delays = [value / self.delay_bound_ps - 1 for value in self.delays.values()] or [1.0]
        return [max(delays),
                0.0 if self.margin_holds else 1.0,
                0.0 if self.headroom_holds else 1.0,
                0.0 if self.correct and self.closes else 1.0,
                (self.level_pct if math.isfinite(self.level_pct) else 100.0) / LEVEL_LIMIT_PCT - 1]


def judge(evaluation, results, table, fit, sizes, delay_corners, energy_corners, margin_mv):
    """Fill an evaluation from the bench's results of its point.

    Every corner runs a one-bit miss with the offset at the margin row against it and a wildcard match
    with the headroom bound towards a trip; a result that flips at its bound fails that bound.
    """
    evaluation.delay_bound_ps = (1 - DELAY_GUARD) * word.limits(table)[0]
    evaluation.correct = all(entry.correct for entry in results)
    evaluation.closes = all(entry.end_state[0] <= word.STATE_LIMIT * entry.vdd for entry in results if entry.case.energy)
    levels = [entry.worst_level[0] for entry in results if entry.worst_level is not None]
    evaluation.level_pct = 100 * max(levels) if levels else math.nan
    misses = [entry for entry in results if not entry.measured_match]
    matches = [entry for entry in results if entry.measured_match]
    evaluation.margin_holds = bool(misses) and all(entry.offset["beyond"] for entry in misses)
    evaluation.headroom_holds = bool(matches) and all(entry.offset["beyond"] for entry in matches)
    distances = [entry.ml_distance_mv for entry in misses]
    evaluation.ml_distance_mv = min(distances) if distances else math.nan
    if not evaluation.correct:
        return evaluation
    if evaluation.ml_distance_mv < margin_mv:
        evaluation.margin_holds = False
    for entry in misses:
        if entry.corner in delay_corners:
            evaluation.delays[entry.corner] = entry.delay_ps(entry.measured)
            evaluation.trips[entry.corner] = entry.trip_ps(entry.measured)
    estimates = word.estimates([entry for entry in results if entry.corner in energy_corners], fit, sizes)
    evaluation.energy_fj = max(entry.per_bit_fj for entry in estimates)
    return evaluation


# ----------------------------------------------------------------------
# Log
# ----------------------------------------------------------------------

def columns(delay_corners):
    found = ["index"] + [variable.column for variable in VARIABLES] + ["correct", "energy_fj_per_bit"]
    for corner in delay_corners:
        found += [f"delay_{corner}_ps", f"trip_{corner}_ps"]
    return found + ["ml_distance_mv", "margin_holds", "headroom_holds", "level_pct", "closes", "feasible"]


def flag(value):
    return "yes" if value else "no"


def number(value, digits):
    return f"{value:.{digits}f}" if math.isfinite(value) else "nan"


def log_row(evaluation, delay_corners):
    row = [str(evaluation.index)]
    row += [f"{value:.2f}" if variable.table != "timing" else f"{int(value)}"
            for variable, value in zip(VARIABLES, evaluation.values)]
    row += [flag(evaluation.correct), number(evaluation.energy_fj, 3)]
    for corner in delay_corners:
        row += [number(evaluation.delays.get(corner, math.nan), 1), number(evaluation.trips.get(corner, math.nan), 1)]
    row += [number(evaluation.ml_distance_mv, 1), flag(evaluation.margin_holds), flag(evaluation.headroom_holds),
            number(evaluation.level_pct, 2), flag(evaluation.closes), flag(evaluation.feasible)]
    return row


def log_text(evaluations, delay_corners, command, bound_ps, seed=SEED):
    banner = "# " + "-" * 70
    out = io.StringIO()
    out.write(f"{banner}\n# refine-log.csv  Evaluations of the sizer's search\n{banner}\n")
    out.write(f"# Generated by `{command}`; do not edit.\n")
    out.write(f"# seed {seed}, {len(evaluations)} evaluations in batches of {BATCH}, delay bound {bound_ps:.1f} ps\n")
    writer = csv.writer(out, lineterminator="\n")
    writer.writerow(columns(delay_corners))
    for evaluation in evaluations:
        writer.writerow(log_row(evaluation, delay_corners))
    return out.getvalue()


def parse_flag(text, where):
    if text not in ("yes", "no"):
        raise SizingError(f"{where}: '{text}' is neither yes nor no")
    return text == "yes"


def parse_number(text, where):
    try:
        return float(text)
    except ValueError:
        raise SizingError(f"{where}: '{text}' is not a number") from None


def read_log(path, delay_corners, bound_ps):
    """Every evaluation of a committed log; a missing, garbled or inconsistent row fails."""
    try:
        text = Path(path).read_text()
    except OSError as problem:
        raise SizingError(f"the search log {path} cannot be read: {problem}") from problem
    lines = [line for line in text.splitlines() if line and not line.startswith("#")]
    if not lines:
        raise SizingError(f"the search log {path} holds no header")
    rows = list(csv.reader(lines))
    header, rows = rows[0], rows[1:]
    wanted = columns(delay_corners)
    if header != wanted:
        raise SizingError(f"the search log {path} has the columns {header}, not {wanted}")
    found = []
    for number_, row in enumerate(rows, start=1):
        where = f"{path}, row {number_}"
        if len(row) != len(wanted):
            raise SizingError(f"{where}: {len(row)} fields, not {len(wanted)}")
        cells = dict(zip(wanted, row))
        index = int(parse_number(cells["index"], where))
        if index != number_:
            raise SizingError(f"{where}: index {index} is out of sequence")
        values = tuple(parse_number(cells[variable.column], where) for variable in VARIABLES)
        for variable, value in zip(VARIABLES, values):
            if not variable.low - 1e-9 <= value <= variable.high + 1e-9 or abs(variable.snapped(value) - value) > 1e-6:
                raise SizingError(f"{where}: {variable.column} = {value:g} lies off the search's grid")
        entry = Evaluation(index, values, correct=parse_flag(cells["correct"], where),
                           energy_fj=parse_number(cells["energy_fj_per_bit"], where),
                           ml_distance_mv=parse_number(cells["ml_distance_mv"], where),
                           margin_holds=parse_flag(cells["margin_holds"], where),
                           headroom_holds=parse_flag(cells["headroom_holds"], where),
                           level_pct=parse_number(cells["level_pct"], where),
                           closes=parse_flag(cells["closes"], where), delay_bound_ps=bound_ps)
        for corner in delay_corners:
            delay = parse_number(cells[f"delay_{corner}_ps"], where)
            if math.isfinite(delay):
                entry.delays[corner] = delay
                entry.trips[corner] = parse_number(cells[f"trip_{corner}_ps"], where)
        if entry.correct and not math.isfinite(entry.energy_fj):
            raise SizingError(f"{where}: a correct point has no energy")
        if entry.feasible != parse_flag(cells["feasible"], where):
            raise SizingError(f"{where}: the feasible flag disagrees with the row's figures")
        found.append(entry)
    if not found:
        raise SizingError(f"the search log {path} holds no evaluation")
    return found


def choose(evaluations):
    """The chosen point and the runner-up: the least energy among the feasible, the earlier on a tie."""
    ranked = sorted((entry for entry in evaluations if entry.feasible), key=lambda entry: (entry.energy_fj, entry.index))
    if not ranked:
        best = min(evaluations, key=lambda entry: (entry.objective, entry.index))
        raise SizingError(f"infeasible: no point of the search meets the word bench's bounds; the cheapest was "
                          f"evaluation {best.index} at {best.objective:.2f} fJ/bit")
    return ranked[0], (ranked[1] if len(ranked) > 1 else None)


# ----------------------------------------------------------------------
# Search
# ----------------------------------------------------------------------

class Search:
    """Optuna's TPE over VARIABLES, in batches whose points run side by side."""

    def __init__(self, sizes, timing, table, targets, fit, folder, delay_corners, jobs=2, seed=SEED,
                 evaluations=EVALUATIONS, progress=True, bench=None):
        self.sizes = sizes
        self.timing = timing
        self.table = table
        self.targets = targets
        self.fit = fit
        self.folder = Path(folder)
        self.delay_corners = tuple(delay_corners)
        self.jobs = jobs
        self.seed = seed
        self.evaluations = evaluations
        self.progress = progress
        self.bench = bench or self.word_bench

    @property
    def bound_ps(self):
        return (1 - DELAY_GUARD) * word.limits(self.table)[0]

    def word_bench(self, trial_sizes, trial_timing, folder, jobs):
        cases = {case.name: case for case in word.default_cases(trial_sizes["array"]["bits"])}
        corners = [corner.name for corner in self.targets.corners]
        thresholds = {True: HEADROOM_MV / 1e3, False: self.targets.margin_mv / 1e3}
        return word.run(trial_sizes, self.table, corners, self.fit.wiring, cases=[cases[name] for name in CASES],
                        folder=folder, jobs=jobs, timing=trial_timing, progress=False, thresholds=thresholds)

    def evaluate(self, index, values, jobs):
        trial_sizes, trial_timing = with_values(self.sizes, self.timing, values)
        try:
            results = self.bench(trial_sizes, trial_timing, self.folder / f"eval_{index:03d}", jobs)
        except SpiceError as problem:
            raise SizingError(f"evaluation {index}: {problem}") from problem
        return judge(Evaluation(index, values), results, self.table, self.fit, trial_sizes, self.delay_corners,
                     self.targets.energy_corners, self.targets.margin_mv)

    def batch(self, points):
        share = max(1, self.jobs // len(points))
        with ThreadPoolExecutor(max_workers=len(points)) as pool:
            return list(pool.map(lambda point: self.evaluate(point[0], point[1], share), points))

    def report(self, evaluation):
        if self.progress:
            print(f"  [{evaluation.index}/{self.evaluations}] {line(evaluation)}", file=sys.stderr, flush=True)

    def run(self):
        optuna.logging.set_verbosity(optuna.logging.WARNING)
        # constraints_func is deprecated in Optuna 5 but is what the committed log was searched with
        with warnings.catch_warnings():
            warnings.simplefilter("ignore", FutureWarning)
            sampler = optuna.samplers.TPESampler(seed=self.seed, n_startup_trials=STARTUP, multivariate=True,
                                                 constraints_func=lambda trial: trial.user_attrs["constraints"])
        study = optuna.create_study(direction="minimize", sampler=sampler)
        study.enqueue_trial({variable.column: value for variable, value in
                             zip(VARIABLES, values_of(self.sizes, start_timing(self.timing)))})
        done = []
        while len(done) < self.evaluations:
            count = min(BATCH, self.evaluations - len(done))
            trials = [study.ask() for _ in range(count)]
            points = []
            for trial in trials:
                values = tuple(variable.snapped(trial.suggest_float(variable.column, variable.low, variable.high,
                                                                    step=variable.step))
                               for variable in VARIABLES)
                points.append((len(done) + len(points) + 1, values))
            for trial, evaluation in zip(trials, self.batch(points)):
                trial.set_user_attr("constraints", evaluation.constraints())
                study.tell(trial, evaluation.objective)
                done.append(evaluation)
                self.report(evaluation)
        return done

    def replay(self, evaluations):
        """The chosen point and the runner-up simulated again; a figure more than 1 % off the log fails."""
        chosen, runner_up = choose(evaluations)
        logged = [entry for entry in (chosen, runner_up) if entry is not None]
        again = self.batch([(entry.index, entry.values) for entry in logged])
        problems = []
        for old, new in zip(logged, again):
            problems += replay_differences(old, new)
        return chosen, runner_up, again, problems


def replay_differences(old, new):
    """How a point simulated again departs from its logged figures."""
    found = []
    where = f"evaluation {old.index}"
    for name in ("correct", "margin_holds", "headroom_holds", "closes", "feasible"):
        if getattr(old, name) != getattr(new, name):
            found.append(f"{where}: {name} was {flag(getattr(old, name))} in the log and is {flag(getattr(new, name))} now")
    pairs = [("energy", old.energy_fj, new.energy_fj)]
    pairs += [(f"delay at {corner}", value, new.delays.get(corner, math.nan)) for corner, value in old.delays.items()]
    for name, before, after in pairs:
        if not (math.isfinite(before) and math.isfinite(after)) or abs(after / before - 1) > REPLAY_TOLERANCE:
            found.append(f"{where}: {name} was {before:.3f} in the log and is {after:.3f} now, beyond 1 %")
    return found


def line(evaluation):
    values = " ".join(f"{variable.name} {value:g}" for variable, value in zip(VARIABLES, evaluation.values))
    if not evaluation.correct:
        return f"{values}: wrong result"
    delays = " ".join(f"{corner} {value:.0f} ps" for corner, value in evaluation.delays.items())
    state = "feasible" if evaluation.feasible else "outside the bounds"
    return f"{values}: {evaluation.energy_fj:.2f} fJ/bit, {delays}, {state}"
