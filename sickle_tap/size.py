# ------------------------------------------------------------------
# size.py   first-cut sizing of DAC6 from the equations
# ------------------------------------------------------------------
import math

import numpy as np

from . import SickleError, design as design_file, divider, floorplan, kit, settling, spec as spec_file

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
SETTLE_SHARE = 0.8             # of each settling row; the rest is left for what the estimate leaves out
SETTLE_SCALES = (1.0, 1.5, 2.0, 3.0, 4.0, 6.0, 8.0)   # fine and output switch widths over their drawn ones
LOAD_PF = 1.0                  # the settling row's load, "into 1 pF"
OUT_NET_FF = 50.0              # OUT apart from the load: wiring and the output switch's drain; the c_out row
WIRE_FF = 40.0                 # each routed tap net, FT and X; 16 fF to 89 fF on the extracted taps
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


def tallest_fingers(switches):
    """The widest finger of each side over every switch, which sets the rows of the switch cells."""
    return {side: max(table[f"{side}_w_um"] / table[f"{side}_fingers"] for table in switches.values())
            for side in ("n", "p")}


def settling_rows(spec):
    """The settling limits in ns, as the tran bench prints them: (settle_ns, settle_tc_ns)."""
    found = []
    for figure in ("tran.settle_ns", "tran.settle_tc_ns"):
        limits = [row.max for row in spec.rows if row.figure == figure and not row.stretch and row.max is not None]
        if not limits:
            raise SickleError(f"{spec.path}: no binding row on {figure} to size the fine and output switches for")
        found.append(min(limits))
    return tuple(found)


def string_model(resistor, corner, string, geometry):
    """The string of the step response at a corner: resistances as ngspice simulates them and the bodies'
    capacitance to the substrate, as divider.step_out takes them."""
    _, sheet = current_ratio(resistor, corner)
    width, cap = geometry["width_um"], corner.cap
    unit = resistor.substrate_cap(geometry["unit_length_um"], width, cap)
    pieces = [geometry["fine_units"]] * 7 + [geometry["r7_pieces"]]
    return {"coarse": [string["ra_ohm"] * sheet] * divider.SEGMENTS,
            "fine": [string["r_ohm"] * sheet] * 7 + [string["r7_ohm"] * sheet], "rx": string["rx_ohm"] * sheet,
            "pieces": pieces, "cap_coarse": [unit] * divider.SEGMENTS,
            "cap_fine": [unit * geometry["fine_units"]] * 7
            + [geometry["r7_pieces"] * resistor.substrate_cap(geometry["r7_length_um"], width, cap)],
            "cap_rx": resistor.substrate_cap(geometry["rx_length_um"], width, cap)}


def junctions(switches):
    """Capacitance of one side of each switch, from its total gate width."""
    caps = {name: divider.JUNCTION_F_PER_UM * (table["n_w_um"] + table["p_w_um"]) for name, table in switches.items()}
    caps.update(load=(LOAD_PF * 1e-12 + OUT_NET_FF * 1e-15), wire=WIRE_FF * 1e-15)
    return caps


def settling_estimate(spec, resistor, curves, string, geometry, switches, scales):
    """Settling estimate of every corner: the slowest code's time as simulated and with the card factor.

    Each code is entered from the settled state of the farther of codes
    0 and 63; the string, its body capacitance, the switch junctions and
    the wiring allowances form an RC network whose step response is
    solved exactly, with every switch at the resistance of its final
    operating point. scales holds each switch's width over the width the
    curves were taken at.
    """
    caps = junctions(switches)
    found = {}
    for corner in spec.corners:
        model = string_model(resistor, corner, string, geometry)
        factor = max(1.0, resistor.card_factor(corner.temp, corner.res))
        ohms = {name: curve(curves, corner.name, name) for name in design_file.SWITCHES}
        lsb = corner.vdd / divider.CODES

        def switch_at(code, volts):
            m, k = divmod(code, divider.SEGMENTS)
            if volts is None:
                low, high, tap = (corner.vdd * m / 8, corner.vdd * (m + 1) / 8, corner.vdd * code / divider.CODES)
            else:
                low, high, tap = (volts[f"C{m}"] if m else 0.0), volts[f"C{m + 1}"], volts[f"F{k}"]
            return (ohms["bot"](low) / scales["bot"], ohms["top"](high) / scales["top"],
                    ohms["fine"](tap) / scales["fine"], ohms["out"](tap) / scales["out"])

        worst = None
        for code in range(divider.CODES):
            time, wave = divider.step_out(settling.far(code), code, corner.vdd, 0.0, model, switch_at, caps)
            seconds = settling.settle(time, wave, 0.0, lsb)
            if worst is None or seconds > worst[0]:
                worst = (seconds, code)
        seconds, code = worst
        found[corner.name] = {"settle_ns": seconds * 1e9, "settle_tc_ns": seconds * factor * 1e9, "code": code}
    return found


