# ------------------------------------------------------------------
# cli.py   the sickle-tap command
# ------------------------------------------------------------------
import argparse
import sys

from . import SickleError

SPEC = "signoff/dac6.limits.toml"
DESIGN = "designs/dac6/design.toml"


def _size(args):
    from . import size
    size.main(args.spec, args.design, args.switches)


def _build(args):
    from . import build
    build.build(args.design, args.cells, args.build, args.workers, args.cell)


def _characterise(args):
    from . import characterise
    characterise.main(args.spec, args.design, args.output, args.workers)


def parser():
    top = argparse.ArgumentParser(prog="sickle-tap", description="Sizes, generates and signs off the DAC6 trim divider.")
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
    step.set_defaults(run=_size)

    step = commands.add_parser("build", help="netlists, Magic Tcl and GDS of every cell")
    step.add_argument("--design", default=DESIGN)
    step.add_argument("--cells", default="cells")
    step.add_argument("--build", default="build")
    step.add_argument("--workers", type=int, default=2)
    step.add_argument("--cell", action="append", default=[], help="build only this cell (repeatable)")
    step.set_defaults(run=_build)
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
