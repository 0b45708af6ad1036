# ===========================================================================
# cli.py
# jiago command line
# ===========================================================================
import argparse
import sys
from pathlib import Path

from jiago import kit, netlist, sizing, spec, tables
from jiago.layout import build
from jiago.layout.primitives import LayoutError
from jiago.spice.models import ModelError
from jiago.tables_loading import sizing_tables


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

    benches = commands.add_parser("benches", help="render the signoff bench decks")
    benches.add_argument("--spec", default=str(spec.DEFAULT_SPEC))
    benches.add_argument("--out", default="build/benches")

    figures = commands.add_parser("figures-table",
                                  help="schematic figures of a signoff run against the predictions")
    figures.add_argument("--values", default="build/signoff/cds_amp/spec/values.csv")
    figures.add_argument("--predictions", default="designs/cds_amp/predictions.toml")
    figures.add_argument("--run", required=True, help="the run that made the values, in words")
    figures.add_argument("--out", default="doc/figures_table.rst")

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

    sizer = commands.add_parser(
        "size", help="size a topology for a spec file",
        description="Size a topology for a spec file and write sizing.toml and "
                    "predictions.toml. A spec that the topology cannot meet ends with a named "
                    "infeasibility, exit code 3 and no file written.")
    sizer.add_argument("spec", help="the spec file, e.g. specs/cds_amp.toml")
    sizer.add_argument("--topology", required=True, help="the topology: folded_cascode")
    sizer.add_argument("--tables", default="build/tables",
                       help="folder of the gm/ID tables, CORNER.npz (default build/tables)")
    sizer.add_argument("--crossing", action="append", default=None,
                       help="crossing corners the switches are held to, repeatable "
                            "(default ss_cold)")
    sizer.add_argument("--out", default="designs/cds_amp",
                       help="folder of the written files (default designs/cds_amp)")

    refiner = commands.add_parser("refine", help="refine a sizing with Nelder-Mead on ngspice runs")
    refiner.add_argument("spec")
    refiner.add_argument("--topology", required=True)
    refiner.add_argument("--sizing", default=str(sizing.DEFAULT_SIZING),
                         help="the sizing to start from; the refined one replaces it")
    refiner.add_argument("--tables", default="build/tables")
    refiner.add_argument("--crossing", action="append", default=None,
                         help="crossing corners the switches are held to (default ss_cold)")
    refiner.add_argument("--evaluations", type=int, default=None,
                         help="count of evaluated points (default 60)")
    refiner.add_argument("--runs", default="build/refine", help="one folder an evaluation")
    refiner.add_argument("--out", default=None,
                         help="folder of the written sizing (default: that of --sizing)")
    refiner.add_argument("--report", default=None,
                         help="write the first and the refined sizing side by side here")
    refiner.add_argument("--workers", type=int, default=None)

    checker = commands.add_parser("check-prediction",
                                  help="predicted gm, ro, currents, GBW, slew and loop margin "
                                       "against ngspice")
    checker.add_argument("--spec", default=str(spec.DEFAULT_SPEC))
    checker.add_argument("--sizing", default=str(sizing.DEFAULT_SIZING))
    checker.add_argument("--predictions", default=None,
                         help="default: predictions.toml beside the sizing file")
    checker.add_argument("--out", default="build/check_prediction")

    rings = commands.add_parser("check-guard-ring",
                                help="every drawn guard ring one closed loop, as wide as drawn")
    rings.add_argument("--sizing", default=str(sizing.DEFAULT_SIZING))
    rings.add_argument("--gds", default="build/gds", help="folder of the drawn CELL.gds files")

    arguments = parser.parse_args(argv)
    if arguments.command == "size":
        return _size(arguments)
    if arguments.command == "check-prediction":
        return _check_prediction(arguments)
    if arguments.command == "check-guard-ring":
        return _check_guard_ring(arguments)
    if arguments.command == "refine":
        from jiago import refine_command
        return refine_command.main(arguments)
    try:
        if arguments.command == "layout":
            written = build.write_all(arguments.sizing, arguments.out, arguments.kit)
        elif arguments.command == "netlist":
            written = netlist.write_all(arguments.sizing, arguments.out)
        elif arguments.command == "figures-table":
            from jiago import figures_table
            try:
                written = [figures_table.write(arguments.values, arguments.predictions,
                                               arguments.run, arguments.out)]
            except figures_table.TableError as error:
                print(f"jiago: {error}", file=sys.stderr)
                return 1
        elif arguments.command == "benches":
            from jiago import bench
            written = bench.write_signoff_benches(spec.load(arguments.spec), arguments.out)
        elif arguments.command == "plot-gmid":
            # matplotlib loads in about a second, so only this command imports it
            from jiago import plots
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


