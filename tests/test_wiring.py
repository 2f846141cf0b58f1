# ------------------------------------------------------------------
# test_wiring.py   drawn wire resistance of the string path
# ------------------------------------------------------------------
import copy
import re
from pathlib import Path

import numpy as np
import pytest

from sickle_tap import SickleError
from sickle_tap.dac6 import design as design_file, divider, size, wiring
from sickle_tap.kit import pdk_path

from conftest import DESIGN

FIXTURE = Path(__file__).parent / "fixtures" / "dac6_rc_wires.spice"
TOLERANCE = 0.20


@pytest.fixture(scope="module")
def design():
    return design_file.load(DESIGN)


@pytest.fixture(scope="module")
def nets(design):
    return wiring.networks(design)


# ==================================================================
# Kit's sheet and contact resistances
# ==================================================================

STYLE = """style ngspice variants (),(hrhc)
 cscale 1
variants (),(hrhc)
 resist (allli)/locali 12800
 resist (allm1)/metal1 125
 resist (allm2)/metal2 125
 contact mcon 9300
 contact m2c 4500
 contact ndc,nsc 185000
 contact pdc,psc 585000
variants (hrhc)
 resist (allm1)/metal1 999
end
style other
 resist (allm1)/metal1 1
"""


def test_sheets_of_the_default_variant():
    kit = wiring.parse_sheets(STYLE, "case")
    assert kit.square == {"li": 12.8, "metal1": 0.125, "metal2": 0.125}
    assert kit.cut == {"mcon": 9.3, "via1": 4.5, "ndiff": 185.0, "pdiff": 585.0}
    # 100 um of 0.5 um met1 is 200 squares
    assert kit.wire("metal1", 0.5, 100.0) == pytest.approx(25.0)
    assert kit.contact("pdiff", 17) == pytest.approx(585.0 / 17)


def test_the_kits_own_file_reads():
    kit = wiring.sheets(pdk_path(wiring.TECH, "the kit's Magic technology file"))
    assert kit.square["metal2"] == pytest.approx(0.125) and kit.cut["via1"] == pytest.approx(4.5)


@pytest.mark.parametrize("broken, match", [
    (STYLE.replace(" contact m2c 4500\n", ""), "contact line for m2c"),
    (STYLE.replace("12800", "twelve"), "not a number"),
    (STYLE.replace("125\n resist (allm2)", "0\n resist (allm2)"), "gives 0 ohm"),
    ("style drc\n", "no ngspice extraction style"),
])
def test_a_garbled_or_missing_line_fails(broken, match):
    with pytest.raises(SickleError, match=match):
        wiring.parse_sheets(broken, "case")


def test_cut_counts_by_hand():
    # via1: 0.055 um border, 0.15 um cuts at 0.17 um spacing
    assert wiring.cuts("via1", 0.26, 0.26) == 1
    assert wiring.cuts("via1", 5.49, 1.84) == 17 * 5
    # A 0.17 um diffusion contact column of 5.88 um holds 17 licons and 16 mcons
    assert wiring.cuts("ndiff", 0.17, 5.88) == 17 and wiring.cuts("mcon", 0.17, 5.88) == 16
    kit = wiring.sheets()
    with pytest.raises(SickleError, match="at least one cut"):
        kit.contact("via1", 0)
    with pytest.raises(SickleError, match="can't be drawn"):
        kit.wire("metal1", 0.0, 1.0)


# ==================================================================
# Networks
# ==================================================================

def test_series_parallel_and_the_branch_point():
    net = wiring.Network("case")
    net.resistor("a", "b", 100.0)
    net.resistor("b", "c", 50.0)
    net.resistor("b", "c", 50.0)
    net.resistor("c", "d", 10.0)
    net.resistor("b", "e", 7.0)
    assert net.resistance("a", "d") == pytest.approx(135.0)
    assert net.resistance("d", "a") == pytest.approx(135.0)
    assert net.resistance(["c", "d"], "a") == pytest.approx(125.0)
    # The paths from a to d and to e part at b, 100 ohm from a
    assert net.branch("a", "d", "e") == pytest.approx(100.0)
    assert net.branch("e", "a", "d") == pytest.approx(7.0)
    assert net.branch("d", "a", "e") == pytest.approx(35.0)


def test_missing_and_floating_ends_fail():
    net = wiring.Network("case")
    net.resistor("a", "b", 1.0)
    net.resistor("c", "d", 1.0)
    with pytest.raises(SickleError, match="not in the network"):
        net.resistance("a", "z")
    with pytest.raises(SickleError, match="floats|no path"):
        net.resistance("a", "d")
    with pytest.raises(SickleError, match="ohm between"):
        net.resistor("a", "b", float("nan"))


