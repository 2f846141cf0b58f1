# ------------------------------------------------------------------
# loading_window.py   DNL, current and settling of DAC6 against K
# ------------------------------------------------------------------
# The loading-window study of the sickle-tap architecture, Section 2.2,
# for the plain string (eight equal fine resistors, no Rx) and the
# compensated one, at tt and ss_cold_lowres. Ra, the resistor width and
# the switches are the committed design's. Not part of CI:
#     .venv/bin/python doc/loading_window.py
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sickle_tap import SickleError, kit, spec as spec_file  # noqa: E402,E501
from sickle_tap.dac6 import characterise, design as design_file, divider, settling, size  # noqa: E402,E501

KS = (7, 11, 15, 23, 31, 40, 60)
CORNERS = ("tt", "ss_cold_lowres")
PIECES = 3


def strings(ra, k, rb, rt):
    """Fine resistors and Rx of the plain and the compensated string, or None where K leaves no r7."""
    plain = ([k * ra / 8] * 8, 1e-3)
    try:
        r, r7, rx = divider.compensated(ra, k, rb, rt)
        compensated = ([r] * 7 + [r7], rx)
    except SickleError:
        compensated = None
    return {"plain": plain, "compensated": compensated}


def figures(corner, ra, fine, rx, curves, resistor, design):
    _, sheet = size.current_ratio(resistor, corner)
    ron = {name: size.curve(curves, corner.name, name) for name in design_file.SWITCHES}
    bottom, top = size.per_tap(curves, corner.name, design_file.units(design, "bot"), design_file.units(design, "top"))
    coarse = [ra * sheet] * 8
    branch = [value * sheet for value in fine]
    volts, drawn = divider.transfer(corner.vdd, 0.0, coarse, branch, rx * sheet, bottom, top, string_current=True)
    _, dnl = divider.errors(volts, corner.vdd, 0.0)

    # Body capacitance in proportion to each resistor's drawn value.
    drawn_unit = design["resistor"]
    per_ohm = resistor.substrate_cap(drawn_unit["unit_length_um"], drawn_unit["width_um"], corner.cap) / ra
    model = {"coarse": coarse, "fine": branch, "rx": rx * sheet, "pieces": [PIECES] * 8,
             "cap_coarse": [ra * per_ohm] * 8, "cap_fine": [value * per_ohm for value in fine],
             "cap_rx": max(rx, 1.0) * per_ohm}
    caps = size.junctions(design)

    def switch_at(code, nodes):
        m, k = divmod(code, 8)
        if nodes is None:
            low, high, tap = corner.vdd * m / 8, corner.vdd * (m + 1) / 8, corner.vdd * code / 64
        else:
            low, high, tap = (nodes[f"C{m}"] if m else 0.0), nodes[f"C{m + 1}"], nodes[f"F{k}"]
        return bottom(low, m), top(high, m), ron["fine"](tap), ron["out"](tap)

    slowest = 0.0
    for code in range(divider.CODES):
        time, wave = divider.step_out(settling.far(code), code, corner.vdd, 0.0, model, switch_at, caps)
        slowest = max(slowest, settling.settle(time, wave, 0.0, corner.vdd / divider.CODES))
    factor = max(1.0, resistor.card_factor(corner.temp, corner.res))
    return float(np.abs(dnl).max()), float(drawn.max()) * 1e6, slowest * 1e9, slowest * factor * 1e9


def main():
    spec = spec_file.load(ROOT / "signoff/dac6.limits.toml")
    design = design_file.load(ROOT / "designs/dac6/design.toml")
    curves = characterise.read(ROOT / "build/characterise/switches.json", spec)
    resistor = kit.resistor()
    ra = design["string"]["ra_ohm"]
    rb, rt = design["first_cut"]["rb_mean_tt_ohm"], design["first_cut"]["rt_mean_tt_ohm"]
    rows = []
    print("| K | String | Corner | Largest DNL (LSB) | String current (uA) | Settling (ns) | With card (ns) |")
    print("|---:|---|---|---:|---:|---:|---:|")
    for k in KS:
        for label, found in strings(ra, k, rb, rt).items():
            for name in CORNERS:
                if found is None:
                    print(f"| {k} | {label} | {name} | no r7 | | | |")
                    continue
                dnl, current, settle, settle_tc = figures(spec.corner(name), ra, *found, curves, resistor, design)
                rows.append((k, label, name, dnl, current, settle, settle_tc))
                print(f"| {k} | {label} | {name} | {dnl:.3f} | {current:.2f} | {settle:.0f} | {settle_tc:.0f} |",
                      flush=True)
    plot(rows, spec)


def plot(rows, spec):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(1, 3, figsize=(11, 3.4))
    for label, style in (("plain", "--"), ("compensated", "-")):
        for name, marker in zip(CORNERS, "os"):
            chosen = [row for row in rows if row[1] == label and row[2] == name]
            ks = [row[0] for row in chosen]
            for axis, column in zip(axes, (3, 4, 6)):
                axis.plot(ks, [row[column] for row in chosen], style, marker=marker, label=f"{label}, {name}")
    for axis, (title, row) in zip(axes, (("Largest DNL (LSB)", "dnl"), ("String current, as simulated (uA)", "idd"),
                                         ("Settling with card (ns)", "settling_tc"))):
        axis.set_xlabel("K = F / Ra")
        axis.set_title(title)
        axis.axhline(spec.row(row).max, color="grey", linewidth=0.8)
        axis.grid(True, linewidth=0.3)
    axes[0].legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "loading_window.png", dpi=110)


if __name__ == "__main__":
    main()
