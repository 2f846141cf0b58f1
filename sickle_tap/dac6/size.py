# ------------------------------------------------------------------
# size.py   first-cut sizing of DAC6 from the equations
# ------------------------------------------------------------------
import copy
import math
from pathlib import Path

import numpy as np

from .. import SickleError, kit, spec as spec_file
from . import design as design_file, divider, floorplan, settling

# ==================================================================
# Sizing rules
# ==================================================================

LEAK_ALLOWANCE_A = 1.0e-6      # decoders, drivers and off switches at the current corner
CURRENT_MARGIN = 0.05          # Ra above its minimum
DUMMIES = 2                    # of each width at each end of the array
RB_BUDGET_OHM = 3000.0         # bottom switch, worst tap and corner
OUT_LEAK_BUDGET_A = 5.0e-9     # output switch off current at ff and 85 C
SIGMA_AIM = 5.0
NOMINAL_ALLOWANCE_LSB = 0.08   # INL left for switches before mismatch
FINGER_STEP_UM = 0.5
LIMIT_SHARE = 0.8              # of each mismatch row; the rest is left for wiring and extraction
SETTLE_SHARE = 0.8             # of each settling row; the rest is left for what the estimate leaves out
FINE_SWITCH_UM = (4.0, 6.0, 8.0, 12.0, 16.0, 24.0, 32.0)   # nfet widths of the fine switch tried
OUT_SWITCH_UM = (4.0, 6.0, 8.0, 12.0, 16.0, 24.0, 32.0)    # and of the output switch
AREA_SHARE = 0.85              # of the area row; the floor plan's margin
LOAD_PF = 1.0                  # the settling row's load, "into 1 pF"
OUT_NET_FF = 50.0              # OUT apart from the load: wiring and the output switch's drain; the c_out row
WIRE_FF = 40.0                 # each routed tap net, FT and X; 16 fF to 89 fF on the extracted taps
OUT_WIRE_FF = 8.3              # OUT's own wiring, as extracted from the first block
C_OUT_SHARE = 0.8              # of the c_out row, for the output switch's drain and OUT's wiring
LOGIC = {"n_w_um": 0.65, "n_l_um": 0.15, "p_w_um": 1.0, "p_l_um": 0.35}
TIES = {"tie_n_w_um": 0.42, "tie_n_l_um": 0.15, "tie_p_w_um": 0.42, "tie_p_l_um": 0.35}

# Search
K_LOWEST = 8.0
K_STEP = 0.5
K_STEPS = 17                   # K = 8 to 16
K_REFERENCE = 11.0             # where the coarse width is chosen
FINE_WIDTHS_UM = design_file.WIDTHS_UM
BUDGETS_OHM = (250.0, 400.0, 600.0, 900.0, 1400.0, 2000.0, 3000.0)   # per-tap aims of the bottom and top switches
UNITS_MAX = 24                 # unit cells at one tap
POINTS_PER_K = 2               # budget pairs kept at each fine width and K, fewest units first
FINE_REFERENCE_UM = 12.0       # fine and output switches while the points are compared
OUT_REFERENCE_UM = 12.0
BEST_POINTS = 4                # points given every fine and output width
SEARCH_LIMIT = 400             # candidates judged for settling and area
PROGRESS_EVERY = 25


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

def widened(table, factor, finger_max):
    """A copy of a switch table with both widths times factor, in more fingers where one would grow past
    finger_max[side], each finger a whole step; the row heights of the switch cells stay as they are."""
    table = dict(table)
    for side in ("n", "p"):
        width = table[f"{side}_w_um"] * factor
        fingers = max(table[f"{side}_fingers"], math.ceil(width / finger_max[side] - 1e-9))
        step = FINGER_STEP_UM * fingers
        table[f"{side}_fingers"] = fingers
        table[f"{side}_w_um"] = math.ceil(width / step - 1e-9) * step
    return table


def resized(table, n_width, finger_max):
    """A copy of a switch table at an nfet width, the pfet in the same ratio, as widened gives it."""
    return widened(table, n_width / table["n_w_um"], finger_max)


def tallest_fingers(switches):
    """The widest finger of each side over every switch, which sets the rows of the switch cells."""
    return {side: max(table[f"{side}_w_um"] / table[f"{side}_fingers"] for table in switches.values())
            for side in ("n", "p")}

# ==================================================================
# Strings and switches of one candidate
# ==================================================================


def k_bound(ra, r_min, rb, rt, wiring=0.0):
    """Lowest K at which r7 = Ra (K - 7) / 8 - (Rb + Rt) - Rw is still one drawable unit of r_min, with Rw
    the drawn wiring that r7 compensates."""
    return 7 + divider.SEGMENTS * (r_min + rb + rt + wiring) / ra


def shortest_unit(resistor, width):
    """Resistance of the shortest unit the array may draw at a width."""
    from .cells import rarray
    return resistor.unit(rarray.LENGTH_MIN_UM, width)


def unit_counts(curves, corners, name, budget, fractions):
    """Unit cells at each tap that hold a switch's worst resistance at its own tap within budget."""
    counts = []
    for fraction in fractions:
        worst = worst_resistance(curves, corners, name, [fraction])
        counts.append(min(UNITS_MAX, max(1, math.ceil(worst / budget - 1e-9))))
    return counts


def per_tap(curves, corner, bottom_counts, top_counts):
    """Bottom and top switch resistance against tap voltage and segment, each segment with its own units."""
    bottom, top = curve(curves, corner, "bot"), curve(curves, corner, "top")
    return (lambda volt, m: bottom(volt) / bottom_counts[m]), (lambda volt, m: top(volt) / top_counts[m])


