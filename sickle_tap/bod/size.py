# ------------------------------------------------------------------
# size.py   first-cut sizing of the BOD comparator
# ------------------------------------------------------------------
import concurrent.futures
import math
import re
from pathlib import Path

from .. import SickleError, kit, spec as spec_file, wrdata
from ..runner import Runner
from ..templates import render
from . import cells, characterise, design as design_file, equations, measure

# ==================================================================
# Sizing rules
# ==================================================================

COMMAND           = "sickle-tap bod size"
SIGMA_AIM         = 4.0
HEADROOM_V        = 0.1
HEADROOM_VDD      = 1.5
HEADROOM_VREF     = 1.26
SECOND_ON         = 2.0     # M5 over the sink with D1 low at the falling trip, at least
SECOND_OFF        = 0.5     # and with D1 at its lowest before the rising trip, at most
RAMP_FACTOR       = 3.0     # delay on a slow ramp over the step response
RAMP_SLOPE_V_S    = 8.1e3   # the release bench's falling ramp, 8.1 mV/us
RAMP_MARGIN_V     = 0.02    # the window opens this far under V_fall, and the response row's time later
NOMINAL_VREF      = 1.2
TRIP_TARGET_V     = 1.55
CODES             = 64
STEP_DROP_V       = 0.05
STEP_EDGE_S       = 100e-9
STEP_STOP_S       = 5e-6
DAC6_WIDTH_UM     = 182.77
DAC6_HEIGHT_UM    = 107.67
ROW_GAP_UM        = 2.0     # between DAC6 and bod_cmp in the detector
PLACEMENTS        = ("beside", "above")
CMP_AREA_UM2      = 8000.0
RESISTOR_WIDTH_UM = 0.35
UNIT_MAX_UM       = 40.0    # so that the bank is no taller than the cell's rows need
INVERTER          = {"n_w_um": 0.42, "n_l_um": 0.5, "p_w_um": 0.84, "p_l_um": 0.5}
MC_VDD            = 1.55    # where the mismatch rows run, unless a row says otherwise

# Search
REFERENCE      = (1.6, 4)               # supply target in uA and tail units where the first stages are compared
TARGETS_UA     = (1.2, 1.4, 1.6, 1.8)   # worst supply current over the corners
TAIL_UNITS     = (3, 4, 6)
MIRRORS        = ((1.0, 8.0), (2.0, 8.0), (1.0, 4.0))
SHORTLIST      = 8
STEP_SHORTLIST = 60
STEP_CORNER    = "ss_cold"
PROGRESS_EVERY = 100

# Schematic check
CHECK_VDD    = 1.5
CHECK_VREFS  = (1.14, 1.26)
CHECK_SPAN_V = 0.06
CHECK_STEP_V = 0.0001
STEP_START_S = 1e-6
STEP_TRAN_S  = 2e-9
CHECK_STOP_S = 12e-6
FIND_HIGH_V  = 1.75
FIND_LOW_V   = 1.35
FIND_STEP_V  = 0.0005

# ==================================================================
# Bias
# ==================================================================

def resistor_table(resistor, ohm, width=RESISTOR_WIDTH_UM):
    """[bias] resistor of `ohm` at tnom, in the fewest units no longer than UNIT_MAX_UM."""
    units = max(1, math.ceil(ohm / resistor.unit(UNIT_MAX_UM, width) - 1e-9))
    length = resistor.length(ohm / units, width)
    length = round(round(length / design_file.GRID_UM) * design_file.GRID_UM, 3)
    return {"resistor_width_um": width, "unit_length_um": length, "resistor_units": units}


def supply_currents(corners, spec, resistor, design):
    """{corner: (idd, idd_tc)} in A at each corner's own VDD. idd_tc is the larger of idd over the card
    factor, as the bench gives it, and the bias solved with the card's resistor."""
    found = {}
    for corner in spec.corners:
        where = corners[corner.name]
        simulated = equations.bias(where, design, resistor, corner.vdd, corner.res).supply_a
        card = equations.bias(where, design, resistor, corner.vdd, corner.res, card=True).supply_a
        found[corner.name] = (simulated, max(simulated / where.card_factor, card))
    return found


