# ------------------------------------------------------------------
# dac6_corners.py   DAC6's predicted transfer at each corner, a table
# ------------------------------------------------------------------
# Prints the largest predicted INL and DNL and the largest output
# resistance of DAC6 at each corner of the specification table, from
# the committed design, the switch curves of `make characterise` and
# off-current grids characterised here. Not part of CI:
#     .venv/bin/python doc/dac6_corners.py [--codes]
# With --codes, each corner's output, INL, DNL and output resistance
# follow code by code, in the form of `sickle-tap thesis`.
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sickle_tap import kit, spec as spec_file  # noqa: E402,E501
from sickle_tap.dac6 import characterise, design as design_file, divider, linearity, predict  # noqa: E402,E501
from sickle_tap.runner import Runner  # noqa: E402


def main(codes=False):
    spec = spec_file.load(ROOT / "signoff/dac6.limits.toml")
    design_path = "designs/dac6/design.toml"
    design = design_file.load(ROOT / design_path)
    curves = characterise.read(ROOT / "build/characterise/switches.json", spec)
    netlists = characterise.switch_netlists(design, design_path)
    resistor = kit.resistor()
    detail = []
    print("| Corner | Largest INL (LSB, code) | Largest DNL (LSB, step from code) | Off-current term (LSB, code) "
          "| Largest output resistance (kohm, code) |")
    print("|---|---:|---:|---:|---:|")
    for corner in spec.corners:
        table = curves["corners"][corner.name]["switches"]
        grid = characterise.leak_grid(corner, netlists, Runner(ROOT / "build/characterise/corners" / corner.name))
        ron, leaks = predict.switches(design, corner, table, grid)
        coarse, fine, rx = predict.string(design, resistor, corner.res)
        volts = predict.transfer(corner.vdd, 0.0, coarse, fine, rx, ron, leaks)
        plain = predict.transfer(corner.vdd, 0.0, coarse, fine, rx, ron)
        inl, dnl = linearity.errors(volts, corner.vdd, 0.0)
        term = np.abs(volts - plain) / (corner.vdd / divider.CODES)
        string = divider.output_resistance(corner.vdd, 0.0, coarse, fine, rx, ron["bot"], ron["top"])
        rout = string + np.array([ron["fine"](volt) + ron["out"](volt) for volt in volts])
        worst_inl, inl_code = linearity.largest(inl)
        worst_dnl, dnl_code = linearity.largest(dnl)
        peak = int(np.argmax(rout))
        print(f"| {corner.name} | {worst_inl:+.4f} ({inl_code}) | {worst_dnl:+.4f} ({dnl_code}) | "
              f"{term.max():.4f} ({int(np.argmax(term))}) | {rout[peak] / 1e3:.1f} ({peak}) |", flush=True)
        detail.append((corner.name, volts, inl, dnl, rout))
    if not codes:
        return
    for name, volts, inl, dnl, rout in detail:
        print(f"\n{name}\n{'code':>4}  {'V':>10}  {'INL':>8}  {'DNL':>8}  {'Rout kohm':>9}")
        for code in range(divider.CODES):
            step = f"{dnl[code]:+8.4f}" if code < divider.CODES - 1 else ""
            print(f"{code:4d}  {volts[code]:10.6f}  {inl[code]:+8.4f}  {step:>8}  {rout[code] / 1e3:9.1f}")


if __name__ == "__main__":
    main("--codes" in sys.argv[1:])
