# ------------------------------------------------------------------
# top.py   DAC6 top level, netlist and layout
# ------------------------------------------------------------------
from dataclasses import dataclass

from ... import SickleError
from ..floorplan import (DECODER_GAP, DRIVER_GAP, GRID_NM, GROUP_GAP, INPUT_REACH, PIN_VIA, PITCH, ROW_LEFT,
                         SEARCH_STEP, SEARCH_STEPS, SEGMENTS, SPACE, STRAP, VIA, VIA2, VIA2_PAD, VP_SPINE, WIRE,
                         channel_height, row, tap_cells, track_y)
from ...templates import render
from . import Cell, decoder, rarray, switch

NAME = "dac6"
RULE = "-" * 66
PORTS = ("VP", "VN", "VDD", "VSS", "D5", "D4", "D3", "D2", "D1", "D0", "HIZ_N", "OUT")
DIRECTIONS = {"VP": "inout", "VN": "inout", "VDD": "inout", "VSS": "inout", "D5": "in", "D4": "in", "D3": "in",
              "D2": "in", "D1": "in", "D0": "in", "HIZ_N": "in", "OUT": "out"}
USES = {"VP": "power", "VN": "ground", "VDD": "power", "VSS": "ground", "D5": "signal", "D4": "signal",
        "D3": "signal", "D2": "signal", "D1": "signal", "D0": "signal", "HIZ_N": "signal", "OUT": "analog"}


@dataclass(frozen=True)
class Switch:
    name: str
    cell: str
    a: str
    b: str
    en: str
    enb: str


def coarse_tap(index):
    return f"C{index}" if index else "VN"


def fine_tap(index):
    return f"F{index}" if index else "FB"


def switches(design):
    """Every switch instance, in netlist order: bottom, top and fine by segment or tap."""
    bottom, top = tap_cells(design, "bot", "XB"), tap_cells(design, "top", "XT")
    found = []
    for m in range(SEGMENTS):
        found += [Switch(name, f"dac6_sw_{kind}", coarse_tap(m), "FB", f"CY{m}", f"CYB{m}") for name, kind in bottom[m]]
        found += [Switch(name, f"dac6_sw_{kind}", coarse_tap(m + 1), "FT", f"CY{m}", f"CYB{m}") for name, kind in top[m]]
    for k in range(SEGMENTS):
        found.append(Switch(f"XF{k}", "dac6_sw_fine", fine_tap(k), "X", f"FY{k}", f"FYB{k}"))
    return found


def schematic(design, source):
    return render(f"dac6/{NAME}.spice.j2", rule=RULE, cell=NAME, source=source, ports=PORTS, array_nets=rarray.PORTS,
                  coarse_y=[f"CY{m}" for m in range(SEGMENTS)], coarse_yb=[f"CYB{m}" for m in range(SEGMENTS)],
                  fine_y=[f"FY{k}" for k in range(SEGMENTS)], fine_yb=[f"FYB{k}" for k in range(SEGMENTS)],
                  switches=switches(design))


def nm(value_um):
    return round(value_um * 1000)


@dataclass
class Pin:
    x: int
    side: str             # "low" or "high" edge of the channel
    start: int            # y where the drop leaves the pin
    via: bool = False     # the pin is met1 and needs a via at start


@dataclass
class Net:
    name: str
    pins: list
    track: int = None