def bias_for(spec, resistor, corners, mirror, tail_units, target_a):
    """The [bias] and [mirror] tables whose worst supply current over the corners is about target_a."""
    tables = {"mirror": {"w_um": mirror[0], "l_um": mirror[1], "reference_units": 1, "tail_units": tail_units,
                         "second_units": 1}}
    low, high = 1e5, 1e9
    for _ in range(40):
        middle = math.sqrt(low * high)
        tables["bias"] = resistor_table(resistor, middle)
        worst = max(max(pair) for pair in supply_currents(corners, spec, resistor, tables).values())
        if worst > target_a:
            low = middle
        else:
            high = middle
    tables["bias"] = resistor_table(resistor, high)
    return tables


# ==================================================================
# Estimate of one design
# ==================================================================

def trip_code(vref):
    """DAC6's code whose nominal trip at vref is nearest TRIP_TARGET_V."""
    return min(range(1, CODES), key=lambda code: abs(vref / (code / CODES) - TRIP_TARGET_V))


class Estimate:
    """Figures of a design from the equations, with the bias and thresholds of each point kept."""

    def __init__(self, spec, resistor, curves, corners, design):
        self.spec, self.resistor, self.curves, self.corners, self.design = spec, resistor, curves, corners, design
        self._bias, self._thresholds, self._steps = {}, {}, {}

    def bias(self, name, vdd):
        key = (name, vdd)
        if key not in self._bias:
            res = self.spec.corner(name).res
            self._bias[key] = equations.bias(self.corners[name], self.design, self.resistor, vdd, res)
        return self._bias[key]

    def thresholds(self, name, vdd, vref, falling=True):
        key = (name, vdd, vref, falling)
        if key not in self._thresholds:
            self._thresholds[key] = equations.thresholds(self.corners[name], self.design,
                                                         self.bias(name, vdd).tail_a, vdd, vref, falling)
        return self._thresholds[key]

    def headroom(self, name):
        return equations.headroom(self.corners[name], self.design, self.bias(name, HEADROOM_VDD).tail_a,
                                  HEADROOM_VDD, HEADROOM_VREF)

    def second(self, name, vdd, vref):
        return equations.second_stage(self.corners[name], self.design, self.thresholds(name, vdd, vref), vdd,
                                      self.bias(name, vdd).second_a)

    def mismatch(self, name, vdd, vref):
        """(thresholds, offset sigma, hysteresis sigma), the sigmas in mV."""
        balance = equations.balance(self.corners[name], self.design, self.bias(name, vdd).tail_a, vdd, vref)
        offset, hysteresis = equations.sigmas(self.curves, self.design, balance)
        return self.thresholds(name, vdd, vref), offset, hysteresis

    def step(self, name):
        """The step bench's figures: falling supply trip and response in s, at VREF 1.2 V and its code."""
        if name not in self._steps:
            share = trip_code(NOMINAL_VREF) / CODES
            supply = self.bias(name, NOMINAL_VREF / share - STEP_DROP_V)
            self._steps[name] = equations.step_response(self.corners[name], self.design, supply, NOMINAL_VREF,
                                                        share, STEP_DROP_V, STEP_EDGE_S, STEP_STOP_S)
        return self._steps[name]

    def area(self):
        """bod_cmp's own box in um2."""
        width, height = outline(self.design)
        return width * height


# ==================================================================
# Shares
# ==================================================================

def limit_share(row, value):
    """Share of a row's limit that a value takes; a min row's share is its limit over the value."""
    if row.max is not None and row.min is not None:
        raise SickleError(f"row {row.name} has both a min and a max; the sizing holds one bound a row")
    if row.max is not None:
        return value / row.max
    return row.min / value if value > 0 else math.inf


def worst(candidates):
    """The first of the largest (share, where) pairs."""
    if not candidates:
        raise SickleError("no point to judge")
    best = candidates[0]
    for candidate in candidates[1:]:
        if candidate[0] > best[0]:
            best = candidate
    return best


def listed(value):
    return value if isinstance(value, list) else [value]


def corners_at(spec, row):
    return [spec.corner(name) for name in row.corners] if row.corners else list(spec.corners)


