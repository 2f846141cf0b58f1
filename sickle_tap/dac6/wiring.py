# ------------------------------------------------------------------
# wiring.py   drawn wire resistance of the DAC6 string path
# ------------------------------------------------------------------
# Each net of the string path is drawn as a resistor network from the
# floor plan, with the sheet and contact resistances of the kit's Magic
# technology file (sickle-tap architecture, Section 2.9).
import re
import warnings
from dataclasses import dataclass, field
from functools import lru_cache

import numpy as np
from scipy import sparse
from scipy.sparse import linalg as sparse_linalg

from .. import SickleError
from ..kit import pdk_path

TECH = "libs.tech/magic/sky130A.tech"

# Sheet layers and contacts of the extraction style, by the names
# Magic's technology file gives them
SHEETS = {"li": "allli", "metal1": "allm1", "metal2": "allm2"}
CONTACTS = {"mcon": "mcon", "via1": "m2c", "ndiff": "ndc", "pdiff": "pdc"}

# Cut rules of the GDS output (size and spacing, and the border inside
# the drawn contact), which set the cuts of a drawn contact area
CUTS_UM = {"mcon": (0.0, 0.17, 0.19), "via1": (0.055, 0.15, 0.17), "ndiff": (0.0, 0.17, 0.17),
           "pdiff": (0.0, 0.17, 0.17)}

# The generator's xhigh_po head, from the met1 over it to the end of the
# body, where Magic puts the device's terminal. A resistance extraction
# by Magic (the extraction style of signoff's "rc") of one head of a
# 5.73 um unit read 2.62 ohm and of a 1.41 um unit 10.58 ohm, 15.0 ohm um
# and 14.9 ohm um of width (run at commit 7bd9c59 on the array of the
# refined design, outside CI). The head's contacts are slots, whose
# resistance Magic does not give in the technology file's terms, so the
# head is held at this measured figure and scales with 1 / width.
HEAD_OHM_UM = 15.0


# ==================================================================
# Kit's sheet and contact resistances
# ==================================================================

@dataclass(frozen=True)
class Sheets:
    """Ohms per square of each wiring layer and ohms per cut of each contact."""
    square: dict
    cut: dict

    def wire(self, layer, width_um, length_um):
        if width_um <= 0 or length_um < 0:
            raise SickleError(f"a {layer} wire of {width_um:g} um by {length_um:g} um can't be drawn")
        return self.square[layer] * length_um / width_um

    def contact(self, kind, cuts):
        if cuts < 1:
            raise SickleError(f"a {kind} contact needs at least one cut, not {cuts}")
        return self.cut[kind] / cuts