def switch_means(curves, corner, bottom_counts, top_counts):
    """Mean bottom and top switch resistance over the taps at a corner, each tap with its own units."""
    bottom, top = per_tap(curves, corner.name, bottom_counts, top_counts)
    rb = float(np.mean([bottom(m / 8 * corner.vdd, m) for m in range(divider.SEGMENTS)]))
    rt = float(np.mean([top((m + 1) / 8 * corner.vdd, m) for m in range(divider.SEGMENTS)]))
    return rb, rt


def string_at(spec, resistor, curves, ra, k, coarse, fine_width, bottom_counts, top_counts, sigma=True):
    """Compensated string, fine geometry and the figures of every corner for one candidate.

    coarse holds the coarse string's width and unit length.
    Returns None where K is under the bound of one drawable r7.
    """
    typical = spec.corners[0]
    rb_mean, rt_mean = switch_means(curves, typical, bottom_counts, top_counts)
    if k < k_bound(ra, shortest_unit(resistor, fine_width), rb_mean, rt_mean):
        return None
    r, r7, rx = divider.compensated(ra, k, rb_mean, rt_mean)
    unit_length, r7_length = resistor.length(r, fine_width), resistor.length(r7, fine_width)
    rx_length = resistor.length(rx, coarse["width_um"])

    corners = corner_figures(spec, resistor, curves, ra, (r, r7, rx), bottom_counts, top_counts)
    found = {"k": k, "r": r, "r7": r7, "rx": rx, "rb_mean": rb_mean, "rt_mean": rt_mean, "fine_width": fine_width,
             "unit_length": unit_length, "r7_length": r7_length, "rx_length": rx_length, "corners": corners,
             "bottom": list(bottom_counts), "top": list(top_counts)}
    if sigma:
        add_mismatch(found, resistor, ra, coarse)
    return found


def corner_figures(spec, resistor, curves, ra, fine, bottom_counts, top_counts, wires=None):
    """String current, INL and DNL at every corner, by the card and as simulated, for r, r7 and Rx in
    `fine`; with wires (sickle_tap.wiring.Wires), the drawn wiring is in series with every element."""
    r, r7, rx = fine
    corners = {}
    for corner in spec.corners:
        bottom, top = per_tap(curves, corner.name, bottom_counts, top_counts)
        for ratio, label in zip(current_ratio(resistor, corner), ("card", "sim")):
            ohm = ra * ratio
            volts = divider.transfer(corner.vdd, 0.0, [ohm] * 8, [r * ratio] * 7 + [r7 * ratio], rx * ratio, bottom, top,
                                     wires=wires)
            inl, dnl = divider.errors(volts, corner.vdd, 0.0)
            corners[f"{corner.name}_{label}"] = {"string_ua": corner.vdd / (divider.SEGMENTS * ohm) * 1e6,
                                                 "inl_lsb": float(np.abs(inl).max()),
                                                 "dnl_lsb": float(np.abs(dnl).max())}
    return corners


def add_mismatch(found, resistor, ra, coarse):
    """Adds SIGMA_AIM sigma of each resistor's own area to every corner's nominal error."""
    inl_sigma, dnl_sigma = mismatch_sigma(resistor, coarse, found, ra)
    for figures in found["corners"].values():
        figures["inl_5sigma_lsb"] = figures["inl_lsb"] + SIGMA_AIM * float(inl_sigma.max())
        figures["dnl_5sigma_lsb"] = figures["dnl_lsb"] + SIGMA_AIM * float(dnl_sigma.max())
    found.update(inl_sigma=float(inl_sigma.max()), dnl_sigma=float(dnl_sigma.max()))
    return found


def mismatch_sigma(resistor, coarse, found, ra, vp=1.0):
    """INL and DNL sigma in LSB of every code and step, by linear propagation over every resistor."""
    rb, rt = found["rb_mean"], found["rt_mean"]
    coarse_string = np.full(divider.SEGMENTS, ra)
    fine = np.array([found["r"]] * 7 + [found["r7"]])
    rx = found["rx"]
    base = divider.transfer(vp, 0.0, coarse_string, fine, rx, rb, rt)
    width, fine_width = coarse["width_um"], found["fine_width"]
    sigmas = ([(index, "coarse", resistor.sigma(coarse["unit_length_um"], width)) for index in range(divider.SEGMENTS)]
              + [(index, "fine", resistor.sigma(found["unit_length"], fine_width)) for index in range(7)]
              + [(7, "fine", resistor.sigma(found["r7_length"], fine_width)),
                 (0, "rx", resistor.sigma(found["rx_length"], width))])
    changes = []
    for index, string, sigma in sigmas:
        trial_coarse, trial_fine, trial_rx = coarse_string.copy(), fine.copy(), rx
        if string == "coarse":
            trial_coarse[index] *= 1 + sigma
        elif string == "fine":
            trial_fine[index] *= 1 + sigma
        else:
            trial_rx *= 1 + sigma
        changes.append(divider.transfer(vp, 0.0, trial_coarse, trial_fine, trial_rx, rb, rt) - base)
    changes = np.array(changes) / (vp / divider.CODES)
    inl = np.sqrt((changes ** 2).sum(axis=0))
    dnl = np.sqrt((np.diff(changes, axis=1) ** 2).sum(axis=0))
    return inl, dnl


def coarse_geometry(spec, resistor, curves, ra):
    """The narrowest width whose coarse string keeps SIGMA_AIM sigma of INL within the stretch row less
    NOMINAL_ALLOWANCE_LSB, taken at K_REFERENCE with the fine string at the same width."""
    stretch = min(row.max for row in spec.rows if row.figure == "dc.inl_lsb" and row.max is not None)
    counts = [1] * divider.SEGMENTS
    typical = spec.corners[0]
    rb, rt = switch_means(curves, typical, counts, counts)
    r, r7, rx = divider.compensated(ra, K_REFERENCE, rb, rt)
    for width in design_file.WIDTHS_UM:
        coarse = {"width_um": width, "unit_length_um": resistor.length(ra, width)}
        found = {"rb_mean": rb, "rt_mean": rt, "r": r, "r7": r7, "rx": rx, "fine_width": width,
                 "unit_length": resistor.length(r, width), "r7_length": resistor.length(r7, width),
                 "rx_length": resistor.length(rx, width)}
        inl_sigma, _ = mismatch_sigma(resistor, coarse, found, ra)
        if SIGMA_AIM * inl_sigma.max() <= stretch - NOMINAL_ALLOWANCE_LSB:
            break
    return coarse

