# ------------------------------------------------------------------
# cells.py   bod_cmp devices, schematic netlist and layout
# ------------------------------------------------------------------
from dataclasses import dataclass, field

from .. import SickleError
from ..templates import render
from . import design as design_file

NAME = "bod_cmp"
PORTS = ("VDD", "VSS", "INP", "INN", "OK")
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
PFET_LVT = "sky130_fd_pr__pfet_01v8_lvt"

# Rows in common centroid, left to right, dummies at both ends
PAIR_ROW = ("XM1A", "XM2A", "XM2B", "XM1B")
LOAD_ROW = ("XMD1A", "XMC2A", "XMC1A", "XMD2A", "XMD2B", "XMC1B", "XMC2B", "XMD1B")


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    pins: tuple           # drain, gate, source, body; a resistor's two ends and body
    w: float = 0.0
    l: float = 0.0

    @property
    def resistor(self):
        return "res_xhigh_po" in self.model


def _mos(name, model, drain, gate, source, body, w, l):
    return Device(name, model, (drain, gate, source, body), round(w, 3), round(l, 3))


def _dummy(name, model, like, rail):
    return Device(name, model, (rail, rail, rail, rail), like.w, like.l)


def cross_gate(drain, other):
    """Gate net of a side's cross-coupled load: the other side's drain, which closes the latch."""
    return other


def bias(design):
    """The bias resistor's series units from VDD, and the node where they meet the mirror."""
    table = design["bias"]
    units = table["resistor_units"]
    model = design_file.resistor_model(table["resistor_width_um"])
    ends = ["VDD"] + [f"NR{index}" for index in range(1, units)] + ["NB"]
    return [Device(f"XR{index}", model, (ends[index], ends[index + 1], "VSS"), 0.0, table["unit_length_um"])
            for index in range(units)], "NB"


def devices(design):
    """Every drawn device of the comparator, dummies included."""
    design_file.check(design)
    mirror, pair, load = design["mirror"], design["pair"], design["load"]

    # Bias
    found, reference = bias(design)
    for prefix, drain, count in (("XMB", reference, mirror["reference_units"]), ("XMT", "TAIL", mirror["tail_units"]),
                                 ("XMS", "O2", mirror["second_units"])):
        found += [_mos(f"{prefix}{index}", NFET, drain, reference, "VSS", "VSS", mirror["w_um"], mirror["l_um"])
                  for index in range(count)]

    # Pair and loads
    sides = {"1": ("D1", "INP", "D2"), "2": ("D2", "INN", "D1")}
    for side, (drain, gate, other) in sides.items():
        for half in "AB":
            found.append(_mos(f"XM{side}{half}", NFET, drain, gate, "TAIL", "VSS", pair["w_um"], pair["l_um"]))
            found.append(_mos(f"XMD{side}{half}", PFET_LVT, drain, drain, "VDD", "VDD", load["w_um"], load["l_um"]))
            found.append(_mos(f"XMC{side}{half}", PFET_LVT, drain, cross_gate(drain, other), "VDD", "VDD",
                              load["cross_w_um"], load["l_um"]))
    by_name = {device.name: device for device in found}
    found += [_dummy(f"XDP{end}", NFET, by_name[PAIR_ROW[index]], "VSS") for end, index in (("L", 0), ("R", -1))]
    found += [_dummy(f"XDL{end}", PFET_LVT, by_name[LOAD_ROW[index]], "VDD") for end, index in (("L", 0), ("R", -1))]

    # Second stage and output inverters
    second, inverter = design["second"], design["inverter"]
    found.append(_mos("XM5", PFET_LVT, "O2", "D1", "VDD", "VDD", second["w_um"], second["l_um"]))
    for stage, (into, out) in enumerate((("O2", "O3"), ("O3", "OK")), start=1):
        found.append(_mos(f"XI{stage}N", NFET, out, into, "VSS", "VSS", inverter["n_w_um"], inverter["n_l_um"]))
        found.append(_mos(f"XI{stage}P", PFET, out, into, "VDD", "VDD", inverter["p_w_um"], inverter["p_l_um"]))
    return found


def schematic(design, source):
    return render("bod/bod_cmp.spice.j2", cell=NAME, source=source, ports=PORTS, devices=devices(design))


# ==================================================================
# Kit rules and generator geometry, um
# ==================================================================

