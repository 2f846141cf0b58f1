# ------------------------------------------------------------------
# test_top.py   DAC6 top level, netlist, channels and floor plan
# ------------------------------------------------------------------
import copy
import shutil
import subprocess
import sys

import pytest

from conftest import DESIGN, ROOT, SOURCE
from sickle_tap import SickleError
from sickle_tap.dac6 import build, design as design_file, floorplan, size
from sickle_tap.dac6.cells import TOP, cells as registry, switch, top
from sickle_tap.dac6.cells.top import Net, Pin

PORTS = ["VP", "VN", "VDD", "VSS", "D5", "D4", "D3", "D2", "D1", "D0", "HIZ_N", "OUT"]


@pytest.fixture(scope="module")
def design():
    return design_file.load(DESIGN)


@pytest.fixture(scope="module")
def plan(design):
    return top.floorplan(design)


def instances(netlist):
    return {words[0]: words[1:] for words in (line.split() for line in netlist.splitlines()) if words and words[0][0] == "X"}


def counted(design, bottom, top):
    changed = copy.deepcopy(design)
    changed["switch"]["bot"]["per_tap"] = list(bottom)
    changed["switch"]["top"]["per_tap"] = list(top)
    return design_file.check(changed)


UNEQUAL = ([1, 1, 2, 3, 3, 2, 1, 1], [1, 1, 1, 3, 4, 4, 2, 1])

# ==================================================================
# Netlist
# ==================================================================


def test_ports_and_instances(design):
    netlist = top.schematic(design, SOURCE)
    assert f".subckt dac6 {' '.join(PORTS)}" in netlist
    found = instances(netlist)
    cells = [words[-1] for words in found.values()]
    for name in ("bot", "top"):
        parts = switch.parts(design, name)
        assert len([cell for cell in cells if cell.startswith(f"dac6_sw_{name}_x")]) == sum(map(len, parts))
    assert cells.count("dac6_sw_fine") == 8
    assert cells.count("dac6_sw_out") == cells.count("dac6_rarray") == cells.count("dac6_drv") == 1
    assert cells.count("dac6_dec8") == 2
    assert " m=" not in netlist


def test_each_segment_closes_its_own_taps(design):
    found = instances(top.schematic(design, SOURCE))
    for m in range(8):
        low = "VN" if m == 0 else f"C{m}"
        bottom, upper = switch.parts(design, "bot")[m], switch.parts(design, "top")[m]
        assert all(found[name][:4] == [low, "FB", f"CY{m}", f"CYB{m}"]
                   for name in floorplan.instance_names("XB", m, len(bottom)))
        assert all(found[name][:4] == [f"C{m + 1}", "FT", f"CY{m}", f"CYB{m}"]
                   for name in floorplan.instance_names("XT", m, len(upper)))
        assert found[f"XF{m}"][:4] == ["FB" if m == 0 else f"F{m}", "X", f"FY{m}", f"FYB{m}"]
    assert found["XO"][:4] == ["X", "OUT", "HIZ_N", "HIZ_NB"]

    # Decoders and every switch's wells on VP, the HIZ_N driver alone on VDD
    assert found["XDC"][-3:] == ["VP", "VSS", "dac6_dec8"] and found["XDF"][-3:] == ["VP", "VSS", "dac6_dec8"]
    assert all(words[-3] == "VP" for name, words in found.items() if name[:2] in ("XB", "XT", "XF", "XO"))
    assert found["XI"] == ["HIZ_N", "HIZ_NB", "VDD", "VSS", "dac6_drv"]

    # D5 is the MSB, so the coarse decoder takes D3 as its A0
    assert found["XDC"][:3] == ["D3", "D4", "D5"] and found["XDF"][:3] == ["D0", "D1", "D2"]


def test_unequal_counts_give_each_tap_its_own_cell_in_order(design):
    bottom, upper = UNEQUAL
    changed = counted(design, bottom, upper)
    netlist = top.schematic(changed, SOURCE)
    assert " m=" not in netlist
    names = [words[0] for words in (line.split() for line in netlist.splitlines()) if words and words[0][:2] in ("XB", "XT")]
    assert names == [name for m in range(8) for name in (f"XB{m}", f"XT{m}")]
    found = instances(netlist)
    for m in range(8):
        low = "VN" if m == 0 else f"C{m}"
        assert found[f"XB{m}"] == [low, "FB", f"CY{m}", f"CYB{m}", "VP", "VSS", f"dac6_sw_bot_x{bottom[m]}"]
        assert found[f"XT{m}"] == [f"C{m + 1}", "FT", f"CY{m}", f"CYB{m}", "VP", "VSS", f"dac6_sw_top_x{upper[m]}"]

    # Row: taps in order, each cell of its own count
    row = [(name, kind) for name, kind in floorplan.row(changed) if kind and kind[:3] in ("bot", "top")]
    assert row == [(f"XB{m}", f"bot_x{bottom[m]}") for m in range(8)] + [(f"XT{m}", f"top_x{upper[m]}") for m in range(8)]
    assert [name for name, kind in floorplan.row(changed) if kind is None] == ["FB", "FT", "X", "OUT"]


