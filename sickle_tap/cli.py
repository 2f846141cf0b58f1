# ------------------------------------------------------------------
# cli.py   the sickle-tap command
# ------------------------------------------------------------------
import argparse
import sys

from . import SickleError
from .dac6.design import DEFAULT_PATH as DESIGN

SPEC = "signoff/dac6.limits.toml"
BOD_SPEC = "signoff/bod.limits.toml"
BOD_CURVES = "build/bod/characterise.json"


def _size(args):
    from .dac6 import size
    leak = None if args.leak_allowance_ua is None else args.leak_allowance_ua * 1e-6
    size.main(args.spec, args.design, args.switches, args.stretch, args.output,
              {"coarse_width": args.coarse_width, "k_lowest": args.k_from, "leak_allowance": leak})


def _estimate(args):
    from .dac6 import size
    size.estimate_main(args.spec, args.design, args.switches)


def _refine(args):
    from .dac6 import refine
    refine.main(args.spec, args.design, args.switches, args.trials, args.seed, args.workers, args.folder)


def _compensate(args):
    from .dac6 import size
    size.compensate_main(args.design)


def _thesis(args):
    from .dac6 import thesis
    print(thesis.report())


def _build(args):
    from .dac6 import build
    build.build(args.design, args.cells, args.build, args.workers, args.cell, args.benches)


def _model(args):
    from .dac6 import model
    model.main(args.spec, args.design, args.switches, args.output)


def _datasheet(args):
    from .dac6 import datasheet
    datasheet.main(args.folder, args.label, args.pictures, layout=args.layout, rc=args.rc, rc_label=args.rc_label,
                   crossings=args.crossings, crossings_label=args.crossings_label)


def _characterise(args):
    from .dac6 import characterise
    characterise.main(args.spec, args.design, args.output, args.workers)


def _linearity(args):
    from . import kit, spec as spec_file
    from .dac6 import linearity
    spec = spec_file.load(args.spec)
    corner = spec.corner(args.corner)
    limits = {}
    for name in ("inl", "dnl", "missing_codes"):
        limits[name] = spec.row(name).max
        if limits[name] is None:
            raise SickleError(f"{spec.path}: row {name} has no max")
    temp = corner.temp if args.temp is None else args.temp
    sweep = linearity.read_sweep(args.sweep)
    factor = kit.resistor().card_factor(temp, corner.res)
    result = linearity.figures(sweep, factor)
    text, offending = linearity.report(sweep, limits["inl"], limits["dnl"])

    print(text)
    print()
    print(f"{'figure':<14}{'value':>10}  at code")
    for name, code in (("inl_lsb", "inl_code"), ("dnl_lsb", "dnl_code"), ("missing_codes", None),
                       ("idd_ua", "idd_code"), ("idd_tc_ua", "idd_tc_code")):
        value = result[name]
        shown = f"{value:>10d}" if isinstance(value, int) else f"{value:>10.4f}"
        print(f"{name:<14}{shown}" + (f"  {result[code]}" if code else ""))
    print(f"card factor {factor:.5f} at {temp:g} C with res {corner.res}")
    print()
    if result["missing_codes"] > limits["missing_codes"]:
        print(f"{result['missing_codes']} missing codes, over the limit of {limits['missing_codes']:g}")
    if offending:
        print(f"codes outside a limit: {', '.join(map(str, offending))}")
    else:
        print(f"every code is within INL {limits['inl']:g} LSB, DNL {limits['dnl']:g} LSB and has no missing step")


def _bod_characterise(args):
    from .bod import characterise
    characterise.main(args.spec, args.design, args.output, args.workers)


def _bod_size(args):
    from .bod import size
    size.main(args.spec, args.curves, args.design)


def _bod_build(args):
    from .bod import build
    build.build(args.design, args.cells, args.build, args.workers)


def _bod(commands):
    from .bod.design import DEFAULT_PATH as BOD_DESIGN
    bod = commands.add_parser("bod", help="the BOD comparator's steps").add_subparsers(dest="step", required=True)

    step = bod.add_parser("characterise", help="the comparator's device curves, slope factor and mismatch per corner")
    step.add_argument("--spec", default=BOD_SPEC)
    step.add_argument("--design", default=BOD_DESIGN)
    step.add_argument("--output", default=BOD_CURVES)
    step.add_argument("--workers", type=int, default=2)
    step.set_defaults(run=_bod_characterise)

    step = bod.add_parser("size", help="the comparator sized from its equations into its design file")
    step.add_argument("--spec", default=BOD_SPEC)
    step.add_argument("--curves", default=BOD_CURVES)
    step.add_argument("--design", default=BOD_DESIGN)
    step.set_defaults(run=_bod_size)

    step = bod.add_parser("build", help="the comparator's netlist, Magic Tcl and GDS")
    step.add_argument("--design", default=BOD_DESIGN)
    step.add_argument("--cells", default="cells")
    step.add_argument("--build", default="build")
    step.add_argument("--workers", type=int, default=2)
    step.set_defaults(run=_bod_build)


