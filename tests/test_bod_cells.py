# ------------------------------------------------------------------
# test_bod_cells.py   bod_cmp devices, floor plan and layout
# ------------------------------------------------------------------
import copy
import os
import shutil
import subprocess
import sys

import pytest

from conftest import ROOT
from sickle_tap import SickleError
from sickle_tap.bod import build, cells, design as design_file

# A small design of every table, not a sized one: short resistor units
# keep the Magic run to a few seconds.
TABLES = {
    "bias":     {"resistor_width_um": 0.35, "unit_length_um": 20.0, "resistor_units": 5},
    "mirror":   {"w_um": 1.0, "l_um": 4.0, "reference_units": 1, "tail_units": 2, "second_units": 1},
    "pair":     {"w_um": 1.0, "l_um": 4.0},
    "load":     {"w_um": 0.5, "cross_w_um": 0.6, "l_um": 4.0},
    "second":   {"w_um": 1.0, "l_um": 4.0},
    "inverter": {"n_w_um": 0.42, "n_l_um": 1.0, "p_w_um": 0.84, "p_l_um": 1.0},
}
FAULTS = ROOT / "tests" / "faults"


@pytest.fixture
def design():
    return design_file.check(copy.deepcopy(TABLES))


def placed(layout):
    """name: (generator, {parameter: value}) of every `place` line of the Magic body."""
    found = {}
    for line in layout.splitlines():
        words = line.split()
        if words and words[0] == "place":
            parameters = dict(zip(words[7::2], words[8::2]))
            found[words[1]] = (words[2], {key: float(value) for key, value in parameters.items()})
    return found


def netlist(schematic):
    """name: (model, {parameter: value}) of every instance of the netlist."""
    found = {}
    for line in schematic.splitlines():
        words = line.split()
        if words and words[0].startswith("X"):
            model = next(word for word in words if word.startswith("sky130_fd_pr__"))
            found[words[0]] = (model, {key: float(value) for key, value in
                                       (word.split("=") for word in words if "=" in word)})
    return found


def centroid(rows, names):
    xs = [part.x for row in rows for part in row if part.device.name in names]
    assert len(xs) == len(names)
    return sum(xs) / len(xs)


# ==================================================================
# Devices
# ==================================================================

def test_layout_draws_every_device_of_the_netlist(design):
    drawn = placed(cells.layout(design))
    listed = {device.name: device for device in cells.devices(design)}
    instances = netlist(cells.schematic(design, "designs/bod/design.toml"))
    assert sorted(drawn) == sorted(listed) == sorted(instances)
    assert len(drawn) == 5 + 4 + 4 + 2 + 8 + 2 + 1 + 4
    for name, (generator, size) in drawn.items():
        device = listed[name]
        assert generator == device.model == instances[name][0]
        assert size["l"] == device.l == instances[name][1]["l"]
        if device.resistor:
            assert size["w"] == design["bias"]["resistor_width_um"]
        else:
            assert size["w"] == device.w == instances[name][1]["w"]
            assert size["nf"] == 1 and size["m"] == 1


def test_every_port_is_labelled_in_the_order_of_the_subckt(design):
    layout = cells.layout(design)
    lines = layout.splitlines()
    labels = [line.split()[1] for line in lines if line.startswith("label ")]
    indices = [int(line.split()[2]) for line in lines if line.startswith("port make ")]
    assert labels == list(cells.PORTS) and indices == [1, 2, 3, 4, 5]
    assert all(line.split()[-1] in ("metal1", "metal2") for line in lines if line.startswith("label "))
    assert f".subckt {cells.NAME} {' '.join(cells.PORTS)}" in cells.schematic(design, "designs/bod/design.toml")


def test_inp_pin_on_the_left_edge_and_rails_across_the_cell(design):
    _, drawing = cells.drawing(design)
    drawn = cells.plan(design)
    boxes = {name: box for name, _, *box, _ in drawing.labels}
    for port in ("INP", "INN", "OK"):
        assert boxes[port][0] == 0
    assert boxes["VSS"] == [0, 0, drawn.width, cells.units(cells.RAIL_UM)]
    assert boxes["VDD"] == [0, drawn.height - cells.units(cells.RAIL_UM), drawn.width, drawn.height]


# ==================================================================
# Floor plan
# ==================================================================

def test_pair_and_loads_in_common_centroid_with_dummies_at_both_ends(design):
    drawn = cells.plan(design)
    pair, loads = drawn.rows[1], drawn.rows[2]
    assert [part.device.name for part in pair] == ["XDPL", *cells.PAIR_ROW, "XDPR"]
    assert [part.device.name for part in loads] == ["XDLL", *cells.LOAD_ROW, "XDLR"]
    for row, groups in ((pair, (("XM1A", "XM1B"), ("XM2A", "XM2B"))),
                        (loads, (("XMD1A", "XMD1B"), ("XMC1A", "XMC1B"), ("XMD2A", "XMD2B"), ("XMC2A", "XMC2B")))):
        middle = (row[0].x + row[-1].x) / 2
        for names in groups:
            assert centroid([row], names) == middle
        assert (row[0].width, row[0].length) == (row[1].width, row[1].length)
        assert (row[-1].width, row[-1].length) == (row[-2].width, row[-2].length)
        assert set(row[0].device.pins) == set(row[-1].device.pins) == {"VSS" if row is pair else "VDD"}
        assert len({part.y for part in row}) == 1


