# ------------------------------------------------------------------
# measure.py   thresholds, hysteresis and current of the cmp bench
# ------------------------------------------------------------------
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import SickleError
from ..wrdata import read_columns

COLUMNS = {"inp": "v(inp)", "inn": "v(inn)", "ok": "v(ok)", "vdd": "v(vdd)", "i_vdd": "i(vvdd)"}
SETTLED = 0.1                  # OK within this share of VDD from a rail is an output state
MIN_POINTS = 10
RAIL_SPREAD_V = 1e-6


@dataclass
class Sweep:
    path: Path
    inp: np.ndarray
    inn: np.ndarray
    ok: np.ndarray
    vdd: np.ndarray
    i_vdd: np.ndarray

    @property
    def input(self):
        """INP less INN, in V."""
        return self.inp - self.inn


def read_sweep(path, rising):
    """One dc sweep of the input, rising or falling, checked point by point."""
    path = Path(path)
    index, table, _ = read_columns(path, COLUMNS, "sweep", "points")
    sweep = Sweep(path, **{key: table[:, column].copy() for key, column in index.items()})
    if len(sweep.inp) < MIN_POINTS:
        raise SickleError(f"{path}: {len(sweep.inp)} points, under the {MIN_POINTS} of a sweep")
    steps = np.diff(sweep.input)
    if not (np.all(steps > 0) if rising else np.all(steps < 0)):
        raise SickleError(f"{path}: the input does not {'rise' if rising else 'fall'} at every point")
    for name, values in (("v(vdd)", sweep.vdd), ("v(inn)", sweep.inn)):
        if np.ptp(values) > RAIL_SPREAD_V:
            raise SickleError(f"{path}: {name} moves by {np.ptp(values) * 1e6:.3g} uV over the sweep")
    if sweep.vdd[0] <= 0:
        raise SickleError(f"{path}: v(vdd) of {sweep.vdd[0]} V is no supply")
    return sweep


def threshold(sweep, rising):
    """The input (INP less INN, V) where OK crosses half of VDD, which it must do exactly once, from the
    state the sweep starts in to the other one."""
    half = sweep.vdd[0] / 2
    high = sweep.ok > half
    start, end = ("low", "high") if rising else ("high", "low")
    if high[0] == rising or high[-1] != rising:
        raise SickleError(f"{sweep.path}: OK must start {start} and end {end}, and reads "
                          f"{sweep.ok[0]:.4g} V and {sweep.ok[-1]:.4g} V")
    changes = np.flatnonzero(high[1:] != high[:-1])
    if len(changes) != 1:
        raise SickleError(f"{sweep.path}: OK crosses half of VDD {len(changes)} times; a threshold needs one")
    index = changes[0]
    x0, x1 = sweep.input[index], sweep.input[index + 1]
    y0, y1 = sweep.ok[index] - half, sweep.ok[index + 1] - half
    return float(x0 + (x1 - x0) * y0 / (y0 - y1))


def settled_current(sweep):
    """The largest supply current (A, drawn from VDD) at any point where OK sits at a rail."""
    margin = SETTLED * sweep.vdd[0]
    settled = (sweep.ok < margin) | (sweep.ok > sweep.vdd[0] - margin)
    if not settled.any():
        raise SickleError(f"{sweep.path}: OK never sits within {SETTLED:.0%} of VDD from a rail")
    return float(np.max(-sweep.i_vdd[settled]))


def figures(rise, fall, factor):
    """offset_mv, hys_mv, idd_ua and idd_tc_ua of a rising and a falling sweep; factor is the card
    factor of the bias resistor's body at the corner."""
    if not (math.isfinite(factor) and factor > 0):
        raise SickleError(f"the card factor {factor} is not a positive number")
    if abs(rise.vdd[0] - fall.vdd[0]) > RAIL_SPREAD_V or abs(rise.inn[0] - fall.inn[0]) > RAIL_SPREAD_V:
        raise SickleError(f"{rise.path} and {fall.path} are not at the same VDD and VREF")
    upper, lower = threshold(rise, True), threshold(fall, False)
    currents = [(settled_current(sweep), sweep.path.name) for sweep in (rise, fall)]
    idd, where = max(currents)
    return {"offset_mv": abs(upper + lower) / 2 * 1e3, "hys_mv": (upper - lower) * 1e3,
            "idd_ua": idd * 1e6, "idd_tc_ua": idd / factor * 1e6,
            "rise_mv": upper * 1e3, "fall_mv": lower * 1e3, "idd_sweep": where,
            "vdd": float(rise.vdd[0]), "vref": float(rise.inn[0])}
