# ------------------------------------------------------------------
# cells/__init__.py   registry of the generated DAC6 cells
# ------------------------------------------------------------------
from dataclasses import dataclass


@dataclass(frozen=True)
class Cell:
    name: str
    ports: tuple
    schematic: str
    layout: str


def cells(design):
    """Every central cell of the design, with its schematic netlist and its Magic Tcl body."""
    from . import decoder, rarray, switch
    found = []
    for module in (rarray, switch, decoder):
        found.extend(module.cells(design))
    return found
