# ------------------------------------------------------------------
# dac6_wiring_trend.py   coarse-tap INL rise with and without wiring
# ------------------------------------------------------------------
# The table of "DAC6 top level", Section 6.4. Run after `sickle-tap characterise` (not part of CI):
#     .venv/bin/python doc/dac6_wiring_trend.py
# It prints, at tt and with the characterised switch curves, the slope
# of a line fitted to the INL of codes 0, 8, ..., 56 over the 64 codes,
# and the largest |INL| and |DNL|, for the committed design and for the
# variants that the section names.
import dataclasses
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sickle_tap import kit  # noqa: E402
from sickle_tap.dac6 import characterise, design as design_file, divider, linearity, predict, size, wiring  # noqa: E402
from sickle_tap import spec as spec_file  # noqa: E402

CURVES = ROOT / "build" / "characterise" / "switches.json"


def main():
    spec = spec_file.load(ROOT / "signoff" / "dac6.limits.toml")
    corner = spec.corner("tt")
    design = design_file.load(ROOT / design_file.DEFAULT_PATH)
    curves = characterise.read(CURVES, spec)
    bottom, top = size.per_tap(curves, corner.name, design_file.units(design, "bot"), design_file.units(design, "top"))
    wires = wiring.string_wires(design)
    resistor = kit.resistor()
    plain = size.without_wiring(design)
    string = design["string"]

    def row(label, drawn, with_wires, rx_add=0.0):
        coarse, fine, rx = predict.string(drawn, resistor, corner.res)
        volts = divider.transfer(corner.vdd, 0.0, coarse, fine, rx + rx_add, bottom, top, wires=with_wires)
        inl, dnl = linearity.errors(volts, corner.vdd, 0.0)
        slope = np.polyfit(np.arange(0, 64, 8), inl[::8], 1)[0] * 64
        print(f"{label:<52}{slope:+9.4f}{np.abs(inl).max():9.4f}{np.abs(dnl).max():9.4f}")

    print(f"{'tt, switch curves of ' + str(CURVES.relative_to(ROOT)):<52}{'rise':>9}{'|INL|':>9}{'|DNL|':>9}")
    row("equations' string, no wiring", plain, None)
    row("equations' string, drawn wiring", plain, wires)
    row("compensated string, no wiring", design, None)
    row("compensated string, drawn wiring", design, wires)
    row("compensated, drawn wiring, Rx at its equation value", design, wires, string["wire_rx_ohm"])
    row("compensated, drawn wiring, no coarse unit wiring", design, dataclasses.replace(wires, coarse=(0.0,) * 8))


if __name__ == "__main__":
    main()
