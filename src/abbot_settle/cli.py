"""The abbot-settle command."""

import argparse
import sys

from . import design as design_file
from . import kit, layout, netlist, size, spec

DEFAULT_SPEC = "specs/readout_slice.yaml"


def command_size(arguments):
    # imported here so that the other stages do not load scipy
    from . import fit, mux, predict
    from .model import ModelError
    try:
        design = size.run(arguments.spec, workers=arguments.workers)
    except (size.SizeError, fit.FitError, fit.RunError, mux.MuxError, predict.PredictionError, ModelError) as error:
        print(f"abbot-settle: size: {error}", file=sys.stderr)
        return 1
    for line in size.prediction_report(design):
        print(line)
    print(f"wrote {design_file.DESIGN}")
    return 0


def command_check(arguments):
    design = design_file.read()
    for miss in design["misses"]:
        print(f"predicted miss: {miss}")
    return 1 if design["misses"] else 0


def command_netlist(arguments):
    print(f"wrote {netlist.write()} and {netlist.PARAMETERS}")
    return 0


def command_layout(arguments):
    design, tcl = layout.write()
    print(f"wrote {tcl}; column pitch {layout.PITCH_UM:g} um, slice width {design['columns'] * layout.PITCH_UM:g} um")
    if not arguments.no_magic:
        print(f"wrote {layout.run_magic(tcl)}")
    return 0


def wrote(stage, make, errors):
    try:
        written = make()
    except errors as error:
        print(f"abbot-settle: {stage}: {error}", file=sys.stderr)
        return 1
    for path in written:
        print(f"wrote {path}")
    return 0


def command_views(arguments):
    # imported here so that the other stages do not need Magic's LEF writer
    from . import views
    from .views import lef
    return wrote("views", views.write, lef.LefError)


def command_datasheet(arguments):
    # imported here so that the other stages do not load matplotlib
    from . import datasheet
    return wrote("datasheet", lambda: datasheet.build(run_folder=arguments.signoff_run), datasheet.DatasheetError)


def command_mux(arguments):
    # imported here so that the other stages do not load the fits
    from . import mux
    try:
        design = mux.run()
    except mux.MuxError as error:
        print(f"abbot-settle: mux: {error}", file=sys.stderr)
        return 1
    chosen = design["mux"]
    print(f"wrote {design_file.DESIGN}")
    print(f"  switch nfet {chosen['nfet_w']:g} um, pfet {chosen['pfet_w']:g} um, dummies half, L {mux.LENGTH_UM:g} um: "
          f"{chosen['reason']}")
    print(f"  {'corner':8s} {'Ron kOhm':>9s} {'at V':>6s} {'pedestal mV':>12s} {'at V':>6s} {'C_p fF':>7s} "
          f"{'beta':>6s} {'noise uV':>9s}")
    for name, one in chosen["corners"].items():
        print(f"  {name:8s} {one['ron_ohm'] / 1e3:9.3f} {one['ron_level_v']:6.3f} {one['pedestal_v'] * 1e3:+12.4f} "
              f"{one['pedestal_level_v']:6.3f} {one['parasitic_f'] * 1e15:7.2f} {one['beta']:6.3f} "
              f"{one['noise_v'] * 1e6:9.1f}")
    for miss in chosen["misses"]:
        print(f"  predicted miss: {miss}")
    return 0


