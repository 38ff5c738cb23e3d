# ----------------------------------------------------------------------
# antenna.py  Kit antenna deck on the signed-off layouts
# ----------------------------------------------------------------------

import argparse
import os
import shutil
import subprocess
import sys
import time
import tomllib
import xml.etree.ElementTree as ElementTree
from dataclasses import dataclass, field
from pathlib import Path

from .layout.tech import KITS, TechError, kit_folder

# ----------------------------------------------------------------------
# Rules, files and limits
# ----------------------------------------------------------------------

ROOT    = Path(__file__).resolve().parents[1]
RUNS    = Path("build/antenna")
KIT     = "ihp-sg13g2"
TIMEOUT = 900      # s, guard on one klayout run
TAIL    = 20       # lines of klayout output shown on a failure

METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
VIAS   = ("Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2")

# Every category the deck writes. Ant.i is written last, so a report that
# holds all of them comes from a run that reached the end of the deck.
CATEGORIES = (
    "Ant.a",
    "Ant.c",
    *(f"Ant.{rule}_{metal}" for metal in METALS for rule in "be"),
    *(f"Ant.{rule}_{via}" for via in VIAS for rule in "df"),
    "Ant.g",
    "Ant.h",
    "Ant.i",
)


class AntennaError(Exception):
    pass


@dataclass
class Report:
    path: Path
    top_cell: str
    rules: dict = field(default_factory=dict)
    counts: dict = field(default_factory=dict)

    @property
    def violations(self):
        return {rule: count for rule, count in self.counts.items() if count}


# ----------------------------------------------------------------------
# Kit files
# ----------------------------------------------------------------------

def kit_tech(kit):
    try:
        return kit_folder(kit)
    except TechError as problem:
        raise AntennaError(str(problem)) from problem


def deck_path(kit=KIT):
    return kit_tech(kit) / "drc" / "rule_decks" / "antenna.drc"


def rule_tables(kit=KIT):
    """Default and PDK rule tables, chosen as the kit's run_drc.py chooses them."""
    folder = kit_tech(kit)
    short = KITS[kit]
    default = folder / "drc" / "rule_decks" / f"{short}_tech_default.json"
    tech = folder.parent / "python" / f"{short}_pycell_lib" / f"{short}_tech_mod.json"
    if not default.is_file():
        raise AntennaError(f"the rule table {default} is missing")
    return default, tech if tech.is_file() else default


# ----------------------------------------------------------------------
# Report database
# ----------------------------------------------------------------------

def read_report(path, cell, deck):
    """Rule descriptions and marker counts of one antenna run."""
    path = Path(path)
    if not path.is_file():
        raise AntennaError(f"{path}: report is missing")
    try:
        root = ElementTree.parse(path).getroot()
    except (ElementTree.ParseError, OSError) as problem:
        raise AntennaError(f"{path}: report cannot be parsed: {problem}") from problem
    if root.tag != "report-database":
        raise AntennaError(f"{path}: <{root.tag}> is not a KLayout report database")

    # origin of the report
    generator = (root.findtext("generator") or "").strip()
    if f"script='{deck}'" not in generator:
        raise AntennaError(f"{path}: report was not written by {deck} (generator {generator!r})")
    top_cell = (root.findtext("top-cell") or "").strip()
    if top_cell != cell:
        raise AntennaError(f"{path}: report covers top cell {top_cell!r}, not {cell}")

    # rule categories
    categories = root.find("categories")
    if categories is None:
        raise AntennaError(f"{path}: report holds no rule categories")
    rules = {}
    for category in categories.iter("category"):
        name = (category.findtext("name") or "").strip()
        if not name:
            raise AntennaError(f"{path}: a rule category has no name")
        rules[name] = (category.findtext("description") or "").strip()
    missing = [rule for rule in CATEGORIES if rule not in rules]
    if missing:
        raise AntennaError(f"{path}: deck did not run to the end, report lacks {', '.join(missing)}")

    # markers
    items = root.find("items")
    if items is None:
        raise AntennaError(f"{path}: report holds no item list")
    counts = dict.fromkeys(rules, 0)
    for number, item in enumerate(items.findall("item"), 1):
        rule = (item.findtext("category") or "").strip().strip("'")
        if rule not in counts:
            raise AntennaError(f"{path}: marker {number} names rule {rule!r}, which the report does not list")
        counts[rule] += 1
    return Report(path=path, top_cell=top_cell, rules=rules, counts=counts)


# ----------------------------------------------------------------------
# One run
# ----------------------------------------------------------------------