def test_a_split_tap_repeats_its_instance(design):
    most = switch.cell_units(design, "top")
    changed = counted(design, [1] * 8, [1, 1, 1, 1, 2 * most + 1, 1, 1, 1])
    found = instances(top.schematic(changed, SOURCE))
    split = [name for name in found if name.startswith("XT4")]
    assert split == ["XT4_0", "XT4_1", "XT4_2"]
    assert sum(int(found[name][-1].rsplit("_x", 1)[1]) for name in split) == 2 * most + 1
    assert all(found[name][:4] == ["C5", "FT", "CY4", "CYB4"] for name in split)
    plan = top.floorplan(changed)
    assert all(net.track is not None for net in plan["upper"] + plan["lower"] if len(net.pins) > 1)


def test_registry_names_the_top_cell_exactly(design):
    assert [cell.name for cell in registry(design, SOURCE, ["dac6"])] == [TOP]
    assert TOP not in [cell.name for cell in registry(design, SOURCE, ["dac6_sw"])]

# ==================================================================
# Channel router
# ==================================================================


def test_tracks_follow_the_left_edge_rule():
    nets = [Net("a", [Pin(0, "low", 0), Pin(2000, "high", 0)]), Net("b", [Pin(3000, "low", 0), Pin(5000, "high", 0)]),
            Net("c", [Pin(1000, "low", 0), Pin(4000, "high", 0)])]
    assert top.assign(nets, "test") == 2
    assert {net.name: net.track for net in nets} == {"a": 0, "b": 0, "c": 1}


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_a_low_pin_under_a_high_pin_puts_its_net_lower(order):
    # Net "up" rises from the low edge right under net "down"'s drop, so
    # it must take the lower track whichever net is listed first.
    up = Net("up", [Pin(1000, "low", 0), Pin(5000, "low", 0)])
    down = Net("down", [Pin(1100, "high", 0), Pin(0, "low", 0)])
    nets = [[up, down][index] for index in order]
    top.assign(nets, "test")
    assert up.track < down.track


def test_two_pins_on_one_edge_too_close_are_refused():
    nets = [Net("a", [Pin(0, "low", 0), Pin(3000, "high", 0)]),
            Net("b", [Pin(top.PITCH - 10, "low", 0), Pin(5000, "high", 0)])]
    with pytest.raises(SickleError, match="closer than one pitch on the same edge"):
        top.assign(nets, "test")
    nets[1].pins[0] = Pin(top.PITCH, "low", 0)
    top.assign(nets, "test")


def test_drops_that_block_each_other_are_refused():
    a = Net("a", [Pin(0, "low", 0), Pin(3000, "high", 0)])
    b = Net("b", [Pin(100, "high", 0), Pin(3100, "low", 0)])
    with pytest.raises(SickleError, match="block each other"):
        top.assign([a, b], "test")


def test_single_pin_nets_take_no_track():
    nets = [Net("lone", [Pin(0, "high", 0)]), Net("pair", [Pin(0, "low", 0), Pin(900, "high", 0)])]
    assert top.assign(nets, "test") == 1
    assert nets[0].track is None


def test_close_drops_of_one_net_share_a_via():
    drawing = top.Drawing()
    net = Net("n", [Pin(0, "low", -1000), Pin(200, "high", 2000)], track=0)
    top.draw_channel(drawing, [net], 0)
    assert sum(1 for layer, *_ in drawing.rects if layer == "via1") == 1

# ==================================================================
# Floor plan
# ==================================================================


def test_every_tap_reaches_its_switches(design, plan):
    bottom, top_cells = ([len(cells) for cells in switch.parts(design, name)] for name in ("bot", "top"))
    upper = {net.name: net for net in plan["upper"]}
    assert all(len(upper[f"C{m}"].pins) == 1 + bottom[m] + top_cells[m - 1] for m in range(1, 8))
    assert len(upper["VN"].pins) == 1 + bottom[0] and len(upper["C8"].pins) == 1 + top_cells[7]
    assert len(upper["FB"].pins) == 3 and len(upper["X"].pins) == 2
    lower = {net.name: net for net in plan["lower"]}
    assert all(len(lower[f"CY{m}"].pins) == 1 + bottom[m] + top_cells[m] for m in range(8))
    assert all(len(lower[f"FYB{m}"].pins) == 2 for m in range(8))
    assert all(net.track is not None for net in plan["upper"] + plan["lower"] if len(net.pins) > 1)


