# ------------------------------------------------------------------
# predict.py   predicted against simulated INL and DNL per code
# ------------------------------------------------------------------
import os
import sys
from pathlib import Path

# A fault run works in a copy of the project, so the package is taken
# from this tree ahead of the installed one.
ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sickle_tap import SickleError, kit, post  # noqa: E402
from sickle_tap.dac6 import characterise, design as design_file, linearity, predict, wiring  # noqa: E402
from sickle_tap.runner import BENCH_FAILED, Runner  # noqa: E402
from sickle_tap.spec import Corner  # noqa: E402

DESIGN = ROOT / design_file.DEFAULT_PATH
DC_DECK = ROOT / "benches" / "dc.sp"
NGSPICE_TIMEOUT_S = 1200


def dc_deck(header, netlist):
    """The dc bench's deck on the given header and netlist; its own title and supply parameter are left out."""
    lines = DC_DECK.read_text().split("\n")
    body = [line for line in lines[1:] if not line.startswith(".param vdd=")]
    return "\n".join(["* DAC6 dc sweep for the prediction", f'.include "{header}"', f'.include "{netlist}"', *body])


def simulate(folder, header, netlist):
    """Runs the dc sweep in the run folder with signoff's start-up file and reads it."""
    runs = Runner(folder, init=None, timeout=NGSPICE_TIMEOUT_S, failed=BENCH_FAILED)
    runs.run(dc_deck(header, netlist), "predict_dc", ["dc.txt"])
    return linearity.read_sweep(folder / "dc.txt")


def corner():
    """The corner of the run, with the string's supply as its voltage.

    The decoders and the switches' wells are supplied from VP, so the
    switches are characterised at VP: at SIGNOFF_VP where a row sets vp
    (the _vp18 rows), and otherwise at SIGNOFF_VDD, which VP then equals.
    """
    name = "SIGNOFF_VP" if os.environ.get("SIGNOFF_VP", "").strip() else "SIGNOFF_VDD"
    try:
        vdd = float(post.setting(name))
    except ValueError:
        raise SickleError(f"{name} {os.environ[name]!r} is not a voltage") from None
    return Corner(post.setting("SIGNOFF_CORNER"), post.setting("SIGNOFF_PROCESS"), vdd, post.temperature(),
                  post.setting("SIGNOFF_RES"), post.setting("SIGNOFF_CAP"))


def compare(folder, here, sweep, netlist):
    """The prediction at a corner against a sweep, the switch cells characterised in the run folder, and
    the count of wire resistors in the netlist of the sweep. The prediction holds the drawn wiring only
    where the netlist holds wire resistors."""
    design = design_file.load(DESIGN)
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise SickleError(f"the netlist {netlist} can't be read: {error.strerror}") from None
    wires, count = wiring.for_netlist(design, text)
    netlists = characterise.switch_netlists(design, design_file.DEFAULT_PATH)
    runs = Runner(folder / "switches")
    ron = characterise.on_resistance(here, netlists, runs)
    grid = characterise.leak_grid(here, netlists, runs)
    return predict.figures(design, kit.resistor(), here, ron, grid, sweep, wires), count


def main():
    try:
        folder, _, _, _ = post.run()
        here = corner()
        netlist = post.setting("SIGNOFF_NETLIST")
        sweep = simulate(folder, post.setting("SIGNOFF_HEADER"), netlist)
        found, count = compare(folder, here, sweep, netlist)
    except SickleError as error:
        print(f"predict.py: {error}", file=sys.stderr)
        return 1

    # Signoff judges every "name = number" line, so the notes below
    # carry no equals sign.
    print(f"error_lsb = {found['error_lsb']:.6g}")
    print(f"# largest difference of {found['kind']} at code {found['code']}, predicted minus simulated "
          f"{found['signed_lsb']:+.4f} LSB")
    print(f"# off-current term up to {found['off_lsb']:.4f} LSB, at code {found['off_code']}")
    print(f"# the netlist holds {count} wire resistors in dac6; the prediction "
          f"{'carries' if count else 'holds no'} drawn wiring")
    return 0


if __name__ == "__main__":
    sys.exit(main())
