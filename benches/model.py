# ------------------------------------------------------------------
# model.py   Verilog-A model against the extracted dac6
# ------------------------------------------------------------------
# Run as `model.py`, it compares the transfer of the model's table at
# the run's corner with the block's dc sweep, and the output resistance
# of both at codes 0, the table's peak and 63. Run as `model.py hiz`,
# it compares the current into OUT of both with HIZ_N low.
import math
import re
import sys
from pathlib import Path

# A fault run works in a copy of the project, so the package is taken
# from this tree ahead of the installed one.
ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sickle_tap import SickleError, post  # noqa: E402
from sickle_tap.dac6 import divider, linearity, model  # noqa: E402
from sickle_tap.dac6.characterise import HIZ_GMIN  # noqa: E402
from sickle_tap.runner import BENCH_FAILED, Runner  # noqa: E402

sys.path.insert(0, str(ROOT / "benches"))
import predict as dc_run  # noqa: E402

OSDI = ROOT / "build" / "views" / "dac6.osdi"
SOURCE = ROOT / model.VIEW
NGSPICE_TIMEOUT_S = 600
STEP_A = 10e-9                 # the current step into OUT that reads the output resistance
HIZ = re.compile(r"^model\.py: hiz rail (\S+) code (\d+) block (\S+) model (\S+)$", re.M)
ROUT = re.compile(r"^model\.py: rout code (\d+) block (\S+) model (\S+)$", re.M)

SOURCES = """vvp    vp     0  {vdd}
vvdd   vdd    0  {vdd}
vvn    vn     0  0
vvss   vss    0  0
vhiz   hiz_n  0  {hiz}
vcode  code   0  0
.func bit(n, k) {{floor(n / 2**k) - 2 * floor(n / 2**(k + 1))}}
bd0    d0     0  v = {vdd} * bit(v(code), 0)
bd1    d1     0  v = {vdd} * bit(v(code), 1)
bd2    d2     0  v = {vdd} * bit(v(code), 2)
bd3    d3     0  v = {vdd} * bit(v(code), 3)
bd4    d4     0  v = {vdd} * bit(v(code), 4)
bd5    d5     0  v = {vdd} * bit(v(code), 5)
.model dac6_model dac6_va corner={corner}
"""

# The block's operating point is judged as in the dc bench: more than
# 1 mA from a supply, or a negative VP current, is a false solution.
FALSE = "let false = -i(vvp) lt 0 or -i(vvp) gt 1m or abs(i(vvdd)) gt 1m"


def transfer_deck(osdi, vdd, corner=0):
    return "\n".join([
        "* DAC6 model, transfer at every code",
        SOURCES.format(vdd=vdd, hiz=vdd, corner=corner),
        "nmodel vp vn vdd vss d5 d4 d3 d2 d1 d0 hiz_n out dac6_model",
        ".control",
        f"pre_osdi {osdi}",
        "set wr_singlescale",
        "set wr_vecnames",
        "let index = 0",
        "while index lt 64",
        "  alter vcode dc = $&index",
        "  op",
        "  wrdata model.txt v(code) v(out) v(vp) v(vn) i(vvp) i(vvdd)",
        "  set appendwrite",
        "  unset wr_vecnames",
        "  let index = index + 1",
        "end",
        ".endc",
        ".end", ""])


