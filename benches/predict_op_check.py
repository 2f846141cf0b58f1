# ------------------------------------------------------------------
# predict_op_check.py   one code of the predict bench's dc sweep
#                       against a plain operating point
# ------------------------------------------------------------------
# Run after a signoff run or sim of the predict bench, whose model
# header and extracted netlist it reuses (not part of CI):
#     .venv/bin/python benches/predict_op_check.py [build/signoff/dac6/spec/predict/tt] [CODE]
import shutil
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sickle_tap import SickleError  # noqa: E402
from sickle_tap.dac6 import linearity  # noqa: E402
from sickle_tap.runner import BENCH_FAILED, BENCH_INIT, Runner  # noqa: E402

AGREE_V = 1e-6


def deck(code, vdd):
    bits = "\n".join(f"vd{bit}   d{bit}   0  {vdd if (code >> bit) & 1 else 0}" for bit in range(6))
    return f"""* DAC6 one code by a plain operating point
.include header.spice
.include cells.spice
vvp    vp     0  {{vdd}}
vvdd   vdd    0  {{vdd}}
vvn    vn     0  0
vvss   vss    0  0
vhiz   hiz_n  0  {{vdd}}
{bits}
xdut   vp vn vdd vss d5 d4 d3 d2 d1 d0 hiz_n out  dac6
.control
option noopiter
op
print v(out)
.endc
.end
"""


def main(source="build/signoff/dac6/spec/predict/tt", code="28"):
    source, code = Path(source), int(code)
    sweep = linearity.read_sweep(source / "dc.txt")
    vdd = float(sweep.vp[0])
    folder = ROOT / "build" / "predict_op_check"
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    shutil.copy(source / "header.spice", folder / "header.spice")
    shutil.copy(source / "cells.spice", folder / "cells.spice")
    log = Runner(folder, init=BENCH_INIT, failed=BENCH_FAILED).run(deck(code, vdd), "op").log
    values = [line.split("=")[1] for line in log.splitlines() if line.strip().startswith("v(out) =")]
    if len(values) != 1:
        raise SickleError(f"the operating point printed no v(out); see {folder / 'op.log'}")
    plain, swept = float(values[0]), float(sweep.out[code])
    gap = abs(plain - swept)
    print(f"code {code}: {swept:.9f} V in the sweep, {plain:.9f} V by op, {gap * 1e9:.1f} nV apart "
          f"({'within' if gap <= AGREE_V else 'outside'} {AGREE_V * 1e6:g} uV)")
    return 0 if gap <= AGREE_V else 1


if __name__ == "__main__":
    try:
        sys.exit(main(*sys.argv[1:]))
    except (SickleError, OSError) as error:
        sys.exit(f"predict_op_check: {error}")
