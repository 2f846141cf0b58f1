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
K_FIRST = 23                   # F / Ra, gives r = 3 Ra
FINE_UNITS = 3
DUMMIES = 2
RB_BUDGET_OHM = 3000.0         # bottom switch, worst tap and corner
OUT_LEAK_BUDGET_A = 5.0e-9     # output switch off current at ff and 85 C
SIGMA_AIM = 5.0
NOMINAL_ALLOWANCE_LSB = 0.08   # INL left for switches before mismatch
FINGER_STEP_UM = 0.5
TOP_STEP = 0.25                # top switch widened in quarter steps of its drawn width
TOP_STEPS = 12
LIMIT_SHARE = 0.8              # of each mismatch row; the rest is left for wiring and extraction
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


def mismatch_sigma(resistor, width, unit_length, ra, fine, rx, r7_length, rx_length, rb, rt, vp=1.0, r7_pieces=1):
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
        if index == 7:
            sigma = resistor.sigma(r7_length, width) / math.sqrt(r7_pieces)
        else:
            sigma = unit_sigma / math.sqrt(FINE_UNITS)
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


def samples(curves, corner, switch):
    """Tap voltages and on-resistances of one switch at one corner, refused when garbled."""
    try:
        entry = curves["corners"][corner]["switches"][switch]
        volts, ohms = np.asarray(entry["v"], float), np.asarray(entry["ron_ohm"], float)
    except (KeyError, TypeError, ValueError):
        raise SickleError(f"the switch curves lack {switch} at corner {corner}; run `sickle-tap characterise`") from None
    if volts.ndim != 1 or volts.shape != ohms.shape or len(volts) < 2 or not np.all(np.isfinite(ohms)) or ohms.min() <= 0:
        raise SickleError(f"the switch curve of {switch} at corner {corner} is garbled")
    return volts, ohms


def curve(curves, corner, switch):
    volts, ohms = samples(curves, corner, switch)
    return lambda volt: float(np.interp(volt, volts, ohms))


def switch_resistances(curves, corner, bottom_scale=1.0, top_scale=1.0):
    """Bottom and top switch resistance against tap voltage and segment, at widths scaled from the curves'."""
    bottom, top = curve(curves, corner, "bot"), curve(curves, corner, "top")
    return (lambda volt, m: bottom(volt) / bottom_scale), (lambda volt, m: top(volt) / top_scale)


def worst_resistance(curves, corners, switch, fractions):
    """Largest resistance at the given taps (fractions of vdd) and at every sample between them."""
    worst = 0.0
    for corner in corners:
        volts, ohms = samples(curves, corner.name, switch)
        low, high = min(fractions) * corner.vdd, max(fractions) * corner.vdd
        inside = ohms[(volts >= low - 1e-9) & (volts <= high + 1e-9)]
        at_taps = np.interp([fraction * corner.vdd for fraction in fractions], volts, ohms)
        worst = max(worst, float(at_taps.max()), float(inside.max()) if inside.size else 0.0)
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


def scaled(table, factor):
    """A copy of a switch table with both widths times factor, rounded up to whole steps per finger."""
    table = dict(table)
    for side in ("n", "p"):
        step = FINGER_STEP_UM * table[f"{side}_fingers"]
        table[f"{side}_w_um"] = math.ceil(table[f"{side}_w_um"] * factor / step - 1e-9) * step
    return table