class Drawing:
    def __init__(self):
        self.rects, self.instances, self.labels = [], [], []

    def rect(self, layer, x0, y0, x1, y1):
        self.rects.append((layer, min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def via(self, x, y):
        for layer, size in (("metal1", WIRE), ("via1", VIA), ("metal2", WIRE)):
            self.rect(layer, x - size // 2, y - size // 2, x + size // 2, y + size // 2)

    def via2(self, x, y):
        self.rect("via2", x - VIA2 // 2, y - VIA2 // 2, x + VIA2 // 2, y + VIA2 // 2)

    def label(self, name, layer, x0, y0, x1, y1):
        self.labels.append((name, layer, x0, y0, x1, y1, PORTS.index(name) + 1))


# ==================================================================
# Channel routing
# ==================================================================

def assign(nets, where):
    """Tracks by the constrained left-edge rule, counted from the channel's low edge.

    A low pin and a high pin of two nets closer than one pitch force
    the low pin's net onto the lower track, so that their drops never
    meet. Two pins on one edge that close can't be routed at all.
    """
    routed = [net for net in nets if len(net.pins) > 1]
    pins = [(net.name, pin) for net in routed for pin in net.pins]
    below = {net.name: set() for net in routed}
    for index, (name, pin) in enumerate(pins):
        for other, near in pins[index + 1:]:
            if other == name or abs(pin.x - near.x) >= PITCH:
                continue
            if pin.side == near.side:
                raise SickleError(f"{where}: pins of {name} and {other} at x = {pin.x} and {near.x} nm are "
                                  f"closer than one pitch on the same edge")
            low, high = (name, other) if pin.side == "low" else (other, name)
            below[high].add(low)

    def span(net):
        xs = [pin.x for pin in net.pins]
        return min(xs) - WIRE // 2, max(xs) + WIRE // 2

    placed, track = {}, 0
    while len(placed) < len(routed):
        ready = sorted((net for net in routed if net.name not in placed and below[net.name] <= set(placed)),
                       key=span)
        if not ready:
            stuck = sorted(net.name for net in routed if net.name not in placed)
            raise SickleError(f"{where}: the drops of {', '.join(stuck)} block each other")
        right = None
        for net in ready:
            start, stop = span(net)
            if right is None or start >= right + SPACE:
                net.track, right = track, stop
        placed.update({net.name: net.track for net in ready if net.track == track})
        track += 1
    return track


def draw_channel(drawing, nets, low):
    """Met1 tracks and met2 drops of one routed channel whose first track is CLEAR above `low`."""
    for net in nets:
        if net.track is None:
            continue
        y = track_y(low, net.track)
        xs = [pin.x for pin in net.pins]
        drawing.rect("metal1", min(xs) - WIRE // 2, y - WIRE // 2, max(xs) + WIRE // 2, y + WIRE // 2)
        vias = []
        for pin in net.pins:
            drawing.rect("metal2", pin.x - WIRE // 2, min(pin.start, y), pin.x + WIRE // 2, max(pin.start, y))

            # A second drop of the net within a pitch joins the first one's
            # via in met2, because two vias that close break via.2.
            near = [x for x in vias if abs(x - pin.x) < PITCH]
            if near:
                drawing.rect("metal2", min(pin.x, near[0]) - WIRE // 2, y - WIRE // 2,
                             max(pin.x, near[0]) + WIRE // 2, y + WIRE // 2)
            else:
                drawing.via(pin.x, y)
                vias.append(pin.x)
            if pin.via:
                drawing.via(pin.x, pin.start)


# ==================================================================
# Floor plan
# ==================================================================

def _parts(design):
    widths, rows = switch.outline(design)
    grid = {key: value * GRID_NM for key, value in rows.items()}
    array = rarray.geometry(design)
    lanes = {name: nm(x) for name, x in array["lanes"].items()}
    plan = decoder.Plan(design["logic"])
    width, height, pins = decoder.outline(design)
    _, driver, driver_pins, driver_width = decoder.driver(design)
    return {"widths": {name: value * GRID_NM for name, value in widths.items()}, "rows": grid,
            "columns": {name: {key: value * GRID_NM for key, value in switch.columns(value).items()}
                        for name, value in widths.items()},
            "array": (nm(array["width"]), nm(array["height"])), "lanes": lanes,
            "straps": {name: tuple(nm(value) for value in strap["pin"]) for name, strap in array["straps"].items()},
            "decoder": (nm(width), nm(height), {name: (nm(x), nm(y)) for name, (x, y) in pins.items()}),
            "driver": (driver_width, driver_pins), "plan": plan, "row": row(design),
            "switches": switches(design)}


def row_places(parts, left):
    """x of every switch cell and of every B riser gap, from the row's left end."""
    places, x = {}, left
    for name, kind in parts["row"]:
        places[name] = x
        x += parts["widths"][kind] if kind else GROUP_GAP
    return places, x


def riser_x(places, name):
    return places[name] + 400


def add(nets, name, pin):
    nets.setdefault(name, Net(name, [])).pins.append(pin)


def upper_nets(parts, places, row_top):
    """Channel between the switch row and the array: every tap to its switches."""
    instances = {instance.name: instance for instance in parts["switches"]}
    kinds = dict(parts["row"])
    nets = {}
    for name, lane in parts["lanes"].items():
        add(nets, name, Pin(lane, "high", parts["array_y"]))
    for name, instance in instances.items():
        add(nets, instance.a, Pin(places[name] + parts["columns"][kinds[name]]["A"], "low", row_top - PIN_VIA, True))
    add(nets, "X", Pin(places["XO"] + parts["columns"]["out"]["A"], "low", row_top - PIN_VIA, True))
    for name in ("FB", "FT", "X"):
        add(nets, name, Pin(riser_x(places, name), "low", row_top - PIN_VIA, True))
    return list(nets.values())


def lower_nets(parts, places, row_y, coarse_x, fine_x):
    """Channel between the decoders and the switch row: every select line to its switches."""
    kinds = dict(parts["row"])
    width, height, pins = parts["decoder"]
    driver_width, driver_pins = parts["driver"]
    nets = {}
    for instance in parts["switches"]:
        columns = parts["columns"][kinds[instance.name]]
        add(nets, instance.en, Pin(places[instance.name] + columns["EN"], "high", row_y + PIN_VIA, True))
        add(nets, instance.enb, Pin(places[instance.name] + columns["ENB"], "high", row_y + PIN_VIA, True))
    for prefix, x in (("C", coarse_x), ("F", fine_x)):
        for code in range(SEGMENTS):
            for output in ("Y", "YB"):
                pin_x, _ = pins[f"{output}{code}"]
                add(nets, f"{prefix}{output}{code}", Pin(x + pin_x, "low", height))
    columns = parts["columns"]["out"]
    add(nets, "HIZ_N", Pin(places["XO"] + columns["EN"], "high", row_y + PIN_VIA, True))
    add(nets, "HIZ_NB", Pin(places["XO"] + columns["ENB"], "high", row_y + PIN_VIA, True))
    driver_x = fine_x + width + DRIVER_GAP
    for name, pin in (("HIZ_N", "A"), ("HIZ_NB", "Y")):
        add(nets, name, Pin(driver_x + driver_pins[pin][0], "low", driver_pins[pin][1]))
    return list(nets.values())


def _best(attempts, where):
    """The routed attempt with the fewest tracks, the first such one on a tie."""
    best, reasons = None, []
    for shift, build in attempts:
        try:
            nets = build(shift)
            tracks = assign(nets, where)
        except SickleError as error:
            reasons.append(str(error))
            continue
        if best is None or tracks < best[1]:
            best = (shift, tracks, nets)
    if best is None:
        raise SickleError(f"no placement routes the {where}; the last reason: {reasons[-1]}")
    return best


def floorplan(design):
    parts = _parts(design)
    rows = parts["rows"]
    height = rows["top"]
    dec_width, dec_height, _ = parts["decoder"]
    steps = [step * SEARCH_STEP for step in range(SEARCH_STEPS)]

    # Upper channel first; its height sets where the array goes, and the
    # pins' own y do not depend on it.
    parts["array_y"] = 0
    left, upper_tracks, upper = _best(
        [(shift, lambda shift: upper_nets(parts, row_places(parts, ROW_LEFT + shift)[0], 0)) for shift in steps],
        "channel under the array")
    places, row_end = row_places(parts, ROW_LEFT + left)

    coarse_x = STRAP + SPACE + WIRE // 2 + INPUT_REACH + 2 * PITCH + 300
    fine_low = max(coarse_x + dec_width + DECODER_GAP, places["XF0"])
    shift, lower_tracks, lower = _best(
        [(shift, lambda shift: lower_nets(parts, places, 0, coarse_x, fine_low + shift)) for shift in steps],
        "channel over the decoders")
    fine_x = fine_low + shift

    row_y = dec_height + channel_height(lower_tracks)
    row_top = row_y + height
    array_y = row_top + channel_height(upper_tracks)
    parts["array_y"] = array_y
    upper = upper_nets(parts, places, row_top)
    lower = lower_nets(parts, places, row_y, coarse_x, fine_x)
    assign(upper, "channel under the array")
    assign(lower, "channel over the decoders")
    driver_width, _ = parts["driver"]
    width = max(parts["array"][0], row_end + 2 * STRAP, fine_x + dec_width + DRIVER_GAP + driver_width + 2 * STRAP)
    width += -width % (2 * GRID_NM)
    return {"parts": parts, "places": places, "row_end": row_end, "row_y": row_y, "row_top": row_top,
            "array_y": array_y, "coarse_x": coarse_x, "fine_x": fine_x, "upper": upper, "lower": lower,
            "width": width, "height": array_y + parts["array"][1]}


# ==================================================================
# Layout
# ==================================================================

def _row(drawing, plan, parts):
    """Switch instances, the fill of the gaps between groups, and the B risers."""
    rows, places = parts["rows"], plan["places"]
    row_y, row_top = plan["row_y"], plan["row_top"]
    rail = switch.units(switch.RAIL_UM) * GRID_NM // 2
    for name, kind in parts["row"]:
        if kind:
            drawing.instances.append((f"dac6_sw_{kind}", name, places[name], row_y))
            continue

        # One deep n-well across the gap, rails bridged, B taken up on met1
        x0 = places[name]
        x1 = x0 + GROUP_GAP
        if name != "OUT":
            drawing.rect("dnwell", x0, row_y + rows["dnwell_bottom"], x1, row_y + rows["dnwell_top"])
            drawing.rect("nwell", x0, row_y + rows["band_bottom"], x1, row_y + rows["top"])
            for rail_y in (rows["vdd"], rows["vss"]):
                drawing.rect("metal2", x0, row_y + rail_y - rail, x1, row_y + rail_y + rail)
        riser = riser_x(places, name)
        b_y = row_y + rows["b"]
        drawing.rect("metal2", x0, b_y - rail, riser + WIRE // 2, b_y + rail)
        drawing.via(riser, b_y)
        drawing.rect("metal1", riser - WIRE // 2, b_y, riser + WIRE // 2, row_top - PIN_VIA)
        if name == "OUT":
            drawing.label("OUT", "metal1", riser - WIRE // 2, b_y, riser + WIRE // 2, b_y + 2 * WIRE)


def _decoders(drawing, plan, parts):
    """Decoder and driver instances, their rails joined, and the code inputs taken to the bottom edge."""
    dec_width, _, pins = parts["decoder"]
    driver_width, driver_pins = parts["driver"]
    rows = parts["plan"]
    lift = -rows.bottom
    coarse_x, fine_x = plan["coarse_x"], plan["fine_x"]
    driver_x = fine_x + dec_width + DRIVER_GAP
    drawing.instances += [("dac6_dec8", "XDC", coarse_x, 0), ("dac6_dec8", "XDF", fine_x, 0),
                          ("dac6_drv", "XI", driver_x, 0)]

    # Rails between the decoders. The n-well is left off the gap, because
    # a long strip with no tap of its own breaks nwell.4 in Magic once the
    # fine decoder sits under a long switch row.
    gap = (coarse_x + dec_width, fine_x)
    for rail_y in (lift, lift + rows.vdd):
        drawing.rect("metal1", gap[0], rail_y - decoder.RAIL_WIDTH // 2, gap[1], rail_y + decoder.RAIL_WIDTH // 2)

    # The decoders' rail above is VP and the driver's is VDD, so only VSS
    # crosses to the driver, and their n-wells stand apart.
    drawing.rect("metal1", fine_x + dec_width, lift - decoder.RAIL_WIDTH // 2, driver_x,
                 lift + decoder.RAIL_WIDTH // 2)

    # Code inputs, the lowest bit's pin taken farthest out
    for x, bits in ((coarse_x, ("D5", "D4", "D3")), (fine_x, ("D2", "D1", "D0"))):
        for index, (bit, pin) in enumerate(zip(bits, ("A2", "A1", "A0"))):
            _, pin_y = pins[pin]
            drop = x - INPUT_REACH - index * PITCH
            drawing.rect("metal1", drop - WIRE // 2, pin_y - WIRE // 2, x + WIRE, pin_y + WIRE // 2)
            drawing.via(drop, pin_y)
            drawing.rect("metal2", drop - WIRE // 2, 0, drop + WIRE // 2, pin_y)
            drawing.label(bit, "metal2", drop - WIRE // 2, 0, drop + WIRE // 2, WIRE)

    # HIZ_N also to the bottom edge
    pin_x, pin_y = driver_pins["A"]
    x = driver_x + pin_x
    drawing.rect("metal2", x - WIRE // 2, 0, x + WIRE // 2, pin_y)
    drawing.label("HIZ_N", "metal2", x - WIRE // 2, 0, x + WIRE // 2, WIRE)
    return lift, lift + rows.vdd, driver_x + driver_width


def _supplies(drawing, plan, parts, vss_y, vdd_y, logic_end):
    """VSS strap on the left edge, the driver's VDD pin on the right, and the VP spine.

    The decoders and the switch row (the wells of every switch) take VP
    from the strap at the array's top edge down a met3 spine, which
    meets the switch row's rail and the decoders' rail between the two
    decoders. VDD feeds the HIZ_N driver alone.
    """
    rows, width = parts["rows"], plan["width"]
    rail = switch.units(switch.RAIL_UM) * GRID_NM // 2
    row_y, array_y = plan["row_y"], plan["array_y"]
    half = decoder.RAIL_WIDTH // 2

    # VSS: decoder rail, switch row rail, array ring
    drawing.rect("metal1", 0, vss_y - half, plan["coarse_x"], vss_y + half)
    drawing.via(STRAP // 2, vss_y)
    row_left = plan["places"][parts["row"][0][0]]
    drawing.rect("metal2", 0, row_y + rows["vss"] - rail, row_left, row_y + rows["vss"] + rail)
    ring_y = array_y + 3 * WIRE
    drawing.via(STRAP // 2, ring_y)
    drawing.rect("metal2", 0, vss_y - WIRE // 2, STRAP, ring_y + WIRE // 2)
    drawing.label("VSS", "metal2", 0, vss_y - WIRE // 2, STRAP, vss_y + WIRE // 2)

    # VDD: the driver's rail to a pin on the right edge
    drawing.rect("metal1", logic_end, vdd_y - half, width, vdd_y + half)
    drawing.via(width - STRAP // 2, vdd_y)
    drawing.rect("metal2", width - STRAP, vdd_y - WIRE // 2, width, vdd_y + WIRE // 2)
    drawing.label("VDD", "metal2", width - STRAP, vdd_y - WIRE // 2, width, vdd_y + WIRE // 2)

    # VP: met3 spine under the strap's centre, via2 onto the strap, the
    # switch row's rail and a met2 pad on the decoders' rail
    x0, y0, x1, y1 = parts["straps"]["VP"]
    spine = (x0 + x1) // 2 // GRID_NM * GRID_NM
    # The gap between the decoders, short of the fine decoder's input drops
    gap = (plan["coarse_x"] + parts["decoder"][0], plan["fine_x"] - INPUT_REACH - 2 * PITCH - WIRE // 2 - SPACE)
    if not gap[0] + VIA2_PAD < spine < gap[1] - VIA2_PAD:
        raise SickleError(f"the VP spine at x = {spine} nm misses the gap between the decoders, {gap[0]} to {gap[1]} nm")
    strap_y = array_y + (y0 + y1) // 2
    drawing.rect("metal3", spine - VP_SPINE // 2, vdd_y - VIA2_PAD // 2, spine + VP_SPINE // 2, array_y + y1)
    drawing.via2(spine, strap_y)
    drawing.via2(spine, row_y + rows["vdd"])
    drawing.via(spine - VIA2_PAD // 2, vdd_y)
    drawing.rect("metal2", spine - VIA2_PAD, vdd_y - VIA2_PAD // 2, spine + VIA2_PAD, vdd_y + VIA2_PAD // 2)
    drawing.via2(spine + VIA2_PAD // 4, vdd_y)


def drawing(design):
    plan = floorplan(design)
    parts = plan["parts"]
    result = Drawing()
    result.instances.append(("dac6_rarray", "XR", 0, plan["array_y"]))
    _row(result, plan, parts)
    vss_y, vdd_y, logic_end = _decoders(result, plan, parts)
    _supplies(result, plan, parts, vss_y, vdd_y, logic_end)
    draw_channel(result, plan["upper"], plan["row_top"])
    draw_channel(result, plan["lower"], parts["decoder"][1])

    # VP and VN labelled where their straps meet the block's top and left edges
    for name, (x0, y0, x1, y1) in parts["straps"].items():
        result.rect("metal2", x0, plan["array_y"] + y0, x1, plan["array_y"] + y1)
        result.label(name, "metal2", x0, plan["array_y"] + y0, x1, plan["array_y"] + y1)
    return plan, result


def _units(value):
    if value % GRID_NM:
        raise SickleError(f"{value} nm is off Magic's {GRID_NM} nm grid")
    return value // GRID_NM


def layout(design, bodies):
    """Magic Tcl of the whole block: every cell's body in turn, then the top cell."""
    _, drawn = drawing(design)
    return render(f"dac6/{NAME}.tcl.j2", bodies=bodies,
                  instances=[(cell, name, _units(x), _units(y)) for cell, name, x, y in drawn.instances],
                  rects=[(layer, *map(_units, box)) for layer, *box in drawn.rects],
                  labels=[(name, layer, *map(_units, box), index) for name, layer, *box, index in drawn.labels])


def cells(design, source):
    bodies = []
    for cell in rarray.cells(design, source) + switch.cells(design, source):
        bodies.append((cell.name, f"load {cell.name}\n{cell.layout}"))
    for cell in decoder.cells(design, source):
        bodies.append((cell.name, cell.layout))
    return [Cell(NAME, PORTS, schematic(design, source), layout(design, bodies))]
