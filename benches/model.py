# ------------------------------------------------------------------
# model.py   Verilog-A model against the extracted dac6
# ------------------------------------------------------------------
import re
import sys
from pathlib import Path

# A fault run works in a copy of the project, so the package is taken
# from this tree ahead of the installed one.
ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sickle_tap import SickleError, linearity, model, post  # noqa: E402
from sickle_tap.runner import BENCH_FAILED, Runner  # noqa: E402

sys.path.insert(0, str(ROOT / "benches"))
import predict as dc_run  # noqa: E402

OSDI = ROOT / "build" / "views" / "dac6.osdi"
NGSPICE_TIMEOUT_S = 600
HIZ = re.compile(r"^model\.py: hiz rail (\S+) code (\d+) block (\S+) model (\S+)$", re.M)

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
.model dac6_model dac6_va
"""


def transfer_deck(osdi, vdd):
    return "\n".join([
        "* DAC6 model, transfer at every code",
        SOURCES.format(vdd=vdd, hiz=vdd),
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


def hiz_deck(osdi, vdd, header, netlist):
    """Block and model with HIZ_N low and each OUT held at either rail, at codes 0 and 63."""
    return "\n".join([
        "* DAC6 block and model in high impedance",
        f'.include "{header}"',
        f'.include "{netlist}"',
        SOURCES.format(vdd=vdd, hiz=0),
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
        "    let false = -i(vvp) lt 0 or -i(vvp) gt 1m or abs(i(vvdd)) gt 1m",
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


def model_sweep(folder, osdi, vdd):
    if not Path(osdi).is_file():
        raise SickleError(f"{osdi} does not exist; `make build` compiles it from views/dac6.va")
    run(folder, "model_transfer", transfer_deck(osdi, vdd), ["model.txt"])
    return linearity.read_sweep(folder / "model.txt")


def hiz_currents(text):
    """Largest |current into OUT| of the block and of the model over the rails and codes, in amperes."""
    rows = HIZ.findall(text)
    if len(rows) != 4:
        raise SickleError(f"the high-impedance run gave {len(rows)} of its 4 points")
    try:
        return max(abs(float(row[2])) for row in rows), max(abs(float(row[3])) for row in rows)
    except ValueError:
        raise SickleError("a high-impedance current is not a number") from None


def main():
    try:
        folder, _, _, _ = post.run()
        vdd = float(post.setting("SIGNOFF_VDD"))
        header, netlist = post.setting("SIGNOFF_HEADER"), post.setting("SIGNOFF_NETLIST")
        block = dc_run.simulate(folder, header, netlist)
        fitted = model_sweep(folder, OSDI, vdd)
        vp, vn = linearity.rails(block)
        error, code = model.compare(block.out, fitted.out, vp, vn)
        hiz_block, hiz_model = hiz_currents(run(folder, "model_hiz", hiz_deck(OSDI, vdd, header, netlist)))
    except (SickleError, ValueError) as error:
        print(f"model.py: {error}", file=sys.stderr)
        return 1

    # Signoff judges every "name = number" line, so the notes below
    # carry no equals sign.
    print(f"error_lsb = {error:.6g}")
    print(f"# largest difference at code {code}")
    print(f"# high impedance, OUT at either rail, codes 0 and 63: block {hiz_block * 1e9:.4g} nA, "
          f"model {hiz_model * 1e9:.4g} nA")
    return 0


if __name__ == "__main__":
    sys.exit(main())