def settling_share(estimates, limits):
    """Largest share of the settling rows that a corner's estimate takes, and where."""
    worst = (0.0, None)
    for name, figures in estimates.items():
        for key, limit in zip(("settle_ns", "settle_tc_ns"), limits):
            share = figures[key] / limit
            if share > worst[0]:
                worst = (share, f"{key} at {name}, code {figures['code']}, {figures[key]:.0f} ns")
    return worst


def size_for_settling(spec, resistor, curves, string, geometry, switches, scales, leak, report=print):
    """Fine and output switches widened until every corner's settling estimate takes no more than
    SETTLE_SHARE of the settling rows; of the widths that do, those of the shortest switch row and then the
    least gate width. The output switch must keep its off current within OUT_LEAK_BUDGET_A."""
    from .cells import switch as switch_cell

    limits = settling_rows(spec)
    tallest = tallest_fingers(switches)
    pairs = []
    for fine_scale in SETTLE_SCALES:
        for out_scale in SETTLE_SCALES:
            fine, out = widened(switches["fine"], fine_scale, tallest), widened(switches["out"], out_scale, tallest)
            widths, _ = switch_cell.outline({"switch": dict(switches, fine=fine, out=out)})
            gate = 8 * (fine["n_w_um"] + fine["p_w_um"]) + out["n_w_um"] + out["p_w_um"]
            leak_out = leak * (out["n_w_um"] + out["p_w_um"]) / (switches["out"]["n_w_um"] + switches["out"]["p_w_um"])
            pairs.append({"fine": fine, "out": out, "length": 8 * widths["fine"] + widths["out"], "gate": gate,
                          "leak": leak_out})

    # Cheapest first: the first pair that settles is the answer.
    tried = []
    for pair in sorted(pairs, key=lambda found: (found["length"], found["gate"])):
        trial = dict(scales, fine=pair["fine"]["n_w_um"] / switches["fine"]["n_w_um"] * scales["fine"],
                     out=pair["out"]["n_w_um"] / switches["out"]["n_w_um"] * scales["out"])
        sized = dict(switches, fine=pair["fine"], out=pair["out"])
        pair["estimates"] = settling_estimate(spec, resistor, curves, string, geometry, sized, trial)
        pair["share"], pair["where"] = settling_share(pair["estimates"], limits)
        tried.append(pair)
        report(f"size: fine n {pair['fine']['n_w_um']:g} um, output n {pair['out']['n_w_um']:g} um: settling "
               f"takes {pair['share']:.0%} of its rows ({pair['where']})")
        if pair["share"] <= SETTLE_SHARE:
            if pair["leak"] > OUT_LEAK_BUDGET_A:
                holding = [found for found in tried if found["leak"] <= OUT_LEAK_BUDGET_A]
                kept = min(holding, key=lambda found: found["share"]) if holding else None
                kept_text = (f"; of the output switches within the budget, n {kept['out']['n_w_um']:g} um gives the "
                             f"least, {kept['share']:.0%} of the rows ({kept['where']})") if kept else ""
                raise SickleError(f"settling needs the output switch at n {pair['out']['n_w_um']:g} um, p "
                                  f"{pair['out']['p_w_um']:g} um, which leaks {pair['leak'] * 1e9:.2f} nA at ff and "
                                  f"85 C, over the {OUT_LEAK_BUDGET_A * 1e9:.0f} nA budget{kept_text}; no design "
                                  "is chosen")
            return pair
    best = min(tried, key=lambda found: found["share"])
    raise SickleError(f"no fine and output switches up to {max(SETTLE_SCALES):g} times their drawn widths bring "
                      f"the settling estimate within {SETTLE_SHARE:.0%} of the settling rows; the best, fine n "
                      f"{best['fine']['n_w_um']:g} um and output n {best['out']['n_w_um']:g} um, takes "
                      f"{best['share']:.0%} ({best['where']}); no design is chosen")


