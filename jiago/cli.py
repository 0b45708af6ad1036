# ===========================================================================
# cli.py
# jiago command line
# ===========================================================================
import argparse
import sys

from jiago import kit, sizing
from jiago.layout import build
from jiago.layout.primitives import LayoutError
from jiago import netlist


def main(argv=None):
    parser = argparse.ArgumentParser(prog="jiago")
    commands = parser.add_subparsers(dest="command", required=True)

    layout = commands.add_parser("layout", help="draw every cell into GDS")
    layout.add_argument("--sizing", default=str(sizing.DEFAULT_SIZING))
    layout.add_argument("--out", default="build/gds")
    layout.add_argument("--kit", default="sky130")

    schematic = commands.add_parser("netlist", help="render every schematic netlist")
    schematic.add_argument("--sizing", default=str(sizing.DEFAULT_SIZING))
    schematic.add_argument("--out", default="build/netlist")

    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "layout":
            written = build.write_all(arguments.sizing, arguments.out, arguments.kit)
        else:
            written = netlist.write_all(arguments.sizing, arguments.out)
    except (sizing.SizingError, kit.KitError, LayoutError) as error:
        print(f"jiago: {error}", file=sys.stderr)
        return 1
    for path in written:
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
