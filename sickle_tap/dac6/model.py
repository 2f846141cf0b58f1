# ------------------------------------------------------------------
# model.py   Verilog-A model of dac6 from the predicted transfer
# ------------------------------------------------------------------
import math
import re
from pathlib import Path

import numpy as np

from .. import SickleError, kit, spec as spec_file
from . import characterise, design as design_file, divider, predict
from ..templates import render

VIEW = "views/dac6.va"
LIMIT_LSB = 0.1
G_OFF_S = 1e-15                # OUT to VN with HIZ_N low, a dc path far under the output switch's own leakage
HIZ_POINTS = 10                # the model's grid of the output switch, each side from 0 V to the grid's supply
CORNER_LINE = re.compile(r"^//\s+corner = (\d+): (\S+) ", re.M)
TABLE_LINE = re.compile(r"^\s*(\d+): begin share = (\S+); r_out = (\S+); g_string = (\S+); end$", re.M)
GRID_LINE = re.compile(r"^\s*(\d+): grid = (\S+);$", re.M)


def table(design, resistor, corner, ron, grid):
    """Per code: OUT as a share of VP - VN, the output resistance and the string's conductance from VP.

    ron and grid are the switch curves and off-current grids of the
    characterise step at the corner. OUT is the prediction with the off
    currents; the resistance is the string's at the selected tap plus
    the fine and output switches at the tap's voltage.
    """
    curves, leaks, (coarse, fine, rx) = predict.corner_parts(design, resistor, corner, ron, grid)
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


def hiz_grid(entries):
    """asinh(I / LEAK_SCALE_A) of the current drawn from OUT by the off output switch, [temp][X point][OUT
    point] at HIZ_POINTS voltages from 0 to the grids' supply, and that supply.

    entries are the characterise step's high-impedance grids of one
    process at characterise.HIZ_TEMPS; the current at each point is the
    prediction's own off current (predict.output_switch).
    """
    supplies = {entry["vdd"] for entry in entries}
    if len(entries) != len(characterise.HIZ_TEMPS) or len(supplies) != 1:
        raise SickleError("the output switch's grids must be one at each temperature, at one supply")
    vdd = supplies.pop()
    volts = [vdd * index / (HIZ_POINTS - 1) for index in range(HIZ_POINTS)]
    found = []
    for entry in entries:
        switch = predict.output_switch(entry["switches"])
        found.append([[math.asinh(switch.from_out(v_x, v_out) / predict.LEAK_SCALE_A) for v_out in volts] for v_x in volts])
    return found, vdd


def tables(spec, design, resistor, curves):
    """The model's rows and grids at every corner of the specification, from the characterise step's file."""
    corners, rows, grid = [], [], []
    for index, corner in enumerate(spec.corners):
        here = curves["corners"][corner.name]["switches"]
        for row in table(design, resistor, corner, here, curves["grids"][corner.name]["switches"]):
            rows.append(dict(row, index=divider.CODES * index + row["code"]))
        found, vdd = hiz_grid([curves["hiz"][characterise.hiz_name(corner, temp)] for temp in characterise.HIZ_TEMPS])
        grid.extend(value for temp in found for line in temp for value in line)
        corners.append({"name": corner.name, "process": corner.process, "vdd": corner.vdd, "temp": corner.temp,
                        "res": corner.res, "grid_vdd": vdd})
    return corners, rows, grid


def text(corners, rows, grid, source=design_file.DEFAULT_PATH):
    return render("dac6/dac6.va.j2", corners=corners, rows=rows, grid=grid, source=source, g_off=G_OFF_S,
                  points=HIZ_POINTS, temps=characterise.HIZ_TEMPS, scale=f"{predict.LEAK_SCALE_A:g}")


def main(spec_path, design_path, curves_path, output=VIEW):
    """Writes the model from the characterise step's curves and grids at every corner."""
    spec = spec_file.load(spec_path)
    design = design_file.load(design_path)
    curves = characterise.read(curves_path, spec, grids=True)
    corners, rows, grid = tables(spec, design, kit.resistor(), curves)
    written = text(corners, rows, grid)
    check(written)
    path = Path(output)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(written)
    print(f"wrote {path}")

# ==================================================================
# Reading the model file
# ==================================================================


def corners(source):
    """[name] of the model file's corners, by the value of its parameter corner."""
    found = [(int(index), name) for index, name in CORNER_LINE.findall(source)]
    if not found or [index for index, _ in found] != list(range(len(found))):
        raise SickleError("the model file lists no corners, or not as 0, 1, 2 and on")
    return [name for _, name in found]


def corner_index(source, name):
    """The value of the model's parameter corner that chooses the named corner's table."""
    names = corners(source)
    if name not in names:
        raise SickleError(f"the model has no table at corner {name!r}; it has {', '.join(names)}")
    return names.index(name)


def rows(source):
    """{corner name: [(share, r_out, g_string)] by code}, refused unless every corner holds every code and
    its whole grid once."""
    names = corners(source)
    entries = {}
    for index, *values in TABLE_LINE.findall(source):
        if int(index) in entries:
            raise SickleError(f"the model table holds entry {index} twice")
        try:
            entries[int(index)] = tuple(float(value) for value in values)
        except ValueError:
            raise SickleError(f"the model table's entry {index} is not a number") from None
    missing = [f"{names[index // divider.CODES]} code {index % divider.CODES}" if index // divider.CODES < len(names)
               else str(index) for index in sorted(set(range(divider.CODES * len(names))) ^ set(entries))]
    if missing:
        raise SickleError(f"the model table lacks or has extra entries: {', '.join(missing[:4])}")
    points = [int(index) for index, _ in GRID_LINE.findall(source)]
    size = len(names) * len(characterise.HIZ_TEMPS) * HIZ_POINTS ** 2
    if sorted(points) != list(range(size)):
        raise SickleError(f"the model's high-impedance grid holds {len(set(points))} distinct of its {size} points")
    return {name: [entries[divider.CODES * index + code] for code in range(divider.CODES)]
            for index, name in enumerate(names)}


def check(source):
    """The model file's corners, refused where a table or grid is incomplete."""
    rows(source)
    return corners(source)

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