def _size(arguments):
    from jiago import report, topologies
    from jiago.topologies.folded_cascode import SATURATION_MARGIN, CornerMismatch, Infeasible

    margin_mv = round(SATURATION_MARGIN * 1e3)

    try:
        topology = topologies.get(arguments.topology)
        design_spec = spec.load(arguments.spec)
        corner_tables, crossing_tables = sizing_tables(design_spec, arguments)
        result = topology.size(design_spec, corner_tables, crossing_tables)
    except Infeasible as error:
        print(f"jiago: infeasible: {error.name}: {error.detail}", file=sys.stderr)
        return 3
    except (spec.SpecError, tables.TableError, topologies.TopologyError,
            CornerMismatch) as error:
        print(f"jiago: {error}", file=sys.stderr)
        return 1

    print(f"Sized {arguments.topology} at corner {result.sizing_corner} for {arguments.spec}")
    print(report.table(design_spec, result.predictions))
    missed = report.failing_rows(design_spec, result.tail_halved)
    print()
    print("With the tail width halved:")
    print(report.table(design_spec, result.tail_halved))
    print("fails " + (", ".join(f"{row} at {corner}" for row, corner in missed) or "nothing"))
    print()
    print("Common-mode margin of each loop state at the worst corner, with and without Ccm:")
    for state in ("preset", "phi1", "phi2"):
        with_ccm, without = (min(values["cmfb"][state]["pm_deg"] for values in found.values())
                             for found in (result.predictions, result.without_ccm))
        print(f"  {state:6s} {with_ccm:5.1f} deg, {without:5.1f} deg without Ccm")
    room = min(values["bigstep_room_v"] for values in result.predictions.values())
    swing = design_spec.step_v * design_spec.closed_loop_gain / 2
    print(f"At {swing:g} V a side (bigstep) the output cascodes keep {room * 1e3:.0f} mV of VDS "
          f"above VDSAT at the worst corner, where the sizing holds {margin_mv} mV "
          f"at the pixel swing.")
    slowest = max(result.predictions.values(), key=lambda values: values["wake_s"])
    print(f"Wake to a settled preset: {slowest['wake_s'] * 1e9:.0f} ns, and "
          f"{slowest['t_wake_s'] * 1e9:.0f} ns to the first settled phi2 ({slowest['corner']}).")
    error = max(result.predictions.values(), key=lambda values: values["cm_worst_v"])
    print(f"Static output common-mode error: {error['cm_error_v'] * 1e3:+.1f} mV systematic, "
          f"{error['cm_sigma_v'] * 1e3:.2f} mV sigma of mismatch ({error['corner']}); at the "
          f"end of the first phi2 {max(v['first_phi2_v'] for v in result.predictions.values()) * 1e3:.1f} mV "
          f"at worst.")
    design = result.design
    at_sizing = result.predictions[result.sizing_corner]
    print(f"Tail {at_sizing['tail_a'] * 1e6:.1f} uA, PMOS sources {at_sizing['branch_a'] * 1e6:.1f} "
          f"uA each at {result.sizing_corner}, Cs = Cf = {design.cf * 1e15:.0f} fF, "
          f"Ccm = {design.ccm * 1e15:.0f} fF, switches {result.switch_width:.2f} um and preset "
          f"switches {design.devices['preset_n'].width:.2f} um (nfet_01v8_lvt), tail chain "
          f"x{design.tail_chain}, vbias feed x{design.vbias_feed}.")
    command = f"jiago size {arguments.spec} --topology {arguments.topology}"
    for path in report.write(result, arguments.out, command):
        print(f"wrote {path}")
    return 0


def _check_prediction(arguments):
    from jiago import bench
    from jiago.checks import prediction

    try:
        design_spec = spec.load(arguments.spec)
        netlist_dir = Path(arguments.out) / "netlist"
        netlist.write_all(arguments.sizing, netlist_dir)
    except (spec.SpecError, sizing.SizingError) as error:
        print(f"check-prediction: FAIL: {error}", file=sys.stderr)
        return 1
    corners = {corner.name: corner for corner in design_spec.corners}

    def render(name):
        try:
            return bench.render_prediction(corners[name], design_spec, arguments.sizing,
                                           netlist_dir)
        except (ModelError, kit.KitError, sizing.SizingError) as error:
            raise prediction.PredictionError(f"bench of corner {name}: {error}") from None

    predictions = arguments.predictions or Path(arguments.sizing).with_name("predictions.toml")
    return prediction.main(render, list(corners), predictions, Path(arguments.out) / "runs")


def _check_guard_ring(arguments):
    try:
        from jiago.checks import guard_ring
    except ImportError as error:
        print(f"check-guard-ring: FAIL: {error}")
        return 1
    return guard_ring.main(arguments.sizing, arguments.gds)


def _tables(arguments):
    kit.resolve(arguments.kit)
    chosen = tables.choose_corners(spec.load(arguments.spec), arguments.corner)
    return tables.run_corners(chosen, arguments.out, arguments.kit,
                              echo=lambda line: print(line, flush=True))


if __name__ == "__main__":
    sys.exit(main())
