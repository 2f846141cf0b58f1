# ------------------------------------------------------------------
# dc_rc.py   dc figures and prediction error on one sweep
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
from predict import compare, corner  # noqa: E402
from sickle_tap import SickleError  # noqa: E402

NETLIST = "cells.spice"


def main():
    try:
        folder, sweep, result, at = dc.measure()
        netlist = folder / NETLIST
        if not netlist.is_file():
            raise SickleError(f"the run folder holds no {NETLIST}")
        found, count = compare(folder, corner(), sweep, netlist)
    except SickleError as error:
        print(f"dc_rc.py: {error}", file=sys.stderr)
        return 1
    dc.show(result, *at)
    print(f"prediction_lsb = {found['error_lsb']:.6g}")
    print(f"# the netlist holds {count} wire resistors in dac6; the prediction "
          f"{'carries' if count else 'holds no'} drawn wiring")
    print(f"# largest difference of {found['kind']} at code {found['code']}, predicted minus simulated "
          f"{found['signed_lsb']:+.4f} LSB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
