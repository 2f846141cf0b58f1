# ------------------------------------------------------------------
# test_decoder.py   dac6_dec8 netlist, layout plan and decoding
# ------------------------------------------------------------------
import copy
import os
import re

import numpy as np
import pytest

from sickle_tap import SickleError
from sickle_tap.dac6 import design as design_file
from sickle_tap.dac6.cells import decoder

from conftest import DESIGN, ngspice, SOURCE

PORTS = ("A0 A1 A2 Y0 Y1 Y2 Y3 Y4 Y5 Y6 Y7 YB0 YB1 YB2 YB3 YB4 YB5 YB6 YB7 VDD VSS").split()
STEP_NS = 10
VDD = 1.8


@pytest.fixture(scope="module")
def design():
    return design_file.load(DESIGN)


@pytest.fixture(scope="module")
def cell(design):
    found, _ = decoder.cells(design, SOURCE)
    return found


def subcircuits(netlist):
    found, name = {}, None
    for line in netlist.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            name = words[1]
            found[name] = {"ports": words[2:], "lines": []}
        elif words[0].lower().startswith(".ends"):
            name = None
        elif name:
            found[name]["lines"].append(words)
    return found


def transistors(subckts, name):
    count = 0
    for words in subckts[name]["lines"]:
        count += 1 if any(word.startswith("sky130_fd_pr__") for word in words) else transistors(subckts, words[-1])
    return count


def test_ports_and_devices(cell, design):
    assert cell.name == "dac6_dec8"
    assert list(cell.ports) == PORTS
    subckts = subcircuits(cell.schematic)
    assert subckts["dac6_dec8"]["ports"] == PORTS
    assert transistors(subckts, "dac6_inv") == 2
    assert transistors(subckts, "dac6_nand3") == 6
    assert transistors(subckts, "dac6_dec8") == 70
    assert not re.search(r"\bm\s*=", cell.schematic, re.IGNORECASE)
    for words in subckts["dac6_nand3"]["lines"] + subckts["dac6_inv"]["lines"]:
        sizes = dict(word.split("=") for word in words[6:])
        if "pfet" in words[5]:
            assert float(sizes["l"]) == design["logic"]["p_l_um"] >= 0.35


def test_layout_follows_design(design, cell):
    wider = copy.deepcopy(design)
    wider["logic"]["p_w_um"] = 2.0
    plan, narrow_plan = decoder.Plan(wider["logic"]), decoder.Plan(design["logic"])
    assert plan.top - narrow_plan.top == 1000
    assert "w 2.0 l 0.35" in decoder.cells(wider, SOURCE)[0].layout
    assert "gencell sky130::$generator" in cell.layout
    assert cell.layout.count("port make") == len(PORTS)

    wider["logic"]["p_w_um"] = 1.003
    with pytest.raises(SickleError, match="grid"):
        decoder.cells(wider, SOURCE)


def test_decodes_every_code(tmp_path, cell):
    (tmp_path / "dac6_dec8.spice").write_text(cell.schematic)
    library = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/combined/sky130.lib.spice")
    sources = [f"VA{bit} A{bit} 0 PULSE(0 {VDD} {STEP_NS << bit}n 0.1n 0.1n {(STEP_NS << bit) - 0.1}n {STEP_NS << (bit + 1)}n)"
               for bit in range(3)]
    vectors = " ".join(f"v({name})" for name in PORTS[3:19])
    deck = "\n".join([
        "* dac6_dec8 stepped through codes 0 to 7 at tt",
        f".lib {library} tt",
        ".include dac6_dec8.spice",
        ".temp 27",
        f"VDD VDD 0 {VDD}",
        "VSS VSS 0 0",
        *sources,
        f"X1 {' '.join(PORTS)} dac6_dec8",
        ".control",
        f"tran 0.05n {8 * STEP_NS}n",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata outputs.txt {vectors}",
        ".endc",
        ".end",
        ""])
    ngspice(deck, tmp_path)

    table = np.loadtxt(tmp_path / "outputs.txt", skiprows=1)
    for code in range(8):
        row = table[np.argmin(abs(table[:, 0] - (code + 0.8) * STEP_NS * 1e-9))]
        y, yb = row[1:9], row[9:17]
        assert list(np.flatnonzero(y > 0.9 * VDD)) == [code], (code, y)
        assert np.all(np.delete(y, code) < 0.1 * VDD), (code, y)
        assert list(np.flatnonzero(yb < 0.1 * VDD)) == [code], (code, yb)
        assert np.all(np.delete(yb, code) > 0.9 * VDD), (code, yb)