def row_candidates(spec, estimate, row, responses=None):
    """[(share, where)] of one row at every point where it holds; empty where the sizing has no estimate."""
    found = []
    corners = corners_at(spec, row)
    if row.figure in ("cmp.hys_mv", "cmp.offset_mv") and not row.samples:
        for corner in corners:
            for vref in listed(row.at.get("vref", NOMINAL_VREF)):
                result = estimate.thresholds(corner.name, row.at.get("vdd", corner.vdd), vref)
                value = result.hys_mv if row.figure == "cmp.hys_mv" else result.offset_mv
                found.append((limit_share(row, value), f"{value:.2f} mV at {corner.name}, VREF {vref:g} V"))
    elif row.figure in ("cmp.hys_mv", "cmp.offset_mv"):
        typical = spec.corner(characterise.MC_CORNER)
        vdd, vref = row.at.get("vdd", MC_VDD), row.at.get("vref", NOMINAL_VREF)
        result, offset, hysteresis = estimate.mismatch(typical.name, vdd, vref)
        if row.figure == "cmp.offset_mv":
            value = result.offset_mv + SIGMA_AIM * offset
            where = f"{value:.2f} mV, {SIGMA_AIM:g} sigma of {offset:.2f} mV"
        else:
            value = result.hys_mv + (SIGMA_AIM if row.max is not None else -SIGMA_AIM) * hysteresis
            where = f"{value:.2f} mV, {result.hys_mv:.2f} mV and {SIGMA_AIM:g} sigma of {hysteresis:.2f} mV"
        found.append((limit_share(row, value), f"{where} at {typical.name}, {row.samples} samples"))
    elif row.figure in ("cmp.idd_ua", "cmp.idd_tc_ua"):
        currents = supply_currents(estimate.corners, spec, estimate.resistor, estimate.design)
        for corner in corners:
            value = currents[corner.name][row.figure == "cmp.idd_tc_ua"] * 1e6
            found.append((limit_share(row, value), f"{value:.3f} uA at {corner.name}, {corner.vdd:g} V"))
    elif row.figure == "trip.hys_mv":
        for corner in corners:
            for vref in listed(row.at.get("vref", NOMINAL_VREF)):
                share = trip_code(vref) / CODES
                value = estimate.thresholds(corner.name, vref / share, vref, falling=False).hys_mv / share
                found.append((limit_share(row, value), f"{value:.2f} mV at {corner.name}, VREF {vref:g} V, "
                                                       f"code {trip_code(vref)}"))
    elif row.figure in ("step.response_ns", "step.response_tc_ns", "release.ok_ratio"):
        for corner in corners:
            value = estimate.step(corner.name).response_s * 1e9
            factor = max(1.0, estimate.corners[corner.name].card_factor)
            if row.figure == "step.response_ns":
                found.append((limit_share(row, value), f"{value:.0f} ns at {corner.name}"))
            elif row.figure == "step.response_tc_ns":
                found.append((limit_share(row, value * factor), f"{value * factor:.0f} ns at {corner.name}"))
            else:
                ramp = RAMP_FACTOR * value * factor
                limit = response_limit(spec) + RAMP_MARGIN_V / RAMP_SLOPE_V_S * 1e9
                found.append((ramp / limit, f"ramp delay {ramp:.0f} ns at {corner.name}, against the {limit:.0f} ns "
                                            f"after which the window opens"))
    elif row.figure == "bod.area_um2":
        value, placement, width, height = detector_box(estimate.design, PLACEMENTS)
        found.append((limit_share(row, value), f"{value:.0f} um2 with bod_cmp of {width:.2f} um x {height:.2f} um "
                                               f"{placement} DAC6"))
    return found


def response_limit(spec):
    limits = [row.max for row in spec.rows if row.figure == "step.response_ns" and row.max is not None]
    if not limits:
        raise SickleError(f"{spec.path}: no response row to take the release window's allowance from")
    return min(limits)


def row_shares(spec, estimate, rows=None):
    """[(row name, share or None, where)] of every row, or of the rows named, None where there is no estimate."""
    found = []
    for row in spec.rows:
        if rows is not None and row.name not in rows:
            continue
        candidates = row_candidates(spec, estimate, row)
        if candidates:
            found.append((row.name, *worst(candidates)))
        else:
            found.append((row.name, None, f"no estimate for {row.figure}"))
    return found


RULES = ("headroom", "second_on", "second_off", "cmp_area")


