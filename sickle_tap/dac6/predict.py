# ------------------------------------------------------------------
# predict.py   predicted transfer of DAC6 and its comparison
# ------------------------------------------------------------------
import math

import numpy as np

from .. import SickleError
from . import design as design_file, divider, linearity

LIMIT_LSB = 0.1
OFF_PASSES = 3

# ==================================================================
# String at a corner
# ==================================================================


def string(design, resistor, res):
    """Coarse, fine and Rx resistances of the drawn units as ngspice simulates them at a resistor corner.

    The body's temperature coefficient is left out, as ngspice leaves it
    out of the card (sickle-tap architecture, Section 2.4).
    """
    coarse, fine, sizes = design["resistor"], design["fine"], design["string"]
    unit = resistor.unit(coarse["unit_length_um"], coarse["width_um"], res)
    fine_unit = resistor.unit(fine["unit_length_um"], fine["width_um"], res)
    r7 = sizes["r7_pieces"] * resistor.unit(fine["r7_length_um"], fine["width_um"], res)
    return ([unit] * divider.SEGMENTS, [sizes["fine_units"] * fine_unit] * 7 + [r7],
            resistor.unit(coarse["rx_length_um"], coarse["width_um"], res))

# ==================================================================
# Off switches
# ==================================================================


LEAK_SCALE_A = 1e-12            # interpolation in asinh(I / this), near log for leakage of any sign


class OffSwitch:
    """Currents drawn from A and from B by one off switch, from its characterised grid over both sides.

    The grid is interpolated bilinearly in asinh of the current, because
    leakage changes by decades between grid points and may change sign.
    """

    def __init__(self, entry):
        try:
            self.volts = np.asarray(entry["v"], float)
            self.into_a = np.arcsinh(np.asarray(entry["into_a"], float) / LEAK_SCALE_A)
            self.into_b = np.arcsinh(np.asarray(entry["into_b"], float) / LEAK_SCALE_A)
        except (KeyError, TypeError, ValueError):
            raise SickleError("an off-current grid is garbled") from None
        size = self.volts.size
        if (self.volts.ndim != 1 or size < 2 or np.any(np.diff(self.volts) <= 0)
                or self.into_a.shape != (size, size) or self.into_b.shape != (size, size)
                or not (np.all(np.isfinite(self.into_a)) and np.all(np.isfinite(self.into_b)))):
            raise SickleError("an off-current grid is garbled")

    def _at(self, grid, v_a, v_b):
        volts = self.volts
        a = float(np.clip(v_a, volts[0], volts[-1]))
        b = float(np.clip(v_b, volts[0], volts[-1]))
        i = min(int(np.searchsorted(volts, a, side="right")) - 1, volts.size - 2)
        j = min(int(np.searchsorted(volts, b, side="right")) - 1, volts.size - 2)
        x = (a - volts[i]) / (volts[i + 1] - volts[i])
        y = (b - volts[j]) / (volts[j + 1] - volts[j])
        value = (grid[i, j] * (1 - x) * (1 - y) + grid[i + 1, j] * x * (1 - y)
                 + grid[i, j + 1] * (1 - x) * y + grid[i + 1, j + 1] * x * y)
        return float(np.sinh(value) * LEAK_SCALE_A)

    def currents(self, v_a, v_b):
        return self._at(self.into_a, v_a, v_b), self._at(self.into_b, v_a, v_b)

    def from_out(self, v_x, v_out):
        """The current drawn from B, taken as OUT with A at X, where this is the output switch."""
        return self.currents(v_x, v_out)[1]


class Parallel:
    """Several off switches of one kind in parallel between the same two nodes."""

    def __init__(self, switch, count):
        self.switch, self.count = switch, count

    def currents(self, v_a, v_b):
        into_a, into_b = self.switch.currents(v_a, v_b)
        return self.count * into_a, self.count * into_b


def off_currents(m, k, nodes, vn, leaks):
    """Currents into the string's nodes from every off switch with segment m and tap k selected, and the
    current that the off fine switches draw from X.

    leaks maps bot and top to a list of the off switches of each segment
    and fine to one off fine switch. X is tied to Fk by the
    selected fine switch while OUT is unloaded, so the current drawn
    from X comes out of Fk.
    """
    found = {}

    def draw(name, amperes):
        if name != "C0":
            found[name] = found.get(name, 0.0) - amperes

    def voltage(name):
        return vn if name == "C0" else nodes[name]

    for index in range(divider.SEGMENTS):
        if index == m:
            continue
        into_a, into_b = leaks["bot"][index].currents(voltage(f"C{index}"), nodes["F0"])
        draw(f"C{index}", into_a)
        draw("F0", into_b)
        into_a, into_b = leaks["top"][index].currents(nodes[f"C{index + 1}"], nodes["FT"])
        draw(f"C{index + 1}", into_a)
        draw("FT", into_b)
    from_x = 0.0
    for index in range(divider.SEGMENTS):
        if index != k:
            into_a, into_b = leaks["fine"].currents(nodes[f"F{index}"], nodes[f"F{k}"])
            draw(f"F{index}", into_a)
            from_x += into_b
    draw(f"F{k}", from_x)
    return found, from_x


# ==================================================================
# Transfer
# ==================================================================


