# ------------------------------------------------------------------
# switch_cells_plot.py   on-resistance plot of the switch bench
# ------------------------------------------------------------------
"""Writes doc/switch_cells_ron.png from the logs of the switch bench run into build/switch_bench,
and prints the tables of doc/switch_cells.md in Markdown."""
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build/switch_bench/spec/switch"
CORNERS = ("tt", "ss_cold", "ff_hot", "ss_cold_lowres")
SWITCHES = ("bot", "top", "fine", "out")
FIGURE = re.compile(r"^ron_(bot|top|fine|out)_(plain_)?(\d+)mv_ohm = (\S+)$", re.M)
OFF = re.compile(r"^ioff_(bot|top|fine|out)_(plain_)?(b0|bvdd)_(\d+)c_na = (\S+)$", re.M)


def curves(log):
    found = {}
    for switch, plain, millivolts, value in FIGURE.findall(log.read_text()):
        found.setdefault((switch, bool(plain)), []).append((int(millivolts) / 1000, float(value)))
    return found


def kohm(value):
    value /= 1000
    return f"{value:.3g}" if value < 1000 else f"{value:.0f}"


def tables():
    """Markdown tables of on-resistance (kohm, every 0.1 V) and off current (nA) at each corner."""
    for corner in CORNERS:
        found = curves(RUNS / corner / "run.log")
        print(f"\nOn-resistance at {corner}, kohm:\n")
        print("| Tap (V) | " + " | ".join(f"{name} | {name} plain" for name in SWITCHES) + " |")
        print("|---:|" + "---:|" * (2 * len(SWITCHES)))
        columns = [dict(found[(switch, plain)]) for switch in SWITCHES for plain in (False, True)]
        for volt in sorted(columns[0]):
            print(f"| {volt:.2f} | " + " | ".join(kohm(column[volt]) for column in columns) + " |")
    print("\nOff current, nA, larger of |I(A)| and |I(B)| over the sweep:\n")
    print("| Corner | Cell | 85 C, B at VSS | 85 C, B at VDD | 125 C, B at VSS | 125 C, B at VDD "
          "| plain, 85 C, B at VSS | plain, 85 C, B at VDD | plain, 125 C, B at VSS | plain, 125 C, B at VDD |")
    print("|---|---|" + "---:|" * 8)
    for corner in CORNERS:
        values = {(switch, bool(plain), side, int(temp)): float(value)
                  for switch, plain, side, temp, value in OFF.findall((RUNS / corner / "run.log").read_text())}
        for switch in SWITCHES:
            cells = [values.get((switch, plain, side, temp))
                     for plain in (False, True) for temp in (85, 125) for side in ("b0", "bvdd")]
            if None in cells:
                sys.exit(f"the {corner} log lacks an off current of {switch}")
            print(f"| {corner} | {switch} | " + " | ".join(f"{value:.3g}" for value in cells) + " |")


def main():
    missing = [corner for corner in CORNERS if not (RUNS / corner / "run.log").is_file()]
    if missing:
        sys.exit(f"no bench log for {', '.join(missing)} under {RUNS}; run the switch bench at each corner first")

    figure, axes = plt.subplots(2, 2, figsize=(10, 7.5), sharex=False, sharey=True)
    for axis, corner in zip(axes.flat, CORNERS):
        found = curves(RUNS / corner / "run.log")
        for index, switch in enumerate(SWITCHES):
            colour = f"C{index}"
            for plain, style in ((False, "-"), (True, "--")):
                points = found.get((switch, plain))
                if not points:
                    sys.exit(f"the {corner} log holds no {'plain ' * plain}{switch} curve")
                volts, ohms = zip(*points)
                label = f"{switch} plain" if plain else f"{switch} cell"
                axis.semilogy(volts, ohms, style, color=colour, marker=".", label=label)
        axis.set_title(corner)
        axis.set_xlabel("tap voltage (V)")
        axis.grid(True, which="both", alpha=0.3)
    for axis in axes[:, 0]:
        axis.set_ylabel("on-resistance (ohm)")
    axes[0, 0].legend(fontsize=7, ncol=2)
    figure.tight_layout()
    output = ROOT / "doc/switch_cells_ron.png"
    figure.savefig(output, dpi=110)
    print(f"wrote {output}")
    tables()


if __name__ == "__main__":
    main()