GRID_UM            = 0.005
SIZE_GRID_UM       = 0.01       # the generators centre each device, so sizes take whole pairs of grid steps
LVT_L_MIN_UM       = 0.35

# The xhigh_po generator draws the body 0.16 um shorter than l, and
# the body must keep the kit's 0.35 um width of P+ poly.1a both ways.
RESISTOR_L_MIN_UM  = 0.51

# These follow sky130::mos_device in the kit's sky130A.tcl for one
# finger without a guard ring, drawn with both poly contacts.
GATE_TO_CONTACT_UM = 0.145
DIFF_PAST_UM       = 0.29
GATE_PAD_UM        = {NFET: 0.275, PFET: 0.32, PFET_LVT: 0.32}
PAD_HALF_UM        = 0.165
PFET_WELL_UM       = 0.18       # the pfet generator's own n-well past its diffusion and its gate pad's middle

# The xhigh_po generator adds END_UM of head at each end; HEAD_UM is
# the middle of its contact from the unit's end.
END_UM             = 2.08
HEAD_UM            = 1.08
UNIT_SPACE_UM      = 0.48

DEVICE_SPACE_UM    = 0.30       # diffusion to diffusion along a row
LOGIC_SPACE_UM     = 0.60       # mirror or second stage to the inverters
LVT_SPACE_UM       = 1.20       # an LVT device to a standard pfet, clear of the lvtn implant
STRIPE_UM          = 0.23       # met1 over one column of contacts
MCON_UM            = 0.17
PAD_UM             = (0.29, 0.23)   # met1 over a gate's mcon, 0.06 past it along the pad and 0.03 across
VIA_UM             = 0.26       # via1 as Magic draws it, cut and metal
VIA_PAD_UM         = 0.32
TRACK_UM           = 0.32
TRACK_PITCH_UM     = 0.50
RISER_PITCH_UM     = 0.50
RAIL_UM            = 0.48
FIRST_TRACK_UM     = 0.80       # middle of the first track above the VSS rail
ROW_CLEAR_UM       = 0.45       # row's poly to the middle of the first track above it
TAP_UM             = 0.41       # tap diffusion around one row of contacts
TAP_INSET_UM       = 0.12       # tap past its contacts
LI_REACH_UM        = 0.08
TAP_CLEAR_UM       = 0.20       # last track's metal to the tap below a row
TAP_GAP_UM         = 0.20       # tap to the row's poly, so that a p tap keeps 0.235 um from a poly contact (licon.9)
TAP_OVERHANG_UM    = 0.70       # tap strip past the row's ends
TAP_CONTACT_UM     = 0.40       # the tap's own mcon, left of the row's first diffusion
EDGE_UM            = 0.60       # left edge to the first riser
ROW_MARGIN_UM      = 1.00       # last riser to the widest row, and that row to the right riser
BANK_SPACE_UM      = 2.00       # right riser to the resistor bank
BANK_MARGIN_UM     = 1.00       # bank to the rails and the right edge
NWELL_MARGIN_UM    = 0.40
NWELL_NDIFF_UM     = 0.34
STRAP_UM           = 0.50       # met1 strap between two resistor heads
RAIL_MARGIN_UM     = 0.30       # last track's metal to the VDD rail


def units(value_um):
    return round(value_um / GRID_UM)


def microns(value):
    return round(value * GRID_UM, 3)


def _size(value_um, what):
    steps = value_um / SIZE_GRID_UM
    if abs(steps - round(steps)) > 1e-6:
        raise SickleError(f"{what} = {value_um} um is off the {SIZE_GRID_UM} um grid that the layout of {NAME} needs")
    return units(value_um)


# ==================================================================
# Floor plan
# ==================================================================