# ==================================================================
# Settling estimate
# ==================================================================


def settling_rows(spec):
    """The settling limits in ns, as the tran bench prints them: (settle_ns, settle_tc_ns)."""
    found = []
    for figure in ("tran.settle_ns", "tran.settle_tc_ns"):
        limits = [row.max for row in spec.rows if row.figure == figure and not row.stretch and row.max is not None]
        if not limits:
            raise SickleError(f"{spec.path}: no binding row on {figure} to size the switches for")
        found.append(min(limits))
    return tuple(found)


def string_model(resistor, corner, design):
    """The string of the step response at a corner: resistances as ngspice simulates them and the bodies'
    capacitance to the substrate, each string at its own width, as divider.step_out takes them."""
    _, sheet = current_ratio(resistor, corner)
    string, coarse, fine = design["string"], design["resistor"], design["fine"]
    cap = corner.cap
    unit = resistor.substrate_cap(coarse["unit_length_um"], coarse["width_um"], cap)
    fine_unit = resistor.substrate_cap(fine["unit_length_um"], fine["width_um"], cap)
    r7_piece = resistor.substrate_cap(fine["r7_length_um"], fine["width_um"], cap)
    return {"coarse": [string["ra_ohm"] * sheet] * divider.SEGMENTS,
            "fine": [string["r_ohm"] * sheet] * 7 + [string["r7_ohm"] * sheet], "rx": string["rx_ohm"] * sheet,
            "pieces": [string["fine_units"]] * 7 + [string["r7_pieces"]], "cap_coarse": [unit] * divider.SEGMENTS,
            "cap_fine": [fine_unit * string["fine_units"]] * 7 + [string["r7_pieces"] * r7_piece],
            "cap_rx": resistor.substrate_cap(coarse["rx_length_um"], coarse["width_um"], cap)}


def junctions(design):
    """Capacitance of one side of each switch from its gate width: the bottom and top switches of every
    segment with all their units, one fine switch and the output switch."""
    switches = design["switch"]
    caps = {}
    for name in design_file.SWITCHES:
        one = divider.JUNCTION_F_PER_UM * (switches[name]["n_w_um"] + switches[name]["p_w_um"])
        counts = design_file.units(design, name)
        caps[name] = [one * count for count in counts] if name in design_file.PER_TAP else one
    caps.update(load=(LOAD_PF * 1e-12 + OUT_NET_FF * 1e-15), wire=WIRE_FF * 1e-15)
    return caps


def settling_estimate(spec, resistor, curves, design, scales, slowest=1):
    """Settling estimate of every corner: the slowest code's time as simulated and with the card factor.

    Each code is entered from the settled state of the farther of codes
    0 and 63; the string, its body capacitance, the switch junctions and
    the wiring allowances form an RC network whose step response is
    solved exactly, with every switch at the resistance of its final
    operating point. scales holds each switch's width over the cell the
    curves were taken on: a list of 8 for the bottom and top switches.
    Each corner also names its `slowest` codes, slowest first.
    """
    caps = junctions(design)
    found = {}
    for corner in spec.corners:
        model = string_model(resistor, corner, design)
        factor = max(1.0, resistor.card_factor(corner.temp, corner.res))
        ohms = {name: curve(curves, corner.name, name) for name in design_file.SWITCHES}
        lsb = corner.vdd / divider.CODES

        def switch_at(code, volts):
            m, k = divmod(code, divider.SEGMENTS)
            if volts is None:
                low, high, tap = (corner.vdd * m / 8, corner.vdd * (m + 1) / 8, corner.vdd * code / divider.CODES)
            else:
                low, high, tap = (volts[f"C{m}"] if m else 0.0), volts[f"C{m + 1}"], volts[f"F{k}"]
            return (ohms["bot"](low) / scales["bot"][m], ohms["top"](high) / scales["top"][m],
                    ohms["fine"](tap) / scales["fine"], ohms["out"](tap) / scales["out"])

        times = []
        for code in range(divider.CODES):
            time, wave = divider.step_out(settling.far(code), code, corner.vdd, 0.0, model, switch_at, caps)
            times.append((settling.settle(time, wave, 0.0, lsb), code))

        # Slowest first, the lower code first on a tie
        times.sort(key=lambda entry: (-entry[0], entry[1]))
        seconds, code = times[0]
        found[corner.name] = {"settle_ns": seconds * 1e9, "settle_tc_ns": seconds * factor * 1e9, "code": code,
                              "slowest": [code for _, code in times[:slowest]]}
    return found


def largest(shares):
    """The first of the largest shares in (share, ...) tuples, or (0.0, None) where there are none."""
    return max(shares, key=lambda entry: entry[0], default=(0.0, None))


def linearity_shares(row, corners):
    """(share of a dc linearity row's limit, corner, LSB) at each corner: the nominal error, plus SIGMA_AIM
    sigma where the row holds mismatch samples."""
    key = ("inl" if row.figure == "dc.inl_lsb" else "dnl") + ("_5sigma_lsb" if row.samples else "_lsb")
    return [(figures[key] / row.max, name, figures[key]) for name, figures in corners.items()]


def settling_shares(key, limit, estimates):
    """(share of a settling limit, corner, figures) of each corner's estimate of `key` (settle_ns or
    settle_tc_ns)."""
    return [(figures[key] / limit, name, figures) for name, figures in estimates.items()]