def headroom_rule(values):
    """(share, where) of the headroom rule from {corner: headroom in V}, at its worst corner."""
    return worst([(HEADROOM_V / value if value > 0 else math.inf,
                   f"{value:.3f} V at {name}, VDD {HEADROOM_VDD:g} V, VREF {HEADROOM_VREF:g} V")
                  for name, value in values.items()])


def second_rules(values):
    """((share, where) of second_on, of second_off) from {point: (on, off)}, each at its worst point."""
    on = worst([(SECOND_ON / high if high > 0 else math.inf, f"{high:.2f} of the sink at {where}")
                for where, (high, _) in values.items()])
    off = worst([(low / SECOND_OFF, f"{low:.3f} of the sink at {where}") for where, (_, low) in values.items()])
    return on, off


def second_points(spec):
    return [(corner.name, CHECK_VDD, vref) for corner in spec.corners for vref in CHECK_VREFS]


def rule_shares(spec, estimate, which=RULES):
    """[(rule, share, where)] of the sizing's own rules named in `which`."""
    found = []
    if "headroom" in which:
        found.append(("headroom", *headroom_rule({corner.name: estimate.headroom(corner.name)
                                                  for corner in spec.corners})))
    if "second_on" in which or "second_off" in which:
        on, off = second_rules({f"{name}, VREF {vref:g} V": estimate.second(name, vdd, vref)
                                for name, vdd, vref in second_points(spec)})
        found += [("second_on", *on), ("second_off", *off)]
    if "cmp_area" in which:
        area = estimate.area()
        found.append(("cmp_area", area / CMP_AREA_UM2, f"{area:.0f} um2 of bod_cmp's own box"))
    return [entry for entry in found if entry[0] in which]


def score(spec, shares, rules):
    """The largest share over the binding rows and the rules."""
    binding = {row.name for row in spec.binding()}
    return max([share for name, share, _ in shares if name in binding and share is not None]
               + [share for _, share, _ in rules], default=0.0)


# ==================================================================
# Area
# ==================================================================

def outline(design):
    """Width and height of bod_cmp in um, as its layout draws it."""
    return cells.outline(design)


def detector_box(design, placements=("beside", "above")):
    """(box in um2, placement, width, height) of the detector with bod_cmp beside DAC6 or above it,
    whichever of `placements` gives the smaller box."""
    width, height = outline(design)
    boxes = {"beside": (DAC6_WIDTH_UM + ROW_GAP_UM + width) * max(DAC6_HEIGHT_UM, height),
             "above": max(DAC6_WIDTH_UM, width) * (DAC6_HEIGHT_UM + ROW_GAP_UM + height)}
    placement = min(placements, key=lambda name: boxes[name])
    return boxes[placement], placement, width, height


# ==================================================================
# Search
# ==================================================================

MISMATCH_ROWS = ("cmp_offset_mc", "cmp_hys_mc_low", "cmp_hys_mc_high")
CORNER_ROWS = ("cmp_hys_low", "cmp_hys_high")


def first_stages(corners):
    """{(pair, load): [cross widths in rising alpha]} of every first stage the curves hold at every corner."""
    pairs = set.intersection(*(set(corner.devices["pair"]) for corner in corners.values()))
    grid = set.intersection(*(set(corner.devices["grid"]) for corner in corners.values()))
    loads = set.intersection(*(set(corner.devices["load"]) for corner in corners.values())) & grid
    found = {}
    for pair in sorted(pairs, key=lambda item: (item[1], item[0])):
        for w, l in sorted(loads, key=lambda item: (item[1], item[0])):
            if w not in characterise.CROSS_OF:
                continue
            crosses = sorted({characterise.on_grid(w * alpha) for alpha in characterise.ALPHAS} & {cw for cw, cl in loads
                                                                                                if cl == l and cw > w})
            if crosses:
                found[(pair, (w, l))] = crosses
    return found


def assemble(tables, pair, load, cross, second_w=None):
    design = {"bias": dict(tables["bias"]), "mirror": dict(tables["mirror"]),
              "pair": {"w_um": pair[0], "l_um": pair[1]},
              "load": {"w_um": load[0], "cross_w_um": cross, "l_um": load[1]},
              "second": {"w_um": second_w or load[0], "l_um": load[1]}, "inverter": dict(INVERTER)}
    return design_file.check(design)