def run(gds, cell, runs=None, deck=None, kit=KIT):
    """Runs the deck on one top cell in build/antenna/<cell>/ and returns its report."""
    gds = Path(gds).resolve()
    deck = Path(deck).resolve() if deck else deck_path(kit)
    runs = Path(runs) if runs else ROOT / RUNS

    klayout = shutil.which("klayout")
    if not klayout:
        raise AntennaError("klayout is not on PATH")
    if not deck.is_file():
        raise AntennaError(f"antenna deck {deck} is missing")
    if not gds.is_file():
        raise AntennaError(f"layout {gds} is missing")
    default, tech = rule_tables(kit)

    # Old results are removed first because a stale report of an earlier run must not pass.
    folder = (runs / cell).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    report, log, output = folder / f"{cell}_antenna.lyrdb", folder / f"{cell}_antenna.log", folder / "klayout.out"
    for stale in (report, log, output):
        stale.unlink(missing_ok=True)

    variables = {
        "input":            gds,
        "topcell":          cell,
        "report":           report,
        "log":              log,
        "threads":          os.cpu_count() or 1,
        "run_mode":         "deep",
        "drc_json_default": default,
        "drc_json":         tech,
    }
    command = [klayout, "-b", "-r", str(deck)]
    for name, value in variables.items():
        command += ["-rd", f"{name}={value}"]

    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired as expired:
        raise AntennaError(f"klayout did not finish on {cell} within {TIMEOUT} s") from expired
    text = done.stdout + done.stderr
    output.write_text(text)
    if done.returncode:
        tail = "\n".join(text.splitlines()[-TAIL:])
        raise AntennaError(f"klayout exited with {done.returncode} on {cell} (output in {output})\n{tail}")

    return read_report(report, cell, deck)


# ----------------------------------------------------------------------
# Configuration
# ----------------------------------------------------------------------

def load_toml(path):
    try:
        with open(path, "rb") as stream:
            return tomllib.load(stream)
    except OSError as problem:
        raise AntennaError(f"{path}: configuration cannot be read: {problem.strerror}") from problem
    except tomllib.TOMLDecodeError as problem:
        raise AntennaError(f"{path}: configuration cannot be parsed: {problem}") from problem


def layouts(config, root=ROOT):
    """Kit and (cell, GDS) pairs of the [library] table; the kit may come from the included file."""
    table = load_toml(config)
    kit = table.get("kit")
    if kit is None and "include" in table:
        kit = load_toml(Path(root, table["include"])).get("kit")
    if not kit:
        raise AntennaError(f"{config}: names no kit, neither itself nor in its include")

    library = table.get("library")
    if not isinstance(library, dict):
        raise AntennaError(f"{config}: has no [library] table")
    cells, pattern = library.get("cells"), library.get("layout")
    if not cells or not isinstance(cells, list) or not all(isinstance(cell, str) and cell for cell in cells):
        raise AntennaError(f"{config}: [library] lists no cells")
    if not isinstance(pattern, str) or "{cell}" not in pattern:
        raise AntennaError(f"{config}: [library] layout must be a path pattern with {{cell}}")
    return kit, [(cell, Path(root, pattern.format(cell=cell))) for cell in cells]


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

def check(jobs, runs=None, deck=None, kit=KIT, out=None):
    """Runs every (cell, GDS) pair and prints its result; True when all are clean."""
    out = out or sys.stdout
    clean = True
    for cell, gds in jobs:
        began = time.monotonic()
        try:
            report = run(gds, cell, runs=runs, deck=deck, kit=kit)
        except AntennaError as problem:
            print(f"antenna {cell}: FAIL, {problem}", file=out)
            clean = False
            continue
        seconds = time.monotonic() - began
        violations = report.violations
        total = sum(violations.values())
        verdict = "FAIL" if total else "pass"
        print(f"antenna {cell}: {verdict}, {len(report.rules)} rules, {total} violations, {seconds:.1f} s", file=out)
        for rule, count in violations.items():
            print(f"  {rule:<18} {count:>5}  {report.rules[rule]}", file=out)
        if total:
            print(f"antenna {cell}: violates {', '.join(violations)} (report {report.path})", file=out)
            clean = False
    return clean


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m abbmatch.antenna", description="Kit antenna deck on layouts")
    source = parser.add_mutually_exclusive_group(required=True)
    source.add_argument("--config", help="sign-off TOML whose [library] lists the cells")
    source.add_argument("--gds", help="one layout, with --cell")
    parser.add_argument("--cell", help="top cell of --gds")
    parser.add_argument("--deck", help="antenna deck (default: the kit's)")
    parser.add_argument("--runs", help=f"run folders (default: {RUNS})")
    args = parser.parse_args(argv)

    try:
        if args.config:
            if args.cell:
                parser.error("--cell goes with --gds")
            kit, jobs = layouts(args.config)
        else:
            if not args.cell:
                parser.error("--gds needs --cell")
            kit, jobs = KIT, [(args.cell, Path(args.gds))]
        if kit != KIT:
            raise AntennaError(f"kit {kit} has no antenna deck in this tool, only {KIT} has")
        clean = check(jobs, runs=args.runs, deck=args.deck, kit=kit)
    except AntennaError as problem:
        print(f"antenna: error: {problem}", file=sys.stderr)
        return 1

    if not clean:
        print("antenna: FAILED", file=sys.stderr)
        return 1
    print(f"antenna: clean, {len(jobs)} of {len(jobs)} cells")
    return 0


if __name__ == "__main__":
    sys.exit(main())