def transfer(vp, vn, coarse, fine, rx, ron, leaks=None, wires=None):
    """OUT of every code with OUT unloaded.

    ron maps bot and top to a switch's on-resistance against its tap
    voltage and segment, and fine to one against its tap voltage. With leaks, the off switches' currents are injected and
    the node voltages solved again; the current that the off fine
    switches draw from X flows through the selected one and drops across
    it. With wires (sickle_tap.wiring.Wires), every element of the
    string carries its drawn wiring in series.
    """
    bottom, top = ron["bot"], ron["top"]
    if not leaks:
        return divider.transfer(vp, vn, coarse, fine, rx, bottom, top, wires=wires)
    out = np.empty(divider.CODES)
    for m in range(divider.SEGMENTS):
        plain, _, _ = divider._segment(m, vp, vn, coarse, fine, rx, bottom, top, wires=wires)
        for k in range(divider.SEGMENTS):
            nodes = plain
            for _ in range(OFF_PASSES - 1):
                currents, _ = off_currents(m, k, nodes, vn, leaks)
                nodes, _, _ = divider._segment(m, vp, vn, coarse, fine, rx, bottom, top,
                                               lambda segment, found=currents: found, wires)
            _, from_x = off_currents(m, k, nodes, vn, leaks)
            tap = nodes[f"F{k}"]
            out[divider.SEGMENTS * m + k] = tap - from_x * ron["fine"](tap)
    return out

# ==================================================================
# Comparison
# ==================================================================


def compare(sweep, predicted):
    """Largest per-code difference of INL or of DNL between a dc sweep and a prediction, in LSB.

    Both are taken against the sweep's own VP and VN. Returns the
    difference, the code where it falls and whether INL or DNL sets it;
    a DNL difference names the lower code of its step. The first code
    wins a tie, and INL wins a tie with DNL.
    """
    predicted = np.asarray(predicted, float)
    if predicted.shape != (divider.CODES,) or not np.all(np.isfinite(predicted)):
        raise SickleError(f"a prediction needs {divider.CODES} finite voltages")
    vp, vn = linearity.rails(sweep)
    inl_sim, dnl_sim = linearity.errors(sweep.out, vp, vn)
    inl_pred, dnl_pred = linearity.errors(predicted, vp, vn)
    inl_gap, inl_code = linearity.largest(inl_pred - inl_sim)
    dnl_gap, dnl_code = linearity.largest(dnl_pred - dnl_sim)
    if abs(dnl_gap) > abs(inl_gap):
        return {"error_lsb": abs(dnl_gap), "code": dnl_code, "kind": "DNL", "signed_lsb": dnl_gap}
    return {"error_lsb": abs(inl_gap), "code": inl_code, "kind": "INL", "signed_lsb": inl_gap}


def within(result, limit=LIMIT_LSB):
    if not math.isfinite(result["error_lsb"]):
        raise SickleError("the prediction error is not a number")
    return result["error_lsb"] <= limit

# ==================================================================
# Whole prediction of one corner
# ==================================================================


def switches(design, corner, ron, grid):
    """On-resistance and off switches of every segment at a corner, from the curves and off-current grids
    of the characterised cells, each bottom and top switch with its own count of unit cells."""
    from .size import curve, per_tap
    table = {"corners": {corner.name: {"switches": ron}}}
    bottom_counts, top_counts = design_file.units(design, "bot"), design_file.units(design, "top")
    bottom, top = per_tap(table, corner.name, bottom_counts, top_counts)
    curves = {"bot": bottom, "top": top, "fine": curve(table, corner.name, "fine"), "out": curve(table, corner.name, "out")}
    try:
        one = {name: OffSwitch(grid[name]) for name in ("bot", "top", "fine")}
    except KeyError as missing:
        raise SickleError(f"the off-current grid of {missing} is missing") from None
    leaks = {"bot": [Parallel(one["bot"], count) for count in bottom_counts],
             "top": [Parallel(one["top"], count) for count in top_counts], "fine": one["fine"]}
    return curves, leaks


def output_switch(grid):
    """The off output switch, between X (A) and OUT (B), from its grid: what OUT draws with HIZ_N low."""
    try:
        return OffSwitch(grid["out"])
    except KeyError:
        raise SickleError("the off-current grid of the output switch is missing") from None


def corner_parts(design, resistor, corner, ron, grid):
    """The switch curves, the off switches and the string (coarse, fine, Rx) of one corner, from which
    both the prediction and the model's tables are taken."""
    curves, leaks = switches(design, corner, ron, grid)
    return curves, leaks, string(design, resistor, corner.res)


def figures(design, resistor, corner, ron, grid, sweep, wires=None):
    """The comparison of one corner, from characterised on-resistance curves and off-current grids.

    ron and grid are what characterise.on_resistance and leak_grid give
    at the corner. wires is the drawn wiring (sickle_tap.wiring.Wires)
    where the netlist of the sweep holds wire resistance, and None where
    it holds none. Also returns the size of the off-current term.
    """
    curves, leaks, (coarse, fine, rx) = corner_parts(design, resistor, corner, ron, grid)
    predicted = transfer(corner.vdd, 0.0, coarse, fine, rx, curves, leaks, wires)
    found = compare(sweep, predicted)
    plain = transfer(corner.vdd, 0.0, coarse, fine, rx, curves, wires=wires)
    term = np.abs(predicted - plain) / (corner.vdd / divider.CODES)
    found.update(off_lsb=float(term.max()), off_code=int(np.argmax(term)), predicted=predicted)
    return found