def settling_share(estimates, limits):
    """Largest share of the settling rows that a corner's estimate takes, and where."""
    return largest((share, f"{key} at {name}, code {figures['code']}, {figures[key]:.0f} ns")
                   for key, limit in zip(("settle_ns", "settle_tc_ns"), limits)
                   for share, name, figures in settling_shares(key, limit, estimates))


def share_used(spec, corners):
    """Largest share of the mismatch rows' limits that a corner's nominal error and 5 sigma take, and where."""
    return largest((share, f"{row} at {name}, {lsb:.3f} LSB")
                   for row in ("inl_mc", "dnl_mc")
                   for share, name, lsb in linearity_shares(spec.row(row), corners))


def nominal_share(spec, corners):
    """Largest share of the mismatch rows that the nominal errors alone take."""
    return max(max(figures["inl_lsb"] / spec.row("inl_mc").max, figures["dnl_lsb"] / spec.row("dnl_mc").max)
               for figures in corners.values())

# ==================================================================
# Search
# ==================================================================


def area_limit(spec):
    rows = [row.max for row in spec.rows if row.figure.endswith("area_um2") and not row.stretch and row.max is not None]
    if not rows:
        raise SickleError(f"{spec.path}: no binding area row to size the block against")
    return min(rows)


def assemble(drawn, ra, coarse, found, fine_table, out_table, bottom_counts, top_counts):
    """The design file's tables of one candidate."""
    switches = {name: dict(table) for name, table in drawn.items()}
    for table in switches.values():
        table.update(TIES)
        table.pop("per_tap", None)
    switches["bot"]["per_tap"] = list(bottom_counts)
    switches["top"]["per_tap"] = list(top_counts)
    switches["fine"], switches["out"] = dict(fine_table, **TIES), dict(out_table, **TIES)
    width, fine_width = coarse["width_um"], found["fine_width"]
    return {
        "resistor": {"model": design_file.model_name(width), "width_um": width,
                     "unit_length_um": round(coarse["unit_length_um"], 2), "rx_length_um": round(found["rx_length"], 2)},
        "fine": {"model": design_file.model_name(fine_width), "width_um": fine_width,
                 "unit_length_um": round(found["unit_length"], 2), "r7_length_um": round(found["r7_length"], 2)},
        "string": {"ra_ohm": round(ra, 1), "r_ohm": round(found["r"], 1), "r7_ohm": round(found["r7"], 1),
                   "rx_ohm": round(found["rx"], 1), "fine_units": 1, "r7_pieces": 1, "dummies": DUMMIES},
        "switch": switches,
        "logic": dict(LOGIC),
    }


def scales(design, drawn):
    """Each switch's width over the cell its curves were taken on: the unit counts of the bottom and top
    switches, and the nfet width ratios of the fine and output switches."""
    switch = design["switch"]
    return {"bot": switch["bot"]["per_tap"], "top": switch["top"]["per_tap"],
            "fine": switch["fine"]["n_w_um"] / drawn["fine"]["n_w_um"],
            "out": switch["out"]["n_w_um"] / drawn["out"]["n_w_um"]}


def out_leak(leak, out, drawn_out):
    """The output switch's off current, that of its drawn cell scaled by the gate widths."""
    return leak * (out["n_w_um"] + out["p_w_um"]) / (drawn_out["n_w_um"] + drawn_out["p_w_um"])


def c_out_ff(out):
    """OUT apart from the load: the output switch's drain and OUT's own wiring, in fF."""
    return divider.JUNCTION_F_PER_UM * (out["n_w_um"] + out["p_w_um"]) * 1e15 + OUT_WIRE_FF


def c_out_allowed():
    """The share of the c_out row that sizing gives the output switch's drain and OUT's wiring, in fF."""
    return C_OUT_SHARE * OUT_NET_FF


def judge(spec, resistor, curves, candidate, limits, area, leak, drawn):
    """Settling, mismatch, area, leakage and output capacitance of a candidate against their allowances;
    the largest share is its score."""
    design = candidate["design"]
    try:
        width, height = box_estimate(design)
    except SickleError as error:
        # A candidate that the array or the floor plan can't draw is
        # refused, and the search goes on.
        candidate.update(score=math.inf, stop=f"not drawable: {error}")
        return candidate
    estimates = settling_estimate(spec, resistor, curves, design, scales(design, drawn))
    settle, settle_at = settling_share(estimates, limits)
    out = design["switch"]["out"]
    leak_out = out_leak(leak, out, drawn["out"])
    found = candidate["found"]
    mismatch, mismatch_at = share_used(spec, found["corners"])
    ratios = {"settling": (settle / SETTLE_SHARE, settle_at),
              "mismatch": (mismatch / LIMIT_SHARE, mismatch_at),
              "area": (width * height / (AREA_SHARE * area), f"area, {width * height:.0f} um2 estimated")}
    c_out = c_out_ff(out)
    ratios["c_out"] = (c_out / c_out_allowed(), f"c_out, {c_out:.1f} fF estimated")
    if leak_out > OUT_LEAK_BUDGET_A:
        ratios["leakage"] = (leak_out / OUT_LEAK_BUDGET_A, f"output switch leakage at ff and 85 C, {leak_out * 1e9:.2f} nA")
    stop = max(ratios, key=lambda name: ratios[name][0])
    candidate.update(estimates=estimates, settle_share=settle, settle_at=settle_at, mismatch_share=mismatch,
                     mismatch_at=mismatch_at, box_um2=width * height, leak_out=leak_out, c_out_ff=c_out,
                     score=ratios[stop][0], stop=ratios[stop][1])
    return candidate


