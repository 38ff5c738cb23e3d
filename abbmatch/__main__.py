# ----------------------------------------------------------------------
# __main__.py  Command line of abbmatch
# ----------------------------------------------------------------------

import argparse
import sys

from . import layout, netlist, sizes
from .layout.tech import TechError
from .sizes import SizesError


def main(argv=None):
    parser = argparse.ArgumentParser(prog="abbmatch")
    parser.add_argument("--sizes", default="design/sizes.toml")
    commands = parser.add_subparsers(dest="command", required=True)
    for name in ("netlist", "layout"):
        command = commands.add_parser(name)
        command.add_argument("--out", default=f"build/{'spice' if name == 'netlist' else 'gds'}")
        command.add_argument("--kit", default="ihp-sg13g2")
    arguments = parser.parse_args(argv)

    try:
        table = sizes.read(arguments.sizes)
        if arguments.command == "netlist":
            written = netlist.write(table, arguments.out)
        else:
            written = layout.write(table, arguments.out, arguments.kit)
    except (SizesError, TechError) as problem:
        print(f"abbmatch: {problem}", file=sys.stderr)
        return 1
    for path in written:
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