def command_study(arguments):
    # imported here so that the other stages do not load scipy and matplotlib
    from . import fit, model, predict, study
    try:
        lines, plots = study.run()
    except (model.ModelError, study.StudyError) as error:
        print(f"abbot-settle: study: {error}", file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    for path in plots:
        print(f"wrote {path}")
    try:
        lines, plot = study.process(arguments.signoff_run)
    except (study.StudyError, predict.PredictionError, fit.FitError, design_file.DesignError, spec.SpecError,
            kit.KitError) as error:
        print(f"abbot-settle: study: SKY130 side: {error}", file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    print(f"wrote {plot}")
    return 0


def command_predict(arguments):
    # imported here so that the other stages do not load scipy
    from . import fit, predict
    try:
        predictions = predict.predict(corners=arguments.corner)
    except (predict.PredictionError, fit.FitError) as error:
        print(f"abbot-settle: predict: {error}", file=sys.stderr)
        return 1
    for line in predict.report(predictions):
        print(line)
    return 1 if any(one.noise is None for one in predictions) else 0


def command_fit(arguments):
    # imported here so that the other stages do not load scipy
    from . import fit, kit, mux
    from .fit import grid, table
    try:
        if arguments.grid:
            checked = spec.read(arguments.spec)
            outcome = grid.run_grid(checked.kit, grid.fixed_devices(checked.devices), checked.limits,
                                    mux.column_load(checked.limits), corners=arguments.corner, workers=arguments.workers)
        else:
            outcome = fit.run_fit(design_file.read(), corners=arguments.corner, workers=arguments.workers)
    except (fit.FitError, fit.RunError, kit.KitError, mux.MuxError) as error:
        print(f"abbot-settle: fit: {error}", file=sys.stderr)
        return 1
    if arguments.grid:
        for path in outcome.written.values():
            print(f"wrote {path}")
        print(f"{outcome.runs} ngspice runs, wall time {outcome.seconds:.1f} s")
        # a refused grid point is left out of the search
        for message in outcome.refused:
            print(f"abbot-settle: grid point left out: {message}", file=sys.stderr)
        return 0
    for name, result in outcome.results.items():
        follower = result["follower"]
        line = f"  {name:8s} follower "
        if "strong_inversion" in follower:
            weak, strong = follower["weak_inversion"], follower["strong_inversion"]
            line += (f"n {min(weak['n']):.3f} to {max(weak['n']):.3f}, gm/Id error {100 * weak['worst_gm_id_error']:+.2f}%, "
                     f"gamma {strong['gamma']:.3f} from IC {strong['ic_low']:.3g}"
                     + ("" if strong["gamma_in_paper_range"] else " (outside the paper's 1 < gamma <= 2)"))
        elif "weak_inversion" in follower:
            line += "tail law only"
        else:
            line += "not fitted"
        undefined = sum(entry["lambda_f"] is None for entry in follower["drain"]["lambda_f"])
        line += f", lambda_f undefined at {undefined} of {len(follower['drain']['lambda_f'])} points"
        if mux_fit := result.get("mux"):
            resistance, level = table.worst_resistance(mux_fit, 0.84, 2.5)
            line += (f", mux {len(mux_fit['nfet']['widths'])} nfet and {len(mux_fit['pfet']['widths'])} pfet widths at "
                     f"{len(mux_fit['levels_v'])} levels, 0.84/2.5 um pair at most {resistance / 1e3:.2f} kOhm at {level:.2f} V")
        else:
            line += ", mux refused"
        print(line + (f", {len(result['refused'])} fits refused" if result["refused"] else ""))
    for path in outcome.written.values():
        print(f"wrote {path}")
    print(f"wrote {outcome.table}")
    print(f"{outcome.runs} ngspice runs, wall time {outcome.seconds:.1f} s")
    for message in outcome.refused:
        print(f"abbot-settle: fit refused: {message}", file=sys.stderr)
    return 1 if outcome.refused else 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="abbot-settle", description="Sizing of a 3T pixel readout slice on SKY130")
    commands = parser.add_subparsers(dest="command", required=True)
    one = commands.add_parser("size", help="search the sizes and operating point and write the design file")
    one.add_argument("spec", nargs="?", default=DEFAULT_SPEC)
    one.add_argument("--workers", type=int, help="ngspice processes at once for the final fit (default and cap: the number of cores)")
    one.set_defaults(run=command_size)
    one = commands.add_parser("check", help="fail when the design is predicted to miss a row")
    one.set_defaults(run=command_check)
    one = commands.add_parser("netlist", help="write the schematic netlist from the design file")
    one.set_defaults(run=command_netlist)
    one = commands.add_parser("layout", help="write the Magic Tcl and the GDS from the design file")
    one.add_argument("--no-magic", action="store_true", help="write the Tcl only")
    one.set_defaults(run=command_layout)
    one = commands.add_parser("views", help="write the symbol, Verilog and LEF views under build/views")
    one.set_defaults(run=command_views)
    one = commands.add_parser("datasheet", help="write doc/datasheet.rst from a whole signoff run of the slice just built")
    one.add_argument("--signoff-run", dest="signoff_run", default="build/signoff/readout_slice", metavar="FOLDER",
                     help="the signoff run whose report is read")
    one.set_defaults(run=command_datasheet)
    one = commands.add_parser("fit", help="sweep the devices in ngspice and fit them at every corner")
    one.add_argument("--workers", type=int, help="ngspice processes at once (default and cap: the number of cores)")
    one.add_argument("--corner", nargs="+", action="extend", metavar="NAME", help="corners of the limits file to fit (default: all)")
    one.add_argument("--grid", action="store_true", help="fit the sizing search's grid and the mux devices instead of the design's sizes")
    one.add_argument("--spec", default=DEFAULT_SPEC, help="the specification whose fixed devices the grid uses (with --grid)")
    one.set_defaults(run=command_fit)
    one = commands.add_parser("mux", help="size the mux switches and dummies from the fits and write them to the design file")
    one.set_defaults(run=command_mux)
    one = commands.add_parser("predict", help="settling and read noise predicted from the fits, at every corner")
    one.add_argument("--corner", nargs="+", action="extend", metavar="NAME", help="corners of the limits file (default: all)")
    one.set_defaults(run=command_predict)
    one = commands.add_parser("study", help="settling against bias current: the paper's example, then the slice on SKY130")
    one.add_argument("--signoff-run", dest="signoff_run", default="build/signoff/readout_slice", metavar="FOLDER",
                     help="the signoff run whose predict bench is read")
    one.set_defaults(run=command_study)
    arguments = parser.parse_args(argv)
    try:
        return arguments.run(arguments)
    except (spec.SpecError, design_file.DesignError, kit.KitError, RuntimeError, OSError) as error:
        print(f"abbot-settle: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