def rout_deck(osdi, vdd, corner, header, netlist, codes):
    """Block and model with HIZ_N high, OUT fed by a current of -STEP_A and then +STEP_A at each code."""
    return "\n".join([
        "* DAC6 block and model, output resistance by a current step",
        f'.include "{header}"',
        f'.include "{netlist}"',
        SOURCES.format(vdd=vdd, hiz=vdd, corner=corner),
        "xdut   vp vn vdd vss d5 d4 d3 d2 d1 d0 hiz_n outb dac6",
        "nmodel vp vn vdd vss d5 d4 d3 d2 d1 d0 hiz_n outm dac6_model",
        "ifeedb 0 outb 0",
        "ifeedm 0 outm 0",
        ".control",
        f"pre_osdi {osdi}",
        "option noopiter gminfactor=3",
        f"foreach code {' '.join(map(str, codes))}",
        "  alter vcode dc = $code",
        f"  alter ifeedb dc = {-STEP_A:g}",
        f"  alter ifeedm dc = {-STEP_A:g}",
        "  op",
        f"  {FALSE}",
        "  if false",
        '    echo "model.py: code $code has no solution of the block\'s own"',
        "    quit 1",
        "  end",
        # The low point is read back from its own plot. A variable set
        # from $& holds six significant digits, 10 uV near VP, where the
        # step moves OUT by about 0.1 mV.
        "  let low_b = v(outb)",
        "  let low_m = v(outm)",
        "  set low = $curplot",
        f"  alter ifeedb dc = {STEP_A:g}",
        f"  alter ifeedm dc = {STEP_A:g}",
        "  op",
        f"  {FALSE}",
        "  if false",
        '    echo "model.py: code $code has no solution of the block\'s own"',
        "    quit 1",
        "  end",
        f"  let block = (v(outb) - {{$low}}.low_b) / {2 * STEP_A:g}",
        f"  let model = (v(outm) - {{$low}}.low_m) / {2 * STEP_A:g}",
        '  echo "model.py: rout code $code block $&block model $&model"',
        "end",
        ".endc",
        ".end", ""])


def hiz_deck(osdi, vdd, corner, header, netlist):
    """Block and model with HIZ_N low and each OUT held at either rail, at codes 0 and 63."""
    return "\n".join([
        "* DAC6 block and model in high impedance",
        f'.include "{header}"',
        f'.include "{netlist}"',
        # ngspice puts 1 pS across each junction, 12 of them on OUT in
        # the extraction, which would read as leakage where the output
        # switch holds no voltage; the model's grids are taken at the same gmin.
        f".option gmin={HIZ_GMIN:g}",
        SOURCES.format(vdd=vdd, hiz=0, corner=corner),
        "xdut   vp vn vdd vss d5 d4 d3 d2 d1 d0 hiz_n outb dac6",
        "nmodel vp vn vdd vss d5 d4 d3 d2 d1 d0 hiz_n outm dac6_model",
        "vholdb outb 0 0",
        "vholdm outm 0 0",
        ".control",
        f"pre_osdi {osdi}",
        "option noopiter gminfactor=3",
        f"foreach rail 0 {vdd}",
        "  alter vholdb dc = $rail",
        "  alter vholdm dc = $rail",
        "  foreach code 0 63",
        "    alter vcode dc = $code",
        "    op",
        f"    {FALSE}",
        "    if false",
        '      echo "model.py: code $code, OUT at $rail V, has no solution of the block\'s own"',
        "      quit 1",
        "    end",
        # i(vholdb) is the current into the source's positive terminal,
        # so the current into OUT is its negative.
        "    let block = -i(vholdb)",
        "    let model = -i(vholdm)",
        '    echo "model.py: hiz rail $rail code $code block $&block model $&model"',
        "  end",
        "end",
        ".endc",
        ".end", ""])


def run(folder, name, deck, outputs=()):
    runs = Runner(folder, init=None, timeout=NGSPICE_TIMEOUT_S, failed=BENCH_FAILED)
    return runs.run(deck, name, outputs).log


def compiled(osdi):
    if not Path(osdi).is_file():
        raise SickleError(f"{osdi} does not exist; `make build` compiles it from views/dac6.va")
    return osdi


def model_sweep(folder, osdi, vdd, corner=0):
    run(folder, "model_transfer", transfer_deck(compiled(osdi), vdd, corner), ["model.txt"])
    return linearity.read_sweep(Path(folder) / "model.txt")

# ==================================================================
# Figures
# ==================================================================


def _numbers(rows, what):
    try:
        values = [tuple(float(value) for value in row) for row in rows]
    except ValueError:
        raise SickleError(f"a {what} figure is not a number") from None
    if not all(math.isfinite(value) for row in values for value in row):
        raise SickleError(f"a {what} figure is not finite")
    return values


def hiz_points(text):
    """[(rail, code, block, model)] of the four high-impedance points, currents into OUT in amperes."""
    rows = HIZ.findall(text)
    if len(rows) != 4:
        raise SickleError(f"the high-impedance run gave {len(rows)} of its 4 points")
    return _numbers(rows, "high-impedance")


