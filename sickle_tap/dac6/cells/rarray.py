# ------------------------------------------------------------------
# rarray.py   DAC6 resistor array, netlist and layout
# ------------------------------------------------------------------
from dataclasses import dataclass, field

from ... import SickleError
from .. import design as design_file
from ...templates import render
from . import Cell

NAME = "dac6_rarray"
COARSE_UNITS   = 8
FINE_RESISTORS = 8
PORTS = ("VN", *(f"C{k}" for k in range(1, COARSE_UNITS + 1)), "VP",
         "FB", *(f"F{k}" for k in range(1, FINE_RESISTORS)), "FT", "VSS")

# ==================================================================
# Geometry (um)
# ==================================================================

# The xhigh_po generator adds END_UM to l at each end and spaces units by its res_spacing,
# the same at every width
END_UM         = 2.08
UNIT_SPACE_UM  = 0.48
HEAD_UM        = 1.08

RING_UM        = 0.6
RING_SPACE_UM  = 1.0
CONTACT_UM     = 0.17
CLEAR_UM       = 0.3
WIRE_UM        = 0.32
TRACK_PITCH_UM = 0.6
TRACK_SPACE_UM = 0.4
LANE_PITCH_UM  = 0.72
LANES          = (1, -1, 2, -2, 3, -3)
LENGTH_MIN_UM  = 0.5
TIE_UM         = 1.4
GRID_UM        = 0.005
LENGTH_STEP_UM = 0.01
SIDES          = ("bottom", "top")

# Straps from the VN and VP pins to the ends of the coarse string
# (sickle-tap architecture, Section 2.9). The generator's met1 covers a
# head HEAD_UM from the unit's end by HEAD_HALF_UM each way and comes
# HEAD_INSET_UM inside its sides; the strap's via1 keeps STRAP_INSET_UM
# inside that met1, and its met2 covers the via1 by the same.
HEAD_HALF_UM   = 1.02
HEAD_INSET_UM  = 0.02
STRAP_INSET_UM = 0.1
STRAP_NETS     = ("VN", "VP")


@dataclass
class Unit:
    name: str
    string: str
    length: float
    width: float
    model: str
    low: str
    high: str
    flipped: bool = False
    column: int = 0

    def net(self, side):
        low_side = "top" if self.flipped else "bottom"
        return self.low if side == low_side else self.high


@dataclass
class Net:
    name: str
    ends: list = field(default_factory=list)
    lane: tuple = None
    tracks: dict = field(default_factory=dict)


def _grid(value):
    return round(round(value / GRID_UM) * GRID_UM, 3)


def _length(value):
    """A unit length on the step that the generator draws, so that netlist and layout agree."""
    return round(round(value / LENGTH_STEP_UM) * LENGTH_STEP_UM, 2)


# ==================================================================
# Units
# ==================================================================

def _device(design, group):
    """Width and model of the xhigh_po device that a design table gives."""
    return design[group]["width_um"], design[group]["model"]


def strings(design):
    """The coarse and fine strings, each in series order from its low end."""
    resistor, fine, fine_units = design["resistor"], design["fine"], design["string"]["fine_units"]
    coarse_device, fine_device = _device(design, "resistor"), _device(design, "fine")
    unit = _length(resistor["unit_length_um"])

    coarse = [Unit(f"XRC{k}", "coarse", unit, *coarse_device, f"C{k}" if k else "VN", f"C{k + 1}")
              for k in range(COARSE_UNITS)]
    coarse.append(Unit("XRX", "coarse", _length(resistor["rx_length_um"]), *coarse_device, f"C{COARSE_UNITS}", "VP"))

    def chain(index, count, length, low, high):
        """One fine resistor as `count` equal units in series."""
        nodes = [low] + [f"MID{index}_{j}" for j in range(1, count)] + [high]
        return [Unit(f"XRF{index}_{j}", "fine", length, *fine_device, nodes[j], nodes[j + 1]) for j in range(count)]

    fine_string = []
    for k in range(FINE_RESISTORS - 1):
        fine_string += chain(k, fine_units, _length(fine["unit_length_um"]), f"F{k}" if k else "FB", f"F{k + 1}")
    last = FINE_RESISTORS - 1
    fine_string += chain(last, design["string"]["r7_pieces"], _length(fine["r7_length_um"]), f"F{last}", "FT")
    return coarse, fine_string