@pytest.mark.parametrize("counts", [UNEQUAL, (list(range(1, 9)), list(range(8, 0, -1))),
                                    (list(range(8, 0, -1)), list(range(1, 9)))],
                         ids=["unequal", "rising", "falling"])
def test_unequal_counts_route(design, counts):
    changed = counted(design, *counts)
    plan = top.floorplan(changed)
    assert all(net.track is not None for net in plan["upper"] + plan["lower"] if len(net.pins) > 1)
    assert plan["row_end"] - plan["places"]["XB0"] == floorplan.row_length(floorplan.row(changed),
                                                                            plan["parts"]["widths"])


def test_block_is_within_the_area_row(plan):
    assert plan["width"] * plan["height"] / 1e6 < 25000


def test_estimate_is_within_ten_percent_of_the_floor_plan(design, plan):
    width, height = size.box_estimate(design)
    built = plan["width"] * plan["height"] / 1e6
    assert abs(width * height / built - 1) < 0.10


def test_floor_plan_is_the_built_box(design, tmp_path):
    # Magic's box of the written layout, which signoff's area figure
    # also measures, against the floor plan's outline
    if shutil.which("magic") is None:
        pytest.fail("magic is not on PATH")
    build.build(DESIGN, tmp_path / "cells", tmp_path / "build", 1, ["dac6"])
    width, height = build.bbox("dac6", tmp_path / "build")
    plan = top.floorplan(design)
    assert width == pytest.approx(plan["width"] / 1000, abs=1.0)
    assert height == pytest.approx(plan["height"] / 1000, abs=1.0)


def test_box_of_a_cell_not_built_is_refused(tmp_path):
    with pytest.raises(SickleError, match="not built"):
        build.bbox("dac6", tmp_path)


def test_row_length_is_the_drawn_row(design):
    plan = top.floorplan(design)
    assert plan["row_end"] - plan["places"]["XB0"] == floorplan.row_length(floorplan.row(design),
                                                                            plan["parts"]["widths"])


def test_writers_and_sizing_leave_the_command_out():
    code = "import sys, sickle_tap.dac6.cells.top, sickle_tap.dac6.size, sickle_tap.dac6.build; print('sickle_tap.cli' in sys.modules)"
    result = subprocess.run([sys.executable, "-c", code], cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == "False"


def test_every_generated_device_takes_a_name_of_its_own(design):
    # Magic names a generated device by a 30-bit hash of its parameters;
    # the fine switch's nfet (5.5 um, 3 fingers) and that of dac6_sw_top_x7
    # (6.5 um, 7 fingers) both hash to DELDWF, and in the one session of
    # the top level the second was drawn into the first
    cell, = registry(design, SOURCE, ["dac6"])
    lines = cell.layout.splitlines()
    names = []
    for index, line in enumerate(lines):
        if "magic::gencell" in line and not line.lstrip().startswith("#"):
            following = "\n".join(lines[index + 1:index + 6])
            assert "cellname rename [instance list celldef" in following, line
    for line in lines:
        words = line.split()
        if words[:2] == ["cellname", "rename"] and words[2] == "[instance":
            names.append(words[-1])
    static = [name for name in names if "$" not in name]
    assert len(static) == len(set(static)) and len(static) > 40


def _spine(design, centre):
    """The top level's supplies with the VP strap moved to be centred at x = centre nm."""
    plan, _ = top.drawing(design)
    plan = copy.deepcopy(plan)
    x0, y0, x1, y1 = plan["parts"]["straps"]["VP"]
    half = (x1 - x0) // 2
    plan["parts"]["straps"]["VP"] = (centre - half, y0, centre + half, y1)
    drawing = top.Drawing()
    top._supplies(drawing, plan, plan["parts"], 0, 5000, plan["width"] - 1000)
    return plan, drawing


def test_the_vp_spine_lands_in_the_gap_between_the_decoders(design):
    plan, _ = top.drawing(design)
    low = plan["coarse_x"] + plan["parts"]["decoder"][0]
    high = plan["fine_x"] - floorplan.INPUT_REACH - 2 * floorplan.PITCH - floorplan.WIRE // 2 - floorplan.SPACE
    inside = low + floorplan.VIA2_PAD + floorplan.GRID_NM
    _, drawing = _spine(design, inside)
    spines = [rect for rect in drawing.rects if rect[0] == "metal3"]
    assert len(spines) == 1 and spines[0][1] <= inside <= spines[0][3]
    assert sum(1 for rect in drawing.rects if rect[0] == "via2") == 3
    for centre in (low + floorplan.VIA2_PAD, high - floorplan.VIA2_PAD, low - 10000):
        with pytest.raises(SickleError, match="misses the gap between the decoders"):
            _spine(design, centre)
    # VDD is labelled on the driver's rail alone, VP nowhere in the supplies
    assert [label[0] for label in drawing.labels] == ["VSS", "VDD"]
