# ------------------------------------------------------------------
# dc_rc.py   dc figures and the prediction error of the same sweep
# ------------------------------------------------------------------
# The post script of the dc bench in signoff/dac6_rc.toml, the
# extraction with wire resistance. It prints what benches/dc.py prints,
# and the largest difference of INL or DNL between the sweep and the
# tool's prediction at the corner, which carries the drawn wiring
# wherever the netlist holds wire resistors (sickle-tap architecture,
# Section 2.9).
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import dc  # noqa: E402
from predict import corner  # noqa: E402
from sickle_tap import SickleError, characterise, design as design_file, kit, predict, wiring  # noqa: E402
from sickle_tap.runner import Runner  # noqa: E402

DESIGN = ROOT / design_file.DEFAULT_PATH
NETLIST = "cells.spice"


def main():
    try:
        folder, sweep, result, at = dc.measure()
        netlist = folder / NETLIST
        if not netlist.is_file():
            raise SickleError(f"the run folder holds no {NETLIST}")
        design = design_file.load(DESIGN)
        wires, count = wiring.for_netlist(design, netlist.read_text())
        here = corner()
        netlists = characterise.switch_netlists(design)
        runs = Runner(folder / "switches")
        ron = characterise.on_resistance(here, netlists, runs)
        grid = characterise.leak_grid(here, netlists, runs)
        found = predict.figures(design, kit.resistor(), here, ron, grid, sweep, wires)
    except SickleError as error:
        print(f"dc_rc.py: {error}", file=sys.stderr)
        return 1
    dc.show(result, *at)
    print(f"prediction_lsb = {found['error_lsb']:.6g}")
    print(f"# the netlist holds {count} wire resistors in dac6; the prediction "
          f"{'carries' if wires else 'holds no'} drawn wiring")
    print(f"# largest difference of {found['kind']} at code {found['code']}, predicted minus simulated "
          f"{found['signed_lsb']:+.4f} LSB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
