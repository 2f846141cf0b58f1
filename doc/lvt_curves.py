# ------------------------------------------------------------------
# lvt_curves.py   switch curves with low-Vt nfets, a study
# ------------------------------------------------------------------
# Characterises the committed switch cells with the main nfet of the
# fine and output switches changed to nfet_01v8_lvt at L = 0.35 um,
# and writes the committed curves with those two switches replaced.
# Not part of the design or of CI:
#     .venv/bin/python doc/lvt_curves.py && .venv/bin/python doc/settling_attempts.py build/characterise/switches_lvt.json
import json
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sickle_tap import spec as spec_file  # noqa: E402
from sickle_tap.dac6 import characterise, design as design_file  # noqa: E402

MAIN_NFET = re.compile(r"^(XMN .*?)sky130_fd_pr__nfet_01v8 (w=\S+) l=\S+", re.M)


def main():
    spec = spec_file.load(ROOT / "signoff/dac6.limits.toml")
    netlists = characterise.switch_netlists(design_file.load(ROOT / "designs/dac6/design.toml"), "designs/dac6/design.toml")
    for name in ("fine", "out"):
        netlists[name], count = MAIN_NFET.subn(r"\1sky130_fd_pr__nfet_01v8_lvt \2 l=0.35", netlists[name])
        if count != 1:
            sys.exit(f"lvt_curves: {count} main nfets found in the {name} switch, not one")
    folder = ROOT / "build/characterise/lvt"
    curves = characterise.read(ROOT / "build/characterise/switches.json", spec)
    for corner in spec.corners:
        found = characterise.on_resistance(corner, netlists, folder / corner.name)
        for name in ("fine", "out"):
            curves["corners"][corner.name]["switches"][name] = found[name]
        print(f"{corner.name}: largest on-resistance, fine {max(found['fine']['ron_ohm']):.0f} ohm, "
              f"output {max(found['out']['ron_ohm']):.0f} ohm")
    supply = characterise.off_corner(spec)
    off = characterise.off_current(characterise.Corner("ff", "ff", supply.vdd, characterise.OFF_TEMPS[0]), netlists,
                                   folder / "off")
    for temp, switches in off.items():
        largest = max(abs(value) for key in ("ioff_b0_a", "ioff_bvdd_a") for value in switches["out"][key])
        print(f"ff, {temp} C: output switch off current up to {largest * 1e9:.3f} nA")
    output = ROOT / "build/characterise/switches_lvt.json"
    output.write_text(json.dumps(curves, indent=1) + "\n")
    print(f"wrote {output}")


if __name__ == "__main__":
    main()