# ==================================================================
# The floor plan against the extraction
# ==================================================================

def _extracted():
    network = wiring.Network("extraction")
    devices = []
    for line in FIXTURE.read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].startswith("R"):
            network.resistor(words[1], words[2], float(words[3]))
        else:
            devices.append(words)
    return network, devices


def _net(node):
    return node.split("__")[0].lower()


def _resistor_end(devices, net, model, length=None):
    found = {word for words in devices if words[4] == model and (length is None or words[5] == f"l={length}")
             for word in words[1:3] if _net(word) == net}
    assert found, f"no {model} on {net}"
    return found


def _switch_ends(devices, net, instance):
    found = {word for words in devices if "fet" in words[5] and _net(words[4]).split("_")[0] == instance
             for word in (words[1], words[3]) if _net(word) == net}
    assert found, f"no {instance} on {net}"
    return found


def test_the_straps_and_fb_against_the_rc_extraction(design, nets):
    """The floor plan's VP path, VN path and FB of every segment within 20 % of Magic's extraction."""
    extracted, devices = _extracted()
    rx = design["resistor"]["rx_length_um"]
    cases = [("VP", nets["VP"].resistance(("pin", "VP"), ("term", "XRX", "VP")),
              extracted.resistance("VP", _resistor_end(devices, "vp", "sky130_fd_pr__res_xhigh_po_5p73", rx))),
             ("VN", nets["VN"].resistance(("pin", "VN"), ("term", "XRC0", "VN")),
              extracted.resistance("VN", _resistor_end(devices, "vn", "sky130_fd_pr__res_xhigh_po_5p73")))]
    head = _resistor_end(devices, "fb", "sky130_fd_pr__res_xhigh_po_1p41")
    for m in range(8):
        cases.append((f"FB of segment {m}",
                      nets["FB"].resistance(("switch", "bot", m, "b"), ("term", "XRF0_0", "FB")),
                      extracted.resistance(_switch_ends(devices, "fb", f"xb{m}"), head)))
    for name, drawn, found in cases:
        assert drawn == pytest.approx(found, rel=TOLERANCE), f"{name}: floor plan {drawn:.2f} ohm, extraction {found:.2f} ohm"
    # The straps hold the specification's allowance of the plan
    assert cases[0][2] < 5.0 and cases[1][2] < 5.0


def test_the_vp_strap_by_hand(design, nets):
    # met2 from the pin's middle to the via field over Rx's head, one
    # via1 field, and the generator's head at 15 ohm um over 5.73 um
    strap = wiring.sheets().wire("metal2", 88.31 - 82.62, 61.2 - 9.73 - 1.84)
    head = 15.0 / 5.73
    drawn = nets["VP"].resistance(("pin", "VP"), ("term", "XRX", "VP"))
    assert drawn == pytest.approx(strap + head, abs=0.1)


# ==================================================================
# Wires in the string equations
# ==================================================================

def _wires(vn=0.0, rx=0.0, coarse=0.0, bottom=0.0, top=0.0, fine=0.0):
    return wiring.Wires(vn, rx, (coarse,) * 8, (bottom,) * 8, (top,) * 8, ((fine,) * 8,) * 8)


def _string():
    ra, k = 16000.0, 10.0
    rb, rt = 300.0, 400.0
    r, r7, rx = divider.compensated(ra, k, rb, rt)
    return [ra] * 8, [r] * 7 + [r7], rx, rb, rt


def test_no_wires_change_nothing():
    coarse, fine, rx, rb, rt = _string()
    plain = divider.transfer(1.8, 0.0, coarse, fine, rx, rb, rt)
    assert np.array_equal(divider.transfer(1.8, 0.0, coarse, fine, rx, rb, rt, wires=_wires()), plain)


def test_each_wire_is_its_element_in_series():
    coarse, fine, rx, rb, rt = _string()
    cases = [(_wires(bottom=120.0), (coarse, fine, rx, rb + 120.0, rt)),
             (_wires(top=80.0), (coarse, fine, rx, rb, rt + 80.0)),
             (_wires(rx=20.0), (coarse, fine, rx + 20.0, rb, rt)),
             (_wires(coarse=25.0), ([value + 25.0 for value in coarse], fine, rx, rb, rt)),
             (_wires(fine=60.0), (coarse, [value + 60.0 for value in fine], rx, rb, rt))]
    for wires, plain in cases:
        assert divider.transfer(1.8, 0.0, coarse, fine, rx, rb, rt, wires=wires) == pytest.approx(
            divider.transfer(1.8, 0.0, *plain), abs=1e-12)


