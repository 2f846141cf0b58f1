# ------------------------------------------------------------------
# test_views.py   xschem symbol and LEF of dac6 against its ports
# ------------------------------------------------------------------
import os
import subprocess

import pytest

from sickle_tap import SickleError, kit
from sickle_tap.dac6 import build, symbol
from sickle_tap.dac6.cells import top

from conftest import ROOT

COMMITTED = ROOT / "views" / "dac6.sym"
LEF = ROOT / "views" / "dac6.lef"
CLASSES = {"in": "INPUT", "out": "OUTPUT", "inout": "INOUT"}


def subcircuit_ports():
    for line in (ROOT / "cells" / "dac6.spice").read_text().splitlines():
        if line.lower().startswith(".subckt dac6 "):
            return line.split()[2:]
    raise AssertionError("cells/dac6.spice holds no .subckt dac6 line")


def netlist(folder, sym):
    """The instance line of one dac6 with a schematic port on each pin, as xschem netlists it."""
    found, _ = symbol.pins()
    kinds = {"in": "ipin", "out": "opin", "inout": "iopin"}
    labels = "\n".join(f"C {{{kinds[pin['dir']]}.sym}} {pin['x']} {pin['y']} 0 {1 if pin['side'] == 'right' else 0} "
                       f"{{name=p{pin['number']} lab={pin['name']}}}" for pin in found)
    (folder / "place.sch").write_text("v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
                                      f"C {{{sym}}} 0 0 0 0 {{name=x1}}\n{labels}\n")

    # The kit's start-up file opens a listening port for a waveform
    # viewer, which a batch run has no use for.
    rc = folder / "xschemrc"
    rc.write_text(f"source {kit.pdk_path('libs.tech/xschem/xschemrc', 'the kit xschemrc')}\nset bespice_listen_port {{}}\n")
    result = subprocess.run(["xschem", "-n", "-s", "-q", "-x", "-r", "--rcfile", str(rc), "-o", str(folder),
                             str(folder / "place.sch")], cwd=folder, capture_output=True, text=True, timeout=120,
                            stdin=subprocess.DEVNULL, env=dict(os.environ, HOME=str(folder)))
    assert result.returncode == 0, result.stdout + result.stderr
    assert "listening" not in result.stdout + result.stderr
    lines = [line.split() for line in (folder / "place.spice").read_text().splitlines() if line.startswith("x1 ")]
    assert len(lines) == 1, (folder / "place.spice").read_text()
    return lines[0]


def test_committed_symbol_is_the_rebuilt_one():
    assert COMMITTED.read_text() == symbol.text()


def test_xschem_places_the_pins_in_subcircuit_order(tmp_path):
    line = netlist(tmp_path, COMMITTED)
    assert line[-1] == "dac6"
    assert line[1:-1] == subcircuit_ports() == list(top.PORTS)


def test_swapped_pins_are_seen(tmp_path):
    # A symbol whose first two pins trade numbers must not pass.
    text = COMMITTED.read_text()
    assert "{name=VP dir=inout sim_pinnumber=1}" in text and "{name=VN dir=inout sim_pinnumber=2}" in text
    swapped = (text.replace("{name=VP dir=inout sim_pinnumber=1}", "{name=VP dir=inout sim_pinnumber=2}", 1)
               .replace("{name=VN dir=inout sim_pinnumber=2}", "{name=VN dir=inout sim_pinnumber=1}", 1))
    sym = tmp_path / "swapped.sym"
    sym.write_text(swapped)
    line = netlist(tmp_path, sym)
    assert line[1:3] == ["VN", "VP"]
    assert line[1:-1] != subcircuit_ports()


@pytest.mark.parametrize("directions", [{**top.DIRECTIONS, "OUT": None}, {**top.DIRECTIONS, "D0": "sideways"},
                                        {key: value for key, value in top.DIRECTIONS.items() if key != "VP"}])
def test_port_without_direction_refused(directions):
    with pytest.raises(SickleError, match="no direction"):
        symbol.pins(top.PORTS, directions)


def test_inout_port_off_the_supplies_refused():
    with pytest.raises(SickleError, match="no side"):
        symbol.pins((*top.PORTS, "TRIM"), {**top.DIRECTIONS, "TRIM": "inout"})


# ==================================================================
# LEF
# ==================================================================

def lef_pins(text):
    """Each PIN of a LEF macro with its direction, use and layers."""
    found, name = {}, None
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["PIN"]:
            name = words[1]
            found[name] = {"layers": []}
        elif name and words[:1] == ["DIRECTION"]:
            found[name]["direction"] = words[1]
        elif name and words[:1] == ["USE"]:
            found[name]["use"] = words[1]
        elif name and words[:1] == ["LAYER"]:
            found[name]["layers"].append(words[1])
        elif words[:1] == ["END"] and words[1:2] == [name]:
            name = None
    return found


def test_committed_lef_has_every_port_with_its_direction_and_use():
    pins = lef_pins(LEF.read_text())
    assert list(pins) == list(top.PORTS)
    for port, pin in pins.items():
        assert pin["direction"] == CLASSES[top.DIRECTIONS[port]]
        assert pin["use"] == top.USES[port].upper()
        assert pin["layers"] and all(layer.startswith("met") for layer in pin["layers"])


def test_lef_script_sets_class_and_use_of_each_port():
    text = build.lef_script("dac6", "/tmp/dac6.lef", ("D0", "OUT", "VSS"), top.DIRECTIONS, top.USES)
    assert text.split("\n")[2:8] == ["port D0 class input", "port D0 use signal", "port OUT class output",
                                       "port OUT use analog", "port VSS class inout", "port VSS use ground"]
    assert "lef write /tmp/dac6.lef -hide" in text


@pytest.mark.parametrize("directions, uses", [({**top.DIRECTIONS, "OUT": "both"}, top.USES),
                                              (top.DIRECTIONS, {**top.USES, "VP": "supply"}),
                                              ({}, top.USES)])
def test_lef_script_refuses_a_port_without_direction_or_use(directions, uses):
    with pytest.raises(SickleError, match="no direction and use"):
        build.lef_script("dac6", "/tmp/dac6.lef", top.PORTS, directions, uses)


def test_lef_of_a_cell_not_built_is_refused(tmp_path):
    with pytest.raises(SickleError, match="not built"):
        build.lef(tmp_path)
