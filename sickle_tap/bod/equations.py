# ------------------------------------------------------------------
# equations.py   comparator figures from the characterised curves
# ------------------------------------------------------------------
import bisect
import math
from dataclasses import dataclass

import numpy as np

from .. import SickleError
from .characterise import NFET, PFET_LVT, thermal_voltage

COX_F_UM2          = 8.3e-15   # thin oxide, 4.15 nm
JUNCTION_F_UM      = 1.0e-15   # drain junction and its share of wiring, per um of width
NODE_WIRE_F        = 5e-15
SOURCE_ITERATIONS  = 40
SOURCE_TOLERANCE_V = 1e-6
PAIR_SOURCE_V      = 0.6       # where the tail's search starts
NOMINAL_N          = 1.4       # where a curve's weak-inversion window is empty

# Latch solver
LN_FLOOR_A        = 1e-18
NEWTON_ITERATIONS = 40
NEWTON_TOLERANCE  = 1e-9   # of the residuals, as a share of a quarter of the tail current
NEWTON_STEP_V     = 0.05
SWEEP_START_V     = 0.04   # from VREF, where the comparator has one state
SWEEP_STEP_V      = 0.004
BISECTIONS        = 8
DERIVATIVE_V      = 1e-6
DRAIN_CLEARANCE_V = 1e-5   # a drain is held this far under VDD while Newton moves it

# Step estimate
STEP_LIMIT_S     = 5e-9
STEP_MOVE_V      = 0.002
INVERTER_DELAY_S = 25e-9   # O2 at half of VDD to OK there, as the schematic gave at ss_cold

# ==================================================================
# Curves of one device
# ==================================================================

def _segment(axis, value):
    """Index of the segment of a rising list that holds (or, past its ends, extends to) value, and the share."""
    index = min(max(bisect.bisect_right(axis, value) - 1, 0), len(axis) - 2)
    return index, (value - axis[index]) / (axis[index + 1] - axis[index])


class Curve:
    """V_gs against drain current of a characterised device, by log-linear interpolation.

    A pair device is swept at several sources and drain-source
    voltages, and V_gs at a current is taken as piecewise linear in
    both; the other devices are diode-connected.
    """

    def __init__(self, entry, what):
        self.what = what
        self.w, self.l, self.n = entry["w"], entry["l"], entry["n"]
        self.vgs = np.asarray(entry["vgs"], float)
        self.sources = list(entry["vs"]) if "vs" in entry else None
        self.drains = list(entry["vds"]) if "vds" in entry else None
        rows = np.asarray(entry["id_a"], float).reshape(-1, len(self.vgs))
        self.kept = [self._monotonic(row) for row in rows]

    def _monotonic(self, row):
        """The points where the current is positive and above every point before it."""
        keep, highest = [], 0.0
        for index, current in enumerate(row):
            if current > highest:
                keep.append(index)
                highest = current
        if len(keep) < 2:
            raise SickleError(f"{self.what}: the current never rises along the sweep")
        keep = np.asarray(keep)
        return np.log(row[keep]), self.vgs[keep]

    def _vgs(self, kept, current):
        logs, volts = kept
        value = math.log(current)
        if not logs[0] <= value <= logs[-1]:
            raise SickleError(f"{self.what}: {current:.3g} A is outside the characterised "
                              f"{math.exp(logs[0]):.3g} A to {math.exp(logs[-1]):.3g} A")
        return float(np.interp(value, logs, volts))

    def _log_current(self, kept, vgs):
        logs, volts = kept
        if not volts[0] <= vgs <= volts[-1]:
            raise SickleError(f"{self.what}: V_gs {vgs:.4f} V is outside the characterised "
                              f"{volts[0]:.3f} V to {volts[-1]:.3f} V")
        return float(np.interp(vgs, volts, logs))

    def _weights(self, source, vds):
        if self.sources is None:
            return [(0, 1.0)]
        if not self.sources[0] - 1e-9 <= source <= self.sources[-1] + 1e-9:
            raise SickleError(f"{self.what}: source {source:.3f} V is outside the characterised "
                              f"{self.sources[0]} V to {self.sources[-1]} V")
        by_source, share = _segment(self.sources, source)
        by_drain, step = _segment(self.drains, self.drains[1] if vds is None else max(vds, self.drains[0]))
        found = []
        for drain, drain_weight in ((by_drain, 1 - step), (by_drain + 1, step)):
            for row, weight in ((by_source, 1 - share), (by_source + 1, share)):
                found.append((drain * len(self.sources) + row, weight * drain_weight))
        return found

    def vgs_at(self, current, source=0.0, vds=None):
        return sum(weight * self._vgs(self.kept[row], current) for row, weight in self._weights(source, vds))

    def current_at(self, vgs, source=0.0, vds=None):
        return math.exp(sum(weight * self._log_current(self.kept[row], vgs) for row, weight in self._weights(source, vds)))

    def gm_over_id(self, current, source=0.0, vds=None, ratio=1.05):
        """gm / I_d in 1/V, from the V_gs of currents ratio apart."""
        step = self.vgs_at(current * ratio, source, vds) - self.vgs_at(current / ratio, source, vds)
        return 2 * math.log(ratio) / step


