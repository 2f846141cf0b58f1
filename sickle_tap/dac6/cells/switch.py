# ------------------------------------------------------------------
# switch.py   bulk-switched transmission gate cells
# ------------------------------------------------------------------
from dataclasses import dataclass, field

from ... import SickleError
from ..design import PER_TAP, SWITCHES, units as design_units
from ...templates import render
from . import Cell

PORTS = ("A", "B", "EN", "ENB", "VDD", "VSS")
RULE = "-" * 66
GRID_UM = 0.005

# ==================================================================
# Kit rules, um
# ==================================================================

RING_OUT_UM        = 0.40   # n-well past the deep n-well edge
RING_IN_UM         = 1.03   # n-well inside the deep n-well edge
DNWELL_NWELL_UM    = 4.5    # deep n-well to an n-well of another net
NWELL_EDGE_UM      = 0.70   # switched n-well to the cell side, half the n-well spacing and more
NDIFF_NWELL_UM     = 0.34
PDIFF_NWELL_UM     = 0.18   # n-well past a p diffusion
WELL_MARGIN_UM     = 0.20
DIFF_SPACE_UM      = 0.30
POLY_SPACE_UM      = 0.21
ROW_MARGIN_UM      = 0.10
TAP_UM             = 0.41   # tap diffusion around one contact
TAP_EDGE_UM        = 0.20   # tap strip to the cell side
TAP_INSET_UM       = 0.12   # tap past its contact, licon.7
CONTACT_UM         = 0.17
LI_REACH_UM        = 0.08
VIA_UM             = 0.26   # via1 as Magic draws it, cut and metal
VIA_REACH_UM       = 0.03
COLUMN_UM          = 0.26
COLUMN_EDGE_UM     = 0.14   # met1 column to the cell side, so that neighbours keep met1 spacing
COLUMN_SPACE_UM    = 0.20
STRIPE_UM          = 0.23   # met1 over one column of contacts
MCON_END_UM        = 0.06   # met1 past an mcon at both ends of one direction, met1.5
BAR_UM             = 0.32   # met2 over one via1 with its reach
BAR_INSET_UM       = 0.16   # via1 pad inside the finger's end
RAIL_UM            = 0.48
LABEL_UM           = 0.50
MIN_FINGER_UM      = 0.80   # room for the A and B bars on one finger
CELL_WIDTH_MAX_UM  = 13.5   # every diffusion within 15 um of a tap (LU.2.1, LU.3); the taps sit at the sides

# ==================================================================
# Device generator geometry, um
# ==================================================================

# These follow sky130::mos_device in the kit's sky130A.tcl. Several
# fingers of a short gate are spread to its min_effl of 0.185 um, and
# Magic rounds the half of it up to 0.095 um.
GATE_TO_CONTACT_UM = 0.145
DIFF_PAST_UM       = 0.145
FINGER_HALF_UM     = 0.095
GATE_PAD_UM        = {"nfet": 0.275, "pfet": 0.32}
PAD_HALF_UM        = 0.165
LI_HALF_UM         = 0.085

GENERATOR = {"nfet": "sky130::sky130_fd_pr__nfet_01v8", "pfet": "sky130::sky130_fd_pr__pfet_01v8"}


def units(value_um):
    return round(value_um / GRID_UM)


def microns(value):
    return f"{value * GRID_UM:.3f}".rstrip("0").rstrip(".")


# ==================================================================
# Devices
# ==================================================================

