# ------------------------------------------------------------------
# decoder.py   1-of-8 decoder dac6_dec8, netlist and layout
# ------------------------------------------------------------------
from dataclasses import dataclass, field

from ... import SickleError
from ...templates import render
from . import Cell

NAME = "dac6_dec8"
DRIVER = "dac6_drv"
DRIVER_PORTS = ("A", "Y", "VDD", "VSS")
BITS = 3
CODES = 1 << BITS
INPUTS = tuple(f"A{bit}" for bit in range(BITS))
PORTS = INPUTS + tuple(f"Y{code}" for code in range(CODES)) + tuple(f"YB{code}" for code in range(CODES)) + ("VDD", "VSS")
TRACKS = tuple(name for bit in range(BITS) for name in (f"A{bit}", f"A{bit}B"))

# ==================================================================
# Rules and generator offsets, nm
# ==================================================================
# The offsets follow sky130::mos_device in the kit's sky130A.tcl for one
# finger without a guard ring. Each device is placed by its measured
# gate, so only contact, pad and n-well positions rest on them.

UNIT_NM            = 5
SIZE_GRID_NM       = 10
GATE_TO_CONTACT    = 145
DIFF_EXTENSION     = 290
POLY_EXTENSION     = 130
GATE_TO_POLYCONT   = 275
CONTACT            = 170
LI_OVER_CONTACT    = 80
LI_BEYOND_DIFF     = 20
POLY_SURROUND      = 80
METAL_OVER_CONTACT = 30
DIFF_SPACE         = 280
WELL_OVER_DIFF     = 180
WELL_TO_NDIFF      = 340
TAP_HEIGHT         = 340
TAP_PITCH          = 500
RAIL_WIDTH         = 480
METAL_SPACE        = 140
PAD                = 320
VIA                = 260
WIRE               = 140
LINK               = 230
STRAP              = 170
STRAP_GAP          = 185
TRACK_PITCH        = PAD + METAL_SPACE


