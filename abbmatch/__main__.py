# ----------------------------------------------------------------------
# __main__.py  Command line of abbmatch
# ----------------------------------------------------------------------

import argparse
import sys

from . import layout, netlist, sizes
from .layout.tech import TechError
from .model.corners import TableError
from .model.fit import FitError
from .model.spice import SpiceError
from .pending import PendingError
from .sizer.spec import SizingError
from .sizes import SizesError


def views(arguments):
    table = sizes.read(arguments.sizes)
    if arguments.command == "netlist":
        return netlist.write(table, arguments.out)
    return layout.write(table, arguments.out, arguments.kit)


def model_command(arguments):
    from . import model
    from .model import corners, held, store

    table = corners.read_table(arguments.table)
    if arguments.action == "fit":
        fitted, _ = model.fit_model(table, runs=arguments.runs, jobs=arguments.jobs)
        store.write(fitted, arguments.fit)
        return [arguments.fit]
    committed = store.read(arguments.fit)
    if arguments.action == "check":
        chosen = [corners.corner(table, name) for name in arguments.corners.split(",")]
        found = held.spot_check(committed, chosen, arguments.runs, jobs=arguments.jobs)
        if not held.report(found):
            raise FitError("the committed fit misses a held-out bound")
        return []
    from .model import report

    return report.write(committed, table, arguments, sizes.read(arguments.sizes))


def word_command(arguments):
    from . import pending
    from .model import corners, store
    from .sizer import bench, word

    table = corners.read_table(arguments.table)
    record = sizes.read(arguments.sizes)
    fit = store.read(arguments.fit)
    timing = bench.read_timing(arguments.timing)
    names = [corner.name for corner in corners.corners(table)] if arguments.corners == "all" else arguments.corners.split(",")
    cases = word.default_cases(record["array"]["bits"])
    if arguments.cases:
        chosen = arguments.cases.split(",")
        unknown = [name for name in chosen if name not in {case.name for case in cases}]
        if unknown:
            raise SpiceError(f"the word bench has no case {', '.join(unknown)}")
        cases = [case for case in cases if case.name in chosen]

    if arguments.stepped:
        pairs = word.stepped(record, table, names, fit.wiring, cases, folder=arguments.runs, jobs=arguments.jobs,
                             timing=timing)
        print(word.stepped_table(pairs))
        missed = word.stepped_misses(pairs)
        if missed:
            raise SpiceError("the two offset analyses disagree: " + "; ".join(missed))
        return []

    results = word.run(record, table, names, fit.wiring, cases=cases, folder=arguments.runs, jobs=arguments.jobs,
                       timing=timing, resistor=arguments.resistor)
    print(word.table(results))
    print()
    print(word.bias_table(results))
    print()
    print(word.branch_table(results))
    print()
    checks = word.hand_checks(results, fit, record, timing)
    if checks:
        print(word.hand_table(checks))
        print()
    tails = word.tail_checks(results, timing)
    if tails:
        print(word.tail_table(tails))
        print()
    missed = word.misses(results, table) + word.hand_misses(checks) + word.tail_misses(tails)
    energy_cases = [case.expects_match(case.measured) for case in cases if case.energy]
    if True in energy_cases and False in energy_cases:
        estimates = word.estimates(results, fit, record)
        print(word.estimate_table(estimates))
        print()
        bound, row_corners = word.energy_row(table)
        print(word.split_table(results, [entry for entry in estimates if entry.corner in row_corners]))
        print()
        rows = pending.read(arguments.pending)
        judged = [entry for entry in estimates if entry.corner in row_corners]
        for entry in judged:
            verdict, passes = pending.judge(entry.per_bit_fj > bound, word.ENERGY_KEY, rows)
            print(f"energy estimate at {entry.corner}: {entry.per_bit_fj:.2f} fJ/bit against {bound:g} fJ/bit, {verdict}")
            if not passes:
                missed.append(f"energy estimate at {entry.corner}: {verdict}")
        if not judged:
            print(f"energy estimate: the row's corners ({', '.join(row_corners)}) were not run, so it is not judged")
    if missed:
        raise SpiceError("the word bench misses: " + "; ".join(missed))
    return []


