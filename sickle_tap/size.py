# ------------------------------------------------------------------
# size.py   first-cut sizing of DAC6 from the equations
# ------------------------------------------------------------------
import math

import numpy as np

from . import SickleError, design as design_file, divider, kit, spec as spec_file

# ==================================================================
# Sizing rules
# ==================================================================

LEAK_ALLOWANCE_A = 1.0e-6      # decoders, drivers and off switches at the current corner
CURRENT_MARGIN = 0.05          # Ra above its minimum
K_FIRST = 15                   # F / Ra, gives r = 2 Ra
FINE_UNITS = 2
DUMMIES = 2
RB_BUDGET_OHM = 3000.0         # bottom and top switch, worst tap and corner
OUT_LEAK_BUDGET_A = 5.0e-9     # output switch off current at ff and 85 C
SIGMA_AIM = 5.0
NOMINAL_ALLOWANCE_LSB = 0.08   # INL left for switches before mismatch
FINGER_STEP_UM = 0.5
LOGIC = {"n_w_um": 0.65, "n_l_um": 0.15, "p_w_um": 1.0, "p_l_um": 0.35}
TIES = {"tie_n_w_um": 0.42, "tie_n_l_um": 0.15, "tie_p_w_um": 0.42, "tie_p_l_um": 0.35}


def current_ratio(resistor, corner):
    """String resistance at the corner over its nominal, by the card and as ngspice simulates it."""
    sheet = resistor.sheet_ohm[corner.res] / resistor.sheet_ohm["typ"]
    return sheet * resistor.card_factor(corner.temp, corner.res), sheet


def minimum_ra(spec, resistor, leak=LEAK_ALLOWANCE_A):
    """Smallest nominal Ra that holds every current row at every corner."""
    limits = [row.max * 1e-6 for row in spec.rows if row.figure in ("dc.idd_ua", "dc.idd_tc_ua")
              and not row.stretch and row.max is not None]
    if not limits:
        raise SickleError(f"{spec.path}: no binding current row (dc.idd_ua or dc.idd_tc_ua) to size Ra from")
    limit = min(limits)
    if limit <= leak:
        raise SickleError(f"the current limit {limit * 1e6:.1f} uA leaves nothing after {leak * 1e6:.1f} uA of leakage")
    worst, where = 0.0, None
    for corner in spec.corners:
        for ratio in current_ratio(resistor, corner):
            need = corner.vdd / (divider.SEGMENTS * (limit - leak) * ratio)
            if need > worst:
                worst, where = need, corner.name
    return worst, where, limit


def mismatch_sigma(resistor, width, unit_length, ra, fine, rx, r7_length, rx_length, rb, rt, vp=1.0):
    """INL and DNL sigma in LSB of every code and step, by linear propagation over every unit."""
    coarse = np.full(divider.SEGMENTS, ra)
    fine = np.asarray(fine, float)
    base = divider.transfer(vp, 0.0, coarse, fine, rx, rb, rt)
    unit_sigma = resistor.sigma(unit_length, width)
    changes = []
    for index in range(divider.SEGMENTS):
        step = coarse.copy()
        step[index] *= 1 + unit_sigma
        changes.append(divider.transfer(vp, 0.0, step, fine, rx, rb, rt) - base)
    for index in range(divider.SEGMENTS):
        step = fine.copy()
        sigma = resistor.sigma(r7_length, width) if index == 7 else unit_sigma / math.sqrt(FINE_UNITS)
        step[index] *= 1 + sigma
        changes.append(divider.transfer(vp, 0.0, coarse, step, rx, rb, rt) - base)
    changes.append(divider.transfer(vp, 0.0, coarse, fine, rx * (1 + resistor.sigma(rx_length, width)), rb, rt) - base)
    changes = np.array(changes) / (vp / divider.CODES)
    inl = np.sqrt((changes ** 2).sum(axis=0))
    dnl = np.sqrt((np.diff(changes, axis=1) ** 2).sum(axis=0))
    return inl, dnl

# ==================================================================
# Switch curves
# ==================================================================


