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
    from .model import corners, store
    from .sizer import word

    table = corners.read_table(arguments.table)
    names = [corner.name for corner in corners.corners(table)] if arguments.corners == "all" else arguments.corners.split(",")
    results = word.run(sizes.read(arguments.sizes), table, names, store.read(arguments.fit).wiring,
                       folder=arguments.runs, jobs=arguments.jobs)
    print(word.table(results))
    missed = word.misses(results, table)
    if missed:
        raise SpiceError("the word bench misses: " + "; ".join(missed))
    return []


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
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "model":
            written = model_command(arguments)
        elif arguments.command == "word":
            written = word_command(arguments)
        else:
            written = views(arguments)
    except (SizesError, TechError, TableError, FitError, SpiceError) as problem:
        print(f"abbmatch: {problem}", file=sys.stderr)
        return 1
    for path in written:
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
