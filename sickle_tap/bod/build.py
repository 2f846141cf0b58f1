# ------------------------------------------------------------------
# build.py   bod_cmp netlist, Magic Tcl and GDS
# ------------------------------------------------------------------
from pathlib import Path

from . import cells, design as design_file
from .. import magic
from ..magic import Cell


def cell(design, source):
    """bod_cmp with its schematic netlist, which names `source` as its origin, and its Magic Tcl body."""
    return Cell(cells.NAME, cells.PORTS, cells.schematic(design, source), cells.layout(design))


def build(design_path, cells_folder="cells", build_folder="build", workers=1):
    """cells/bod_cmp.spice, and build/tcl/bod_cmp.tcl, build/mag/bod_cmp/ and build/gds/bod_cmp.gds from it."""
    design = design_file.load(design_path)
    comparator = cell(design, str(design_path))
    folder = Path(cells_folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / f"{comparator.name}.spice"
    netlist.write_text(comparator.schematic)
    print(f"wrote {netlist}", flush=True)

    # One cell, so `workers` has nothing to share out
    gds = magic.layout(comparator, Path(build_folder))
    width, height = magic.bbox(comparator.name, build_folder)
    print(f"wrote {gds} ({width:.2f} um x {height:.2f} um, {width * height:,.0f} um2)", flush=True)
    return comparator