def recorded(estimates):
    """The settling estimate of each corner as the design file keeps it: times and the slowest code."""
    return {name: {key: figures[key] for key in ("settle_ns", "settle_tc_ns", "code")}
            for name, figures in estimates.items()}


def row_shares(spec, candidate, leak=LEAK_ALLOWANCE_A):
    """(row, share of its limit, where) of every row of the table that sizing estimates, in the table's
    order, for a judged candidate with `leak` amperes kept for all but the string; a row it does not
    estimate has a share of None."""
    corners = candidate["found"]["corners"]
    lines = []
    for row in spec.rows:
        share, where = None, "not estimated by sizing"
        if row.max is None or row.max == 0:
            pass
        elif "vp" in row.at:
            where = f"not estimated by sizing, which holds VP at VDD; the row holds it at {row.at['vp']:g} V"
        elif row.figure in ("dc.idd_ua", "dc.idd_tc_ua"):
            label = "sim" if row.figure == "dc.idd_ua" else "card"
            share, where = max(((figures["string_ua"] + leak * 1e6) / row.max, name)
                               for name, figures in corners.items() if name.endswith(label))
            where = f"{where[:-len(label) - 1]}, with {leak * 1e6:g} uA of leakage"
        elif row.figure in ("dc.inl_lsb", "dc.dnl_lsb"):
            share, where, _ = largest(linearity_shares(row, corners))
            where += f", nominal plus {SIGMA_AIM:g} sigma" if row.samples else ", nominal"
        elif row.figure in ("tran.settle_ns", "tran.settle_tc_ns"):
            share, name, figures = largest(settling_shares(row.figure.split(".")[1], row.max, candidate["estimates"]))
            where = f"{name}, code {figures['code']}"
        elif row.figure == "leak.leak_na":
            share, where = candidate["leak_out"] * 1e9 / row.max, "output switch alone at ff and 85 C"
        elif row.figure.endswith(".area_um2"):
            share, where = candidate["box_um2"] / row.max, "box estimate"
        lines.append((row.name, share, where))
    return lines


def report_shares(spec, candidate, report, leak=LEAK_ALLOWANCE_A):
    for name, share, where in row_shares(spec, candidate, leak):
        marks = " (stretch)" if spec.row(name).stretch else ""
        if share is None:
            report(f"size: row {name}{marks}: {where}")
        else:
            report(f"size: row {name}{marks}: {share:.0%} of its limit ({where})")


def describe(candidate):
    design = candidate["design"]
    switch = design["switch"]
    return (f"K {candidate['found']['k']:g}, fine {design['fine']['width_um']} um, bottom units "
            f"{switch['bot']['per_tap']}, top units {switch['top']['per_tap']}, fine switch n "
            f"{switch['fine']['n_w_um']:g} um, output n {switch['out']['n_w_um']:g} um")