def share_used(spec, corners):
    """Largest share of the mismatch rows' limits that a corner's nominal error and 5 sigma take, and where."""
    worst = (0.0, None)
    for name, figures in corners.items():
        for key, row in (("inl_5sigma_lsb", "inl_mc"), ("dnl_5sigma_lsb", "dnl_mc")):
            share = figures[key] / spec.row(row).max
            if share > worst[0]:
                worst = (share, f"{row} at {name}, {figures[key]:.3f} LSB")
    return worst


def first_cut(spec, resistor, curves, switches, report=print):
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

    # The fine and output switches are widened until the settling
    # estimate of every corner keeps within SETTLE_SHARE of the rows.
    string = {"ra_ohm": ra, "r_ohm": found["r"], "r7_ohm": found["r7"], "rx_ohm": found["rx"]}
    geometry = {"width_um": found["width"], "unit_length_um": found["unit_length"], "r7_length_um": found["r7_length"],
                "rx_length_um": found["rx_length"], "fine_units": FINE_UNITS, "r7_pieces": found["r7_pieces"]}
    scales = {"bot": bottom_scale, "top": top_scale, "fine": 1.0, "out": 1.0}
    settled = size_for_settling(spec, resistor, curves, string, geometry, switches, scales, leak, report)
    switches["fine"], switches["out"] = settled["fine"], settled["out"]

    rt_worst = worst_resistance(curves, spec.corners, "top", [(m + 1) / 8 for m in range(8)])
    record = {"current_corner": current_corner, "current_limit_ua": limit * 1e6, "leak_allowance_ua": LEAK_ALLOWANCE_A * 1e6,
              "ra_min_ohm": ra_min, "k": float(K_FIRST), "rb_mean_tt_ohm": found["rb_mean"], "rt_mean_tt_ohm": found["rt_mean"],
              "rb_worst_ohm": rb_worst / bottom_scale, "rt_worst_ohm": rt_worst / top_scale,
              "limit_share": share, "limit_share_at": where,
              "out_leak_ff85_na": settled["leak"] * 1e9, "inl_sigma_lsb": found["inl_sigma"], "dnl_sigma_lsb": found["dnl_sigma"],
              "settle_share": settled["share"], "settle_share_at": settled["where"],
              "load_pf": LOAD_PF, "out_net_ff": OUT_NET_FF, "wire_ff": WIRE_FF,
              "corner": found["corners"], "settle": settled["estimates"]}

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
    worst code (string output resistance and switches into the load alone). The curves must be taken at
    the design's own switch widths."""
    string = {key: design["string"][key] for key in ("ra_ohm", "r_ohm", "r7_ohm", "rx_ohm")}
    geometry = dict(design["resistor"], fine_units=design["string"]["fine_units"],
                    r7_pieces=design["string"]["r7_pieces"])
    scales = {name: 1.0 for name in design_file.SWITCHES}
    found = settling_estimate(spec, resistor, curves, string, geometry, design["switch"], scales)
    load = LOAD_PF * 1e-12 + OUT_NET_FF * 1e-15
    for corner in spec.corners:
        _, sheet = current_ratio(resistor, corner)
        bottom, top = switch_resistances(curves, corner.name)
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