@dataclass
class Drawing:
    name: str
    devices: list = field(default_factory=list)
    rects: list = field(default_factory=list)
    instances: list = field(default_factory=list)
    labels: list = field(default_factory=list)

    def rect(self, layer, x0, y0, x1, y1):
        self.rects.append((layer, min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def square(self, layer, x, y, size, height=None):
        height = size if height is None else height
        self.rect(layer, x - size // 2, y - height // 2, x + size - size // 2, y + height - height // 2)

    def stack(self, x, y, top="metal2"):
        self.square("mcon", x, y, CONTACT)
        self.square("metal1", x, y, PAD)
        if top == "metal2":
            self.via(x, y)

    def lift(self, dy):
        self.rects = [(layer, x0, y0 + dy, x1, y1 + dy) for layer, x0, y0, x1, y1 in self.rects]
        self.instances = [(cell, name, x, y + dy) for cell, name, x, y in self.instances]
        self.labels = [(name, layer, (x0, y0 + dy, x1, y1 + dy)) for name, layer, (x0, y0, x1, y1) in self.labels]

    def via(self, x, y):
        self.square("metal1", x, y, PAD)
        self.square("via1", x, y, VIA)
        self.square("metal2", x, y, PAD)


def _nm(value_um, what):
    value = round(value_um * 1000)
    if abs(value - value_um * 1000) > 1e-6 or value % SIZE_GRID_NM:
        raise SickleError(f"[logic] {what} = {value_um} um is off the {SIZE_GRID_NM} nm grid the layout needs")
    return value


def _middle(low, high):
    return (low + high) // (2 * UNIT_NM) * UNIT_NM


# ==================================================================
# Floor plan
# ==================================================================

class Plan:
    """Row geometry of one decoder, every figure in nm from the VSS rail centre."""

    def __init__(self, logic):
        self.n_w, self.n_l = _nm(logic["n_w_um"], "n_w_um"), _nm(logic["n_l_um"], "n_l_um")
        self.p_w, self.p_l = _nm(logic["p_w_um"], "p_w_um"), _nm(logic["p_l_um"], "p_l_um")

        self.n_contact = self.n_l // 2 + GATE_TO_CONTACT
        self.p_contact = self.p_l // 2 + GATE_TO_CONTACT
        self.pitch = max(self.n_l, self.p_l) + 2 * DIFF_EXTENSION + DIFF_SPACE
        self.pad_half = max(self.n_l - 2 * POLY_SURROUND, CONTACT) // 2 + LI_OVER_CONTACT

        self.n_bottom = TAP_HEIGHT // 2 + DIFF_SPACE
        self.n_top = self.n_bottom + self.n_w
        self.n_centre = _middle(self.n_bottom, self.n_top)
        self.middle = self.n_top + GATE_TO_POLYCONT
        # The pfet generator draws its n-well past the poly ends of the gate,
        # so that well, not the diffusion, sets the gap to the nfet.
        self.p_bottom = self.n_top + WELL_TO_NDIFF + WELL_OVER_DIFF + POLY_EXTENSION
        self.p_top = self.p_bottom + self.p_w
        self.p_centre = _middle(self.p_bottom, self.p_top)
        self.vdd = self.p_top + DIFF_SPACE + TAP_HEIGHT // 2
        self.well_bottom = self.p_bottom - POLY_EXTENSION - WELL_OVER_DIFF
        self.well_top = self.vdd + TAP_HEIGHT // 2 + WELL_OVER_DIFF
        self.top = max(self.well_top, self.vdd + RAIL_WIDTH // 2)

        self.track_y = {name: -(RAIL_WIDTH // 2 + METAL_SPACE + PAD // 2) - index * TRACK_PITCH
                        for index, name in enumerate(TRACKS)}
        self.bottom = min(self.track_y.values()) - PAD // 2

        self.margin = WELL_OVER_DIFF + self.p_l // 2 + DIFF_EXTENSION - self.pitch // 2
        self.columns = BITS + CODES * 4
        self.width = 2 * self.margin + self.columns * self.pitch

    def column(self, index):
        return self.margin + index * self.pitch


# ==================================================================
# Gate cells
# ==================================================================

def _device(drawing, kind, name, x, y, width, length, contact):
    drawing.devices.append({"generator": f"sky130_fd_pr__{kind}_01v8", "gate": kind, "name": name,
                            "x": x, "y": y, "w": width / 1000, "l": length / 1000, "topc": int(contact)})


def _column(drawing, plan, suffix, gate):
    """One nfet under one pfet on a shared gate, with its poly contact between them."""
    _device(drawing, "nfet", f"MN{suffix}", gate, plan.n_centre, plan.n_w, plan.n_l, True)
    _device(drawing, "pfet", f"MP{suffix}", gate, plan.p_centre, plan.p_w, plan.p_l, False)
    drawing.rect("poly", gate - plan.p_l // 2, plan.middle, gate + plan.p_l - plan.p_l // 2,
                 plan.p_bottom - POLY_EXTENSION)


def _n_contact(plan, x):
    return (x - CONTACT // 2, plan.n_bottom - LI_BEYOND_DIFF, x + CONTACT // 2, plan.n_top + LI_BEYOND_DIFF)


def _p_contact(plan, x):
    return (x - CONTACT // 2, plan.p_bottom - LI_BEYOND_DIFF, x + CONTACT // 2, plan.p_top + LI_BEYOND_DIFF)


def inverter(plan):
    drawing = Drawing("dac6_inv")
    gate = plan.pitch // 2
    _column(drawing, plan, "", gate)

    # rails
    x0, _, x1, _ = _n_contact(plan, gate + plan.n_contact)
    drawing.rect("locali", x0, 0, x1, plan.n_bottom)
    x0, _, x1, _ = _p_contact(plan, gate + plan.p_contact)
    drawing.rect("locali", x0, plan.p_top, x1, plan.vdd)

    # output strap
    strap = gate - plan.pad_half - STRAP_GAP
    _, y0, x1, y1 = _n_contact(plan, gate - plan.n_contact)
    drawing.rect("locali", strap - STRAP, y0, x1, y1)
    _, y0, x1, y1 = _p_contact(plan, gate - plan.p_contact)
    drawing.rect("locali", strap - STRAP, y0, x1, y1)
    drawing.rect("locali", strap - STRAP, plan.n_bottom - LI_BEYOND_DIFF, strap, plan.p_top + LI_BEYOND_DIFF)
    drawing.stack(strap - STRAP // 2, plan.p_centre)

    # input
    drawing.stack(gate, plan.middle, top="metal1")
    return drawing, {"in": (gate, plan.middle), "out": (strap - STRAP // 2, plan.p_centre)}


def nand3(plan):
    drawing = Drawing("dac6_nand3")
    gates = [plan.pitch // 2 + index * plan.pitch for index in range(3)]
    for index, gate in enumerate(gates):
        _column(drawing, plan, str(index + 1), gate)

    # series nfets
    x0, _, x1, _ = _n_contact(plan, gates[0] - plan.n_contact)
    drawing.rect("locali", x0, 0, x1, plan.n_bottom)
    for left, right in zip(gates, gates[1:]):
        x0, y0, _, y1 = _n_contact(plan, left + plan.n_contact)
        _, _, x1, _ = _n_contact(plan, right - plan.n_contact)
        drawing.rect("locali", x0, y0, x1, y1)

    # parallel pfets
    x0, _, x1, _ = _p_contact(plan, gates[0] - plan.p_contact)
    drawing.rect("locali", x0, plan.p_top, x1, plan.vdd)
    x0, y0, _, y1 = _p_contact(plan, gates[0] + plan.p_contact)
    _, _, x1, _ = _p_contact(plan, gates[1] - plan.p_contact)
    drawing.rect("locali", x0, y0, x1, y1)
    shared = _middle(gates[0], gates[1])
    x0, y0, _, _ = _p_contact(plan, gates[1] + plan.p_contact)
    _, _, x1, _ = _p_contact(plan, gates[2] - plan.p_contact)
    drawing.rect("locali", x0, y0, x1, plan.vdd)

    # output
    drain_n, drain_p = gates[2] + plan.n_contact, gates[2] + plan.p_contact
    drawing.square("mcon", drain_n, plan.n_centre, CONTACT)
    drawing.square("mcon", drain_p, plan.p_centre, CONTACT)
    drawing.square("mcon", shared, plan.p_centre, CONTACT)
    column = (min(drain_n, drain_p) - CONTACT // 2 - METAL_OVER_CONTACT,
              max(drain_n, drain_p) + CONTACT // 2 + METAL_OVER_CONTACT)
    drawing.rect("metal1", column[0], plan.n_centre - PAD // 2, column[1], plan.p_centre + PAD // 2)
    drawing.rect("metal1", shared - PAD // 2, plan.p_centre - PAD // 2, column[1], plan.p_centre + PAD // 2)
    output = _middle(*column)
    drawing.via(output, plan.p_centre)

    # inputs, each taken to a via between columns
    inputs = []
    for gate in gates:
        x = gate - plan.pitch // 2
        drawing.rect("locali", x - CONTACT // 2, plan.middle - CONTACT // 2, gate, plan.middle + CONTACT // 2)
        drawing.stack(x, plan.middle)
        inputs.append((x, plan.middle))
    return drawing, {"inputs": inputs, "out": (output, plan.p_centre), "link": (column[0], plan.middle)}


def _rails(top, plan, width):
    """Supply rails with their taps and the n-well, across a row of the given width."""
    for name, y, diff, cut in (("VSS", 0, "psubdiff", "psc"), ("VDD", plan.vdd, "nsubdiff", "nsc")):
        top.rect("metal1", 0, y - RAIL_WIDTH // 2, width, y + RAIL_WIDTH // 2)
        top.labels.append((name, "metal1", (0, y - RAIL_WIDTH // 2, PAD, y + RAIL_WIDTH // 2)))
        start, end = WELL_OVER_DIFF, width - WELL_OVER_DIFF
        top.rect(diff, start, y - TAP_HEIGHT // 2, end, y + TAP_HEIGHT // 2)
        top.rect("locali", start, y - CONTACT // 2, end, y + CONTACT // 2)
        for x in range(start + TAP_PITCH // 2, end - CONTACT, TAP_PITCH):
            top.square(cut, x, y, CONTACT)
            top.square("mcon", x, y, CONTACT)
    top.rect("nwell", 0, plan.well_bottom, width, plan.well_top)


# ==================================================================
# Decoder
# ==================================================================

def layout(design):
    plan = Plan(design["logic"])
    inv, inv_pins = inverter(plan)
    nand, nand_pins = nand3(plan)
    top = Drawing(NAME)
    drops = []

    # input inverters
    for bit in range(BITS):
        x = plan.column(bit)
        top.instances.append(("dac6_inv", f"XI{bit}", x, 0))
        gate_x, gate_y = inv_pins["in"]
        top.via(x + gate_x, gate_y)
        drops.append((x + gate_x, gate_y, f"A{bit}"))
        out_x, out_y = inv_pins["out"]
        drops.append((x + out_x, out_y, f"A{bit}B"))

    # one NAND3 and one inverter per code
    outputs = {}
    for code in range(CODES):
        x = plan.column(BITS + 4 * code)
        top.instances.append(("dac6_nand3", f"XN{code}", x, 0))
        for bit, (pin_x, pin_y) in enumerate(nand_pins["inputs"]):
            drops.append((x + pin_x, pin_y, f"A{bit}" if code >> bit & 1 else f"A{bit}B"))
        outputs[f"YB{code}"] = (x + nand_pins["out"][0], nand_pins["out"][1])

        inv_x = plan.column(BITS + 4 * code + 3)
        top.instances.append(("dac6_inv", f"XO{code}", inv_x, 0))
        link_x, link_y = nand_pins["link"]
        top.rect("metal1", x + link_x, link_y - LINK // 2, inv_x + inv_pins["in"][0] + PAD // 2, link_y + LINK // 2)
        outputs[f"Y{code}"] = (inv_x + inv_pins["out"][0], inv_pins["out"][1])

    # address channel
    ends = {name: [] for name in TRACKS}
    for x, y, name in drops:
        track = plan.track_y[name]
        top.rect("metal2", x - WIRE // 2, track, x + WIRE - WIRE // 2, y)
        top.via(x, track)
        ends[name].append(x)
    for name in TRACKS:
        start = 0 if name in INPUTS else min(ends[name]) - PAD // 2
        y = plan.track_y[name]
        top.rect("metal1", start, y - PAD // 2, max(ends[name]) + PAD // 2, y + PAD // 2)
    for name in INPUTS:
        y = plan.track_y[name]
        top.labels.append((name, "metal1", (0, y - PAD // 2, PAD, y + PAD // 2)))

    # outputs on the top edge
    for name, (x, y) in outputs.items():
        top.rect("metal2", x - WIRE // 2, y, x + WIRE - WIRE // 2, plan.top)
        top.labels.append((name, "metal2", (x - WIRE // 2, plan.top - PAD, x + WIRE - WIRE // 2, plan.top)))

    _rails(top, plan, plan.width)

    # lower-left corner to the origin
    lift = -plan.bottom
    top.lift(lift)
    pins = {name: (x, plan.top + lift) for name, (x, _) in outputs.items()}
    pins.update({name: (0, plan.track_y[name] + lift) for name in INPUTS})
    pins.update({"VSS": (0, lift), "VDD": (0, plan.vdd + lift)})
    return plan, [inv, nand], top, pins


def driver(design):
    """One inverter on the decoder's rows, the driver of HIZ_N, drawn flat."""
    plan = Plan(design["logic"])
    inv, inv_pins = inverter(plan)
    top = Drawing(DRIVER)
    x = plan.column(0)
    top.devices = [{**device, "x": device["x"] + x} for device in inv.devices]
    top.rects = [(layer, x0 + x, y0, x1 + x, y1) for layer, x0, y0, x1, y1 in inv.rects]
    width = 2 * plan.margin + 2 * plan.pitch

    # The input is taken one pitch right of the gate, so that the two
    # pins can rise side by side in met2.
    gate_x, gate_y = inv_pins["in"]
    input_x = x + gate_x + plan.pitch
    top.rect("metal1", x + gate_x, gate_y - PAD // 2, input_x, gate_y + PAD // 2)
    top.via(input_x, gate_y)
    out_x, out_y = inv_pins["out"]
    pins = {"A": (input_x, gate_y), "Y": (x + out_x, out_y)}
    for name, (pin_x, pin_y) in pins.items():
        top.labels.append((name, "metal2", (pin_x - PAD // 2, pin_y - PAD // 2, pin_x + PAD // 2, pin_y + PAD // 2)))
    _rails(top, plan, width)

    # Same rail heights as the decoder, so the two abut
    lift = -plan.bottom
    top.lift(lift)
    top.devices = [{**device, "y": device["y"] + lift} for device in top.devices]
    pins = {name: (pin_x, pin_y + lift) for name, (pin_x, pin_y) in pins.items()}
    pins.update({"VSS": (0, lift), "VDD": (0, plan.vdd + lift)})
    return plan, top, pins, width


def outline(design):
    """Width, height and pin centres on the cell's edges, in um from its lower-left corner."""
    plan, _, _, pins = layout(design)
    return (plan.width / 1000, (plan.top - plan.bottom) / 1000,
            {name: (x / 1000, y / 1000) for name, (x, y) in pins.items()})


# ==================================================================
# Views
# ==================================================================

def _units(drawing):
    def scale(value):
        if value % UNIT_NM:
            raise SickleError(f"{drawing.name}: {value} nm is off Magic's {UNIT_NM} nm grid")
        return value // UNIT_NM
    return {
        "name": drawing.name,
        "devices": [{**device, "x": scale(device["x"]), "y": scale(device["y"])} for device in drawing.devices],
        "rects": [(layer, *map(scale, box)) for layer, *box in drawing.rects],
        "instances": [(cell, name, scale(x), scale(y)) for cell, name, x, y in drawing.instances],
        "labels": [(name, layer, tuple(map(scale, box))) for name, layer, box in drawing.labels],
    }


def schematic(design, source):
    logic = design["logic"]
    codes = [{"code": code, "inputs": [f"A{bit}" if code >> bit & 1 else f"A{bit}B" for bit in range(BITS)]}
             for code in range(CODES)]
    return render(f"dac6/{NAME}.spice.j2", cell=NAME, source=source, ports=PORTS, bits=BITS, codes=codes,
                  n_w=logic["n_w_um"], n_l=logic["n_l_um"], p_w=logic["p_w_um"], p_l=logic["p_l_um"])


def cells(design, source):
    plan, subcells, top, pins = layout(design)
    ports = {name: index + 1 for index, name in enumerate(PORTS)}
    tcl = render(f"dac6/{NAME}.tcl.j2", subcells=[_units(cell) for cell in subcells], top=_units(top), ports=ports)
    _, drv, _, _ = driver(design)
    logic = design["logic"]
    drv_tcl = render(f"dac6/{NAME}.tcl.j2", subcells=[], top=_units(drv),
                     ports={name: index + 1 for index, name in enumerate(DRIVER_PORTS)})
    drv_spice = render(f"dac6/{DRIVER}.spice.j2", cell=DRIVER, source=source, ports=DRIVER_PORTS,
                       n_w=logic["n_w_um"], n_l=logic["n_l_um"], p_w=logic["p_w_um"], p_l=logic["p_l_um"])
    return [Cell(NAME, PORTS, schematic(design, source), tcl), Cell(DRIVER, DRIVER_PORTS, drv_spice, drv_tcl)]