def curve(curves, corner, switch):
    try:
        entry = curves["corners"][corner]["switches"][switch]
        volts, ohms = np.asarray(entry["v"], float), np.asarray(entry["ron_ohm"], float)
    except (KeyError, TypeError, ValueError):
        raise SickleError(f"the switch curves lack {switch} at corner {corner}; run `sickle-tap characterise`") from None
    if volts.ndim != 1 or volts.shape != ohms.shape or len(volts) < 2 or not np.all(np.isfinite(ohms)) or ohms.min() <= 0:
        raise SickleError(f"the switch curve of {switch} at corner {corner} is garbled")
    return lambda volt: float(np.interp(volt, volts, ohms))


def switch_resistances(curves, corner, vp):
    """Bottom and top switch resistance against tap voltage and segment."""
    bottom, top, top8 = curve(curves, corner, "bt"), curve(curves, corner, "bt"), curve(curves, corner, "c8")
    return (lambda volt, m: bottom(volt)), (lambda volt, m: top8(volt) if m == 7 else top(volt))


def worst_resistance(curves, corners, switch, volts):
    worst = 0.0
    for corner in corners:
        resistance = curve(curves, corner.name, switch)
        worst = max(worst, max(resistance(volt * corner.vdd) for volt in volts))
    return worst


def out_leakage(curves):
    try:
        entry = curves["off"]["ff_85"]["switches"]["out"]
        values = [abs(float(value)) for key in ("ioff_b0_a", "ioff_bvdd_a") for value in entry[key]]
    except (KeyError, TypeError, ValueError):
        raise SickleError("the switch curves lack the output switch's off current at ff and 85 C") from None
    if not values or not all(math.isfinite(value) for value in values):
        raise SickleError("the output switch's off current at ff and 85 C is garbled")
    return max(values)


def widen(width, fingers, worst, budget):
    """Width that brings the worst resistance within budget, in whole steps per finger."""
    if worst <= budget:
        return width
    step = FINGER_STEP_UM * fingers
    return math.ceil(width * worst / budget / step) * step

# ==================================================================
# First cut
# ==================================================================


