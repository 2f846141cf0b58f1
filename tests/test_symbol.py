# ------------------------------------------------------------------
# test_symbol.py   xschem symbol of dac6 against its subcircuit
# ------------------------------------------------------------------
import os
import subprocess

import pytest

from sickle_tap import SickleError, kit, symbol
from sickle_tap.cells import top

from conftest import ROOT

COMMITTED = ROOT / "views" / "dac6.sym"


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