def cuts(kind, width_um, height_um):
    """Cuts that the GDS output puts in a drawn contact area of this size, at least one."""
    border, size, space = CUTS_UM[kind]

    def along(span):
        return max(1, int((span - 2 * border + space) // (size + space) + 1e-9))

    return along(width_um) * along(height_um)


def parse_sheets(text, where):
    """The sheet and contact resistances of the default variant of the ngspice extraction style."""
    lines = text.splitlines()
    start = next((index for index, line in enumerate(lines) if re.match(r"\s*style\s+ngspice\b", line)), None)
    if start is None:
        raise SickleError(f"{where}: no ngspice extraction style")
    resist, contact = {}, {}
    variants = {"*"}
    for line in lines[start + 1:]:
        words = line.split("#")[0].split()
        if not words:
            continue
        if words[0] == "style":
            break
        if words[0] == "variants":
            variants = {name.strip() for name in " ".join(words[1:]).split(",")}
            continue
        if not ({"*", "()"} & variants):
            continue
        if words[0] == "resist" and len(words) >= 3:
            types = words[1].split("/")[0].strip("()")
            resist.setdefault(types, words[2])
        elif words[0] == "contact" and len(words) >= 3:
            for name in words[1].split(","):
                contact.setdefault(name, words[2])
    found = {}
    for table, names, what in ((resist, SHEETS, "resist"), (contact, CONTACTS, "contact")):
        found[what] = {}
        for ours, theirs in names.items():
            if theirs not in table:
                raise SickleError(f"{where}: the ngspice style gives no {what} line for {theirs}")
            try:
                value = float(table[theirs]) / 1000   # milliohms
            except ValueError:
                raise SickleError(f"{where}: the {what} line for {theirs} reads {table[theirs]!r}, not a number") from None
            if not value > 0:
                raise SickleError(f"{where}: the {what} line for {theirs} gives {value:g} ohm")
            found[what][ours] = value
    return Sheets(found["resist"], found["contact"])


@lru_cache(maxsize=None)
def sheets(path=None):
    path = path or pdk_path(TECH, "the kit's Magic technology file")
    return parse_sheets(path.read_text(), path)


# ==================================================================
# Resistor networks
# ==================================================================

@dataclass
class Network:
    """Resistors between named nodes; effective resistance between two nodes or node sets."""
    name: str
    edges: list = field(default_factory=list)

    def resistor(self, a, b, ohm):
        if not ohm >= 0 or not np.isfinite(ohm):
            raise SickleError(f"{self.name}: a resistor of {ohm!r} ohm between {a} and {b}")
        if a != b:
            self.edges.append((a, b, ohm))

    def nodes(self):
        return {node for a, b, _ in self.edges for node in (a, b)}

    def resistance(self, a, b):
        """Effective resistance between node (or node set) a and node (or node set) b."""
        a_set = set(a) if isinstance(a, (set, frozenset, list)) else {a}
        b_set = set(b) if isinstance(b, (set, frozenset, list)) else {b}
        known = self.nodes()
        for group, what in ((a_set, "first"), (b_set, "second")):
            missing = group - known
            if not group or missing:
                raise SickleError(f"{self.name}: the {what} end {sorted(map(str, missing or group))} is not in the network")
        if a_set & b_set:
            return 0.0

        # Only the part connected to a takes current
        links = {}
        for a_node, b_node, _ in self.edges:
            links.setdefault(a_node, []).append(b_node)
            links.setdefault(b_node, []).append(a_node)
        reached, todo = set(a_set), list(a_set)
        while todo:
            for other in links.get(todo.pop(), ()):
                if other not in reached:
                    reached.add(other)
                    todo.append(other)
        if not b_set & reached:
            raise SickleError(f"{self.name}: no path between {sorted(map(str, a_set))} and {sorted(map(str, b_set))}")
        edges = [edge for edge in self.edges if edge[0] in reached]

        def key(node):
            return "A" if node in a_set else "B" if node in b_set else node

        inner = sorted({key(node) for node in reached} - {"A", "B"}, key=str)
        index = {node: number for number, node in enumerate(inner)}
        size = len(inner)
        rows, columns, values, drive = [], [], [], np.zeros(size)
        into_a = 0.0
        short = 1e-6        # ohm, a wire of no length
        for a_node, b_node, ohm in edges:
            g = 1.0 / max(ohm, short)
            p, q = key(a_node), key(b_node)
            if p == q:
                continue
            for here, there in ((p, q), (q, p)):
                if here in index:
                    rows.append(index[here]), columns.append(index[here]), values.append(g)
                    if there in index:
                        rows.append(index[here]), columns.append(index[there]), values.append(-g)
                    elif there == "A":
                        drive[index[here]] += g
        # A sparse solve, which takes one thread; a dense one took 0.2 s a
        # call on a loaded machine with OpenBLAS's threads
        volts = np.zeros(0)
        if size:
            matrix = sparse.csc_matrix((values, (rows, columns)), shape=(size, size))
            with warnings.catch_warnings():
                warnings.simplefilter("error", sparse_linalg.MatrixRankWarning)
                try:
                    volts = np.atleast_1d(sparse_linalg.spsolve(matrix, drive))
                except (RuntimeError, sparse_linalg.MatrixRankWarning):
                    raise SickleError(f"{self.name}: part of the network floats") from None
            if not np.all(np.isfinite(volts)):
                raise SickleError(f"{self.name}: part of the network floats")

        def voltage(node):
            return 1.0 if node == "A" else 0.0 if node == "B" else volts[index[node]]

        for a_node, b_node, ohm in edges:
            p, q = key(a_node), key(b_node)
            if (p == "A") != (q == "A"):
                other = q if p == "A" else p
                into_a += (1.0 - voltage(other)) / max(ohm, short)
        if not into_a > 0:
            raise SickleError(f"{self.name}: no path between {sorted(map(str, a_set))} and {sorted(map(str, b_set))}")
        return float(1.0 / into_a)

    def branch(self, leaf, one, other):
        """Resistance from `leaf` to the point where the paths from it to `one` and to `other` part, for a
        network that is a tree between the three."""
        return (self.resistance(leaf, one) + self.resistance(leaf, other) - self.resistance(one, other)) / 2


# ==================================================================
# Networks of the drawn block
# ==================================================================

def _um(value_nm):
    return value_nm / 1000


class _Builder:
    """Every net of the string path as a network, from the floor plan, the array and the switch cells."""

    def __init__(self, design, kit=None):
        from .cells import rarray, switch, top
        from . import floorplan as plan_rules
        self.kit = kit or sheets()
        self.rarray, self.switch, self.top, self.rules = rarray, switch, top, plan_rules
        self.plan = top.floorplan(design)
        self.array = rarray.geometry(design)
        groups = {name: switch.devices(table, name) for name, table in switch.tables(design).items()}
        rows = switch.heights(list(groups.values()))
        self.cells = {name: switch.layout(group, rows) for name, group in groups.items()}
        self.rows = rows
        self.nets = {}

    def net(self, name):
        return self.nets.setdefault(name, Network(name))

    def wire(self, net, a, b, layer, width_um, length_um):
        self.net(net).resistor(a, b, self.kit.wire(layer, width_um, abs(length_um)))

    def via(self, net, a, b, kind="via1", width_um=None, height_um=None):
        """A contact of the given size, by default one via1 as the top level draws it."""
        width_um = width_um or _um(self.rules.VIA)
        self.net(net).resistor(a, b, self.kit.contact(kind, cuts(kind, width_um, height_um or width_um)))

    # ------------------------------------------------------------------
    # Resistor array: heads, stubs, tracks, lanes and straps
    # ------------------------------------------------------------------

    def array_nets(self):
        rarray, geometry = self.rarray, self.array
        units, centres = geometry["units"], geometry["centres"]
        unit_y = geometry["unit_y"]
        wire = rarray.WIRE_UM

        def track_y(net, side):
            return rarray.track_position(geometry["tracks_y"], net, side)

        def head_y(unit, side):
            return rarray.head_position(unit_y, unit, side)

        for net in geometry["nets"].values():
            name = net.name
            for column, side in net.ends:
                unit = units[column]
                head = ("head", unit.name, side)
                self.net(name).resistor(("term", unit.name, name), head, HEAD_OHM_UM / unit.width)
                if name == "VP":
                    continue
                x, y, to = centres[column], head_y(unit, side), track_y(net, side)
                self.via(name, head, ("stub", unit.name, side, "foot"), width_um=wire)
                self.wire(name, ("stub", unit.name, side, "foot"), ("stub", unit.name, side, "top"), "metal2", wire,
                          to - y)
                self.via(name, ("stub", unit.name, side, "top"), ("track", side, round(x, 3)), width_um=wire)
            lane_x = geometry["lanes"].get(name)
            for side in net.tracks:
                xs = sorted({round(centres[column], 3) for column, end in net.ends if end == side}
                            | ({round(lane_x, 3)} if lane_x is not None else set()))
                for left, right in zip(xs, xs[1:]):
                    self.wire(name, ("track", side, left), ("track", side, right), "metal1", wire, right - left)
                if lane_x is not None:
                    self.via(name, ("track", side, round(lane_x, 3)), ("lane", side), width_um=wire)
            if lane_x is not None:
                sides = sorted(net.tracks, key=lambda side: track_y(net, side))
                for low, high in zip(sides, sides[1:]):
                    self.wire(name, ("lane", low), ("lane", high), "metal2", wire, track_y(net, high) - track_y(net, low))
                if name in rarray.PORTS:
                    self.wire(name, ("lane", sides[0]), ("lane", "end"), "metal2", wire, track_y(net, sides[0]))

        # Straps: from the pin's middle along the met2 to the via field, through it, to the head
        for name, strap in geometry["straps"].items():
            x0, y0, x1, y1 = strap["box"]
            px0, py0, px1, py1 = strap["pin"]
            vx0, vy0, vx1, vy1 = strap["via"]
            unit = units[strap["column"]]
            side = next(side for column, side in geometry["nets"][name].ends)
            if name == "VN":
                self.wire(name, ("pin", name), ("strap", name), "metal2", y1 - y0, vx0 - (px0 + px1) / 2)
            else:
                self.wire(name, ("pin", name), ("strap", name), "metal2", x1 - x0, (py0 + py1) / 2 - vy1)
            self.via(name, ("strap", name), ("head", unit.name, side), width_um=vx1 - vx0, height_um=vy1 - vy0)

    # ------------------------------------------------------------------
    # Channel under the array and the switch row
    # ------------------------------------------------------------------

    def channel_nets(self):
        plan, rules = self.plan, self.rules
        parts, places = plan["parts"], plan["places"]
        kinds = dict(parts["row"])
        row_top, array_y = plan["row_top"], plan["array_y"]
        wire = _um(rules.WIRE)
        ends = {}
        for instance in parts["switches"]:
            ends[(instance.a, places[instance.name] + parts["columns"][kinds[instance.name]]["A"])] = ("apin", instance.name)
        for name in ("FB", "FT"):
            ends[(name, self.top.riser_x(places, name))] = ("riser", name)
        for net in plan["upper"]:
            if net.name not in self.array["nets"] or net.track is None:
                continue
            y = _um(rules.track_y(row_top, net.track))
            xs = sorted({pin.x for pin in net.pins})
            for left, right in zip(xs, xs[1:]):
                self.wire(net.name, ("channel", left), ("channel", right), "metal1", wire, _um(right - left))
            for pin in net.pins:
                drop = ("drop", pin.x)
                self.via(net.name, ("channel", pin.x), drop)
                if pin.side == "high":
                    self.wire(net.name, drop, ("lane", "end"), "metal2", wire, _um(array_y) - y)
                    continue
                end = ends.get((net.name, pin.x))
                if end is None:
                    raise SickleError(f"the channel pin of {net.name} at x = {pin.x} nm is no switch or riser")
                self.wire(net.name, drop, ("drop", pin.x, "foot"), "metal2", wire, y - _um(pin.start))
                self.via(net.name, ("drop", pin.x, "foot"), end)

    # ------------------------------------------------------------------
    # Risers, B rails and the bottom and top switch cells
    # ------------------------------------------------------------------

    def switch_nets(self):
        plan, rules, switch = self.plan, self.rules, self.switch
        parts, places = plan["parts"], plan["places"]
        kinds = dict(parts["row"])
        row_y, row_top = plan["row_y"], plan["row_top"]
        grid = rules.GRID_NM
        b_y = row_y + self.rows["b"] * grid
        rails = {"FB": [], "FT": []}
        for name in rails:
            x = self.top.riser_x(places, name)
            self.wire(name, ("riser", name), ("riser", name, "foot"), "metal1", _um(rules.WIRE),
                      _um(row_top - rules.PIN_VIA - b_y))
            self.via(name, ("riser", name, "foot"), ("rail", x))
            rails[name].append(x)
        column, bar, rail = switch.COLUMN_UM, switch.BAR_UM, switch.RAIL_UM
        cell_via = switch.VIA_UM
        for instance in parts["switches"]:
            if instance.b not in rails:
                continue
            side = "bot" if instance.b == "FB" else "top"
            segment = int(instance.en[len("CY"):])
            points = self.cells[kinds[instance.name]].points
            x0 = places[instance.name]

            def at(value):
                return _um(x0 + value * grid)

            def up(value):
                return _um(row_y + value * grid)

            link = x0 + points["link_x"] * grid
            rails[instance.b].append(link)
            a_net, b_net = instance.a, instance.b
            pin_y = _um(row_top - rules.PIN_VIA)
            # A column from the pin down past each device's A bar
            stops = sorted(((up(device["a_y"]), kind) for kind, device in points["devices"].items()), reverse=True)
            last, last_y = ("apin", instance.name), pin_y
            for y, kind in stops:
                node = ("acolumn", instance.name, kind)
                self.wire(a_net, last, node, "metal1", column, last_y - y)
                last, last_y = node, y
            # One via joins the B rail to the link column
            self.via(b_net, ("rail", link), ("link", instance.name), width_um=cell_via)
            for kind, device in points["devices"].items():
                b_bar_y = up(device["b_y"])
                self.via(a_net, ("acolumn", instance.name, kind), ("abar", instance.name, kind, points["a_x"]),
                         width_um=cell_via)
                self._bar(a_net, instance.name, kind, "abar", points["a_x"], device["a"], bar, at, device,
                          ("switch", side, segment, "a"), cell_via)
                # B: link column, bar, contacts
                self.wire(b_net, ("link", instance.name), ("lcolumn", instance.name, kind), "metal1", column,
                          b_bar_y - _um(b_y))
                self.via(b_net, ("lcolumn", instance.name, kind), ("bbar", instance.name, kind, points["link_x"]),
                         width_um=cell_via)
                self._bar(b_net, instance.name, kind, "bbar", points["link_x"], device["b"], bar, at, device,
                          ("switch", side, segment, "b"), cell_via)
        for name, xs in rails.items():
            xs = sorted(set(xs))
            for left, right in zip(xs, xs[1:]):
                self.wire(name, ("rail", left), ("rail", right), "metal2", rail, _um(right - left))

    def _bar(self, net, instance, kind, prefix, start, contacts, bar, at, device, end, cell_via):
        """A met2 bar from its column to the device's contact columns, and each column's contact stack."""
        xs = sorted({start, *contacts})
        for left, right in zip(xs, xs[1:]):
            self.wire(net, (prefix, instance, kind, left), (prefix, instance, kind, right), "metal2", bar,
                      at(right) - at(left))
        length = device["width"] * self.rules.GRID_NM / 1000 - 2 * CONTACT_INSET_UM
        diffusion = "ndiff" if kind == "nfet" else "pdiff"
        stack = (self.kit.contact("mcon", cuts("mcon", CONTACT_WIDTH_UM, length))
                 + self.kit.contact(diffusion, cuts(diffusion, CONTACT_WIDTH_UM, length)))
        for x in contacts:
            node = (prefix, instance, kind, x, "contact")
            self.via(net, (prefix, instance, kind, x), node, width_um=cell_via)
            self.net(net).resistor(node, end, stack)

    def build(self):
        self.array_nets()
        self.channel_nets()
        self.switch_nets()
        return self.nets


# The generator's source and drain contact columns are 0.17 um wide and
# end 0.06 um inside the finger's width.
CONTACT_WIDTH_UM = 0.17
CONTACT_INSET_UM = 0.06


def networks(design, kit=None):
    """The network of every net of the string path: VN, C1 to C8, VP, FB, F1 to F7, FT and the joins."""
    return _Builder(design, kit).build()


# ==================================================================
# Series resistances of the string equations
# ==================================================================

SEGMENTS = 8


@dataclass(frozen=True)
class Wires:
    """Wire resistance in series with each element of the string equations, in ohms.

    coarse[m] adds to coarse unit m between the taps Cm and Cm+1, rx to
    Rx with the VP strap, vn lies between the VN pin and tap C0. With
    segment m selected, bottom[m] adds to the bottom switch (the coarse
    tap wire, the switch's own wiring and FB up to where the fine switch
    of F0 leaves it), top[m] to the top switch (the coarse tap wire and
    all of FT), and fine[m][k] to fine resistor k between the points
    where the fine switches of Fk and Fk+1 leave the string.
    """
    vn: float
    rx: float
    coarse: tuple
    bottom: tuple
    top: tuple
    fine: tuple

    def branch(self, m):
        """The whole wiring of the fine branch of segment m: FB, FT, the coarse tap wires and the joins."""
        return self.bottom[m] + self.top[m] + sum(self.fine[m])

    def compensated(self):
        """Mean wiring over the segments that the sizing takes out of r (each of r0 to r6) and out of r7."""
        steps = [float(np.mean([self.fine[m][k] for m in range(SEGMENTS)])) for k in range(SEGMENTS)]
        r7 = float(np.mean([self.bottom[m] + self.top[m] for m in range(SEGMENTS)])) + steps[7]
        return float(np.mean(steps[:7])), r7


def _chain(design):
    """Units of the coarse string and of each fine resistor, in series order, with their nets."""
    from .cells import rarray
    coarse, fine = rarray.strings(design)
    pieces = [design["string"]["fine_units"]] * 7 + [design["string"]["r7_pieces"]]
    resistors, start = [], 0
    for count in pieces:
        resistors.append(fine[start:start + count])
        start += count
    return coarse, resistors


def string_wires(design, nets=None):
    """The series wire resistances of the drawn block (Wires), from the networks of its nets."""
    nets = nets or networks(design)
    coarse, fine = _chain(design)

    def term(unit, net):
        return ("term", unit.name, net)

    def tap(m):
        return "VN" if m == 0 else f"C{m}"

    # Coarse taps: where each tap's switches leave the coarse string
    below, above, split = [], [], []
    for m in range(SEGMENTS + 1):
        net = nets[tap(m)]
        lower = ("pin", "VN") if m == 0 else term(coarse[m - 1], tap(m))
        upper = term(coarse[m], tap(m))
        leaf = ("switch", "bot", m, "a") if m < SEGMENTS else ("switch", "top", m - 1, "a")
        below.append(net.branch(lower, upper, leaf))
        above.append(net.branch(upper, lower, leaf))
        split.append((lower, upper))
    vn = below[0]
    coarse_wire = [above[m] + below[m + 1] for m in range(SEGMENTS)]
    rx = above[SEGMENTS] + nets["VP"].resistance(term(coarse[SEGMENTS], "VP"), ("pin", "VP"))

    def switch_leg(m, side):
        net = nets[tap(m if side == "bot" else m + 1)]
        lower, upper = split[m if side == "bot" else m + 1]
        return net.branch(("switch", side, m, "a"), lower, upper)

    # Fine taps: where each fine switch leaves the fine string
    fine_wire = [[0.0] * SEGMENTS for _ in range(SEGMENTS)]
    bottom, top = [], []
    first, last = fine[0][0], fine[SEGMENTS - 1][-1]
    for m in range(SEGMENTS):
        leg = ("switch", "bot", m, "b")
        fb = nets["FB"]
        bottom.append(switch_leg(m, "bot") + fb.branch(leg, term(first, "FB"), ("apin", "XF0")))
        fine_wire[m][0] += fb.branch(term(first, "FB"), leg, ("apin", "XF0"))
        top.append(switch_leg(m, "top") + nets["FT"].resistance(term(last, "FT"), ("switch", "top", m, "b")))
    for k in range(1, SEGMENTS):
        net = nets[f"F{k}"]
        lower, upper = term(fine[k - 1][-1], f"F{k}"), term(fine[k][0], f"F{k}")
        down = net.branch(lower, upper, ("apin", f"XF{k}"))
        up = net.branch(upper, lower, ("apin", f"XF{k}"))
        for m in range(SEGMENTS):
            fine_wire[m][k - 1] += down
            fine_wire[m][k] += up
    for k, units in enumerate(fine):
        for low, high in zip(units, units[1:]):
            join = low.high
            value = nets[join].resistance(term(low, join), term(high, join))
            for m in range(SEGMENTS):
                fine_wire[m][k] += value
    return Wires(float(vn), float(rx), tuple(map(float, coarse_wire)), tuple(map(float, bottom)), tuple(map(float, top)),
                 tuple(tuple(map(float, row)) for row in fine_wire))


# ==================================================================
# What a netlist holds
# ==================================================================

def wire_resistors(text, cell="dac6"):
    """Resistor elements inside the subcircuit `cell` of a SPICE netlist: the extraction's wire resistance.

    The kit's resistors are subcircuits (X lines), so an R line is a
    wire. A netlist without the subcircuit can't say and is refused.
    """
    count, inside, found = 0, False, False
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower():
            inside = found = True
        elif head == ".ends" and inside:
            inside = False
        elif inside and head.startswith("r"):
            count += 1
    if not found:
        raise SickleError(f"the netlist holds no subcircuit {cell}")
    return count


def for_netlist(design, text, cell="dac6"):
    """The drawn wiring where the netlist holds wire resistance, None where it holds none, and the count."""
    count = wire_resistors(text, cell)
    return (string_wires(design) if count else None), count