def _saturation(vds, ut):
    return 1 - math.exp(-max(vds, 1e-9) / ut)


class Table:
    """ln I of a device over a regular gate axis and listed slower axes, interpolated multilinearly.

    Below the first drain voltage of the table the current falls as
    1 - exp(-V_ds / U_T) does in weak inversion, so that the latch's
    loads can be solved close to zero V_sd.
    """

    def __init__(self, gate, axes, values, ut, what):
        self.what, self.ut = what, ut
        self.start, self.step, self.count = gate[0], gate[1] - gate[0], len(gate)
        self.axes = [list(axis) for axis in axes]
        self.logs = np.log(np.maximum(np.asarray(values, float), LN_FLOOR_A)).tolist()
        self.drain_first = self.axes[0][0]

    def current(self, vgs, *slower):
        """Drain current at V_gs and the slower axes in order, the first of them the drain voltage."""
        drain = slower[0]
        low_drain = drain < self.drain_first
        places = [_segment(axis, self.drain_first if low_drain and number == 0 else value)
                  for number, (axis, value) in enumerate(zip(self.axes, slower))]
        place = (vgs - self.start) / self.step
        gate = min(max(int(place), 0), self.count - 2)
        share = place - gate
        total = 0.0
        for corner in range(1 << len(places)):
            weight, row = 1.0, self.logs
            for bit, (segment, fraction) in enumerate(places):
                upper = corner >> bit & 1
                weight *= fraction if upper else 1 - fraction
                row = row[segment + upper]
            total += weight * (row[gate] + share * (row[gate + 1] - row[gate]))
        value = math.exp(total)
        if low_drain:
            value *= _saturation(drain, self.ut) / _saturation(self.drain_first, self.ut)
        return value


class Corner:
    """The characterised devices of one corner, looked up by geometry."""

    def __init__(self, name, entry):
        self.name, self.entry = name, entry
        self.temp, self.ut = entry["temp"], thermal_voltage(entry["temp"])
        self.card_factor = entry["card_factor"]
        self.devices = {kind: {(device["w"], device["l"]): device for device in entry[kind]}
                        for kind in ("pair", "load", "grid", "mirror")}
        self._curves, self._tables = {}, {}

    def _device(self, kind, w, l):
        device = self.devices[kind].get((w, l))
        if device is None:
            raise SickleError(f"the curves at {self.name} hold no {kind} device of W = {w} um, L = {l} um; "
                              f"run sickle-tap bod characterise with this design")
        return device

    def curve(self, kind, w, l):
        key = (kind, w, l)
        if key not in self._curves:
            self._curves[key] = Curve(self._device(kind, w, l), f"{kind} W = {w} um, L = {l} um at {self.name}")
        return self._curves[key]

    def gate_cap(self, w, l, vsg):
        """cgg of a load at a V_sg, diode-connected, in F."""
        device = self._device("load", w, l)
        if "cgg_f" not in device:
            raise SickleError(f"the curves at {self.name} hold no gate capacitance of the load W = {w} um, L = {l} um")
        return float(np.interp(vsg, device["vgs"], device["cgg_f"]))

    def table(self, kind, w, l):
        """The pair over V_gs, V_ds and source, or a latch load over V_sg and V_sd."""
        key = (kind, w, l)
        if key not in self._tables:
            device = self._device(kind, w, l)
            what = f"{kind} W = {w} um, L = {l} um at {self.name}"
            if kind == "pair":
                self._tables[key] = Table(device["vgs"], (device["vds"], device["vs"]), device["id_a"], self.ut, what)
            else:
                self._tables[key] = Table(device["vsg"], (device["vsd"],), device["id_a"], self.ut, what)
        return self._tables[key]