def hiz_ratios(points):
    """The least and greatest signed ratio of the model's current to the block's, with their points; the
    first point wins a tie. A block current of zero has no ratio and is refused."""
    ratios = []
    for rail, code, block, fitted in points:
        if block == 0:
            raise SickleError(f"the block draws no current at code {code:.0f}, OUT at {rail:g} V, so it has no ratio")
        ratios.append((fitted / block, rail, code))
    least = min(ratios, key=lambda item: item[0])
    greatest = max(ratios, key=lambda item: item[0])
    return least, greatest


def rout_points(text, codes):
    """[(code, block ohm, model ohm)] at the codes asked for, in their order."""
    rows = _numbers(ROUT.findall(text), "output-resistance")
    if [int(code) for code, _, _ in rows] != list(codes):
        raise SickleError(f"the output-resistance run gave codes {[int(row[0]) for row in rows]}, not {list(codes)}")
    for code, block, _ in rows:
        if block <= 0:
            raise SickleError(f"the block's output resistance at code {code:.0f} is {block:g} ohm, not positive")
    return rows


def rout_error(rows):
    """The largest |model - block| / block in per cent over the codes, and its code; the first code wins a tie."""
    errors = [(100 * abs(fitted - block) / block, int(code)) for code, block, fitted in rows]
    return max(errors, key=lambda item: item[0])


def rout_codes(rows):
    """Codes 0, the table's peak of output resistance (the first of equal peaks) and 63."""
    peak = max(range(divider.CODES), key=lambda code: rows[code][1])
    return list(dict.fromkeys((0, peak, divider.CODES - 1)))

# ==================================================================
# Runs
# ==================================================================


def setup():
    folder, _, _, _ = post.run()
    vdd = float(post.setting("SIGNOFF_VDD"))
    name = post.setting("SIGNOFF_CORNER")
    try:
        source = SOURCE.read_text()
    except OSError as error:
        raise SickleError(f"{SOURCE} can't be read: {error.strerror}") from None
    return folder, vdd, name, source, model.corner_index(source, name)


def transfer_main():
    folder, vdd, name, source, corner = setup()
    header, netlist = post.setting("SIGNOFF_HEADER"), post.setting("SIGNOFF_NETLIST")
    block = dc_run.simulate(folder, header, netlist)
    fitted = model_sweep(folder, OSDI, vdd, corner)
    vp, vn = linearity.rails(block)
    error, code = model.compare(block.out, fitted.out, vp, vn)
    codes = rout_codes(model.rows(source)[name])
    rows = rout_points(run(folder, "model_rout", rout_deck(compiled(OSDI), vdd, corner, header, netlist, codes)), codes)
    rout, rout_code = rout_error(rows)

    # Signoff judges every "name = number" line, so the notes below
    # carry no equals sign.
    print(f"error_lsb = {error:.6g}")
    print(f"rout_error_pct = {rout:.6g}")
    print(f"# largest difference of the transfer at code {code}, model table {corner} ({name})")
    print(f"# output resistance, largest difference at code {rout_code}: "
          + "; ".join(f"code {code:.0f} block {block:.5g} ohm, model {fitted:.5g} ohm" for code, block, fitted in rows))


def hiz_main():
    folder, vdd, name, _, corner = setup()
    header, netlist = post.setting("SIGNOFF_HEADER"), post.setting("SIGNOFF_NETLIST")
    points = hiz_points(run(folder, "model_hiz", hiz_deck(compiled(OSDI), vdd, corner, header, netlist)))
    least, greatest = hiz_ratios(points)
    print(f"ratio_min = {least[0]:.6g}")
    print(f"ratio_max = {greatest[0]:.6g}")
    print(f"# model table {corner} ({name}) at {post.temperature():g} C; least at code {least[2]:.0f}, OUT at "
          f"{least[1]:g} V; greatest at code {greatest[2]:.0f}, OUT at {greatest[1]:g} V")
    for rail, code, block, fitted in points:
        print(f"# code {code:.0f}, OUT at {rail:g} V: block {block * 1e12:.4g} pA, model {fitted * 1e12:.4g} pA")


def main(argv):
    try:
        if argv == ["hiz"]:
            hiz_main()
        elif not argv:
            transfer_main()
        else:
            raise SickleError(f"model.py takes no argument or hiz, not {' '.join(argv)}")
    except (SickleError, ValueError) as error:
        print(f"model.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