@dataclass
class Placed:
    """A drawn transistor, its centre and sizes in grid units."""
    device: Device
    x: int
    y: int
    width: int
    length: int
    drain_right: bool = False

    @property
    def half_x(self):
        return self.length // 2 + units(DIFF_PAST_UM)

    @property
    def half_y(self):
        return self.width // 2 + units(GATE_PAD_UM[self.device.model] + PAD_HALF_UM)

    @property
    def outline(self):
        """The generator's bounding box, which for a pfet is its own n-well."""
        if self.device.model == NFET:
            half_x, half_y = self.half_x, self.half_y
        else:
            half_x = self.half_x + units(PFET_WELL_UM)
            half_y = self.width // 2 + units(GATE_PAD_UM[self.device.model] + PFET_WELL_UM)
        return self.x - half_x, self.y - half_y, self.x + half_x, self.y + half_y

    @property
    def pad_y(self):
        return self.y + self.width // 2 + units(GATE_PAD_UM[self.device.model])

    @property
    def contacts(self):
        """x of the drain and source contacts."""
        offset = self.length // 2 + units(GATE_TO_CONTACT_UM)
        left, right = self.x - offset, self.x + offset
        return (right, left) if self.drain_right else (left, right)


@dataclass
class Unit:
    """A resistor unit of the bank, its lower left corner in grid units."""
    device: Device
    x: int
    y: int
    width: int
    length: int
    top: str              # net of the top head
    bottom: str

    @property
    def centre(self):
        return self.x + self.width // 2

    def head(self, end):
        if end == "top":
            return self.y + self.length + units(2 * END_UM - HEAD_UM)
        return self.y + units(HEAD_UM)


@dataclass
class Terminal:
    net: str
    x: int
    y: int
    kind: str             # gate (rises from its pad), side (falls from a contact) or tap (falls from a tap)


@dataclass
class Plan:
    rows: list                                     # placed transistors, bottom row first
    units: list = field(default_factory=list)      # resistor units, left to right
    width: int = 0
    height: int = 0
    channels: list = field(default_factory=list)   # {(group, net): track y} below each row and above the last
    terminals: list = field(default_factory=list)  # (rising, falling) terminals of each channel
    taps: list = field(default_factory=list)       # y of the tap below each row
    stations: dict = field(default_factory=dict)   # net: y of every track and rail it joins
    heads: dict = field(default_factory=dict)      # net: (x, y) of the resistor head it joins
    risers: dict = field(default_factory=dict)     # net: x
    pins: dict = field(default_factory=dict)       # port: (channel, group and net) of its pin's track
    nwell: tuple = ()


def drawable(design):
    """The design's devices, refused where the layout can't draw one."""
    found = devices(design)
    for device in found:
        if device.resistor:
            _size(device.l, f"{device.name} length")
            if device.l < RESISTOR_L_MIN_UM:
                raise SickleError(f"{device.name} is {device.l} um long, under the kit's {RESISTOR_L_MIN_UM} um")
            continue
        _size(device.w, f"{device.name} width")
        _size(device.l, f"{device.name} length")
        if device.model == PFET_LVT and device.l < LVT_L_MIN_UM:
            raise SickleError(f"{device.name} is {device.l} um long; the kit's {PFET_LVT} needs "
                              f"{LVT_L_MIN_UM} um or more")
    return found


def row_names(design):
    """Device names of every row, bottom first, with None where a wider gap parts two groups."""
    mirror = design["mirror"]
    tail = [f"XMT{index}" for index in range(mirror["tail_units"])]
    half = len(tail) // 2
    bias_row = tail[:half] + [f"XMB{index}" for index in range(mirror["reference_units"])] + \
        [f"XMS{index}" for index in range(mirror["second_units"])] + tail[half:]
    return [
        bias_row + [None, "XI1N", "XI2N"],
        ["XDPL", *PAIR_ROW, "XDPR"],
        ["XDLL", *LOAD_ROW, "XDLR"],
        ["XM5", None, "XI1P", "XI2P"],
    ]


def _row(names, by_name):
    """A row's devices placed from x = 0, and its width; the right half is mirrored."""
    placed, x, gap = [], 0, 0
    for name in names:
        if name is None:
            gap = units(LVT_SPACE_UM if placed[-1].device.model == PFET_LVT else LOGIC_SPACE_UM)
            continue
        device = by_name[name]
        part = Placed(device, 0, 0, units(device.w), units(device.l))
        x += gap + part.half_x
        part.x = x
        x += part.half_x
        placed.append(part)
        gap = units(DEVICE_SPACE_UM)
    for part in placed:
        part.drain_right = 2 * part.x > x
    return placed, x


def _rail(row):
    return "VSS" if row[0].device.model == NFET else "VDD"


def _rising(row):
    return [Terminal(part.device.pins[1], part.x, part.pad_y, "gate") for part in row]