def test_bottom_wiring_is_an_offset_by_hand():
    # 8 Rw / (Ra + F) LSB of offset, as the bottom switch's own
    coarse, fine, rx, rb, rt = _string()
    lsb = 1.8 / 64
    plain = divider.transfer(1.8, 0.0, coarse, fine, rx, rb, rt)
    wired = divider.transfer(1.8, 0.0, coarse, fine, rx, rb, rt, wires=_wires(bottom=200.0, top=-200.0 + 200.0))
    branch = sum(fine) + rb + rt
    assert (wired[0] - plain[0]) / lsb == pytest.approx(8 * 200.0 / (16000.0 + branch), rel=0.02)


def test_vn_strap_lifts_every_code_by_its_drop():
    coarse, fine, rx, rb, rt = _string()
    plain = divider.transfer(1.8, 0.0, coarse, fine, rx, rb, rt)
    wired, current = divider.transfer(1.8, 0.0, coarse, fine, rx, rb, rt, wires=_wires(vn=5.0), string_current=True)
    # The string draws about VP / (8 Ra); 5 ohm lifts the whole string by that drop, less its share of VP
    drop = 5.0 * 1.8 / (8 * 16000.0)
    assert wired[0] - plain[0] == pytest.approx(drop, rel=0.01)
    with pytest.raises(SickleError, match="negative"):
        divider.solve(0, 1.8, 0.0, coarse, fine, rx, rb, rt, vn_ohm=-1.0)


# ==================================================================
# Compensation in the design
# ==================================================================

def test_compensation_is_taken_once(design):
    plain = size.without_wiring(design)
    for key, wire in size.WIRE_KEYS.items():
        assert wire not in plain["string"]
        assert plain["string"][key] == pytest.approx(design["string"][key] + design["string"][wire], abs=0.11)
    again, wires = size.compensate_wiring(design)
    for key in ("r_ohm", "r7_ohm", "rx_ohm", *size.WIRE_KEYS.values()):
        assert again["string"][key] == pytest.approx(design["string"][key], abs=0.11), key
    assert again["fine"]["r7_length_um"] == design["fine"]["r7_length_um"]
    step, top = wires.compensated()
    assert design["string"]["wire_r7_ohm"] == pytest.approx(top, abs=0.11)


def test_an_r7_too_short_for_its_wiring_is_refused(design):
    # r7 as the equations give it, just over one drawable unit; less its
    # drawn wiring it would be under, so K must rise
    short = size.without_wiring(design)
    shortest = size.shortest_unit(size.kit.resistor(), short["fine"]["width_um"])
    short["string"]["r7_ohm"] = round(shortest + 50.0, 1)
    with pytest.raises(SickleError, match="drawable unit"):
        size.compensate_wiring(short)


# ==================================================================
# What a netlist holds
# ==================================================================

def test_wire_resistors_are_counted_in_the_cell_alone():
    text = """* case
.subckt other A B
R1 A B 5
.ends
.subckt dac6 VP VN
X1 VP n sky130_fd_pr__res_xhigh_po_5p73 l=5
Rw1 n VN 3.2
rw2 n VN 1.0
.ends dac6
"""
    assert wiring.wire_resistors(text) == 2
    assert wiring.wire_resistors(text.replace("Rw1 n VN 3.2\nrw2 n VN 1.0\n", "")) == 0
    with pytest.raises(SickleError, match="no subcircuit dac6"):
        wiring.wire_resistors(text.replace(".subckt dac6", ".subckt dac7"))


# ==================================================================
# The RC configuration's post script
# ==================================================================

def _post_rc(folder):
    import os
    import subprocess
    import sys
    from conftest import ROOT
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment.update(SIGNOFF_DIR=str(folder), SIGNOFF_CORNER="tt", SIGNOFF_PROCESS="tt", SIGNOFF_VDD="1.8",
                       SIGNOFF_TEMP="27", SIGNOFF_RES="typ", SIGNOFF_CAP="typ")
    return subprocess.run([sys.executable, str(ROOT / "benches" / "dc_rc.py")], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=120)


@pytest.mark.parametrize("netlist", [None, "* no cell here\n.subckt other A B\n.ends\n"])
def test_post_script_refuses_a_missing_or_foreign_netlist(tmp_path, netlist):
    # A sweep that dc.py alone would judge, but no netlist of dac6 to say
    # whether the prediction must carry the wiring: nothing is printed
    from test_linearity import columns, write
    write(tmp_path, columns())
    if netlist is not None:
        (tmp_path / "cells.spice").write_text(netlist)
    result = _post_rc(tmp_path)
    assert result.returncode == 1 and result.stderr.startswith("dc_rc.py:"), result.stderr
    assert "cells.spice" in result.stderr or "no subcircuit dac6" in result.stderr
    assert "=" not in result.stdout
