# ----------------------------------------------------------------------
# bench.py  Word bench decks and their figures
# ----------------------------------------------------------------------

import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

import jinja2

from .. import netlist
from ..model.spice import Run, SpiceError, library_path

TEMPLATES = Path(__file__).with_name("templates")
TIMING = Path("design/timing.toml")
BITS = 16
FIGURES = ("ml_peak_v", "ml_strobe_v", "match_v", "trip_end_v", "charge_c", "vref_v", "vbn_v", "mlp_strobe_v", "edge_s",
           "sense_switch_v")
MISS_FIGURES = ("clear_s", "trip_s")


@dataclass(frozen=True)
class Case:
    """A stored word (0, 1 or "x" per column), the search key and the key before it."""

    name: str
    stored: tuple
    key: tuple
    old: tuple

    @property
    def misses(self):
        return [c for c in range(BITS) if self.stored[c] != "x" and self.stored[c] != self.key[c]]


def bits(value):
    return tuple((value >> column) & 1 for column in range(BITS))


def one_bit_miss(column, stored=0xA5C3):
    word = bits(stored)
    key = list(word)
    key[column] ^= 1
    return Case(f"miss_c{column:02d}", word, tuple(key), tuple(1 - bit for bit in key))


def full_match(stored=0xA5C3):
    word = bits(stored)
    return Case("match", word, word, tuple(1 - bit for bit in word))


def wildcard_match(stored=0xA5C3, wild=0x0F0F):
    word = tuple("x" if (wild >> c) & 1 else bit for c, bit in enumerate(bits(stored)))
    key = tuple(1 - bit if (wild >> c) & 1 else bit for c, bit in enumerate(bits(stored)))
    return Case("wildcard", word, key, tuple(1 - bit for bit in key))


def read_timing(path=TIMING):
    try:
        return tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as problem:
        raise SpiceError(f"the timing file {path} cannot be read: {problem}") from problem


def cells(sizes):
    return "\n".join([netlist.render_cell(sizes), netlist.render("ep_periphery.sp.j2", sizes),
                      netlist.render("search_bias.sp.j2", sizes), netlist.render("tcam_word.sp.j2", sizes, bits=BITS)])


def deck(corner, case, sizes, timing, wiring):
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), undefined=jinja2.StrictUndefined)
    return environment.get_template("word_bench.sp.j2").render(
        corner=corner, case=case.name, library=library_path(),
        timing=timing, wiring=wiring, bits=BITS, stored=case.stored, key=case.key, old=case.old, miss=bool(case.misses))


def run_for(folder, corner, case, sizes, timing, wiring):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text(cells(sizes))
    return Run(f"{corner.name} {case.name}", folder, deck(corner, case, sizes, timing, wiring))


def figures(folder, case):
    """The bench's printed figures; every one that the case calls for must be there."""
    text = (Path(folder) / "ngspice.log").read_text(errors="replace")
    found = {}
    for name in FIGURES + (MISS_FIGURES if case.misses else ()):
        match = re.search(rf"^{name}\s*=\s*([-+0-9.eE]+)", text, re.M)
        if not match:
            raise SpiceError(f"{folder}: the bench printed no {name}")
        found[name] = float(match.group(1))
    return found