def row(design):
    """Every unit of the array from left to right, dummies included."""
    coarse, fine = strings(design)
    for series in (coarse, fine):
        for index, unit in enumerate(series):
            unit.flipped = index % 2 == 1

    # Each string is spread evenly along the row, so a gradient reaches both alike
    keyed = [((index + 0.5) / len(series), order, unit)
             for order, series in enumerate((coarse, fine)) for index, unit in enumerate(series)]
    active = [unit for *_, unit in sorted(keyed, key=lambda item: item[:2])]

    # Dummies of both widths at each end, those of the end unit's width beside it
    count = design["string"]["dummies"]
    groups = {"coarse": "resistor", "fine": "fine"}

    def dummies(string):
        group = groups[string]
        return [Unit("", "dummy", _length(design[group]["unit_length_um"]), *_device(design, group), "VSS", "VSS")
                for _ in range(count)]

    other = {"coarse": "fine", "fine": "coarse"}
    left, right = active[0].string, active[-1].string
    units = dummies(other[left]) + dummies(left) + active + dummies(right) + dummies(other[right])
    for k, unit in enumerate(unit for unit in units if unit.string == "dummy"):
        unit.name = f"XRD{k}"
    short = [unit.name for unit in units if unit.length < LENGTH_MIN_UM]
    if short:
        raise SickleError(f"resistor units {', '.join(short)} are shorter than the kit's {LENGTH_MIN_UM} um")
    for column, unit in enumerate(units):
        unit.column = column
    return units


# ==================================================================
# Routing
# ==================================================================

def _nets(units):
    nets = {}
    for unit in units:
        if unit.string != "dummy":
            for side in SIDES:
                nets.setdefault(unit.net(side), Net(unit.net(side))).ends.append((unit.column, side))
    return nets


def lanes_over(width):
    """Lane offsets that fit over a unit of a width, clear of its edges and of its head stub."""
    return [lane for lane in LANES if abs(lane) * LANE_PITCH_UM + WIRE_UM / 2 <= width / 2 - CLEAR_UM]


def _lanes(nets, units, centres, reserved):
    """Gives each port, and each net with ends on both sides, a vertical met2 lane over the nearest unit
    wide enough to hold one. VP has its strap instead, and `reserved` holds the lanes under the straps."""
    taken = set(reserved)
    active = [unit for unit in units if unit.string != "dummy" and lanes_over(unit.width)]
    for net in nets.values():
        if net.name == "VP" or (net.name not in PORTS and len({side for _, side in net.ends}) < 2):
            continue
        target = sum(centres[column] for column, _ in net.ends) / len(net.ends)
        free = ((unit.column, lane) for unit in sorted(active, key=lambda unit: abs(centres[unit.column] - target))
                for lane in lanes_over(unit.width) if (unit.column, lane) not in taken)
        net.lane = next(free, None)
        if net.lane is None:
            widths = sorted({unit.width for unit in units if unit.string != "dummy"})
            raise SickleError(f"the resistor array has no free lane for net {net.name} over units of "
                              f"{', '.join(f'{width:g}' for width in widths)} um")
        taken.add(net.lane)


def _lane_x(net, centres):
    column, lane = net.lane
    return centres[column] + lane * LANE_PITCH_UM


def _span(net, side, centres):
    xs = [centres[column] for column, end in net.ends if end == side]
    if xs and net.lane:
        xs.append(_lane_x(net, centres))
    return (min(xs) - WIRE_UM / 2, max(xs) + WIRE_UM / 2) if xs else None


def _tracks(nets, side, centres):
    """Packs one channel's met1 wires onto tracks by the left-edge rule and returns the track count."""
    spans = sorted((_span(net, side, centres), net.name) for net in nets.values() if _span(net, side, centres))
    ends = []
    for (start, stop), name in spans:
        track = next((index for index, right in enumerate(ends) if right + TRACK_SPACE_UM <= start), len(ends))
        if track == len(ends):
            ends.append(stop)
        ends[track] = stop
        nets[name].tracks[side] = track
    return len(ends)