def screened(spec, resistor, curves, corners, design):
    """A first stage's largest share over the mismatch, hysteresis and headroom, or None where it can't be
    placed. The cheap checks go first, and a stage that already misses is judged no further."""
    estimate = Estimate(spec, resistor, curves, corners, design)
    try:
        typical = spec.corner(characterise.MC_CORNER)
        balance = equations.balance(corners[typical.name], design, estimate.bias(typical.name, MC_VDD).tail_a,
                                    MC_VDD, NOMINAL_VREF)
        offset, hysteresis = equations.sigmas(curves, design, balance)
        bands = [row for row in spec.binding() if row.name in CORNER_ROWS]
        width = min(row.max for row in bands if row.max is not None) - max(row.min for row in bands if row.min is not None)
        if SIGMA_AIM * offset > spec.row("cmp_offset_mc").max or 2 * SIGMA_AIM * hysteresis > width:
            return None
        area = [row for row in spec.binding() if row.figure == "bod.area_um2"]
        found = [share for _, share, _ in rule_shares(spec, estimate, ("headroom", "cmp_area"))]
        found += [share for row in area for share, _ in row_candidates(spec, estimate, row)]
        if max(found) > 1:
            return None
        for row in spec.binding():
            if row.name in CORNER_ROWS or row.name in MISMATCH_ROWS:
                found += [share for share, _ in row_candidates(spec, estimate, row)]
        return max(found)
    except SickleError:
        return None


def best_alpha(spec, resistor, curves, corners, tables, pair, load, crosses):
    """(share, cross width) of the cross load that suits a pair and diode load best, by bisection on the
    hysteresis, which rises with alpha."""
    judged = {}

    def judge(index):
        if index not in judged:
            judged[index] = screened(spec, resistor, curves, corners, assemble(tables, pair, load, crosses[index]))
        return judged[index]

    low, high = 0, len(crosses) - 1
    while high - low > 1:
        middle = (low + high) // 2
        left, right = judge(middle), judge(middle + 1) if middle + 1 <= high else None
        if left is None and right is None:
            break
        if right is not None and (left is None or right < left):
            low = middle + 1
        else:
            high = middle
    for index in {low, high}:
        judge(index)
    found = [(share, crosses[index]) for index, share in judged.items() if share is not None]
    return min(found) if found else None


def second_width(spec, estimate, load):
    """The narrowest M5 at the load's length that meets both second-stage rules, else the best of them."""
    name = spec.corners[0].name
    widths = sorted(w for w, l in estimate.corners[name].devices["load"] if l == load["l_um"] and w in characterise.LOAD_W)
    best = None
    for width in widths:
        estimate.design["second"]["w_um"] = width
        try:
            shares = [share for _, share, _ in rule_shares(spec, estimate, ("second_on", "second_off"))]
        except SickleError:
            continue
        if max(shares) <= 1:
            return width
        if best is None or max(shares) < best[0]:
            best = (max(shares), width)
    width = best[1] if best else widths[0]
    estimate.design["second"]["w_um"] = width
    return width


def judged(spec, resistor, curves, corners, design):
    """(score, row shares, rule shares, design) with M5 chosen, or None where the equations can't place it."""
    estimate = Estimate(spec, resistor, curves, corners, design)
    try:
        second_width(spec, estimate, design["load"])
        shares, rules = row_shares(spec, estimate), rule_shares(spec, estimate)
    except SickleError:
        return None
    return score(spec, shares, rules), shares, rules, design