@dataclass(frozen=True)
class Mos:
    """One generated transistor; sizes and places in grid units."""
    name: str
    kind: str
    width: int        # one finger
    length: int
    fingers: int
    x: int = 0
    y: int = 0

    @property
    def pitch(self):
        half = self.length // 2
        if self.fingers > 1:
            half = max(half, units(FINGER_HALF_UM))
        return 2 * (half + units(GATE_TO_CONTACT_UM))

    @property
    def half_width(self):
        return self.fingers * self.pitch // 2 + units(DIFF_PAST_UM)

    @property
    def contacts(self):
        return [self.x + (2 * index - self.fingers) * self.pitch // 2 for index in range(self.fingers + 1)]

    @property
    def bottom(self):
        return self.y - self.width // 2

    @property
    def top(self):
        return self.y + self.width // 2

    @property
    def pad_reach(self):
        return units(GATE_PAD_UM[self.kind] + PAD_HALF_UM)

    def pad_li(self, side):
        """y span of the gate contacts' li on the top (+1) or bottom (-1)."""
        centre = (self.top + units(GATE_PAD_UM[self.kind])) if side > 0 else (self.bottom - units(GATE_PAD_UM[self.kind]))
        return centre - units(LI_HALF_UM), centre + units(LI_HALF_UM)

    def at(self, x, y):
        return Mos(self.name, self.kind, self.width, self.length, self.fingers, x, y)

    def tcl(self):
        return (f"{GENERATOR[self.kind]} {self.name} w {microns(self.width)} l {microns(self.length)} "
                f"nf {self.fingers} guard 0 viagate 0")


def on_grid(value_um, what):
    """A size in grid units; odd units would put the generator's halves off the grid."""
    value = value_um / GRID_UM
    if abs(value - round(value)) > 1e-6 or round(value) % 2:
        raise SickleError(f"{what} = {value_um:g} um is not on the 0.01 um grid")
    return round(value)


def devices(table, name):
    where = f"[switch.{name}]"
    for key in ("n_fingers", "p_fingers"):
        if not isinstance(table[key], int) or table[key] < 1:
            raise SickleError(f"{where} {key} must be a whole number of at least 1, not {table[key]!r}")
    main_n = on_grid(table["n_w_um"] / table["n_fingers"], f"{where} nfet finger width")
    main_p = on_grid(table["p_w_um"] / table["p_fingers"], f"{where} pfet finger width")
    for width, kind in ((main_n, "nfet"), (main_p, "pfet")):
        if width < units(MIN_FINGER_UM):
            raise SickleError(f"{where} {kind} fingers are {microns(width)} um wide; "
                              f"the cell needs {MIN_FINGER_UM} um or more for its two bars")
    size = {key: on_grid(table[key], f"{where} {key}") for key in
            ("n_l_um", "p_l_um", "tie_n_w_um", "tie_n_l_um", "tie_p_w_um", "tie_p_l_um")}
    return {
        "XMN":  Mos("XMN", "nfet", main_n, size["n_l_um"], table["n_fingers"]),
        "XMP":  Mos("XMP", "pfet", main_p, size["p_l_um"], table["p_fingers"]),
        "XTNA": Mos("XTNA", "nfet", size["tie_n_w_um"], size["tie_n_l_um"], 1),
        "XTNS": Mos("XTNS", "nfet", size["tie_n_w_um"], size["tie_n_l_um"], 1),
        "XTPA": Mos("XTPA", "pfet", size["tie_p_w_um"], size["tie_p_l_um"], 1),
        "XTPD": Mos("XTPD", "pfet", size["tie_p_w_um"], size["tie_p_l_um"], 1),
    }


# ==================================================================
# Floor plan
# ==================================================================

@dataclass
class Drawing:
    width: int
    height: int
    devices: list
    shapes: list
    labels: list
    points: dict = field(default_factory=dict)     # the A and B paths, for the wiring's networks

    def paint(self, layer, x0, y0, x1, y1):
        self.shapes.append((layer, min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def label(self, name, layer, x0, y0, x1, y1):
        self.labels.append((name, layer, x0, y0, x1, y1, PORTS.index(name) + 1))


def _tie_row(left, right):
    """Width of two ties with a well tap between them, which sets the width of every size."""
    return 2 * left.half_width + 2 * units(DIFF_SPACE_UM) + units(TAP_UM) + 2 * right.half_width


def heights(all_devices):
    """Row positions shared by every size, so that the cells abut in one row."""
    def most(name, what):
        return max(getattr(group[name], what) for group in all_devices)

    clear = units(POLY_SPACE_UM + ROW_MARGIN_UM)
    half_tap = units(TAP_UM) // 2
    gap_n = most("XTNA", "pad_reach") + clear + most("XMN", "pad_reach")
    gap_p = most("XTPA", "pad_reach") + clear + most("XMP", "pad_reach")
    rows = {}
    rows["nw_bottom"] = 0
    rows["mp_bottom"] = most("XMP", "pad_reach") + units(WELL_MARGIN_UM)
    rows["mp_top"] = rows["mp_bottom"] + most("XMP", "width")
    rows["tp_bottom"] = rows["mp_top"] + gap_p
    rows["tp_top"] = rows["tp_bottom"] + most("XTPA", "width")
    rows["nw_top"] = rows["tp_top"] + most("XTPA", "pad_reach") + units(WELL_MARGIN_UM)

    # The off ties sit between the two well rows, outside the wells they
    # tie. Inside them, their rail diffusions would forward-bias into a
    # body that follows A while the switch is on.
    rows["tns_bottom"] = max(rows["nw_top"] - units(WELL_MARGIN_UM) + clear + most("XTNS", "pad_reach"),
                             rows["nw_top"] + units(NDIFF_NWELL_UM))
    rows["tns_top"] = rows["tns_bottom"] + most("XTNS", "width")
    rows["vss"] = rows["tns_top"] + most("XTNS", "pad_reach") + clear + half_tap
    lowest_tpd = rows["vss"] + half_tap + clear + most("XTPD", "pad_reach")
    below_vdd = half_tap + clear + most("XTPD", "pad_reach") + most("XTPD", "width")
    ring_offset = (units(RING_IN_UM) - units(RING_OUT_UM)) // 2
    rows["dnwell_bottom"] = max(rows["nw_top"] + units(DNWELL_NWELL_UM), lowest_tpd + below_vdd - ring_offset)
    rows["vdd"] = rows["dnwell_bottom"] + ring_offset
    rows["tpd_top"] = rows["vdd"] - half_tap - clear - most("XTPD", "pad_reach")
    rows["tpd_bottom"] = rows["tpd_top"] - most("XTPD", "width")
    rows["band_bottom"] = rows["tpd_bottom"] - units(PDIFF_NWELL_UM + WELL_MARGIN_UM)
    rows["b"] = rows["vss"] - 2 * units(RAIL_UM)

    rows["tn_bottom"] = rows["dnwell_bottom"] + units(RING_IN_UM + NDIFF_NWELL_UM) + most("XTNA", "pad_reach")
    rows["tn_top"] = rows["tn_bottom"] + most("XTNA", "width")
    rows["mn_bottom"] = rows["tn_top"] + gap_n
    rows["mn_top"] = rows["mn_bottom"] + most("XMN", "width")
    rows["dnwell_top"] = rows["mn_top"] + units(NDIFF_NWELL_UM + RING_IN_UM)
    rows["top"] = rows["dnwell_top"] + units(RING_OUT_UM)
    return rows


def columns(width):
    """x of the EN, A, B link and ENB met1 columns in a cell of the given width, grid units."""
    column, edge = units(COLUMN_UM), units(COLUMN_EDGE_UM)
    step = column + units(COLUMN_SPACE_UM)
    return {"EN": edge + column // 2, "A": edge + step + column // 2,
            "LINK": width - edge - step - column // 2, "ENB": width - edge - column // 2}


def kind(name, count):
    """The cell kind of a bottom or top switch of `count` units, or of the fine or output switch."""
    return f"{name}_x{count}" if name in PER_TAP else name


def merged(table, count):
    """A switch table of `count` unit cells drawn as one cell, every finger of the unit repeated."""
    table = dict(table)
    table.pop("per_tap", None)
    for side in ("n", "p"):
        table[f"{side}_w_um"] = round(table[f"{side}_w_um"] * count, 6)
        table[f"{side}_fingers"] = table[f"{side}_fingers"] * count
    return table


def cell_units(design, name):
    """Most units of a bottom or top switch that one cell holds within CELL_WIDTH_MAX_UM."""
    unit = design["switch"][name]
    count = 1
    while count < 256:
        group = devices(merged(unit, count + 1), name)
        if layout(group, heights([group])).width > units(CELL_WIDTH_MAX_UM):
            break
        count += 1
    return count


def parts(design, name):
    """The unit counts of the cells that make up each tap's switch: one cell, or several of nearly equal
    counts where one would be wider than CELL_WIDTH_MAX_UM."""
    if name not in PER_TAP:
        return [[1]]
    most = cell_units(design, name)
    found = []
    for count in design_units(design, name):
        cells = -(-count // most)
        base, extra = divmod(count, cells)
        found.append([base + 1] * extra + [base] * (cells - extra))
    return found


def tables(design):
    """The switch cells of the block by kind: the bottom and top cell of each unit count in use, then the
    fine and output switches."""
    found = {}
    for name in SWITCHES:
        for count in sorted({count for tap in parts(design, name) for count in tap}):
            found[kind(name, count)] = merged(design["switch"][name], count)
    return found


def outline(design):
    """Width of each switch cell kind and the row heights they share, grid units."""
    groups = {name: devices(table, name) for name, table in tables(design).items()}
    rows = heights(list(groups.values()))
    return {name: layout(group, rows).width for name, group in groups.items()}, rows


def layout(group, rows):
    main_n, main_p = group["XMN"], group["XMP"]
    side = units(RING_IN_UM + NDIFF_NWELL_UM)
    inner = max(2 * main_n.half_width, 2 * main_p.half_width,
                _tie_row(group["XTNA"], group["XTNS"]), _tie_row(group["XTPD"], group["XTPA"]))
    width = 2 * side + inner + inner % 2
    middle = width // 2
    drawing = Drawing(width, rows["top"], [], [], [])

    def centre(bottom, top):
        return (bottom + top) // 2

    # Columns
    column = units(COLUMN_UM)
    en_x, a_x, link_x, enb_x = (columns(width)[name] for name in ("EN", "A", "LINK", "ENB"))

    half_column, half_via, half_bar = column // 2, units(VIA_UM) // 2, units(BAR_UM) // 2
    half_contact, half_stripe = units(CONTACT_UM) // 2, units(STRIPE_UM) // 2
    half_tap = units(TAP_UM) // 2
    reach = units(VIA_REACH_UM)
    clear_metal = half_via + units(COLUMN_SPACE_UM) + half_via

    # Devices
    mn = main_n.at(middle, centre(rows["mn_bottom"], rows["mn_bottom"] + main_n.width))
    mp = main_p.at(middle, centre(rows["mp_top"] - main_p.width, rows["mp_top"]))
    tna = group["XTNA"]
    tna = tna.at(side + tna.half_width, centre(rows["tn_bottom"], rows["tn_bottom"] + tna.width))
    tpd = group["XTPD"]
    tpd = tpd.at(a_x + clear_metal + tpd.pitch // 2, centre(rows["tpd_top"] - tpd.width, rows["tpd_top"]))
    tns = group["XTNS"]
    tns = tns.at(link_x - clear_metal - tns.pitch // 2, centre(rows["tns_bottom"], rows["tns_bottom"] + tns.width))
    nw_tap_x = tpd.contacts[1]
    tpa = group["XTPA"]
    tpa = tpa.at(nw_tap_x + half_tap + units(DIFF_SPACE_UM) + tpa.half_width,
                 centre(rows["tp_top"] - tpa.width, rows["tp_top"]))
    pw_tap_x = tna.x + tna.half_width + units(DIFF_SPACE_UM) + half_tap
    drawing.devices.extend([mn, mp, tna, tns, tpd, tpa])

    # Room for the tie risers beside the columns and each other
    if tns.contacts[0] - tpd.contacts[1] < clear_metal or pw_tap_x + half_tap > tns.contacts[0] \
            or tpa.contacts[1] + clear_metal > link_x or tpa.x + tpa.half_width > width - units(NWELL_EDGE_UM + PDIFF_NWELL_UM):
        raise SickleError(f"the body ties of a {microns(width)} um switch cell do not fit beside its columns")

    def via(x, y):
        drawing.paint("metal1", x - half_via, y - half_bar, x + half_via, y + half_bar)
        drawing.paint("via1", x - half_via, y - half_via, x + half_via, y + half_via)

    def mcon(x, y):
        drawing.paint("mcon", x - half_contact, y - half_contact, x + half_contact, y + half_contact)

    def bar(x0, x1, y):
        drawing.paint("metal2", x0 - half_via - reach, y - half_bar, x1 + half_via + reach, y + half_bar)

    def wire(x0, x1, y):
        drawing.paint("metal1", x0, y - half_stripe, x1, y + half_stripe)

    def riser(x, y0, y1):
        drawing.paint("metal1", x - half_stripe, y0, x + half_stripe, y1)

    def gate(device, side, column_x):
        bottom, top = device.pad_li(side)
        drawing.paint("li", min(device.contacts[0], column_x - half_column), bottom,
                      max(device.contacts[-1], column_x + half_column), top)
        mcon(column_x, centre(bottom, top))

    def tap(kind, contact, x, y, half_height):
        li_half = half_contact + units(LI_REACH_UM)
        drawing.paint(kind, x - half_tap, y - half_height, x + half_tap, y + half_height)
        drawing.paint(contact, x - half_contact, y - half_contact, x + half_contact, y + half_contact)
        drawing.paint("li", x - half_contact, y - li_half, x + half_contact, y + li_half)
        mcon(x, y)

    # Wells, with the n-well band at VDD below the ring for XTPD
    dnwell_bottom, dnwell_top = rows["dnwell_bottom"], rows["dnwell_top"]
    ring_in, ring_out = units(RING_IN_UM), units(RING_OUT_UM)
    drawing.paint("dnwell", 0, dnwell_bottom, width, dnwell_top)
    drawing.paint("nwell", -ring_out, rows["band_bottom"], width + ring_out, dnwell_bottom + ring_in)
    drawing.paint("nwell", -ring_out, dnwell_top - ring_in, width + ring_out, dnwell_top + ring_out)
    drawing.paint("nwell", -ring_out, dnwell_bottom, ring_in, dnwell_top)
    drawing.paint("nwell", width - ring_in, dnwell_bottom, width + ring_out, dnwell_top)
    drawing.paint("nwell", units(NWELL_EDGE_UM), rows["nw_bottom"], width - units(NWELL_EDGE_UM), rows["nw_top"])

    # Rails and the B line
    rail = units(RAIL_UM) // 2
    for name, y in (("VDD", rows["vdd"]), ("VSS", rows["vss"]), ("B", rows["b"])):
        drawing.paint("metal2", 0, y - rail, width, y + rail)
        drawing.label(name, "metal2", 0, y - rail, width, y + rail)

    # VDD tap in the band and substrate tap at VSS
    tap_edge, inset = units(TAP_EDGE_UM), units(TAP_INSET_UM)
    for kind, contact, y in (("nsd", "nsc", rows["vdd"]), ("psd", "psc", rows["vss"])):
        drawing.paint(kind, tap_edge, y - half_tap, width - tap_edge, y + half_tap)
        drawing.paint(contact, tap_edge + inset, y - half_contact, width - tap_edge - inset, y + half_contact)
        drawing.paint("li", tap_edge + inset - units(LI_REACH_UM), y - half_contact,
                      width - tap_edge - inset + units(LI_REACH_UM), y + half_contact)

    # Columns: EN, A, the B link, ENB
    for x in (en_x, a_x, enb_x):
        drawing.paint("metal1", x - half_column, 0, x + half_column, rows["top"])
    inset_n, inset_p = max(units(BAR_INSET_UM), main_n.width // 4), max(units(BAR_INSET_UM), main_p.width // 4)
    a_bar_n, b_bar_n = mn.bottom + inset_n, mn.top - inset_n
    a_bar_p, b_bar_p = mp.bottom + inset_p, mp.top - inset_p
    drawing.paint("metal1", link_x - half_column, b_bar_p - half_bar, link_x + half_column, b_bar_n + half_bar)
    for name, x in (("A", a_x), ("EN", en_x), ("ENB", enb_x)):
        drawing.label(name, "metal1", x - half_column, 0, x + half_column, units(LABEL_UM))
    via(link_x, rows["b"])

    # Main gate, A and B bars
    drawing.points = {"a_x": a_x, "link_x": link_x, "b_y": rows["b"], "devices": {}}
    for device, a_y, b_y in ((mn, a_bar_n, b_bar_n), (mp, a_bar_p, b_bar_p)):
        a_side, b_side = device.contacts[0::2], device.contacts[1::2]
        drawing.points["devices"][device.kind] = {"a_y": a_y, "b_y": b_y, "a": list(a_side), "b": list(b_side),
                                                  "width": device.width}
        bar(a_x, a_side[-1], a_y)
        bar(b_side[0], link_x, b_y)
        for x in a_side + [a_x]:
            via(x, a_y)
        for x in b_side + [link_x]:
            via(x, b_y)
    for side in (1, -1):
        gate(mn, side, en_x)
        gate(mp, side, enb_x)

    # Well taps: PW beside XTNA, NW beside XTPA
    tap("psd", "psc", pw_tap_x, tna.y, max(tna.width // 2, half_tap))
    tap("nsd", "nsc", nw_tap_x, tpa.y, max(tpa.width // 2, half_tap))

    # XTNA joins A to PW, XTPA joins A to NW in met2
    wire(a_x, tna.contacts[0], tna.y)
    wire(tna.contacts[1], tns.contacts[0], tna.y)
    wire(nw_tap_x - half_contact - units(MCON_END_UM), tpa.contacts[0], tpa.y)
    bar(a_x, tpa.contacts[1], tpa.y)
    via(a_x, tpa.y)
    via(tpa.contacts[1], tpa.y)

    # XTNS joins PW to VSS from the substrate, XTPD joins NW to VDD from the band
    riser(tns.contacts[0], tns.bottom, tna.y + half_stripe)
    riser(tns.contacts[1], tns.top, rows["vss"] + half_bar)
    mcon(tns.contacts[1], rows["vss"])
    via(tns.contacts[1], rows["vss"])
    riser(tpd.contacts[1], tpa.y - half_stripe, tpd.top)
    riser(tpd.contacts[0], tpd.top, rows["vdd"] + half_bar)
    mcon(tpd.contacts[0], rows["vdd"])
    via(tpd.contacts[0], rows["vdd"])

    # Tie gates: XTNA, XTPD on EN and XTNS, XTPA on ENB
    gate(tna, -1, en_x)
    gate(tns, -1, enb_x)
    gate(tpd, -1, en_x)
    gate(tpa, 1, enb_x)
    return drawing


# ==================================================================
# Cells
# ==================================================================

def _size(device):
    """w, l and nf of a device, and the area and perimeter of the diffusion on each side as Magic
    extracts them: A owns the even contact columns and B the odd ones, and a diffusion between two
    gates counts whole on the side it belongs to."""
    finger = device.width * GRID_UM
    end = (device.pitch // 2 - device.length // 2 + units(DIFF_PAST_UM)) * GRID_UM
    inner = (device.pitch - device.length) * GRID_UM
    strips = [end if index in (0, device.fingers) else inner for index in range(device.fingers + 1)]

    def side(widths):
        return (f"{finger * sum(widths):.6g}", f"{sum(2 * (width + finger) for width in widths):.6g}")

    (ad, pd), (as_, ps) = side(strips[0::2]), side(strips[1::2])
    return {"w": microns(device.width * device.fingers), "l": microns(device.length), "nf": device.fingers,
            "ad": ad, "pd": pd, "as": as_, "ps": ps}


def _cell(name, group, rows, source):
    schematic = render("dac6/dac6_sw.spice.j2", rule=RULE, cell=name, source=source,
                       n=_size(group["XMN"]), p=_size(group["XMP"]),
                       tie_n=_size(group["XTNA"]), tie_p=_size(group["XTPA"]),
                       tie_n_rail=_size(group["XTNS"]), tie_p_rail=_size(group["XTPD"]))
    return Cell(name, PORTS, schematic, render("dac6/dac6_sw.tcl.j2", cell=name, drawing=layout(group, rows)))


def cells(design, source):
    groups = {name: devices(table, name) for name, table in tables(design).items()}
    rows = heights(list(groups.values()))
    return [_cell(f"dac6_sw_{name}", group, rows, source) for name, group in groups.items()]


def unit_cells(design, source):
    """The unit cell of each switch, on which the characterise step takes its curves."""
    groups = {name: devices(merged(design["switch"][name], 1), name) for name in SWITCHES}
    rows = heights(list(groups.values()))
    return {name: _cell(f"dac6_sw_{name}", group, rows, source) for name, group in groups.items()}