def corners(curves):
    """{name: Corner} of a curve file as read by characterise.read."""
    return {name: Corner(name, entry) for name, entry in curves["corners"].items()}


def avt(curves, model):
    return curves["mismatch"]["devices"][model]["avt_mv_um"]


# ==================================================================
# Bias
# ==================================================================

def bias_resistance(resistor, bias, res, temp=None):
    """The series string of the bias, in ohm; with temp, the body carries the card's coefficient."""
    unit = resistor.unit(bias["unit_length_um"], bias["resistor_width_um"], res, temp)
    return bias["resistor_units"] * unit


def reference_current(corner, mirror, resistance, vdd):
    """I_ref from (VDD - V_gs) / R, the reference units sharing it."""
    curve = corner.curve("mirror", mirror["w_um"], mirror["l_um"])
    units = mirror["reference_units"]
    low, high = 0.0, vdd / resistance
    for _ in range(60):
        middle = (low + high) / 2
        if (vdd - curve.vgs_at(middle / units)) / resistance > middle:
            low = middle
        else:
            high = middle
    return (low + high) / 2


@dataclass(frozen=True)
class Bias:
    reference_a: float
    tail_a: float
    second_a: float

    @property
    def supply_a(self):
        return self.reference_a + self.tail_a + self.second_a


def bias(corner, design, resistor, vdd, res, card=False):
    mirror = design["mirror"]
    temp = corner.temp if card else None
    reference = reference_current(corner, mirror, bias_resistance(resistor, design["bias"], res, temp), vdd)
    unit = reference / mirror["reference_units"]
    return Bias(reference, unit * mirror["tail_units"], unit * mirror["second_units"])


# ==================================================================
# First stage in closed form
# ==================================================================

def tail_voltage(pair, gate, current, drain):
    """Source voltage of the pair where one side at `gate` carries `current` (both halves) into `drain`."""
    source = gate - pair.vgs_at(current / 2, PAIR_SOURCE_V)
    for _ in range(SOURCE_ITERATIONS):
        following = gate - pair.vgs_at(current / 2, source, drain - source)
        if abs(following - source) < SOURCE_TOLERANCE_V:
            return following
        source = following
    raise SickleError(f"{pair.what}: the tail voltage does not settle at {gate} V and {current:.3g} A")


@dataclass(frozen=True)
class Balance:
    """The latch at a threshold in closed form: alpha from the loads' curves, the weak-inversion form."""
    alpha: float
    low_a: float
    high_a: float
    drain_v: float
    tail_v: float
    simple_mv: float
    pair_gm_id: float
    load_gm_id: float

    @property
    def gm_ratio(self):
        return self.load_gm_id / self.pair_gm_id


def balance(corner, design, tail_a, vdd, vref):
    """The side currents where the pair's ratio reaches the loads' alpha, I / (1 + alpha) and alpha times it,
    with alpha from the diode curves at the weaker side's V_sg."""
    pair = corner.curve("pair", design["pair"]["w_um"], design["pair"]["l_um"])
    load = design["load"]
    diode = corner.curve("load", load["w_um"], load["l_um"])
    cross = corner.curve("load", load["cross_w_um"], load["l_um"])
    alpha = load["cross_w_um"] / load["w_um"]
    for _ in range(8):
        low = tail_a / (1 + alpha)
        vsg = diode.vgs_at(low / 2)
        alpha = cross.current_at(vsg) / (low / 2)
    low = tail_a / (1 + alpha)
    drain = vdd - diode.vgs_at(low / 2)
    tail = tail_voltage(pair, vref, low, drain)
    n = pair.n if pair.n is not None else NOMINAL_N
    return Balance(alpha, low, alpha * low, drain, tail,
                   2 * n * corner.ut * math.log(load["cross_w_um"] / load["w_um"]) * 1e3,
                   pair.gm_over_id(low / 2, tail, drain - tail), diode.gm_over_id(low / 2))


def headroom(corner, design, tail_a, vdd, vref):
    """Drain of the pair over its tail at a threshold, from the curves: the conducting load and the pair's
    side at VREF each carry the weaker side's current, I / (1 + alpha)."""
    found = balance(corner, design, tail_a, vdd, vref)
    return found.drain_v - found.tail_v