def string_at(spec, resistor, curves, ra, bottom_scale, top_scale):
    """Compensated string, resistor geometry and the figures of every corner for one pair of switch widths."""
    typical = spec.corners[0]
    bottom, top = switch_resistances(curves, typical.name, bottom_scale, top_scale)
    rb_mean = float(np.mean([bottom(m / 8 * typical.vdd, m) for m in range(8)]))
    rt_mean = float(np.mean([top((m + 1) / 8 * typical.vdd, m) for m in range(8)]))
    r, r7, rx = divider.compensated(ra, K_FIRST, rb_mean, rt_mean)
    if not math.isclose(r, FINE_UNITS * ra, rel_tol=1e-9):
        raise SickleError(f"r = {r:.0f} ohm is not {FINE_UNITS} units of Ra = {ra:.0f} ohm at K = {K_FIRST}")

    # r7 longer than a unit is drawn as equal pieces in series, each
    # with its own heads, so the array keeps one row height.
    r7_pieces = max(1, math.ceil(r7 / ra - 1e-9))
    chosen = None
    stretch = min(row.max for row in spec.rows if row.figure == "dc.inl_lsb" and row.max is not None)
    for width in design_file.WIDTHS_UM:
        unit_length = resistor.length(ra, width)
        r7_length, rx_length = resistor.length(r7 / r7_pieces, width), resistor.length(rx, width)
        inl_sigma, dnl_sigma = mismatch_sigma(resistor, width, unit_length, ra, [r] * 7 + [r7], rx,
                                              r7_length, rx_length, rb_mean, rt_mean, r7_pieces=r7_pieces)
        chosen = width, unit_length, r7_length, rx_length, inl_sigma, dnl_sigma
        if SIGMA_AIM * inl_sigma.max() <= stretch - NOMINAL_ALLOWANCE_LSB:
            break
    width, unit_length, r7_length, rx_length, inl_sigma, dnl_sigma = chosen

    corners = {}
    for corner in spec.corners:
        bottom, top = switch_resistances(curves, corner.name, bottom_scale, top_scale)
        for ratio, label in zip(current_ratio(resistor, corner), ("card", "sim")):
            ohm = ra * ratio
            string = divider.transfer(corner.vdd, 0.0, [ohm] * 8, [r * ratio] * 7 + [r7 * ratio], rx * ratio, bottom, top)
            inl, dnl = divider.errors(string, corner.vdd, 0.0)
            corners[f"{corner.name}_{label}"] = {
                "string_ua": corner.vdd / (divider.SEGMENTS * ohm) * 1e6,
                "inl_lsb": float(np.abs(inl).max()), "dnl_lsb": float(np.abs(dnl).max()),
                "inl_5sigma_lsb": float(np.abs(inl).max() + SIGMA_AIM * inl_sigma.max()),
                "dnl_5sigma_lsb": float(np.abs(dnl).max() + SIGMA_AIM * dnl_sigma.max())}
    return {"r": r, "r7": r7, "rx": rx, "r7_pieces": r7_pieces, "rb_mean": rb_mean, "rt_mean": rt_mean, "width": width,
            "unit_length": unit_length, "r7_length": r7_length, "rx_length": rx_length,
            "inl_sigma": float(inl_sigma.max()), "dnl_sigma": float(dnl_sigma.max()), "corners": corners}


def share_used(spec, corners):
    """Largest share of the mismatch rows' limits that a corner's nominal error and 5 sigma take, and where."""
    worst = (0.0, None)
    for name, figures in corners.items():
        for key, row in (("inl_5sigma_lsb", "inl_mc"), ("dnl_5sigma_lsb", "dnl_mc")):
            share = figures[key] / spec.row(row).max
            if share > worst[0]:
                worst = (share, f"{row} at {name}, {figures[key]:.3f} LSB")
    return worst


