#!/usr/bin/env python3
# ----------------------------------------------------------------------
# bias_supply.py  Bias block levels against the supply
# ----------------------------------------------------------------------
# Renders the search bias from the product templates and, at every corner of
# the specification table, takes its operating point at the corner's supply
# and at 10 % above it. Prints VBN, the PMOS gate drives VDD - VBP and
# VDD - VBT, VREF, the core current and the block's supply current, and the
# change of each. The run folders are
# build/budget/bias-<corner>/.

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from abbmatch import netlist, sizes  # noqa: E402
from abbmatch.model import corners  # noqa: E402
from abbmatch.model.spice import Run, library_path, run_one  # noqa: E402
from abbmatch.sizer import bench  # noqa: E402

BUILD = ROOT / "build" / "budget"
STEP = 1.10
FIGURES = ("vbn", "vbp_drive", "vbt_drive", "vref", "core", "supply")


def deck(corner, vdd):
    return "\n".join([
        f"* bias block at {corner.name}, {vdd:.3f} V",
        f".lib {library_path()} {corner.section}",
        f".lib {library_path().with_name('cornerRES.lib')} res_typ",
        f".temp {corner.temp}",
        ".include bias.spice",
        f"Vdd VDD 0 {vdd}",
        "Vss VSS 0 0",
        "Xbias VDD VSS VBN VBP VBT VREF search_bias",
        ".control",
        "op",
        "let core = @n.xbias.xp1.nsg13_lv_pmos[ids]",
        "let supply = -i(vdd)",
        *[f'echo "{name} = $&{name}"' for name in ("core", "supply")],
        "let vbn = v(vbn)",
        "let vbp_drive = v(vdd) - v(vbp)",
        "let vbt_drive = v(vdd) - v(vbt)",
        "let vref = v(vref)",
        *[f'echo "{name} = $&{name}"' for name in ("vbn", "vbp_drive", "vbt_drive", "vref")],
        'echo "MODEL RUN FINISHED"',
        "quit",
        ".endc",
        ".end",
    ])


def main():
    table = corners.read_table(ROOT / "signoff" / "tcam.limits.toml")
    record = sizes.read(ROOT / "design" / "sizes.toml")
    print(f"{'corner':<8} {'VDD':>5} " + " ".join(f"{name:>10}" for name in FIGURES)
          + "   " + " ".join(f"{name + ' %':>8}" for name in FIGURES))
    for corner in corners.corners(table):
        found = []
        for scale in (1.0, STEP):
            folder = BUILD / f"bias-{corner.name}-{scale:.2f}"
            folder.mkdir(parents=True, exist_ok=True)
            (folder / "bias.spice").write_text(netlist.render("search_bias.sp.j2", record))
            run_one(Run(f"bias {corner.name}", folder, deck(corner, corner.vdd * scale)))
            found.append(bench.printed(bench.read_log(folder)))
        values = " ".join(f"{found[0][name]:>10.4g}" for name in FIGURES)
        changes = " ".join(f"{100 * (found[1][name] / found[0][name] - 1):>8.1f}" for name in FIGURES)
        print(f"{corner.name:<8} {corner.vdd:>5.2f} {values}   {changes}")


if __name__ == "__main__":
    main()
