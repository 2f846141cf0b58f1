# ------------------------------------------------------------------
# test_build.py   Magic layout runs of the build step
# ------------------------------------------------------------------
import shutil
import tomllib

import pytest

from conftest import DESIGN, ROOT, ngspice, printed, SOURCE
from sickle_tap import kit
from sickle_tap.dac6 import build, design as design_file
from sickle_tap.dac6.cells import cells as registry


def shapes(folder, cell):
    """Every line of a .mag file but its timestamp, and the cells it uses."""
    lines = (folder / f"{cell}.mag").read_text().splitlines()
    return sorted(line for line in lines if not line.startswith("timestamp"))


def test_second_build_replaces_the_first(tmp_path):
    # A .mag left by an earlier build of other sizes must not be loaded
    # and painted over.
    if shutil.which("magic") is None:
        pytest.fail("magic is not on PATH")
    wider = design_file.load(DESIGN)
    wider["logic"]["n_w_um"] = 1.0
    path = tmp_path / "wider.toml"
    design_file.write(path, wider, "tests/test_build.py")
    build.build(path, tmp_path / "cells", tmp_path / "reused", 1, ["dac6_dec8"])
    build.build(DESIGN, tmp_path / "cells", tmp_path / "reused", 1, ["dac6_dec8"])
    build.build(DESIGN, tmp_path / "cells", tmp_path / "fresh", 1, ["dac6_dec8"])
    for cell in ("dac6_dec8", "dac6_inv", "dac6_nand3"):
        reused, fresh = (tmp_path / kind / "mag" / "dac6_dec8" for kind in ("reused", "fresh"))
        assert shapes(reused, cell) == shapes(fresh, cell)


def test_switch_bench_holds_the_widest_group(tmp_path):
    design = design_file.load(DESIGN)
    design["switch"]["bot"]["per_tap"] = [1, 1, 2, 3, 5, 2, 1, 1]
    design["switch"]["top"]["per_tap"] = [1, 1, 1, 3, 4, 4, 2, 1]
    path, _ = build.benches(design_file.check(design), tmp_path, SOURCE)
    cells = [words[-1] for words in (line.split() for line in path.read_text().splitlines())
             if words and words[0].startswith("x") and words[-1].startswith("dac6_sw_")]
    for cell in ("dac6_sw_bot_x5", "dac6_sw_top_x4", "dac6_sw_fine", "dac6_sw_out"):
        assert cells.count(cell) == 3
    text = path.read_text()
    assert "xpn_bot  ap_bot  en  bp_bot  vss  sky130_fd_pr__nfet_01v8  w=30.0  l=0.15  nf=5" in text
    top = design["switch"]["top"]
    assert f"w={5 * 0 + 4 * top['p_w_um']}  l=0.35  nf={4 * top['p_fingers']}" in text
    assert " m=" not in text


def test_switch_bench_runs_on_the_schematics(tmp_path):
    # The bench is generated, so it is run once here at tt on the
    # schematic netlists; signoff runs it on the extracted ones.
    design = design_file.load(DESIGN)
    path, _ = build.benches(design, tmp_path, SOURCE)
    names = [cell.name for cell in registry(design, SOURCE) if cell.name.startswith("dac6_sw_")]
    cells = build.schematics(design, tmp_path / "cells", SOURCE, names)
    library = kit.pdk_path("libs.tech/combined/sky130.lib.spice", "the kit's model library")
    deck = path.read_text().split("\n", 1)
    includes = [f".lib {library} tt"] + [f".include {tmp_path / 'cells' / cell.name}.spice" for cell in cells]
    output = ngspice("\n".join([deck[0], *includes, deck[1]]), tmp_path)
    for name in design_file.SWITCHES:
        assert 0 < printed(output, f"ron_{name}_max_ohm") < 1e4
        assert printed(output, f"ron_{name}_plain_max_ohm") > printed(output, f"ron_{name}_min_ohm")
        assert printed(output, f"ion_{name}_lost_max_ua") < 0.01
        assert 0 < printed(output, f"ioff_{name}_b0_85c_na") < printed(output, f"ioff_{name}_b0_125c_na")
        assert 0 < printed(output, f"ioff_{name}_plain_bvdd_85c_na") < printed(output, f"ioff_{name}_plain_bvdd_125c_na")


def test_signoff_lists_every_cell_the_build_writes():
    # signoff leaves a cell that its library does not list unchecked, so
    # the list must follow the design's unit counts
    config = tomllib.loads((ROOT / "signoff" / "dac6.toml").read_text())
    built = {cell.name for cell in registry(design_file.load(DESIGN), SOURCE)}
    assert set(config["library"]["cells"]) == built