def first_cut(spec, resistor, curves, switches, report=print, limit=SEARCH_LIMIT, coarse_width=None,
              k_lowest=None, leak_allowance=None, attempt=False):
    """The sized design as a dict, with the figures that chose it under [first_cut].

    The search runs in three passes, each bounded by a count. First,
    for every fine width and K, the bottom and top unit counts come
    from one resistance budget each, taken in order of fewest units
    until the nominal error and SIGMA_AIM sigma of every corner keep
    within LIMIT_SHARE of the mismatch rows. Second, each such point is
    judged with the reference fine and output switches. Third, the
    best points are judged with every pair of fine and output widths.
    A candidate's score is its largest share over its allowance:
    settling, mismatch, area, output leakage and output capacitance.
    The lowest score is chosen, and none if it is above 1, unless
    attempt asks for the best candidate all the same (a variant's
    attempt).

    coarse_width fixes the coarse string's width where the mismatch
    rows would choose it, k_lowest is the lowest K tried, and
    leak_allowance the current kept from the current rows for
    everything but the string.
    """
    k_lowest = K_LOWEST if k_lowest is None else k_lowest
    leak_allowance = LEAK_ALLOWANCE_A if leak_allowance is None else leak_allowance
    if not (math.isfinite(leak_allowance) and leak_allowance >= 0):
        raise SickleError(f"a leakage allowance of {leak_allowance * 1e6:g} uA is not a current of 0 or more")
    if coarse_width is not None and coarse_width not in design_file.WIDTHS_UM:
        raise SickleError(f"a coarse width of {coarse_width} um is none of the kit's {design_file.WIDTHS_UM}")
    if not (math.isfinite(k_lowest) and k_lowest > 7):
        raise SickleError(f"K from {k_lowest} leaves no room for the fine string's compensation; K must exceed 7")
    ra_min, current_corner, current_limit = minimum_ra(spec, resistor, leak_allowance)
    ra = ra_min * (1 + CURRENT_MARGIN)
    drawn = {name: dict(table) for name, table in switches.items()}

    leak = out_leakage(curves)
    if leak > OUT_LEAK_BUDGET_A:
        raise SickleError(f"the output switch leaks {leak * 1e9:.1f} nA at ff and 85 C, over the "
                          f"{OUT_LEAK_BUDGET_A * 1e9:.0f} nA that sizing allows; lengthen its pfet")
    limits, area = settling_rows(spec), area_limit(spec)
    if coarse_width is None:
        coarse = coarse_geometry(spec, resistor, curves, ra)
    else:
        coarse = {"width_um": coarse_width, "unit_length_um": resistor.length(ra, coarse_width)}
    report(f"size: Ra {ra:.0f} ohm ({ra_min:.0f} ohm minimum at {current_corner}), coarse string "
           f"{coarse['width_um']} um wide and {coarse['unit_length_um']:.1f} um long")

    # Unit counts of each budget, and the widest bottom group over
    # every sample between taps, which the Rb budget holds
    bottom_taps = [m / 8 for m in range(divider.SEGMENTS)]
    top_taps = [(m + 1) / 8 for m in range(divider.SEGMENTS)]
    sweep = worst_resistance(curves, spec.corners, "bot", [0.0, 1.0])
    bottoms = {}
    for budget in BUDGETS_OHM:
        counts = unit_counts(curves, spec.corners, "bot", budget, bottom_taps)
        if budget <= RB_BUDGET_OHM and sweep / max(counts) <= RB_BUDGET_OHM:
            bottoms.setdefault(tuple(counts), budget)
    if not bottoms:
        raise SickleError(f"no bottom switch of up to {UNITS_MAX} units holds the Rb budget of "
                          f"{RB_BUDGET_OHM:.0f} ohm over the tap sweep; no design is chosen")
    tops = {}
    for budget in BUDGETS_OHM:
        tops.setdefault(tuple(unit_counts(curves, spec.corners, "top", budget, top_taps)), budget)
    pairs = sorted(((bottom, top) for bottom in bottoms for top in tops), key=lambda pair: (sum(pair[0]) + sum(pair[1]), pair))

    # Pass 1: mismatch
    points = []
    for fine_width in [width for width in FINE_WIDTHS_UM if width <= coarse["width_um"]]:
        for step in range(K_STEPS):
            k = k_lowest + K_STEP * step
            kept = 0
            for bottom, top in pairs:
                found = string_at(spec, resistor, curves, ra, k, coarse, fine_width, bottom, top, sigma=False)
                if found is None or nominal_share(spec, found["corners"]) > LIMIT_SHARE:
                    continue
                add_mismatch(found, resistor, ra, coarse)
                if share_used(spec, found["corners"])[0] <= LIMIT_SHARE:
                    points.append(found)
                    kept += 1
                    if kept == POINTS_PER_K:
                        break
    if not points:
        raise SickleError(f"no fine width, K from {k_lowest:g} to {k_lowest + K_STEP * (K_STEPS - 1):g} and unit "
                          f"counts keep every corner within {LIMIT_SHARE:.0%} of the mismatch rows; no design is chosen")
    report(f"size: {len(points)} points hold the mismatch rows; judging settling and area")

    # Pass 2: settling with the reference fine and output switches
    tallest = tallest_fingers(drawn)
    reference = (resized(drawn["fine"], FINE_REFERENCE_UM, tallest), resized(drawn["out"], OUT_REFERENCE_UM, tallest))
    judged, count = [], 0
    for found in points:
        if count == limit:
            break
        candidate = {"found": found, "design": assemble(drawn, ra, coarse, found, *reference, found["bottom"], found["top"])}
        judged.append(judge(spec, resistor, curves, candidate, limits, area, leak, drawn))
        count += 1
        if count % PROGRESS_EVERY == 0:
            report(f"size: {count} candidates judged, best score so far {min(c['score'] for c in judged):.2f}")
    judged.sort(key=lambda candidate: candidate["score"])

    # Pass 3: every fine and output width on the best points
    for best in judged[:BEST_POINTS]:
        found = best["found"]
        for fine_width in FINE_SWITCH_UM:
            for out_width in OUT_SWITCH_UM:
                if count == limit:
                    break
                fine, out = resized(drawn["fine"], fine_width, tallest), resized(drawn["out"], out_width, tallest)
                candidate = {"found": found, "design": assemble(drawn, ra, coarse, found, fine, out,
                                                                found["bottom"], found["top"])}
                judged.append(judge(spec, resistor, curves, candidate, limits, area, leak, drawn))
                count += 1
                if count % PROGRESS_EVERY == 0:
                    report(f"size: {count} candidates judged, best score so far "
                           f"{min(c['score'] for c in judged):.2f}")
    chosen = min(judged, key=lambda candidate: candidate["score"])
    if chosen["score"] == math.inf:
        raise SickleError(f"none of the {count} candidates judged can be drawn; the first: {chosen['stop']}")
    report(f"size: {count} candidates judged; the best, {describe(chosen)}, scores {chosen['score']:.2f} "
           f"({chosen['stop']})")
    report_shares(spec, chosen, report, leak_allowance)
    if chosen["score"] > 1.0 and attempt:
        report(f"size: no design of the {count} judged keeps within its allowances; the best takes "
               f"{chosen['score']:.0%} of the allowance of {chosen['stop']}, and is written as the attempt")
    elif chosen["score"] > 1.0:
        raise SickleError(f"no design of the {count} judged keeps within its allowances; the best, {describe(chosen)}, "
                          f"takes {chosen['score']:.0%} of the allowance of {chosen['stop']}; no design is chosen")

    found = chosen["found"]
    sized, wires = compensate_wiring(chosen["design"], resistor)
    wire_r7 = sized["string"]["wire_r7_ohm"]

    # The estimate recorded is that of the drawn block: the compensated
    # string with its drawn wiring in series
    string = sized["string"]
    drawn_corners = corner_figures(spec, resistor, curves, ra, (string["r_ohm"], string["r7_ohm"], string["rx_ohm"]),
                                   found["bottom"], found["top"], wires)
    for name, figures in drawn_corners.items():
        figures["inl_5sigma_lsb"] = figures["inl_lsb"] + SIGMA_AIM * found["inl_sigma"]
        figures["dnl_5sigma_lsb"] = figures["dnl_lsb"] + SIGMA_AIM * found["dnl_sigma"]
    found = dict(found, corners=drawn_corners)
    mismatch_share, mismatch_at = share_used(spec, drawn_corners)
    rb_worst = max(worst_resistance(curves, spec.corners, "bot", [fraction]) / count
                   for fraction, count in zip(bottom_taps, found["bottom"]))
    rt_worst = max(worst_resistance(curves, spec.corners, "top", [fraction]) / count
                   for fraction, count in zip(top_taps, found["top"]))
    sized["first_cut"] = {
        "current_corner": current_corner, "current_limit_ua": current_limit * 1e6,
        "leak_allowance_ua": leak_allowance * 1e6, "ra_min_ohm": ra_min, "k": float(found["k"]),
        "k_bound": k_bound(ra, shortest_unit(resistor, found["fine_width"]), found["rb_mean"], found["rt_mean"], wire_r7),
        "rb_mean_tt_ohm": found["rb_mean"], "rt_mean_tt_ohm": found["rt_mean"],
        "rb_worst_ohm": rb_worst, "rt_worst_ohm": rt_worst,
        "bottom_budget_ohm": bottoms[tuple(found["bottom"])], "top_budget_ohm": tops[tuple(found["top"])],
        "limit_share": mismatch_share, "limit_share_at": mismatch_at,
        "out_leak_ff85_na": chosen["leak_out"] * 1e9, "c_out_ff": chosen["c_out_ff"], "inl_sigma_lsb": found["inl_sigma"],
        "dnl_sigma_lsb": found["dnl_sigma"], "settle_share": chosen["settle_share"],
        "settle_share_at": chosen["settle_at"], "box_estimate_um2": chosen["box_um2"],
        "area_share": chosen["box_um2"] / area, "score": chosen["score"], "score_at": chosen["stop"],
        "candidates": count, "load_pf": LOAD_PF, "out_net_ff": OUT_NET_FF, "wire_ff": WIRE_FF,
        "corner": found["corners"], "settle": recorded(chosen["estimates"]),
        "rows": {name: {"share": share, "where": where} for name, share, where
                 in row_shares(spec, chosen, leak_allowance) if share is not None}}
    return sized