# ==================================================================
# Latch solved from the curves
# ==================================================================

@dataclass(frozen=True)
class Fold:
    input_v: float            # INP less INN where the state ends
    d1_v: float               # drains and tail just before it
    d2_v: float
    tail_v: float


class Latch:
    """The first stage's drains and tail solved at an input, and the ends (folds) of its two states.

    Each side's current is that of its pair halves, and each drain's
    that of its diode and cross-coupled loads, every device read from
    its characterised table. A dc sweep of the input holds one state
    until the state ends at a fold, where the latch flips, so each
    threshold is found as the last input at which a sweep from 40 mV
    beyond it still solves in its first state.
    """

    def __init__(self, corner, design, tail_a):
        self.corner, self.design, self.tail_a = corner, design, tail_a
        load, pair = design["load"], design["pair"]
        self.pair = corner.table("pair", pair["w_um"], pair["l_um"])
        self.diode = corner.table("grid", load["w_um"], load["l_um"])
        self.cross = corner.table("grid", load["cross_w_um"], load["l_um"])
        self.scale = tail_a / 4

    def residuals(self, state, vdd, inp, inn):
        d1, d2, source = state
        m1 = self.pair.current(inp - source, d1 - source, source)
        m2 = self.pair.current(inn - source, d2 - source, source)
        side1 = self.diode.current(vdd - d1, vdd - d1) + self.cross.current(vdd - d2, vdd - d1)
        side2 = self.diode.current(vdd - d2, vdd - d2) + self.cross.current(vdd - d1, vdd - d2)
        return [(side1 - m1) / self.scale, (side2 - m2) / self.scale, (m1 + m2 - self.tail_a / 2) / self.scale]

    def _jacobian(self, state, residual, vdd, inp, inn):
        jacobian = np.empty((3, 3))
        for column in range(3):
            moved = list(state)
            moved[column] += DERIVATIVE_V
            shifted = self.residuals(moved, vdd, inp, inn)
            jacobian[:, column] = [(after - before) / DERIVATIVE_V for after, before in zip(shifted, residual)]
        return jacobian

    def solve(self, state, vdd, inp, inn):
        """The state near `state` that meets every node's current, or None where Newton does not settle.

        The Jacobian is kept from one step to the next while the
        residual keeps falling to under half, and taken again if not.
        """
        state = list(state)
        residual = self.residuals(state, vdd, inp, inn)
        jacobian, size = None, math.inf
        for _ in range(NEWTON_ITERATIONS):
            largest = max(abs(value) for value in residual)
            if largest < NEWTON_TOLERANCE:
                return state
            if jacobian is None or largest > size / 2:
                jacobian = self._jacobian(state, residual, vdd, inp, inn)
            size = largest
            try:
                step = np.linalg.solve(jacobian, [-value for value in residual])
            except np.linalg.LinAlgError:
                return None
            reach = float(np.max(np.abs(step)))
            if reach > NEWTON_STEP_V:
                step *= NEWTON_STEP_V / reach
            state = [state[0] + step[0], state[1] + step[1], state[2] + step[2]]
            state[0], state[1] = min(state[0], vdd - DRAIN_CLEARANCE_V), min(state[1], vdd - DRAIN_CLEARANCE_V)
            if not 0 < state[2] < min(state[0], state[1]) + 0.5:
                return None
            residual = self.residuals(state, vdd, inp, inn)
        return None

    def start(self, vdd, vref, rising):
        """The state SWEEP_START_V beyond the threshold sought, the side at the lower gate off."""
        far = -SWEEP_START_V if rising else SWEEP_START_V
        load, pair = self.design["load"], self.design["pair"]
        diode = self.corner.curve("load", load["w_um"], load["l_um"])
        gate = self.corner.curve("pair", pair["w_um"], pair["l_um"])
        low = vdd - diode.vgs_at(self.tail_a / 2)
        high = vdd - 2 * self.corner.ut
        source = (vref if rising else vref + far) - gate.vgs_at(self.tail_a / 2, PAIR_SOURCE_V)
        guess = (high, low, source) if rising else (low, high, source)
        return far, self.solve(guess, vdd, vref + far, vref)

    def fold(self, vdd, vref, rising):
        """Where the state that the sweep starts in ends, and the state just before it."""
        far, state = self.start(vdd, vref, rising)
        if state is None:
            raise SickleError(f"the latch at {self.corner.name} has no solution {far * 1e3:+.0f} mV from VREF")
        direction = 1 if rising else -1
        inside = 0 if rising else 1              # the drain that stays high until the fold

        def kept(found):
            return found is not None and found[inside] > found[1 - inside]

        good, good_state, bad = far, state, None
        while direction * (good + direction * SWEEP_STEP_V) <= SWEEP_START_V + 1e-12:
            value = good + direction * SWEEP_STEP_V
            found = self.solve(good_state, vdd, vref + value, vref)
            if not kept(found):
                bad = value
                break
            good, good_state = value, found
        if bad is None:
            raise SickleError(f"the latch at {self.corner.name} keeps its state from {far * 1e3:+.0f} mV to "
                              f"{-far * 1e3:+.0f} mV")
        for _ in range(BISECTIONS):
            middle = (good + bad) / 2
            found = self.solve(good_state, vdd, vref + middle, vref)
            if kept(found):
                good, good_state = middle, found
            else:
                bad = middle
        return Fold((good + bad) / 2, *good_state)