def first_cut(spec, resistor, curves, switches):
    """The sized design as a dict, with the figures that chose it under [first_cut]."""
    ra_min, current_corner, limit = minimum_ra(spec, resistor)
    ra = ra_min * (1 + CURRENT_MARGIN)

    switches = {name: dict(table) for name, table in switches.items()}
    for table in switches.values():
        table.update(TIES)
    coarse_taps = [m / 8 for m in range(8)]
    rb_worst = worst_resistance(curves, spec.corners, "bt", coarse_taps + [1.0 - 1 / 8])
    bt = switches["bt"]
    wider = widen(bt["n_w_um"], bt["n_fingers"], rb_worst, RB_BUDGET_OHM)
    scale = wider / bt["n_w_um"]
    bt["n_w_um"], bt["p_w_um"] = wider, bt["p_w_um"] * scale
    rt8_worst = worst_resistance(curves, spec.corners, "c8", [1.0])
    c8 = switches["c8"]
    drawn = c8["p_w_um"]
    c8["p_w_um"] = widen(drawn, c8["p_fingers"], rt8_worst, RB_BUDGET_OHM)
    scale8 = c8["p_w_um"] / drawn
    leak = out_leakage(curves)
    if leak > OUT_LEAK_BUDGET_A:
        raise SickleError(f"the output switch leaks {leak * 1e9:.1f} nA at ff and 85 C, over the "
                          f"{OUT_LEAK_BUDGET_A * 1e9:.0f} nA that sizing allows; lengthen its pfet")

    typical = spec.corners[0]
    bottom, top = switch_resistances(curves, typical.name, typical.vdd)
    rb_mean = float(np.mean([bottom(m / 8 * typical.vdd, m) / scale for m in range(8)]))
    rt_mean = float(np.mean([top((m + 1) / 8 * typical.vdd, m) / (scale if m < 7 else scale8) for m in range(8)]))
    r, r7, rx = divider.compensated(ra, K_FIRST, rb_mean, rt_mean)
    if not math.isclose(r, FINE_UNITS * ra, rel_tol=1e-9):
        raise SickleError(f"r = {r:.0f} ohm is not {FINE_UNITS} units of Ra = {ra:.0f} ohm at K = {K_FIRST}")

    chosen = None
    for width in design_file.WIDTHS_UM:
        unit_length = resistor.length(ra, width)
        r7_length, rx_length = resistor.length(r7, width), resistor.length(rx, width)
        inl_sigma, dnl_sigma = mismatch_sigma(resistor, width, unit_length, ra, [r] * 7 + [r7], rx,
                                              r7_length, rx_length, rb_mean, rt_mean)
        chosen = width, unit_length, r7_length, rx_length, inl_sigma, dnl_sigma
        stretch = min(row.max for row in spec.rows if row.figure == "dc.inl_lsb" and row.max is not None)
        if SIGMA_AIM * inl_sigma.max() <= stretch - NOMINAL_ALLOWANCE_LSB:
            break
    width, unit_length, r7_length, rx_length, inl_sigma, dnl_sigma = chosen

    record = {"current_corner": current_corner, "current_limit_ua": limit * 1e6, "leak_allowance_ua": LEAK_ALLOWANCE_A * 1e6,
              "ra_min_ohm": ra_min, "k": float(K_FIRST), "rb_mean_tt_ohm": rb_mean, "rt_mean_tt_ohm": rt_mean,
              "rb_worst_ohm": rb_worst / scale, "rt8_worst_ohm": rt8_worst / scale8,
              "out_leak_ff85_na": leak * 1e9, "inl_sigma_lsb": float(inl_sigma.max()), "dnl_sigma_lsb": float(dnl_sigma.max())}
    corners = {}
    for corner in spec.corners:
        bottom, top = switch_resistances(curves, corner.name, corner.vdd)
        for ratio, label in zip(current_ratio(resistor, corner), ("card", "sim")):
            ohm = ra * ratio
            string = divider.transfer(corner.vdd, 0.0, [ohm] * 8, [r * ratio] * 7 + [r7 * ratio], rx * ratio,
                                      lambda volt, m: bottom(volt, m) / scale,
                                      lambda volt, m: top(volt, m) / (scale if m < 7 else scale8))
            inl, dnl = divider.errors(string, corner.vdd, 0.0)
            corners[f"{corner.name}_{label}"] = {
                "string_ua": corner.vdd / (divider.SEGMENTS * ohm) * 1e6,
                "inl_lsb": float(np.abs(inl).max()), "dnl_lsb": float(np.abs(dnl).max()),
                "inl_5sigma_lsb": float(np.abs(inl).max() + SIGMA_AIM * inl_sigma.max()),
                "dnl_5sigma_lsb": float(np.abs(dnl).max() + SIGMA_AIM * dnl_sigma.max())}
    record["corner"] = corners
    for name, figures in corners.items():
        for key, row in (("inl_5sigma_lsb", "inl_mc"), ("dnl_5sigma_lsb", "dnl_mc")):
            bound = spec.row(row).max
            if figures[key] > bound:
                raise SickleError(f"at {name} the nominal error and {SIGMA_AIM:g} sigma of mismatch reach "
                                  f"{figures[key]:.3f} LSB, over the specification's {bound} LSB ({row})")

    model = f"sky130_fd_pr__res_xhigh_po_{width:.2f}".replace(".", "p")
    return {
        "resistor": {"model": model, "width_um": width, "unit_length_um": round(unit_length, 2),
                     "r7_length_um": round(r7_length, 2), "rx_length_um": round(rx_length, 2)},
        "string": {"ra_ohm": round(ra, 1), "r_ohm": round(r, 1), "r7_ohm": round(r7, 1), "rx_ohm": round(rx, 1),
                   "fine_units": FINE_UNITS, "dummies": DUMMIES},
        "switch": switches,
        "logic": dict(LOGIC),
        "first_cut": record,
    }


def main(spec_path, design_path, curves_path):
    from . import characterise
    spec = spec_file.load(spec_path)
    current = design_file.load(design_path)
    curves = characterise.read(curves_path)
    sized = first_cut(spec, kit.resistor(), curves, current["switch"])
    design_file.write(design_path, sized, "sickle-tap size")
    record = sized["first_cut"]
    print(f"Ra {sized['string']['ra_ohm']:.0f} ohm ({record['ra_min_ohm']:.0f} ohm minimum at {record['current_corner']}), "
          f"width {sized['resistor']['width_um']} um, unit {sized['resistor']['unit_length_um']} um, "
          f"INL sigma {record['inl_sigma_lsb']:.3f} LSB; wrote {design_path}")