def first_cut(spec, resistor, curves, report=print, shortlist=SHORTLIST):
    """The sized design as a dict, its row shares and rule shares, and its supply target in uA.

    Every pair and diode load that the curves hold is given the cross
    load that suits it best at a reference bias, judged on mismatch,
    hysteresis and headroom. The best of them are judged in full at
    every supply target and tail ratio, with M5 at its narrowest that
    meets the second-stage rules, and the best of those with every
    mirror. The design whose largest share of a binding row or rule is
    least is kept.
    """
    corners = equations.corners(curves)
    stages = first_stages(corners)
    if not stages:
        raise SickleError("the curves hold no first stage to size; run sickle-tap bod characterise")
    target, tail = REFERENCE
    tables = bias_for(spec, resistor, corners, MIRRORS[0], tail, target * 1e-6)
    report(f"size: {len(stages)} pairs and loads, each with its best alpha at {target:g} uA and {tail} tail units")
    ranked = []
    for index, ((pair, load), crosses) in enumerate(stages.items(), 1):
        found = best_alpha(spec, resistor, curves, corners, tables, pair, load, crosses)
        if found is not None:
            ranked.append((found[0], pair, load, found[1]))
        if index % PROGRESS_EVERY == 0:
            report(f"size: {index} of {len(stages)} judged, {len(ranked)} placed")
    if not ranked:
        raise SickleError("no first stage meets the mismatch and headroom rules at the reference bias")
    ranked.sort()

    # The drains' load sets the response, so the best first stages are
    # ranked again with the release row's estimate at the slowest corner.
    timed = []
    slowest = spec_file.Spec(spec.path, spec.kit, (spec.corner(STEP_CORNER),), spec.rows)
    release = [row for row in spec.binding() if row.figure == "release.ok_ratio"]
    reason = "no first stage was placed"
    for share, pair, load, cross in ranked[:STEP_SHORTLIST]:
        estimate = Estimate(spec, resistor, curves, corners, assemble(tables, pair, load, cross))
        try:
            second_width(spec, estimate, estimate.design["load"])
            found = [value for row in release for value, _ in row_candidates(slowest, estimate, row)]
        except SickleError as error:
            reason = str(error)
            continue
        timed.append((max([share] + found), pair, load, cross))
    if not timed:
        raise SickleError(f"no first stage responds to a supply step in the estimate at the reference bias ({reason})")
    timed.sort()
    kept = timed[:shortlist]
    report(f"size: {len(ranked)} placed, {len(timed)} timed at {STEP_CORNER}, the best {len(kept)} judged at "
           f"{len(TARGETS_UA)} supply targets and {len(TAIL_UNITS)} tail ratios ({kept[0][0]:.0%} at best)")

    best = None
    for _, pair, load, cross in kept:
        for target in TARGETS_UA:
            for tail in TAIL_UNITS:
                tables = bias_for(spec, resistor, corners, MIRRORS[0], tail, target * 1e-6)
                found = judged(spec, resistor, curves, corners, assemble(tables, pair, load, cross))
                if found is not None and (best is None or found[0] < best[0][0]):
                    best = (found, target, tail)
    if best is None:
        raise SickleError("no shortlisted design can be placed by the equations")
    found, target, tail = best
    design = found[3]
    for mirror in MIRRORS[1:]:
        tables = bias_for(spec, resistor, corners, mirror, tail, target * 1e-6)
        candidate = judged(spec, resistor, curves, corners, assemble(tables, (design["pair"]["w_um"], design["pair"]["l_um"]),
                                                                      (design["load"]["w_um"], design["load"]["l_um"]),
                                                                      design["load"]["cross_w_um"]))
        if candidate is not None and candidate[0] < found[0]:
            found = candidate
    score_found, shares, rules, design = found
    return design, shares, rules, target


def record(spec, resistor, curves, design, target):
    """The [first_cut] table: the estimates that chose the design."""
    corners = equations.corners(curves)
    estimate = Estimate(spec, resistor, curves, corners, design)
    table = {"supply_target_ua": target, "pair_avt_mv_um": equations.avt(curves, characterise.NFET),
             "load_avt_mv_um": equations.avt(curves, characterise.PFET_LVT),
             "width_um": outline(design)[0], "height_um": outline(design)[1],
             "detector_box_um2": detector_box(design, PLACEMENTS)[0]}
    for corner in spec.corners:
        for vref in CHECK_VREFS:
            table[f"hys_mv_{corner.name}_{round(vref * 100)}"] = estimate.thresholds(corner.name, CHECK_VDD, vref).hys_mv
        table[f"headroom_v_{corner.name}"] = estimate.headroom(corner.name)
        table[f"response_ns_{corner.name}"] = estimate.step(corner.name).response_s * 1e9
    _, offset, hysteresis = estimate.mismatch(characterise.MC_CORNER, MC_VDD, NOMINAL_VREF)
    table["offset_sigma_mv"] = offset
    table["hys_sigma_mv"] = hysteresis
    return {key: round(float(value), 4) for key, value in table.items()}


