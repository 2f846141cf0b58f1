# ------------------------------------------------------------------
# cells/__init__.py   registry of the generated DAC6 cells
# ------------------------------------------------------------------
import importlib
from dataclasses import dataclass

MODULES = {"dac6_rarray": "rarray", "dac6_sw": "switch", "dac6_dec": "decoder"}


@dataclass(frozen=True)
class Cell:
    name: str
    ports: tuple
    schematic: str
    layout: str


def cells(design, only=()):
    """The central cells with their schematic netlists and Magic Tcl bodies, all or those named."""
    found = []
    for prefix, module in MODULES.items():
        if only and not any(name.startswith(prefix) for name in only):
            continue
        found.extend(importlib.import_module(f"{__name__}.{module}").cells(design))
    return found
