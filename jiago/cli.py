# ===========================================================================
# cli.py
# jiago command line
# ===========================================================================
import argparse
import sys

from jiago import kit, netlist, plots, sizing, spec, tables
from jiago.layout import build
from jiago.layout.primitives import LayoutError
from jiago.spice.models import ModelError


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

    sweep = commands.add_parser("tables", help="sweep the gm/ID tables, one ngspice run a corner")
    sweep.add_argument("--spec", default=str(spec.DEFAULT_SPEC))
    sweep.add_argument("--corner", action="append", default=[],
                       help="a corner of the spec or a crossing; all spec corners when absent")
    sweep.add_argument("--out", default="build/tables")
    sweep.add_argument("--kit", default="sky130")

    charts = commands.add_parser("plot-gmid", help="draw the gm/ID charts from the tables")
    charts.add_argument("--tables", default="build/tables")
    charts.add_argument("--corner", action="append", default=[],
                        help="a corner table of the folder; every CORNER.npz when absent")
    charts.add_argument("--out", default="build/plots")
    charts.add_argument("--vds", type=float, default=0.9, help="drain-source voltage magnitude (V)")
    charts.add_argument("--vsb", type=float, default=0.0, help="source-bulk voltage magnitude (V)")

    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "layout":
            written = build.write_all(arguments.sizing, arguments.out, arguments.kit)
        elif arguments.command == "netlist":
            written = netlist.write_all(arguments.sizing, arguments.out)
        elif arguments.command == "plot-gmid":
            written = plots.plot_gmid(arguments.tables, arguments.out, arguments.corner,
                                      arguments.vds, arguments.vsb)
        else:
            written = _tables(arguments)
    except (sizing.SizingError, kit.KitError, LayoutError, spec.SpecError, tables.TableError,
            ModelError) as error:
        print(f"jiago: {error}", file=sys.stderr)
        return 1
    for path in written:
        print(f"wrote {path}")
    return 0


def _tables(arguments):
    kit.resolve(arguments.kit)
    chosen = tables.choose_corners(spec.load(arguments.spec), arguments.corner)
    return tables.run_corners(chosen, arguments.out, arguments.kit,
                              echo=lambda line: print(line, flush=True))


if __name__ == "__main__":
    sys.exit(main())
