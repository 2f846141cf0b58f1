# ------------------------------------------------------------------
# fine4_nfet_open.py   fine switch 4 with its nfet drain open
# ------------------------------------------------------------------
# Run after `signoff run`, whose extracted netlists and dc decks it reuses:
#     .venv/bin/python benches/fine4_nfet_open.py [build/signoff/dac6]
import re
import shutil
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sickle_tap import SickleError, kit, spec as spec_file  # noqa: E402
from sickle_tap.dac6 import linearity  # noqa: E402
from sickle_tap.runner import BENCH_FAILED, BENCH_INIT, Runner  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot", "ss_cold_lowres")
MAIN_NFET = re.compile(r"^(X\S+) (x fy4 f4|f4 fy4 x) (\S+) sky130_fd_pr__nfet_01v8 .* w=4 l=0.15$", re.M)


def opened(netlist):
    """The extracted netlist with XF4's main nfet drain moved off F4; exactly one device must match."""
    found = MAIN_NFET.findall(netlist)
    if len(found) != 1:
        raise SickleError(f"{len(found)} devices look like fine switch 4's main nfet, not one")
    return MAIN_NFET.sub(lambda match: match[0].replace(" f4 ", " f4_open "), netlist)


def run(source, folder):
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text(opened((source / "cells.spice").read_text()))
    Runner(folder, init=BENCH_INIT, failed=BENCH_FAILED).run((source / "run.sp").read_text(), "run", ["dc.txt"])
    return linearity.read_sweep(folder / "dc.txt")


def main(signoff_folder="build/signoff/dac6"):
    spec = spec_file.load(ROOT / "signoff/dac6.limits.toml")
    resistor = kit.resistor()
    print("| Corner | INL (LSB) | worst code | INL at codes 8m + 4 (LSB) |")
    print("|---|---:|---:|---|")
    for name in CORNERS:
        corner = spec.corner(name)
        sweep = run(Path(signoff_folder, "spec/dc", name), ROOT / "build/fine4_nfet_open" / name)
        figures = linearity.figures(sweep, resistor.card_factor(corner.temp, corner.res))
        inl, _ = linearity.errors(sweep.out, *linearity.rails(sweep))
        tap = " ".join(f"{inl[8 * m + 4]:+.3f}" for m in range(8))
        print(f"| {name} | {figures['inl_lsb']:.3f} | {figures['inl_code']} | {tap} |", flush=True)


if __name__ == "__main__":
    try:
        main(*sys.argv[1:])
    except SickleError as error:
        sys.exit(f"fine4_nfet_open: {error}")