def report_shares(spec, shares, rules, report=print):
    stretch = {row.name for row in spec.rows if row.stretch}
    for name, share, where in shares:
        marks = " (stretch)" if name in stretch else ""
        if share is None:
            report(f"size: row {name}{marks}: {where}")
        else:
            report(f"size: row {name}{marks}: {share:.0%} of its limit ({where})")
    for name, share, where in rules:
        report(f"size: rule {name}: {share:.0%} of its limit ({where})")


def refuse_misses(spec, shares, rules):
    """Refuses a design that misses a binding row or a rule by its own estimate, naming the worst."""
    binding = {row.name for row in spec.binding()}
    missed = [(name, share, where) for name, share, where in shares if name in binding and share is not None and share > 1]
    missed += [(name, share, where) for name, share, where in rules if share > 1]
    if missed:
        name, share, where = max(missed, key=lambda item: item[1])
        others = ", ".join(entry[0] for entry in missed if entry[0] != name)
        raise SickleError(f"the sized design misses {'rule' if name in RULES else 'row'} {name} by its own estimate "
                          f"({share:.0%} of its limit, {where}){'; also ' + others if others else ''}; nothing written")


def main(spec_path, curves_path, design_path):
    spec = spec_file.load(spec_path)
    curves = characterise.read(curves_path, spec)
    resistor = kit.resistor()
    design, shares, rules, target = first_cut(spec, resistor, curves)
    report_shares(spec, shares, rules)
    refuse_misses(spec, shares, rules)
    design["first_cut"] = record(spec, resistor, curves, design, target)
    design_file.write(design_path, design, COMMAND)
    print(f"size: wrote {design_path}", flush=True)
    return design

# ==================================================================
# Schematic check
# ==================================================================

def check_cases(corner):
    cases = [{"name": f"{corner.name}_vref{round(vref * 100)}", "vdd": CHECK_VDD, "vref": vref} for vref in CHECK_VREFS]
    return cases + [{"name": f"{corner.name}_supply", "vdd": corner.vdd, "vref": NOMINAL_VREF}]


def check_corner(corner, netlist, runner, factor, cases=None, seed=None):
    """The thresholds and supply current of the schematic at one corner, through the cmp bench's measure;
    with a seed, of one mismatch sample at the corner's process."""
    cases = cases or check_cases(corner)
    name = f"check_{corner.name}" if seed is None else f"check_{corner.name}_sample_{seed}"
    outputs = [f"{case['name']}_{side}.txt" for case in cases for side in ("rise", "fall")]
    models = kit.models(corner) if seed is None else [f".lib {kit.library()} {corner.process}_mm"]
    deck = render("bod/bod_check.sp.j2", title=f"bod_cmp thresholds at {corner.name}", models=models, seed=seed,
                  temp=corner.temp, netlist=netlist, cases=cases, span=CHECK_SPAN_V, step=CHECK_STEP_V)
    folder = runner.run(deck, name, outputs).folder
    found = {}
    for case in cases:
        rise = measure.read_sweep(Path(folder, f"{case['name']}_rise.txt"), True)
        fall = measure.read_sweep(Path(folder, f"{case['name']}_fall.txt"), False)
        found[case["name"]] = measure.figures(rise, fall, factor)
    return found


def falling_trip(path):
    """The supply at which OK falls through half of it, from a falling dc sweep of VDD."""
    index, table, _ = wrdata.read_columns(path, {"vdd": "v(vdd)", "ok": "v(ok)"}, "sweep", "points")
    vdd, ok = table[:, index["vdd"]], table[:, index["ok"]]
    high = ok > vdd / 2
    if not high[0] or high[-1]:
        raise SickleError(f"{path}: OK must start high and end low over the supply sweep")
    changes = [point for point in range(len(high) - 1) if high[point] != high[point + 1]]
    if len(changes) != 1:
        raise SickleError(f"{path}: OK crosses half of VDD {len(changes)} times")
    point = changes[0]
    below = lambda at: ok[at] - vdd[at] / 2
    return float(vdd[point] + (vdd[point + 1] - vdd[point]) * below(point) / (below(point) - below(point + 1)))


