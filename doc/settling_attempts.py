# ------------------------------------------------------------------
# settling_attempts.py   settling estimate of DAC6 variants, a study
# ------------------------------------------------------------------
# Prints the sizing step's settling estimate at every corner for the
# committed string and for two variants, each with the fine and output
# switches widened over the sizing step's grid. Needs the switch curves
# of the committed design (`make characterise`); not part of CI:
#     .venv/bin/python doc/settling_attempts.py [CURVES]
# CURVES, build/characterise/switches.json by default, may hold curves
# of other fine and output switches at the committed widths.
# The script reads the design file and calls the sizing functions of
# commit 722006c (one resistor width, one cell for each switch), so it
# runs on a checkout of that commit and not on later design files.
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sickle_tap import kit, spec as spec_file  # noqa: E402
from sickle_tap.dac6 import characterise, design as design_file, divider, size  # noqa: E402


def variants(design, resistor):
    """The committed string (K = 23), K = 15 at the same width, and K = 15 at 2.85 um."""
    string, drawn = design["string"], design["resistor"]
    ra = string["ra_ohm"]
    rb, rt = design["first_cut"]["rb_mean_tt_ohm"], design["first_cut"]["rt_mean_tt_ohm"]
    found = [("K = 23, 5.73 um (committed)", {k: string[k] for k in ("ra_ohm", "r_ohm", "r7_ohm", "rx_ohm")},
              dict(drawn, fine_units=string["fine_units"], r7_pieces=string["r7_pieces"]))]
    for width in (5.73, 2.85):
        r, r7, rx = divider.compensated(ra, 15, rb, rt)
        unit = resistor.length(ra, width)
        found.append((f"K = 15, {width} um", {"ra_ohm": ra, "r_ohm": r, "r7_ohm": r7, "rx_ohm": rx},
                      {"width_um": width, "unit_length_um": unit, "r7_length_um": resistor.length(r7, width),
                       "rx_length_um": resistor.length(rx, width) if rx > 2 * resistor.head(width) else 1.0,
                       "fine_units": 2, "r7_pieces": 1}))
    return found


def main(curves_path="build/characterise/switches.json"):
    spec = spec_file.load(ROOT / "signoff/dac6.limits.toml")
    design = design_file.load(ROOT / "designs/dac6/design.toml")
    curves = characterise.read(ROOT / curves_path, spec)
    resistor = kit.resistor()
    limits = size.settling_rows(spec)
    switches = design["switch"]
    tallest = size.tallest_fingers(switches)
    print("| String | Fine n (um) | Output n (um) | tt (ns) | ss_cold (ns) | ff_hot (ns) | ss_cold_lowres (ns) | Share |")
    print("|---|---:|---:|---:|---:|---:|---:|---:|")
    for label, string, geometry in variants(design, resistor):
        best = None
        for fine_scale in size.SETTLE_SCALES:
            for out_scale in size.SETTLE_SCALES:
                fine = size.widened(switches["fine"], fine_scale, tallest)
                out = size.widened(switches["out"], out_scale, tallest)
                scales = {"bot": 1.0, "top": 1.0, "fine": fine["n_w_um"] / switches["fine"]["n_w_um"],
                          "out": out["n_w_um"] / switches["out"]["n_w_um"]}
                found = size.settling_estimate(spec, resistor, curves, string, geometry,
                                               dict(switches, fine=fine, out=out), scales)
                share, where = size.settling_share(found, limits)
                if best is None or share < best[0]:
                    best = (share, fine, out, found)
                if fine_scale == out_scale == 1.0:
                    drawn = (share, fine, out, found)
        for share, fine, out, found in (drawn, best):
            cells = " | ".join(f"{found[c.name]['settle_ns']:.0f} / {found[c.name]['settle_tc_ns']:.0f}"
                               for c in spec.corners)
            print(f"| {label} | {fine['n_w_um']:g} | {out['n_w_um']:g} | {cells} | {share:.0%} |", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:]))