def test_a_longer_pair_and_more_resistor_units_change_the_layout(design):
    before = cells.layout(design)
    width, height = cells.outline(design)

    def span(drawn):
        return drawn.rows[1][-1].x - drawn.rows[1][0].x

    longer = copy.deepcopy(design)
    longer["pair"]["l_um"] = 6.0
    after = cells.layout(longer)
    assert after != before
    assert all(placed(after)[name][1]["l"] == 6.0 for name in cells.PAIR_ROW)
    assert span(cells.plan(longer)) == span(cells.plan(design)) + 5 * cells.units(2.0)

    more = copy.deepcopy(design)
    more["bias"]["resistor_units"] = 8
    after = cells.layout(more)
    assert sorted(name for name in placed(after) if name.startswith("XR")) == [f"XR{index}" for index in range(8)]
    assert cells.outline(more)[0] == pytest.approx(width + 3 * (0.35 + cells.UNIT_SPACE_UM))

    taller = copy.deepcopy(design)
    taller["bias"]["unit_length_um"] = 60.0
    assert cells.outline(taller)[1] > height


@pytest.mark.parametrize("group, key, value, message", [
    ("load", "l_um", 0.15, "pfet_01v8_lvt needs 0.35 um"),
    ("second", "l_um", 0.3, "pfet_01v8_lvt needs 0.35 um"),
    ("pair", "w_um", 1.005, "off the 0.01 um grid"),
    ("inverter", "n_l_um", 0.155, "off the 0.01 um grid"),
    ("bias", "unit_length_um", 0.5, "under the kit's 0.51 um"),
    ("bias", "unit_length_um", 20.005, "off the 0.01 um grid"),
])
def test_a_design_that_cannot_be_drawn_is_refused(design, group, key, value, message):
    design[group][key] = value
    with pytest.raises(SickleError, match=message):
        cells.layout(design)


# ==================================================================
# Planted faults
# ==================================================================

def patched_devices(tmp_path, patch, design):
    """The device list of a copy of the package with one fault patch applied."""
    shutil.copytree(ROOT / "sickle_tap", tmp_path / "sickle_tap", ignore=shutil.ignore_patterns("__pycache__"))
    result = subprocess.run(["git", "apply", str(FAULTS / patch)], cwd=tmp_path,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    path = tmp_path / "design.toml"
    design_file.write(path, design, "tests/test_bod_cells.py")
    script = ("from sickle_tap.bod import cells, design\n"
              f"found = cells.devices(design.load({str(path)!r}))\n"
              "print('\\n'.join(' '.join([device.name, *device.pins]) for device in found))\n"
              f"cells.layout(design.load({str(path)!r}))\n")
    result = subprocess.run([sys.executable, "-c", script], cwd=tmp_path, capture_output=True, text=True,
                            env={**os.environ, "PYTHONPATH": str(tmp_path)})
    assert result.returncode == 0, result.stderr
    return {words[0]: words[1:] for words in (line.split() for line in result.stdout.splitlines())}


def test_both_fault_patches_begin_as_deliberate_bugs_and_apply():
    for patch in ("bod_hys_open.patch", "bod_bias_short.patch"):
        assert (FAULTS / patch).read_text().startswith("deliberate test bug:")
        result = subprocess.run(["git", "apply", "--check", str(FAULTS / patch)], cwd=ROOT, capture_output=True,
                                text=True)
        assert result.returncode == 0, result.stderr


def test_hysteresis_opened_ties_each_cross_load_to_its_own_drain(tmp_path, design):
    found = patched_devices(tmp_path, "bod_hys_open.patch", design)
    for name, pins in found.items():
        if name.startswith("XMC"):
            assert pins[0] == pins[1] == f"D{name[3]}"
    assert len(found) == len(cells.devices(design))


def test_bias_shorted_leaves_no_resistor_and_the_mirror_on_vdd(tmp_path, design):
    found = patched_devices(tmp_path, "bod_bias_short.patch", design)
    assert not [name for name in found if name.startswith("XR")]
    assert found["XMB0"][:2] == ["VDD", "VDD"] and found["XMT0"][1] == "VDD"
    assert "NB" not in {net for pins in found.values() for net in pins}


# ==================================================================
# Magic
# ==================================================================

def test_magic_draws_the_cell_to_its_outline(tmp_path, design):
    if shutil.which("magic") is None:
        pytest.fail("magic is not on PATH")
    path = tmp_path / "design.toml"
    design_file.write(path, design, "tests/test_bod_cells.py")
    build.build(path, tmp_path / "cells", tmp_path / "build", 1)
    assert (tmp_path / "build" / "gds" / "bod_cmp.gds").stat().st_size > 0
    assert (tmp_path / "cells" / "bod_cmp.spice").read_text() == cells.schematic(design, str(path))
    width, height = build.magic.bbox(cells.NAME, tmp_path / "build")
    assert (width, height) == pytest.approx(cells.outline(design), abs=1e-3)