def main(spec_path, design_path, curves_path, stretch=None, output=None, search=None):
    """Sizes the design file in place; with stretch, against the table with that stretch row binding, into
    the variant file `output`, which must not be the design file read. search holds the variant's own
    search settings (first_cut's coarse_width, k_lowest and leak_allowance), and a variant whose best
    candidate misses its allowances is written all the same, as the record of an attempt."""
    from . import characterise
    spec = spec_file.load(spec_path)
    command = "sickle-tap size"
    search = {key: value for key, value in (search or {}).items() if value is not None}
    if stretch is not None:
        if output is None or Path(output).resolve() == Path(design_path).resolve():
            raise SickleError(f"a design sized against stretch row {stretch} is a variant; name its own file with "
                              f"--output, not {design_path}")
        spec = spec.bound(stretch)
        flags = {"coarse_width": "--coarse-width", "k_lowest": "--k-from", "leak_allowance": "--leak-allowance-ua"}
        words = [f"{flags[key]} {value * 1e6 if key == 'leak_allowance' else value:g}" for key, value in search.items()]
        command = " ".join([f"sickle-tap size --stretch {stretch}", *words, f"--output {output}"])
    elif output is not None or search:
        raise SickleError("--output and the search settings are for a variant, and need --stretch")
    current = design_file.load(design_path)
    curves = characterise.read(curves_path, spec)
    sized = first_cut(spec, kit.resistor(), curves, current["switch"], attempt=stretch is not None, **search)
    design_path = output or design_path
    design_file.write(design_path, sized, command)
    record = sized["first_cut"]
    print(f"Ra {sized['string']['ra_ohm']:.0f} ohm ({record['ra_min_ohm']:.0f} ohm minimum at {record['current_corner']}), "
          f"K {record['k']:g}, fine {sized['fine']['width_um']} um, settling {record['settle_share']:.0%} of its rows, "
          f"box about {record['box_estimate_um2']:.0f} um2; wrote {design_path}")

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
    from .cells import decoder, rarray, switch
    array = rarray.geometry(design)
    widths, rows = switch.outline(design)
    row_height = rows["top"] * floorplan.GRID_NM / 1000
    row_length = floorplan.row_length(floorplan.row(design),
                                      {kind: value * floorplan.GRID_NM for kind, value in widths.items()}) / 1000
    _, decoder_height, _ = decoder.outline(design)
    width = max(array["width"], row_length + (floorplan.ROW_LEFT + 2 * floorplan.STRAP) / 1000)
    height = (array["height"] + floorplan.channel_height(UPPER_TRACKS) / 1000 + row_height
              + floorplan.channel_height(LOWER_TRACKS) / 1000 + decoder_height)
    return width, height

# ==================================================================
# Estimate of a sized design
# ==================================================================


def design_estimate(spec, resistor, curves, design):
    """Settling estimate of every corner for the design as it stands, beside the single-pole figure of the
    worst code (string output resistance and switches into the load alone). The curves must be taken on
    the design's own switch cells."""
    string = design["string"]
    bottom_counts, top_counts = design_file.units(design, "bot"), design_file.units(design, "top")
    scales = {"bot": bottom_counts, "top": top_counts, "fine": 1.0, "out": 1.0}
    found = settling_estimate(spec, resistor, curves, design, scales)
    load = LOAD_PF * 1e-12 + OUT_NET_FF * 1e-15
    for corner in spec.corners:
        _, sheet = current_ratio(resistor, corner)
        bottom, top = per_tap(curves, corner.name, bottom_counts, top_counts)
        coarse = [string["ra_ohm"] * sheet] * divider.SEGMENTS
        branch = [string["r_ohm"] * sheet] * 7 + [string["r7_ohm"] * sheet]
        volts = divider.transfer(corner.vdd, 0.0, coarse, branch, string["rx_ohm"] * sheet, bottom, top)
        r_string = divider.output_resistance(corner.vdd, 0.0, coarse, branch, string["rx_ohm"] * sheet, bottom, top)
        figures = found[corner.name]
        code = figures["code"]
        r_switch = curve(curves, corner.name, "fine")(volts[code]) + curve(curves, corner.name, "out")(volts[code])
        figures.update(r_string_kohm=r_string[code] / 1e3, r_switch_kohm=r_switch / 1e3,
                       single_pole_ns=settling.estimate(float(r_string[code] + r_switch), load,
                                                        settling.step_lsb(code)) * 1e9)
    return found