def _falling(row, tap_y):
    found = [Terminal(net, x, part.y, "side") for part in row
             for net, x in zip((part.device.pins[0], part.device.pins[2]), part.contacts)]
    left = min(part.x - part.half_x for part in row)
    return found + [Terminal(_rail(row), left - units(TAP_CONTACT_UM), tap_y, "tap")]


def _nets(terminals):
    return list(dict.fromkeys(terminal.net for terminal in terminals))


# Gates rise in met1 to met2 tracks above their row, and contacts and
# taps fall to tracks below it. A channel keeps the rising nets' tracks
# under the falling ones, so a rising stub never crosses a falling one.
# A net on several tracks joins them on a met1 riser outside the rows.
def plan(design):
    """Rows, tracks, risers and the resistor bank of the cell, in grid units."""
    found = drawable(design)
    by_name = {device.name: device for device in found}
    rows, widths = map(list, zip(*(_row(names, by_name) for names in row_names(design))))
    resistors = [device for device in found if device.resistor]
    result = Plan(rows)
    pitch, half_track, rail = units(TRACK_PITCH_UM), units(TRACK_UM) // 2, units(RAIL_UM)

    # Nets of each channel: the gates of the row below it, then the contacts and tap of the row above
    groups = []
    for index in range(len(rows) + 1):
        lower = _nets(_rising(rows[index - 1])) if index else []
        upper = _nets(_falling(rows[index], 0)) if index < len(rows) else []
        groups.append((lower, upper))

    # Channels and rows from the bottom
    y = units(FIRST_TRACK_UM)
    for index, (lower, upper) in enumerate(groups):
        channel = {}
        for group, nets in (("lower", lower), ("upper", upper)):
            for net in nets:
                if index == 0 and net == "VSS" or index == len(rows) and net == "VDD":
                    continue
                channel[(group, net)] = y
                y += pitch
        if index == 0 and "VSS" in upper:
            channel[("upper", "VSS")] = rail // 2
        result.channels.append(channel)
        if index == len(rows):
            break
        row = rows[index]
        reach = max(part.half_y for part in row)
        tap_y = max(list(channel.values()) + [rail // 2]) + half_track + units(TAP_CLEAR_UM) + units(TAP_UM) // 2
        centre = tap_y + units(TAP_UM) // 2 + units(TAP_GAP_UM) + reach
        for part in row:
            part.y = centre
        result.taps.append(tap_y)
        y = centre + reach + units(ROW_CLEAR_UM)

    # VDD rail above the last channel, or above the bank where its units are the taller
    top = y - pitch + half_track + units(RAIL_MARGIN_UM) + rail
    if resistors:
        bank_top = rail + units(BANK_MARGIN_UM) + units(resistors[0].l) + units(2 * END_UM)
        top = max(top, bank_top + units(BANK_MARGIN_UM) + rail)
    top += top % 2
    result.height = top
    if "VDD" in groups[-1][0]:
        result.channels[-1][("lower", "VDD")] = top - rail // 2

    # Stations of every net
    stations = {"VSS": [rail // 2], "VDD": [top - rail // 2]}
    for channel in result.channels:
        for (_, net), track in channel.items():
            stations.setdefault(net, []).append(track)

    # Resistor bank in a serpentine, XR0 rightmost with VDD on its top head
    width = units(design["bias"]["resistor_width_um"])
    for index, device in enumerate(resistors):
        low, high = device.pins[:2]
        top_net, bottom_net = (low, high) if index % 2 == 0 else (high, low)
        result.units.insert(0, Unit(device, 0, rail + units(BANK_MARGIN_UM), width, units(device.l),
                                    top_net, bottom_net))
    if resistors:
        reference, leftmost = resistors[-1].pins[1], result.units[0]
        head = leftmost.head("bottom" if leftmost.bottom == reference else "top")
        result.heads[reference] = (0, head)
        stations.setdefault(reference, []).append(head)

    # Risers: nets of the bank on the right, every other net of more than one station on the left
    x = units(EDGE_UM)
    for net, ys in stations.items():
        if len(set(ys)) > 1 and net not in result.heads:
            result.risers[net] = x
            x += units(RISER_PITCH_UM)
    widest = max(widths)
    start = x - units(RISER_PITCH_UM) + units(ROW_MARGIN_UM) + units(TAP_OVERHANG_UM)
    for row, row_width in zip(rows, widths):
        shift = start + (widest - row_width) // 2
        for part in row:
            part.x += shift
    x = start + widest + units(TAP_OVERHANG_UM) + units(ROW_MARGIN_UM)
    right = x
    for net in result.heads:
        result.risers[net] = x
        right = x + units(ROW_MARGIN_UM)
        x += units(RISER_PITCH_UM)
    if result.units:
        x += units(BANK_SPACE_UM) - units(RISER_PITCH_UM)
        step = width + units(UNIT_SPACE_UM)
        for index, unit in enumerate(result.units):
            unit.x = x + index * step
        right = result.units[-1].x + width + units(BANK_MARGIN_UM)
        result.heads = {net: (result.units[0].centre, y) for net, (_, y) in result.heads.items()}
    result.width = right + right % 2
    result.stations = stations

    # Terminals in their places
    for index in range(len(rows) + 1):
        rising = _rising(rows[index - 1]) if index else []
        falling = _falling(rows[index], result.taps[index]) if index < len(rows) else []
        result.terminals.append((rising, falling))

    # Pins on the left edge, each on the lowest track of its port
    for port in ("INP", "INN", "OK"):
        tracks = [(track, index, key) for index, channel in enumerate(result.channels)
                  for key, track in channel.items() if key[1] == port]
        if not tracks:
            raise SickleError(f"port {port} of {NAME} reaches no device")
        _, index, key = min(tracks)
        result.pins[port] = (index, key)

    # N-well over both pfet rows and their taps
    pfets = [part for row in rows[2:] for part in row]
    reach = units(TAP_OVERHANG_UM) + units(NWELL_MARGIN_UM)
    x0 = min(part.x - part.half_x for part in pfets) - reach
    x1 = max(part.x + part.half_x for part in pfets) + reach
    y0 = result.taps[2] - units(TAP_UM) // 2 - units(NWELL_MARGIN_UM)
    y1 = max(part.y + part.half_y for part in rows[3]) + units(NWELL_MARGIN_UM)
    ndiff = max(part.y + part.width // 2 for part in rows[1])
    if y0 - ndiff < units(NWELL_NDIFF_UM):
        raise SickleError(f"the n-well of {NAME} comes within {microns(y0 - ndiff)} um of the pair's diffusion")
    result.nwell = (x0, y0, x1, y1)
    return result


def outline(design):
    """Width and height of the cell in um, as the layout draws it."""
    drawn = plan(design)
    return microns(drawn.width), microns(drawn.height)


# ==================================================================
# Layout
# ==================================================================

@dataclass
class Drawing:
    devices: list = field(default_factory=list)
    shapes: list = field(default_factory=list)
    labels: list = field(default_factory=list)

    def paint(self, layer, x0, y0, x1, y1):
        self.shapes.append((layer, min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def square(self, layer, x, y, width, height=None):
        height = width if height is None else height
        self.paint(layer, x - width // 2, y - height // 2, x + width // 2, y + height // 2)

    def via(self, x, y):
        self.square("metal1", x, y, units(VIA_UM), units(VIA_PAD_UM))
        self.square("via1", x, y, units(VIA_UM))


def _generator(part):
    """Parameters of one transistor: one finger, both poly contacts, no guard ring, met1 on the contacts only."""
    return f"w {part.device.w:g} l {part.device.l:g} nf 1 m 1 guard 0 topc 1 botc 1 viagate 0 viasrc 100 viadrn 100"


def _stub(drawing, terminal, track):
    """A terminal taken in met1 to its track, with the via on the track."""
    half = units(STRIPE_UM) // 2
    y = terminal.y
    if terminal.kind == "gate":
        drawing.square("mcon", terminal.x, y, units(MCON_UM))
        drawing.square("metal1", terminal.x, y, *map(units, PAD_UM))
    elif terminal.kind == "tap":
        drawing.square("mcon", terminal.x, y, units(MCON_UM))
        y += units(PAD_UM[0]) // 2
    drawing.paint("metal1", terminal.x - half, y, terminal.x + half, track)
    drawing.via(terminal.x, track)


def _tap(drawing, row, y):
    diffusion, contact = ("psd", "psc") if _rail(row) == "VSS" else ("nsd", "nsc")
    x0 = min(part.x - part.half_x for part in row) - units(TAP_OVERHANG_UM)
    x1 = max(part.x + part.half_x for part in row) + units(TAP_OVERHANG_UM)
    half, half_contact, inset = units(TAP_UM) // 2, units(MCON_UM) // 2, units(TAP_INSET_UM)
    drawing.paint(diffusion, x0, y - half, x1, y + half)
    drawing.paint(contact, x0 + inset, y - half_contact, x1 - inset, y + half_contact)
    drawing.paint("li", x0 + inset - units(LI_REACH_UM), y - half_contact, x1 - inset + units(LI_REACH_UM),
                  y + half_contact)


def draw_resistor(drawing, drawn):
    """The bank's units, the straps that chain them, and their ends to the VDD rail and the NB riser."""
    half, strap = units(STRIPE_UM) // 2, units(STRAP_UM) // 2
    for unit in drawn.units:
        drawing.devices.append({"name": unit.device.name, "generator": unit.device.model,
                                "parameters": f"w {microns(unit.width):g} l {unit.device.l:g} guard 0",
                                "box": (unit.x, unit.y, unit.x + unit.width, unit.y + unit.length + units(2 * END_UM))})
    for left, right in zip(drawn.units, drawn.units[1:]):
        y = left.head("top" if left.top == right.top else "bottom")
        drawing.paint("metal1", left.centre - half, y - strap, right.centre + half, y + strap)
    if drawn.units:
        last, rail = drawn.units[-1], drawn.height - units(RAIL_UM) // 2
        drawing.paint("metal1", last.centre - half, last.head("top"), last.centre + half, rail)
        drawing.via(last.centre, rail)
    for net, (x, y) in drawn.heads.items():
        drawing.paint("metal1", drawn.risers[net] - half, y - strap, x, y + strap)


def drawing(design):
    drawn = plan(design)
    result = Drawing()
    half_track, half, rail = units(TRACK_UM) // 2, units(STRIPE_UM) // 2, units(RAIL_UM)
    rails = (rail // 2, drawn.height - rail // 2)

    # Devices
    for row in drawn.rows:
        for part in row:
            result.devices.append({"name": part.device.name, "generator": part.device.model,
                                   "parameters": _generator(part),
                                   "box": part.outline})
    draw_resistor(result, drawn)

    # Well, taps and rails
    result.paint("nwell", *drawn.nwell)
    for row, y in zip(drawn.rows, drawn.taps):
        _tap(result, row, y)
    result.paint("metal2", 0, 0, drawn.width, rail)
    result.paint("metal2", 0, drawn.height - rail, drawn.width, drawn.height)

    # Stubs and tracks
    for index, (channel, (rising, falling)) in enumerate(zip(drawn.channels, drawn.terminals)):
        spans = {}
        for group, terminals in (("lower", rising), ("upper", falling)):
            for terminal in terminals:
                _stub(result, terminal, channel[(group, terminal.net)])
                spans.setdefault((group, terminal.net), []).append(terminal.x)
        for key, xs in spans.items():
            track = channel[key]
            if track in rails:
                continue
            if key[1] in drawn.risers:
                xs.append(drawn.risers[key[1]])
            if drawn.pins.get(key[1]) == (index, key):
                xs.append(half_track)
            result.paint("metal2", min(xs) - half_track, track - half_track, max(xs) + half_track, track + half_track)

    # Risers
    for net, x in drawn.risers.items():
        ys = sorted(set(drawn.stations[net]))
        result.paint("metal1", x - half, ys[0], x + half, ys[-1])
        for y in ys:
            if net not in drawn.heads or y != drawn.heads[net][1]:
                result.via(x, y)

    # Ports
    for index, port in enumerate(PORTS, start=1):
        if port == "VSS":
            box = (0, 0, drawn.width, rail)
        elif port == "VDD":
            box = (0, drawn.height - rail, drawn.width, drawn.height)
        else:
            channel, key = drawn.pins[port]
            track = drawn.channels[channel][key]
            box = (0, track - half_track, units(VIA_PAD_UM), track + half_track)
        result.labels.append((port, "metal2", *box, index))
    return drawn, result


def layout(design):
    _, drawn = drawing(design)
    return render("bod/bod_cmp.tcl.j2", cell=NAME, devices=drawn.devices, shapes=drawn.shapes, labels=drawn.labels)
