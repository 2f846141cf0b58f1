# ------------------------------------------------------------------
# tran_step_check.py   the slowest code again, with a time step ten
#                      times smaller than the tran bench's
# ------------------------------------------------------------------
# Run after a signoff run or sim of the tran bench, whose extracted
# netlist and model header it reuses (not part of CI):
#     .venv/bin/python benches/tran_step_check.py [build/signoff/dac6/spec/tran/ss_cold]
import re
import shutil
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sickle_tap import SickleError  # noqa: E402
from sickle_tap.dac6 import build, design as design_file, settling  # noqa: E402
from sickle_tap.runner import BENCH_FAILED, BENCH_INIT, Runner  # noqa: E402

DIVISOR = 10
AGREE = 0.02


def ci_figure(folder):
    """settle_ns and the slowest code that the bench's post script printed in the run folder."""
    text = (folder / "post.log").read_text()
    value = re.search(r"^settle_ns = (\S+)", text, re.M)
    code = re.search(r"^# slowest code (\d+)", text, re.M)
    if not (value and code):
        raise SickleError(f"{folder / 'post.log'} holds no settle_ns and slowest code")
    return float(value[1]), int(code[1])


def header(folder):
    """The model and corner lines of signoff's deck, up to the netlist."""
    lines = []
    for line in (folder / "run.sp").read_text().splitlines():
        lines.append(line)
        if line.strip().lower() == ".include cells.spice":
            return "\n".join(lines[1:]) + "\n"
    raise SickleError(f"{folder / 'run.sp'} does not include cells.spice")


def main(source="build/signoff/dac6/spec/tran/ss_cold"):
    source = Path(source)
    settle_ns, code = ci_figure(source)
    design_path = "designs/dac6/design.toml"
    design = design_file.load(ROOT / design_path)
    tmax = build.TMAX_NS / DIVISOR
    deck = build.tran_bench(design, design_path, codes=[settling.far(code), code], tmax_ns=tmax)
    # The header sets the corner's supply; the deck's own .param vdd,
    # which would come after it and win, is left out, as signoff does.
    title, rest = deck.split("\n", 1)
    rest = "\n".join(line for line in rest.split("\n") if not line.startswith(".param vdd="))
    folder = ROOT / "build" / "tran_step_check"
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    shutil.copy(source / "cells.spice", folder / "cells.spice")
    runner = Runner(folder, init=BENCH_INIT, timeout=3600, failed=BENCH_FAILED)
    runner.run(title + "\n" + header(source) + rest, "run", ["tran.txt"])
    times = settling.code_times(settling.read_wave(folder / "tran.txt"))
    if code not in times:
        raise SickleError(f"the check run did not measure code {code}")
    fine = times[code] * 1e9
    gap = abs(fine - settle_ns) / settle_ns
    print(f"code {code} from code {settling.far(code)}: {settle_ns:.1f} ns at {build.TMAX_NS} ns steps, "
          f"{fine:.1f} ns at {tmax:g} ns steps, {gap:.2%} apart ({'within' if gap <= AGREE else 'outside'} "
          f"{AGREE:.0%})")
    return 0 if gap <= AGREE else 1


if __name__ == "__main__":
    try:
        sys.exit(main(*sys.argv[1:]))
    except SickleError as error:
        sys.exit(f"tran_step_check: {error}")