def estimate_main(spec_path, design_path, curves_path):
    from . import characterise
    spec = spec_file.load(spec_path)
    design = design_file.load(design_path)
    curves = characterise.read(curves_path, spec)
    found = design_estimate(spec, kit.resistor(), curves, design)
    limits = settling_rows(spec)
    print(f"{'corner':<16}{'code':>5}{'R string':>10}{'R switch':>10}{'one pole':>10}{'settle':>9}{'with card':>11}")
    print(f"{'':<16}{'':>5}{'kohm':>10}{'kohm':>10}{'ns':>10}{'ns':>9}{'ns':>11}")
    for name, figures in found.items():
        print(f"{name:<16}{figures['code']:>5}{figures['r_string_kohm']:>10.1f}{figures['r_switch_kohm']:>10.1f}"
              f"{figures['single_pole_ns']:>10.0f}{figures['settle_ns']:>9.0f}{figures['settle_tc_ns']:>11.0f}")
    share, where = settling_share(found, limits)
    print(f"the estimate takes {share:.0%} of the settling rows ({where}); sizing asks for {SETTLE_SHARE:.0%} or less")
    return found

# ==================================================================
# Drawn wiring
# ==================================================================

# The fine branch's wiring is taken out of the fine resistors as the
# switches' typical resistance is out of r7 (sickle-tap architecture,
# Section 2.9): the mean join wiring of each fine step out of r (r0 to
# r6), the coarse tap wires, FB and FT out of r7, and the wiring between
# C8 and the VP pin out of Rx. The design keeps the amounts under
# [string] as wire_r_ohm, wire_r7_ohm and wire_rx_ohm, so that the
# equations' values are r_ohm + wire_r_ohm and so on, and compensating
# again starts from those.
WIRING_PASSES = 3
WIRE_KEYS = {"r_ohm": "wire_r_ohm", "r7_ohm": "wire_r7_ohm", "rx_ohm": "wire_rx_ohm"}


def without_wiring(design):
    """The design with its string as the equations give it, before the drawn wiring is taken out."""
    found = copy.deepcopy(design)
    string = found["string"]
    resistor = kit.resistor()
    for key, wire in WIRE_KEYS.items():
        string[key] = round(string[key] + string.pop(wire, 0.0), 1)
    _lengths(found, resistor)
    return found


def _lengths(design, resistor):
    string, fine, coarse = design["string"], design["fine"], design["resistor"]
    fine["unit_length_um"] = round(float(resistor.length(string["r_ohm"] / string["fine_units"], fine["width_um"])), 2)
    fine["r7_length_um"] = round(float(resistor.length(string["r7_ohm"] / string["r7_pieces"], fine["width_um"])), 2)
    coarse["rx_length_um"] = round(float(resistor.length(string["rx_ohm"], coarse["width_um"])), 2)


def compensate_wiring(design, resistor=None, passes=WIRING_PASSES):
    """The design with its drawn wiring taken out of r, r7 and Rx, and the wiring it compensated.

    The wiring depends a little on the lengths it sets, so the floor plan
    is drawn again until the lengths repeat. Refuses a design whose r7
    would be shorter than one drawable unit, which moves the K bound by
    8 Rw / Ra.
    """
    from . import wiring
    resistor = resistor or kit.resistor()
    plain = without_wiring(design)
    equations = {key: plain["string"][key] for key in WIRE_KEYS}
    found = copy.deepcopy(plain)
    wires = None
    for _ in range(passes):
        wires = wiring.string_wires(found)
        step, top = wires.compensated()
        taken = {"r_ohm": step, "r7_ohm": top, "rx_ohm": wires.rx}
        before = (found["fine"]["unit_length_um"], found["fine"]["r7_length_um"], found["resistor"]["rx_length_um"])
        for key, wire in WIRE_KEYS.items():
            found["string"][key] = round(float(equations[key] - taken[key]), 1)
            found["string"][wire] = round(float(taken[key]), 1)
        shortest = shortest_unit(resistor, found["fine"]["width_um"])
        if found["string"]["r7_ohm"] / found["string"]["r7_pieces"] < shortest:
            raise SickleError(f"r7 of {equations['r7_ohm']:.0f} ohm less {top:.0f} ohm of drawn wiring is under one "
                              f"drawable unit of {shortest:.0f} ohm; K must rise by the wiring's 8 Rw / Ra")
        _lengths(found, resistor)
        after = (found["fine"]["unit_length_um"], found["fine"]["r7_length_um"], found["resistor"]["rx_length_um"])
        if after == before:
            break
    return design_file.check(found, "compensated design"), wires


COMPENSATE = "sickle-tap compensate"


def compensate_main(design_path):
    """Rewrites the design file with its drawn wiring taken out; the header names the command that wrote
    the file before, then this one."""
    design = design_file.load(design_path)
    found, wires = compensate_wiring(design)
    before = design_file.generator(design_path)
    command = before if before.endswith(COMPENSATE) else f"{before}`, then `{COMPENSATE}"
    design_file.write(design_path, found, command)
    string = found["string"]
    print(f"took {string['wire_r_ohm']:.1f} ohm out of each of r0 to r6, {string['wire_r7_ohm']:.1f} ohm out of r7 "
          f"and {string['wire_rx_ohm']:.1f} ohm out of Rx; VP strap and Rx wiring {wires.rx:.1f} ohm, VN strap "
          f"{wires.vn:.1f} ohm; fine branch wiring {min(map(wires.branch, range(8))):.0f} ohm to "
          f"{max(map(wires.branch, range(8))):.0f} ohm a segment; wrote {design_path}")
    return found