def parser():
    top = argparse.ArgumentParser(prog="sickle-tap", description="Sizes, generates and signs off the DAC6 trim divider and the BOD comparator.")
    commands = top.add_subparsers(dest="command", required=True)

    step = commands.add_parser("characterise", help="switch curves per corner from ngspice")
    step.add_argument("--spec", default=SPEC)
    step.add_argument("--design", default=DESIGN)
    step.add_argument("--output", default="build/characterise/switches.json")
    step.add_argument("--workers", type=int, default=2)
    step.set_defaults(run=_characterise)

    step = commands.add_parser("size", help="first-cut sizing into the design file")
    step.add_argument("--spec", default=SPEC)
    step.add_argument("--design", default=DESIGN)
    step.add_argument("--switches", default="build/characterise/switches.json")
    step.add_argument("--stretch", metavar="ROW", help="size against the table with this stretch row binding")
    step.add_argument("--output", help="the variant design file that --stretch writes, such as designs/dac6_10ua/design.toml")
    step.add_argument("--coarse-width", type=float, help="a variant's coarse string width in um, one of the kit's")
    step.add_argument("--k-from", type=float, help="the lowest K that a variant's search tries")
    step.add_argument("--leak-allowance-ua", type=float, help="what a variant keeps from the current rows for all but the string")
    step.set_defaults(run=_size)

    step = commands.add_parser("refine", help="optuna trials of batch ngspice around the design, the best written back")
    step.add_argument("--trials", type=int, required=True, help="exactly this many trials, the design as it stands first")
    step.add_argument("--seed", type=int, required=True, help="seed of optuna's TPE sampler")
    step.add_argument("--workers", type=int, default=2, help="ngspice runs at once, each in its own folder")
    step.add_argument("--spec", default=SPEC)
    step.add_argument("--design", default=DESIGN)
    step.add_argument("--switches", default="build/characterise/switches.json")
    step.add_argument("--folder", default="build/refine", help="where the workers' run folders go")
    step.set_defaults(run=_refine)

    step = commands.add_parser("compensate", help="the drawn wiring of the floor plan taken out of r, r7 and Rx")
    step.add_argument("--design", default=DESIGN)
    step.set_defaults(run=_compensate)

    step = commands.add_parser("estimate", help="settling estimate of the design as it stands, per corner")
    step.add_argument("--spec", default=SPEC)
    step.add_argument("--design", default=DESIGN)
    step.add_argument("--switches", default="build/characterise/switches.json")
    step.set_defaults(run=_estimate)

    step = commands.add_parser("build", help="netlists, Magic Tcl and GDS of every cell")
    step.add_argument("--design", default=DESIGN)
    step.add_argument("--cells", default="cells")
    step.add_argument("--build", default="build")
    step.add_argument("--workers", type=int, default=2)
    step.add_argument("--cell", action="append", default=[], help="build only this cell (repeatable)")
    step.add_argument("--benches", default="benches", help="where the switch and tran benches that follow the design go")
    step.set_defaults(run=_build)

    step = commands.add_parser("model", help="Verilog-A model from the predicted transfer at every corner")
    step.add_argument("--spec", default=SPEC)
    step.add_argument("--design", default=DESIGN)
    step.add_argument("--switches", default="build/characterise/switches.json")
    step.add_argument("--output", default="views/dac6.va")
    step.set_defaults(run=_model)

    step = commands.add_parser("datasheet", help="doc/dac6_datasheet.md from a signoff run's folder")
    step.add_argument("folder", metavar="RUN", help="the folder of a signoff run, such as build/signoff/dac6")
    step.add_argument("--label", required=True, help="the run's command and commit, printed with every figure")
    step.add_argument("--pictures", required=True,
                      help="how the loading-window and layout pictures were drawn, such as 'at commit abc1234'")
    step.add_argument("--layout", help="how the layout picture was drawn, where it differs from --pictures")
    step.add_argument("--rc", metavar="RC_RUN", help="the folder of a run of signoff/dac6_rc.toml, such as build/signoff/dac6_rc")
    step.add_argument("--rc-label", help="that run's command and commit")
    step.add_argument("--crossings", metavar="CROSSINGS_RUN",
                      help="the folder of a run of signoff/dac6_crossings.toml, such as build/signoff/dac6_crossings")
    step.add_argument("--crossings-label", help="that run's command and commit")
    step.set_defaults(run=_datasheet)

    step = commands.add_parser("thesis", help="the thesis's DAC6 case, printed form beside the derived expression")
    step.set_defaults(run=_thesis)

    _bod(commands)

    step = commands.add_parser("linearity", help="per-code INL, DNL and current of one dc sweep")
    step.add_argument("sweep", help="the dc bench's dc.txt")
    step.add_argument("--spec", default=SPEC)
    step.add_argument("--corner", required=True)
    step.add_argument("--temp", type=float, help="degrees C, the corner's own by default")
    step.set_defaults(run=_linearity)
    return top


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        args.run(args)
    except SickleError as error:
        print(f"sickle-tap: error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