def check_step(corner, netlist, runner):
    """(falling supply trip in V, response in ns) of the schematic at one corner, INP a fixed share of VDD."""
    base = dict(models=kit.models(corner), temp=corner.temp, netlist=netlist, vref=NOMINAL_VREF,
                share=trip_code(NOMINAL_VREF) / CODES)
    name = f"find_{corner.name}"
    data = f"{name}.txt"
    deck = render("bod/bod_check_step.sp.j2", title=f"bod_cmp falling supply trip at {corner.name}", fall=None,
                  high=FIND_HIGH_V, low=FIND_LOW_V, step=FIND_STEP_V, data=data, **base)
    fall = falling_trip(Path(runner.run(deck, name, [data]).folder, data))
    name = f"step_{corner.name}"
    deck = render("bod/bod_check_step.sp.j2", title=f"bod_cmp supply step at {corner.name}", fall=round(fall, 6),
                  drop=STEP_DROP_V, start=STEP_START_S, edge=STEP_EDGE_S, stop=CHECK_STOP_S, tran_step=STEP_TRAN_S,
                  **base)
    log = runner.run(deck, name).log
    match = re.search(r"^response_ns\s*=\s*([-+0-9.eE]+)", log, re.M)
    if match is None:
        raise SickleError(f"{name}: ngspice printed no response_ns")
    return fall, float(match[1])


def check(spec_path, design_path, folder, workers=2, step_corners=("ss_cold",), samples=0, report=print):
    """Runs the schematic of a design at every corner of the table, the step at step_corners and
    `samples` mismatch samples at the typical corner, and prints its figures."""
    spec = spec_file.load(spec_path)
    design = design_file.load(design_path)
    netlist = cells.schematic(design, str(design_path))
    resistor = kit.resistor()
    runner = Runner(folder, workers, init=characterise.INIT)
    typical = spec.corner(characterise.MC_CORNER)
    drawn = [{"name": f"{typical.name}_mismatch_{seed}", "vdd": MC_VDD, "vref": NOMINAL_VREF}
             for seed in range(1, samples + 1)]
    with concurrent.futures.ThreadPoolExecutor(max_workers=runner.workers) as pool:
        sweeps = {corner.name: pool.submit(check_corner, corner, netlist, runner,
                                           resistor.card_factor(corner.temp, corner.res)) for corner in spec.corners}
        steps = {name: pool.submit(check_step, spec.corner(name), netlist, runner) for name in step_corners}
        draws = [pool.submit(check_corner, typical, netlist, runner, resistor.card_factor(typical.temp, typical.res),
                             [case], seed) for seed, case in enumerate(drawn, 1)]
    found = {name: future.result() for name, future in sweeps.items()}
    for name, figures in found.items():
        for case, values in figures.items():
            report(f"check: {case} (VDD {values['vdd']:g} V, VREF {values['vref']:g} V): "
                   f"rise {values['rise_mv']:+.2f} mV, fall {values['fall_mv']:+.2f} mV, hys {values['hys_mv']:.2f} mV, "
                   f"offset {values['offset_mv']:.2f} mV, idd {values['idd_ua']:.3f} uA, idd_tc {values['idd_tc_ua']:.3f} uA")
    responses = {}
    for name, future in steps.items():
        fall, response = future.result()
        factor = max(1.0, resistor.card_factor(spec.corner(name).temp, spec.corner(name).res))
        responses[name] = {"fall_v": fall, "response_ns": response, "response_tc_ns": response * factor}
        report(f"check: {name} step: falling trip {fall:.4f} V, response {response:.0f} ns, "
               f"with the card's factor {response * factor:.0f} ns")
    mismatch = [next(iter(future.result().values())) for future in draws]
    if mismatch:
        offsets = [values["offset_mv"] for values in mismatch]
        hys = [values["hys_mv"] for values in mismatch]
        report(f"check: {len(mismatch)} mismatch samples at {typical.name} (VDD {MC_VDD:g} V, VREF {NOMINAL_VREF:g} V, "
               f"seeds 1 to {len(mismatch)}): offset at most {max(offsets):.2f} mV (rms {rms(offsets):.2f} mV), "
               f"hys {min(hys):.2f} mV to {max(hys):.2f} mV (mean {sum(hys) / len(hys):.2f} mV, "
               f"sigma {sigma(hys):.2f} mV)")
    return found, responses, mismatch


def rms(values):
    return math.sqrt(sum(value * value for value in values) / len(values))


def sigma(values):
    mean = sum(values) / len(values)
    return math.sqrt(sum((value - mean) ** 2 for value in values) / max(len(values) - 1, 1))