def size_command(arguments):
    from . import pending
    from .model import corners, store
    from .sizer import bench, size

    table = corners.read_table(arguments.table)
    outcome = size.size(table, store.read(arguments.fit), bench.read_timing(arguments.timing),
                        pending.read(arguments.pending), arguments.runs, jobs=arguments.jobs, seed=arguments.seed,
                        evaluations=arguments.evaluations, log=arguments.log if arguments.replay else None)
    print(size.report(outcome))
    command = "abbmatch size"
    written = size.write(outcome, arguments.out, arguments.predicted, arguments.timing,
                         arguments.timing_out or arguments.timing, arguments.log, command)
    return written + netlist.write(sizes.read(arguments.out), arguments.netlists)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="abbmatch")
    parser.add_argument("--sizes", default="design/sizes.toml")
    commands = parser.add_subparsers(dest="command", required=True)
    for name in ("netlist", "layout"):
        command = commands.add_parser(name)
        command.add_argument("--out", default=f"build/{'spice' if name == 'netlist' else 'gds'}")
        command.add_argument("--kit", default="ihp-sg13g2")

    model = commands.add_parser("model", help="hand model of the search path")
    model.add_argument("action", choices=("fit", "report", "check"))
    model.add_argument("--table", default="signoff/tcam.limits.toml")
    model.add_argument("--fit", default="design/model.toml")
    model.add_argument("--runs", default="build/model/runs")
    model.add_argument("--jobs", type=int, default=2)
    model.add_argument("--corners", default="tt,ss_cold", help="corners of the spot check")
    model.add_argument("--doc", default="docs/model.md", help="where report writes its document")
    bench = commands.add_parser("word", help="schematic word bench over corners")
    bench.add_argument("--table", default="signoff/tcam.limits.toml")
    bench.add_argument("--fit", default="design/model.toml", help="the fit whose wiring the bench adds")
    bench.add_argument("--runs", default="build/sizer/word")
    bench.add_argument("--jobs", type=int, default=2)
    bench.add_argument("--corners", default="all")
    bench.add_argument("--cases", default="", help="a comma list of case names; all cases when empty")
    bench.add_argument("--timing", default="design/timing.toml")
    bench.add_argument("--pending", default="signoff/pending")
    bench.add_argument("--resistor", choices=("typ", "bcs", "wcs"), default="typ",
                       help="corner of the rhigh resistors, which the table's corners do not set")
    bench.add_argument("--stepped", action="store_true",
                       help="the second analysis of the input offset instead of the bench's figures")
    sizer = commands.add_parser("size", help="size the word from the specification table")
    sizer.add_argument("--table", default="signoff/tcam.limits.toml")
    sizer.add_argument("--fit", default="design/model.toml")
    sizer.add_argument("--timing", default="design/timing.toml")
    sizer.add_argument("--pending", default="signoff/pending")
    sizer.add_argument("--runs", default="build/sizer/size")
    sizer.add_argument("--out", default="design/sizes.toml")
    sizer.add_argument("--predicted", default="design/predictions.toml")
    sizer.add_argument("--netlists", default="build/spice")
    sizer.add_argument("--jobs", type=int, default=2)
    sizer.add_argument("--seed", type=int, default=1)
    sizer.add_argument("--evaluations", type=int, default=150, help="word-bench evaluations of the search")
    sizer.add_argument("--log", default="design/refine-log.csv", help="the search's evaluation log")
    sizer.add_argument("--replay", action="store_true",
                       help="choose from the log and simulate its chosen point and runner-up again")
    sizer.add_argument("--timing-out", default="", help="where the timing record with the choice goes")
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "model":
            written = model_command(arguments)
        elif arguments.command == "word":
            written = word_command(arguments)
        elif arguments.command == "size":
            written = size_command(arguments)
        else:
            written = views(arguments)
    except (SizesError, SizingError, TechError, TableError, FitError, SpiceError, PendingError) as problem:
        print(f"abbmatch: {problem}", file=sys.stderr)
        return 1
    for path in written:
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
