# ------------------------------------------------------------------
# cells/__init__.py   registry of the generated DAC6 cells
# ------------------------------------------------------------------
import importlib

from ...magic import Cell

TOP = "dac6"
MODULES = {"rarray": ("dac6_rarray",), "switch": ("dac6_sw",), "decoder": ("dac6_dec", "dac6_drv"), "top": (TOP,)}


def _named(prefix, name):
    return name == prefix if prefix == TOP else name.startswith(prefix)


def cells(design, source, only=()):
    """The DAC6 cells with their schematic netlists, which name `source` as their origin, and Magic Tcl bodies,
    all or those named."""
    found = []
    for module, prefixes in MODULES.items():
        if only and not any(_named(prefix, name) for prefix in prefixes for name in only):
            continue
        found.extend(importlib.import_module(f"{__name__}.{module}").cells(design, source))
    return found