@dataclass(frozen=True)
class Thresholds:
    rise: Fold
    fall: Fold

    @property
    def hys_mv(self):
        return (self.rise.input_v - self.fall.input_v) * 1e3

    @property
    def offset_mv(self):
        return abs(self.rise.input_v + self.fall.input_v) / 2 * 1e3


def thresholds(corner, design, tail_a, vdd, vref, falling=True):
    """Both folds of the latch; without falling, the falling one is taken as the rising one mirrored,
    which the symmetric latch gives to within a small part of a millivolt."""
    latch = Latch(corner, design, tail_a)
    rise = latch.fold(vdd, vref, True)
    if falling:
        fall = latch.fold(vdd, vref, False)
    else:
        fall = Fold(-rise.input_v, rise.d2_v, rise.d1_v, rise.tail_v)
    return Thresholds(rise, fall)


# ==================================================================
# Second stage
# ==================================================================

def second_stage(corner, design, found, vdd, second_a):
    """(M5's current just before the falling fold, where D1 is the conducting drain, and just before the
    rising fold, where D1 is at its lowest while still the high one), each over the sink's current. The
    first must be well above 1 and the second well below it, so that the latch, not the second stage,
    sets both thresholds."""
    second = design["second"]
    driver = corner.curve("load", second["w_um"], second["l_um"])
    return driver.current_at(vdd - found.fall.d1_v) / second_a, driver.current_at(vdd - found.rise.d1_v) / second_a


# ==================================================================
# Mismatch
# ==================================================================

def sigmas(curves, design, found):
    """(offset sigma, hysteresis sigma) in mV from the pair's and the loads' Pelgrom coefficients, the
    loads referred to the input by their gm / I_d over the pair's."""
    pair, load = design["pair"], design["load"]
    a_pair, a_load = avt(curves, NFET), avt(curves, PFET_LVT)
    pair_var = a_pair ** 2 / (2 * pair["w_um"] * pair["l_um"])
    # Each load of a side is two halves, so its threshold varies as one device of twice the area
    load_var = a_load ** 2 / 4 * (1 / (load["cross_w_um"] * load["l_um"]) + 1 / (load["w_um"] * load["l_um"]))
    ratio = found.gm_ratio
    offset = math.sqrt(pair_var + ratio ** 2 * load_var / 2)
    hysteresis = ratio * math.sqrt(2 * load_var)
    return offset, hysteresis


# ==================================================================
# Response
# ==================================================================

def gate_cap(w, l):
    return COX_F_UM2 * w * l * 2 / 3


def output_cap(design):
    """Capacitance of O2 in F: the first inverter's gates and the drains of M5 and the sink."""
    inverter = design["inverter"]
    return (gate_cap(inverter["n_w_um"], inverter["n_l_um"]) + gate_cap(inverter["p_w_um"], inverter["p_l_um"])
            + JUNCTION_F_UM * (design["second"]["w_um"] + design["mirror"]["w_um"]) + NODE_WIRE_F)


@dataclass(frozen=True)
class Step:
    fall_v: float             # the supply's falling trip
    response_s: float         # from VDD crossing it to O2 crossing half of VDD, and the inverters