# ==================================================================
# Layout
# ==================================================================

def track_position(first, net, side):
    """y of a net's met1 track in the bottom or top channel, from the channels' first tracks."""
    return first[side] + net.tracks[side] * TRACK_PITCH_UM


def head_position(unit_y, unit, side):
    """y of the middle of a unit's bottom or top head, where its stub's via sits."""
    return unit_y + (HEAD_UM if side == "bottom" else unit.length + 2 * END_UM - HEAD_UM)


def geometry(design):
    """Devices, painted shapes, vias and port labels of the array, in um."""
    units = row(design)

    # Column centres, each unit at its own width
    centres, right = [], RING_UM + RING_SPACE_UM
    for unit in units:
        centres.append(right + unit.width / 2)
        right += unit.width + UNIT_SPACE_UM
    total = right - UNIT_SPACE_UM + RING_SPACE_UM + RING_UM

    nets = _nets(units)
    ends = {name: nets[name].ends[0] for name in STRAP_NETS}
    if any(len(nets[name].ends) != 1 or units[ends[name][0]].string != "coarse" for name in STRAP_NETS):
        raise SickleError("VN and VP must each end the coarse string at one unit")

    # The VN strap comes in from the left edge over the left half of its
    # head, so no lane may cross it there; the VP strap rises from its
    # head to the top edge over the whole unit.
    vn_column, vp_column = ends["VN"][0], ends["VP"][0]
    reserved = {(vn_column, lane) for lane in LANES if lane < 0}
    reserved |= {(vp_column, lane) for lane in LANES}
    _lanes(nets, units, centres, reserved)
    counts = {side: _tracks(nets, side, centres) for side in SIDES}

    # Rows from the bottom: ring, bottom channel, units, top channel, ring
    first = {"bottom": RING_UM + CLEAR_UM + WIRE_UM / 2}
    unit_y = first["bottom"] + (counts["bottom"] - 1) * TRACK_PITCH_UM + WIRE_UM / 2 + CLEAR_UM
    first["top"] = unit_y + max(unit.length for unit in units) + 2 * END_UM + CLEAR_UM + WIRE_UM / 2
    height = first["top"] + (counts["top"] - 1) * TRACK_PITCH_UM + WIRE_UM / 2 + CLEAR_UM + RING_UM

    def track_y(net, side):
        return track_position(first, net, side)

    def head_y(unit, side):
        return head_position(unit_y, unit, side)

    shapes, vias = [], []

    def paint(layer, x1, y1, x2, y2):
        shapes.append((layer, *map(_grid, (min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))))

    def via(x, y):
        vias.append(tuple(map(_grid, (x - WIRE_UM / 2, y - WIRE_UM / 2, x + WIRE_UM / 2, y + WIRE_UM / 2))))

    # Guard ring, its contacts kept clear of the corners
    inset = (RING_UM - CONTACT_UM) / 2
    for x1, y1, x2, y2, across in ((0, 0, total, RING_UM, True), (0, height - RING_UM, total, height, True),
                                   (0, 0, RING_UM, height, False), (total - RING_UM, 0, total, height, False)):
        for layer in ("psd", "li", "metal1"):
            paint(layer, x1, y1, x2, y2)
        trim_x, trim_y = (RING_UM + inset, inset) if across else (inset, RING_UM + inset)
        for layer in ("psc", "viali"):
            paint(layer, x1 + trim_x, y1 + trim_y, x2 - trim_x, y2 - trim_y)

    # Dummies tied to the ring at both heads. Where the two widths differ in length, one strip
    # covers the top heads of both, so no narrow gap is left between a strip and a head.
    count = 2 * design["string"]["dummies"]
    for end, edge in ((units[:count], 0), (units[len(units) - count:], total)):
        if count:
            inner = end[-1] if edge == 0 else end[0]
            reach = centres[inner.column] + (inner.width / 2 if edge == 0 else -inner.width / 2)
            for side in SIDES:
                ys = [head_y(unit, side) for unit in end]
                paint("metal1", edge, min(ys) - TIE_UM / 2, reach, max(ys) + TIE_UM / 2)

    # Straps: a via1 field over the head's met1, and met2 from it to the
    # left edge (VN) or the top edge (VP)
    straps = {}
    for name in STRAP_NETS:
        column, side = ends[name]
        unit, x = units[column], centres[column]
        y = head_y(unit, side)
        left = x - unit.width / 2 + HEAD_INSET_UM + STRAP_INSET_UM
        right = x + unit.width / 2 - HEAD_INSET_UM - STRAP_INSET_UM
        if name == "VN":
            right = x + LANES[0] * LANE_PITCH_UM - WIRE_UM / 2 - TRACK_SPACE_UM - 2 * STRAP_INSET_UM
        low, high = y - HEAD_HALF_UM + STRAP_INSET_UM, y + HEAD_HALF_UM - STRAP_INSET_UM
        vias.append(tuple(map(_grid, (left, low, right, high))))
        inset = STRAP_INSET_UM
        if name == "VN":
            box = (0, low - inset, right + inset, high + inset)
            pin = (0, low - inset, RING_UM, high + inset)
        else:
            box = (left - inset, low - inset, right + inset, height)
            pin = (left - inset, height - RING_UM, right + inset, height)
        paint("metal2", *box)
        straps[name] = {"box": tuple(map(_grid, box)), "pin": tuple(map(_grid, pin)), "via": vias[-1],
                        "head_y": _grid(y), "column": column}

    # Head stubs, tracks and lanes; VP has its strap alone
    for net in nets.values():
        if net.name == "VP":
            continue
        for column, side in net.ends:
            x, y, to = centres[column], head_y(units[column], side), track_y(net, side)
            via(x, y)
            via(x, to)
            paint("metal2", x - WIRE_UM / 2, y, x + WIRE_UM / 2, to)
        for side in net.tracks:
            start, stop = _span(net, side, centres)
            paint("metal1", start, track_y(net, side) - WIRE_UM / 2, stop, track_y(net, side) + WIRE_UM / 2)
        if net.lane:
            x = _lane_x(net, centres)
            ys = [track_y(net, side) for side in net.tracks]
            for y in ys:
                via(x, y)
            paint("metal2", x - WIRE_UM / 2, 0 if net.name in PORTS else min(ys), x + WIRE_UM / 2, max(ys))

    # Taps at the bottom edge on met2, VN and VP on their straps, VSS on
    # the ring's left side
    labels = []
    for index, port in enumerate(PORTS, start=1):
        if port == "VSS":
            box = (0, height / 2 - 1, RING_UM, height / 2 + 1)
        elif port in straps:
            box = straps[port]["pin"]
        else:
            x = _lane_x(nets[port], centres)
            box = (x - WIRE_UM / 2, 0, x + WIRE_UM / 2, RING_UM)
        labels.append((port, "metal1" if port == "VSS" else "metal2", *map(_grid, box), index))

    devices = [(unit.name, unit.model, unit.width, _grid(centres[unit.column] - unit.width / 2), _grid(unit_y),
                unit.length, _grid(centres[unit.column] + unit.width / 2), _grid(unit_y + unit.length + 2 * END_UM))
               for unit in units]
    lanes = {net.name: _grid(_lane_x(net, centres)) for net in nets.values() if net.lane}
    return {"units": units, "nets": nets, "devices": devices, "shapes": shapes, "vias": vias, "labels": labels,
            "lanes": lanes, "straps": straps, "centres": [_grid(x) for x in centres], "unit_y": _grid(unit_y),
            "tracks_y": {side: _grid(first[side]) for side in SIDES}, "width": _grid(total), "height": _grid(height)}


# ==================================================================
# Cell
# ==================================================================

def schematic(design, source):
    order = {"coarse": 0, "fine": 1, "dummy": 2}
    units = sorted(row(design), key=lambda unit: (order[unit.string], unit.column))
    return render(f"dac6/{NAME}.spice.j2", cell=NAME, source=source, ports=PORTS, units=units)


def layout(design):
    drawn = geometry(design)
    return render(f"dac6/{NAME}.tcl.j2", cell=NAME, grid=GRID_UM, devices=drawn["devices"], shapes=drawn["shapes"],
                  vias=drawn["vias"], labels=drawn["labels"])


def cells(design, source):
    design_file.check(design)
    return [Cell(NAME, PORTS, schematic(design, source), layout(design))]
