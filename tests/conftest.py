# ------------------------------------------------------------------
# conftest.py   shared fixtures and ngspice runner
# ------------------------------------------------------------------
import os
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from sickle_tap import spec as spec_file
from sickle_tap.dac6 import characterise, design as design_file

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SPEC = ROOT / "signoff" / "dac6.limits.toml"
SOURCE = design_file.DEFAULT_PATH
DESIGN = ROOT / SOURCE


@pytest.fixture
def spec():
    return spec_file.load(SPEC)


def ngspice(deck, folder, init=("set ngbehavior=hsa",)):
    """Runs one deck in batch mode and returns its output; any error fails the test. init holds the
    start-up lines after one thread and no model check."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    folder = Path(folder)
    (folder / ".spiceinit").write_text("\n".join(["set num_threads=1", "set ng_nomodcheck", *init, ""]))
    path = folder / "deck.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True, timeout=300,
                            env={**os.environ, "SPICE_USERINIT_DIR": str(folder)})
    output = result.stdout + result.stderr
    assert result.returncode == 0, output[-3000:]
    for line in output.splitlines():
        lowered = line.lower()
        assert not lowered.startswith("error") and "could not find" not in lowered, output[-3000:]
    return output


def printed(output, name):
    """The value of `name = number` in ngspice output."""
    for line in output.splitlines():
        words = line.replace("=", " = ").split()
        if len(words) >= 3 and words[0].lower() == name.lower() and words[1] == "=":
            return float(words[2])
    pytest.fail(f"ngspice printed no {name}")


def fake_curves(spec, peak=None, leak=1e-9):
    """Switch curves of the characterise form, a tent against tap voltage."""
    peak = peak or {"tt": 1500.0, "ss_cold": 4000.0, "ff_hot": 1000.0, "ss_cold_lowres": 4200.0}
    curves = {"corners": {}, "off": {}}
    for corner in spec.corners:
        volts = characterise.taps(corner.vdd)
        ohms = [peak[corner.name] * (1 - 0.5 * abs(volt - corner.vdd / 2) / (corner.vdd / 2)) for volt in volts]
        curves["corners"][corner.name] = {"process": corner.process, "vdd": corner.vdd, "temp": corner.temp,
                                          "res": corner.res,
                                          "switches": {name: {"v": volts, "ron_ohm": ohms} for name in ("bot", "top", "fine", "out")}}
    for temp in (85, 125):
        volts = characterise.taps(1.98)
        curves["off"][f"ff_{temp}"] = {"process": "ff", "vdd": 1.98, "temp": temp, "switches": {
            name: {"v": volts, "ioff_b0_a": [leak] * len(volts), "ioff_bvdd_a": [-leak] * len(volts)}
            for name in ("bot", "top", "fine", "out")}}
    return curves
