# ------------------------------------------------------------------
# symbol.py   xschem symbol of the dac6 cell
# ------------------------------------------------------------------
from pathlib import Path

from .. import SickleError
from .cells import top
from ..templates import render

PITCH = 20
STUB = 20
HALF_WIDTH = 100
PIN_BOX = 2.5
SUPPLIES_TOP = ("VP", "VDD")
SUPPLIES_BOTTOM = ("VN", "VSS")


def pins(ports=top.PORTS, directions=top.DIRECTIONS):
    """Each port with its side, its end point and its stub, in the order of the subcircuit."""
    missing = [port for port in ports if directions.get(port) not in ("in", "out", "inout")]
    if missing:
        raise SickleError(f"no direction of in, out or inout for port {', '.join(missing)}")
    inputs = [port for port in ports if directions[port] == "in"]
    outputs = [port for port in ports if directions[port] == "out"]
    top_side = [port for port in ports if port in SUPPLIES_TOP]
    bottom_side = [port for port in ports if port in SUPPLIES_BOTTOM]
    others = [port for port in ports if directions[port] == "inout" and port not in SUPPLIES_TOP + SUPPLIES_BOTTOM]
    if others:
        raise SickleError(f"port {', '.join(others)} is inout but no supply; the symbol has no side for it")
    half_height = PITCH * (max(len(inputs), len(outputs)) + 1) // 2

    # Inputs down the left edge, outputs down the right, supplies on top and bottom
    places = {}
    for side, names, x in (("left", inputs, -HALF_WIDTH - STUB), ("right", outputs, HALF_WIDTH + STUB)):
        start = -PITCH * (len(names) - 1) // 2
        for index, name in enumerate(names):
            places[name] = (side, x, start + index * PITCH)
    for side, names, y in (("top", top_side, -half_height - STUB), ("bottom", bottom_side, half_height + STUB)):
        start = -2 * PITCH * (len(names) - 1) // 2
        for index, name in enumerate(names):
            places[name] = (side, start + index * 2 * PITCH, y)

    found = []
    for number, name in enumerate(ports, start=1):
        side, x, y = places[name]
        inner = {"left": (x + STUB, y), "right": (x - STUB, y), "top": (x, y + STUB), "bottom": (x, y - STUB)}[side]
        found.append({"name": name, "dir": directions[name], "number": number, "side": side, "x": x, "y": y,
                      "inner": inner})
    return found, half_height


def text():
    found, half_height = pins()
    return render("dac6/dac6.sym.j2", cell=top.NAME, pins=found, half_width=HALF_WIDTH, half_height=half_height,
                  box=PIN_BOX)


def write(folder):
    path = Path(folder) / f"{top.NAME}.sym"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text())
    return path