def first_cut(spec, resistor, curves, switches):
    """The sized design as a dict, with the figures that chose it under [first_cut]."""
    ra_min, current_corner, limit = minimum_ra(spec, resistor)
    ra = ra_min * (1 + CURRENT_MARGIN)

    switches = {name: dict(table) for name, table in switches.items()}
    for table in switches.values():
        table.update(TIES)

    # The bottom switches sit at taps C0 to C7 and set the DNL at each
    # coarse boundary, so they are held to the Rb budget there and at
    # every sample between.
    rb_worst = worst_resistance(curves, spec.corners, "bot", [m / 8 for m in range(8)])
    bot = switches["bot"]
    wider = widen(bot["n_w_um"], bot["n_fingers"], rb_worst, RB_BUDGET_OHM)
    switches["bot"] = scaled(bot, wider / bot["n_w_um"])
    bottom_scale = switches["bot"]["n_w_um"] / bot["n_w_um"]

    leak = out_leakage(curves)
    if leak > OUT_LEAK_BUDGET_A:
        raise SickleError(f"the output switch leaks {leak * 1e9:.1f} nA at ff and 85 C, over the "
                          f"{OUT_LEAK_BUDGET_A * 1e9:.0f} nA that sizing allows; lengthen its pfet")

    # The top switches (pfet at L = 0.35 um, because in segment 7 every
    # off one has FT near VP on one side) are widened in steps until the
    # nominal error and 5 sigma of every corner take no more than
    # LIMIT_SHARE of the mismatch rows.
    drawn, best = switches["top"], None
    for step in range(TOP_STEPS + 1):
        top = scaled(drawn, 1 + TOP_STEP * step)
        top_scale = top["n_w_um"] / drawn["n_w_um"]
        found = string_at(spec, resistor, curves, ra, bottom_scale, top_scale)
        share, where = share_used(spec, found["corners"])
        if best is None or share < best[0]:
            best = (share, where, top)
        if share <= LIMIT_SHARE:
            break
    else:
        raise SickleError(f"no top switch up to {1 + TOP_STEP * TOP_STEPS:g} times {drawn['n_w_um']} um "
                          f"keeps the corners within {LIMIT_SHARE:.0%} of the mismatch rows; the best, "
                          f"n {best[2]['n_w_um']} um, reaches {best[0]:.0%} ({best[1]})")
    switches["top"] = top

    rt_worst = worst_resistance(curves, spec.corners, "top", [(m + 1) / 8 for m in range(8)])
    record = {"current_corner": current_corner, "current_limit_ua": limit * 1e6, "leak_allowance_ua": LEAK_ALLOWANCE_A * 1e6,
              "ra_min_ohm": ra_min, "k": float(K_FIRST), "rb_mean_tt_ohm": found["rb_mean"], "rt_mean_tt_ohm": found["rt_mean"],
              "rb_worst_ohm": rb_worst / bottom_scale, "rt_worst_ohm": rt_worst / top_scale,
              "limit_share": share, "limit_share_at": where,
              "out_leak_ff85_na": leak * 1e9, "inl_sigma_lsb": found["inl_sigma"], "dnl_sigma_lsb": found["dnl_sigma"],
              "corner": found["corners"]}

    width = found["width"]
    model = f"sky130_fd_pr__res_xhigh_po_{width:.2f}".replace(".", "p")
    sized = {
        "resistor": {"model": model, "width_um": width, "unit_length_um": round(found["unit_length"], 2),
                     "r7_length_um": round(found["r7_length"], 2), "rx_length_um": round(found["rx_length"], 2)},
        "string": {"ra_ohm": round(ra, 1), "r_ohm": round(found["r"], 1), "r7_ohm": round(found["r7"], 1),
                   "rx_ohm": round(found["rx"], 1), "fine_units": FINE_UNITS, "r7_pieces": found["r7_pieces"],
                   "dummies": DUMMIES},
        "switch": switches,
        "logic": dict(LOGIC),
        "first_cut": record,
    }
    box_width, box_height = box_estimate(sized)
    record["box_estimate_um2"] = box_width * box_height
    return sized


def main(spec_path, design_path, curves_path):
    from . import characterise
    spec = spec_file.load(spec_path)
    current = design_file.load(design_path)
    curves = characterise.read(curves_path, spec)
    sized = first_cut(spec, kit.resistor(), curves, current["switch"])
    design_file.write(design_path, sized, "sickle-tap size")
    record = sized["first_cut"]
    print(f"Ra {sized['string']['ra_ohm']:.0f} ohm ({record['ra_min_ohm']:.0f} ohm minimum at {record['current_corner']}), "
          f"width {sized['resistor']['width_um']} um, unit {sized['resistor']['unit_length_um']} um, "
          f"INL sigma {record['inl_sigma_lsb']:.3f} LSB, box about {record['box_estimate_um2']:.0f} um2; wrote {design_path}")

# ==================================================================
# Bounding box
# ==================================================================

# Taps of both strings alternate along the array, and each switch group
# lies under about a third of it, so about half of the tap nets cross
# any one line of the upper channel. Every coarse select line spans the
# bottom and top groups, so the lower channel holds all of them.
UPPER_TRACKS = math.ceil((9 + 8 + 2) / 2)
LOWER_TRACKS = 2 * 8


def box_estimate(design):
    """Width and height of the whole block in um, from its cells and the tracks of its two channels."""
    from .cells import decoder, rarray, switch, top
    array = rarray.geometry(design)
    widths, rows = switch.outline(design)
    row_height = rows["top"] * top.GRID_NM / 1000
    row_length = (sum(widths[kind] for _, kind in top.ROW if kind) * top.GRID_NM + 4 * top.GROUP_GAP) / 1000
    _, decoder_height, _ = decoder.outline(design)

    def channel(tracks):
        return (2 * top.CLEAR + (tracks - 1) * top.PITCH) / 1000

    width = max(array["width"], row_length + (top.ROW_LEFT + 2 * top.STRAP) / 1000)
    height = array["height"] + channel(UPPER_TRACKS) + row_height + channel(LOWER_TRACKS) + decoder_height
    return width, height
