# ------------------------------------------------------------------
# model.py   Verilog-A model of dac6 from the predicted transfer
# ------------------------------------------------------------------
import math
from pathlib import Path

import numpy as np

from . import SickleError, characterise, design as design_file, divider, kit, predict, spec as spec_file
from .runner import Runner
from .templates import render

VIEW = "views/dac6.va"
LIMIT_LSB = 0.1
G_OFF_S = 1e-15                # OUT to VN with HIZ_N low, far below the output switch's own leakage


def table(design, resistor, corner, ron, grid):
    """Per code: OUT as a share of VP - VN, the output resistance and the string's conductance from VP.

    ron and grid are the switch curves and off-current grids of the
    characterise step at the corner. OUT is the prediction with the off
    currents; the resistance is the string's at the selected tap plus
    the fine and output switches at the tap's voltage.
    """
    curves, leaks = predict.switches(design, corner, ron, grid)
    coarse, fine, rx = predict.string(design, resistor, corner.res)
    vdd = corner.vdd
    out = predict.transfer(vdd, 0.0, coarse, fine, rx, curves, leaks)
    string = divider.output_resistance(vdd, 0.0, coarse, fine, rx, curves["bot"], curves["top"])
    _, drawn = divider.transfer(vdd, 0.0, coarse, fine, rx, curves["bot"], curves["top"], string_current=True)
    rows = []
    for code in range(divider.CODES):
        tap = float(out[code])
        rows.append({"code": code, "share": tap / vdd,
                     "r_out": float(string[code]) + curves["fine"](tap) + curves["out"](tap),
                     "g_string": float(drawn[code // divider.SEGMENTS]) / vdd})
    for row in rows:
        if not all(math.isfinite(row[key]) for key in ("share", "r_out", "g_string")) or row["r_out"] <= 0:
            raise SickleError(f"the model table is not finite or positive at code {row['code']}")
    return rows


def text(rows, corner, source=design_file.DEFAULT_PATH):
    return render("dac6.va.j2", rows=rows, corner=corner.name, source=source, g_off=G_OFF_S)


def main(spec_path, design_path, output=VIEW, work="build/model"):
    """Characterises the switches at the typical corner and writes the model."""
    spec = spec_file.load(spec_path)
    corner = spec.corners[0]
    design = design_file.load(design_path)
    netlists = characterise.switch_netlists(design)
    runs = Runner(work)
    ron = characterise.on_resistance(corner, netlists, runs)
    grid = characterise.leak_grid(corner, netlists, runs)
    rows = table(design, kit.resistor(), corner, ron, grid)
    path = Path(output)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text(rows, corner))
    print(f"wrote {path}")

# ==================================================================
# Comparison with the block
# ==================================================================


def compare(block, model, vp, vn):
    """Largest |OUT of block - OUT of model| over the codes, in LSB of VP - VN, and its code.

    The first code wins a tie.
    """
    block, model = np.asarray(block, float), np.asarray(model, float)
    if block.shape != (divider.CODES,) or model.shape != (divider.CODES,):
        raise SickleError(f"the model comparison needs {divider.CODES} codes of each, not {block.size} and {model.size}")
    if not (np.all(np.isfinite(block)) and np.all(np.isfinite(model))):
        raise SickleError("an output of the model comparison is not a number")
    lsb = (vp - vn) / divider.CODES
    if not (math.isfinite(lsb) and lsb > 0):
        raise SickleError(f"VP {vp} V and VN {vn} V give no LSB")
    gap = np.abs(block - model) / lsb
    code = int(np.argmax(gap))
    return float(gap[code]), code