def _tail(latch, d1, d2, inp, inn, guess):
    """The pair's source where both sides together carry the tail, by the secant method."""
    def excess(source):
        return (latch.pair.current(inp - source, d1 - source, source)
                + latch.pair.current(inn - source, d2 - source, source) - latch.tail_a / 2)

    low, high = guess, guess + 0.002
    f_low, f_high = excess(low), excess(high)
    for _ in range(30):
        if f_high == f_low:
            break
        following = high - f_high * (high - low) / (f_high - f_low)
        low, f_low, high = high, f_high, following
        f_high = excess(high)
        if abs(f_high) < 1e-6 * latch.tail_a:
            return high
    raise SickleError(f"the pair's tail at {latch.corner.name} does not settle in the step estimate")


def step_response(corner, design, supply, vref, share, drop, edge, stop):
    """Fall trip and response of the comparator to a supply step, integrated from the curves.

    INP is `share` of VDD, and VDD falls by twice `drop` in `edge`
    from `drop` above the falling trip. The drains are integrated as
    V_sg, their capacitance being mostly gates to VDD, the tail is
    solved at each step, and O2 is charged by M5 against the sink.
    """
    tail_a, second_a = supply.tail_a, supply.second_a
    latch = Latch(corner, design, tail_a)
    vdd = vref / share
    fall = vref / share + latch.fold(vdd, vref, False).input_v / share
    fall = vref / share + latch.fold(fall, vref, False).input_v / share

    # Start in the high state, swept down from far above to the input before the step
    start = fall + drop
    far, state = latch.start(start, vref, False)
    target = share * start - vref
    value = far
    while state is not None and value - SWEEP_STEP_V > target:
        value -= SWEEP_STEP_V
        state = latch.solve(state, start, vref + value, vref)
    state = latch.solve(state, start, share * start, vref) if state is not None else None
    if state is None or state[0] > state[1]:
        raise SickleError(f"the comparator at {corner.name} is not high {drop * 1e3:.0f} mV above its falling trip")

    load = design["load"]
    second = design["second"]
    driver = corner.curve("load", second["w_um"], second["l_um"])
    fixed = 2 * JUNCTION_F_UM * (load["w_um"] + load["cross_w_um"] + design["pair"]["w_um"]) + NODE_WIRE_F
    o2_cap = output_cap(design)

    def drain_cap(x, gates_m5):
        found = 2 * (corner.gate_cap(load["w_um"], load["l_um"], x) + corner.gate_cap(load["cross_w_um"], load["l_um"], x))
        if gates_m5:
            found += corner.gate_cap(second["w_um"], second["l_um"], x)
        return found + fixed

    x1, x2, source, o2 = start - state[0], start - state[1], state[2], start
    time, crossing = 0.0, None
    while time < stop:
        vdd = start - 2 * drop * min(time / edge, 1.0)
        if crossing is None and vdd <= fall:
            crossing = time
        d1, d2 = vdd - x1, vdd - x2
        inp = share * vdd
        source = _tail(latch, d1, d2, inp, vref, source)
        m1 = latch.pair.current(inp - source, d1 - source, source)
        m2 = latch.pair.current(vref - source, d2 - source, source)
        side1 = latch.diode.current(x1, x1) + latch.cross.current(x2, x1)
        side2 = latch.diode.current(x2, x2) + latch.cross.current(x1, x2)
        rate1, rate2 = 2 * (m1 - side1) / drain_cap(x1, True), 2 * (m2 - side2) / drain_cap(x2, False)
        m5 = driver.current_at(min(max(x1, driver.vgs[1]), driver.vgs[-1])) * _saturation(vdd - o2, corner.ut)
        sink = second_a * _saturation(o2, corner.ut)
        rate_o2 = (m5 - sink) / o2_cap
        largest = max(abs(rate1), abs(rate2), abs(rate_o2) / 10, 1e-3)
        step = min(STEP_LIMIT_S, STEP_MOVE_V / largest)
        x1, x2 = max(x1 + rate1 * step, 0.0), max(x2 + rate2 * step, 0.0)
        o2 = min(max(o2 + rate_o2 * step, 0.0), vdd)
        time += step
        if crossing is not None and o2 < vdd / 2:
            return Step(fall, time - crossing + INVERTER_DELAY_S)
    raise SickleError(f"the comparator at {corner.name} does not respond within {stop * 1e9:.0f} ns in the estimate")
