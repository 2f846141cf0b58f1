# ------------------------------------------------------------------
# dac6_stretch.py   tables of the three 10 uA attempts from their design files
# ------------------------------------------------------------------
# Prints the Markdown tables of "DAC6 at 10 uA", Section 2, from the
# sizing records of designs/dac6_10ua. Run from the project's root:
#   .venv/bin/python doc/dac6_stretch.py
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sickle_tap.dac6 import design as design_file  # noqa: E402

ATTEMPTS = [("1", "designs/dac6_10ua/attempt1.toml"), ("2", "designs/dac6_10ua/attempt2.toml"),
            ("3", "designs/dac6_10ua/design.toml")]
CORNERS = ("tt", "ss_cold", "ff_hot", "ss_cold_lowres")
ROWS = ("idd", "idd_tc", "idd_10ua", "dnl", "dnl_mc", "inl", "inl_mc", "inl_mc200", "settling", "settling_tc",
        "leakage", "area")


def summary(designs):
    lines = ["| Attempt | Ra (ohm) | K | Coarse, fine width (um) | Bottom units | Top units | Fine, output switch n (um) "
             "| Limiting row | Score |", "|---|---:|---:|---|---|---|---|---|---:|"]
    for name, design in designs:
        record, switch = design["first_cut"], design["switch"]
        lines.append(f"| {name} | {design['string']['ra_ohm']:,.0f} | {record['k']:g} | {design['resistor']['width_um']}, "
                     f"{design['fine']['width_um']} | {switch['bot']['per_tap']} | {switch['top']['per_tap']} | "
                     f"{switch['fine']['n_w_um']:g}, {switch['out']['n_w_um']:g} | {record['score_at']} | "
                     f"{record['score']:.2f} |")
    return lines


def shares(designs):
    lines = ["| Row | " + " | ".join(f"Attempt {name}" for name, _ in designs) + " |",
             "|---|" + "---:|" * len(designs)]
    for row in ROWS:
        cells = []
        for _, design in designs:
            entry = design["first_cut"]["rows"].get(row)
            cells.append("" if entry is None else f"{entry['share']:.0%}")
        lines.append(f"| {row} | " + " | ".join(cells) + " |")
    return lines


def corners(design):
    record = design["first_cut"]
    leak = record["leak_allowance_ua"]
    lines = ["| Corner | Current, card, with leakage (uA) | INL, DNL nominal (LSB) | INL, DNL with 5 sigma (LSB) "
             "| Settling, with the card factor (ns) |", "|---|---:|---:|---:|---:|"]
    for corner in CORNERS:
        card, settle = record["corner"][f"{corner}_card"], record["settle"][corner]
        lines.append(f"| {corner} | {card['string_ua'] + leak:.2f} | {card['inl_lsb']:.3f}, {card['dnl_lsb']:.3f} | "
                     f"{card['inl_5sigma_lsb']:.3f}, {card['dnl_5sigma_lsb']:.3f} | {settle['settle_ns']:.0f}, "
                     f"{settle['settle_tc_ns']:.0f} (code {settle['code']}) |")
    return lines


def main():
    designs = [(name, design_file.load(ROOT / path)) for name, path in ATTEMPTS]
    out = summary(designs) + [""] + shares(designs)
    for name, design in designs:
        out += ["", f"Attempt {name}:", ""] + corners(design)
    print("\n".join(out))


if __name__ == "__main__":
    main()
