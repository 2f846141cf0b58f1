# ------------------------------------------------------------------
# test_bod_measure.py   thresholds and current of the cmp bench
# ------------------------------------------------------------------
import os
import subprocess
import sys

import numpy as np
import pytest

from sickle_tap import SickleError
from sickle_tap.bod import measure

from conftest import ROOT

HEADER = "v-sweep v(inp) v(inn) v(ok) v(vdd) i(vvdd)"
VDD, VREF = 1.5, 1.2
STEP = 1e-4


def write(path, rising, threshold, idd=1e-6, low=0.0, high=VDD, ok=None, vdd=VDD, vref=VREF):
    """A sweep of the cmp bench's form, OK switching at `threshold` volts of input."""
    inputs = np.arange(-0.06, 0.06 + STEP / 2, STEP)
    if not rising:
        inputs = inputs[::-1]
    if ok is None:
        # The point before the crossing is set so that the line to the
        # next one crosses half of VDD at the threshold itself
        after = inputs > threshold if rising else inputs < threshold
        ok = np.where(after, high, low) if rising else np.where(after, low, high)
        second = int(np.argmax(after))
        first = second - 1
        share = (threshold - inputs[first]) / (inputs[second] - inputs[first])
        ok[first] = ((high + low) / 2 - share * ok[second]) / (1 - share)
    rows = [f"{x:.10e} {vref + x:.10e} {vref:.10e} {level:.10e} {vdd:.10e} {-idd:.10e}" for x, level in zip(inputs, ok)]
    path.write_text("\n".join([HEADER, *rows]) + "\n")
    return path


def figures(tmp_path, upper, lower, rise_idd=1e-6, fall_idd=1e-6, factor=1.0):
    rise = measure.read_sweep(write(tmp_path / "rise.txt", True, upper, rise_idd), rising=True)
    fall = measure.read_sweep(write(tmp_path / "fall.txt", False, lower, fall_idd), rising=False)
    return measure.figures(rise, fall, factor)


def test_thresholds_offset_and_hysteresis(tmp_path):
    result = figures(tmp_path, 0.0123, -0.0057)
    assert result["rise_mv"] == pytest.approx(12.3, abs=1e-6)
    assert result["fall_mv"] == pytest.approx(-5.7, abs=1e-6)
    assert result["hys_mv"] == pytest.approx(18.0, abs=1e-6)
    assert result["offset_mv"] == pytest.approx(3.3, abs=1e-6)


@pytest.mark.parametrize("shift, inside", [(0.00799, True), (0.00801, False), (-0.00801, False)])
def test_offset_just_inside_and_past_its_limit(tmp_path, shift, inside):
    result = figures(tmp_path, shift + 0.009, shift - 0.009)
    assert (result["offset_mv"] <= 8) == inside


@pytest.mark.parametrize("half, low_met, high_met", [(0.006505, True, True), (0.006495, False, True),
                                                     (0.013495, True, True), (0.013505, True, False)])
def test_hysteresis_just_inside_and_past_its_band(tmp_path, half, low_met, high_met):
    hys = figures(tmp_path, half, -half)["hys_mv"]
    assert (hys >= 13, hys <= 27) == (low_met, high_met)


@pytest.mark.parametrize("rise_idd, fall_idd", [(1.2e-6, 0.7e-6), (0.7e-6, 1.2e-6)])
def test_larger_current_of_the_two_sweeps_in_both_orders(tmp_path, rise_idd, fall_idd):
    result = figures(tmp_path, 0.01, -0.01, rise_idd, fall_idd, factor=0.8)
    assert result["idd_ua"] == pytest.approx(1.2)
    assert result["idd_tc_ua"] == pytest.approx(1.5)
    assert result["idd_sweep"] == ("rise.txt" if rise_idd > fall_idd else "fall.txt")


def test_current_while_ok_moves_is_not_an_output_state(tmp_path):
    inputs = np.arange(-0.06, 0.06 + STEP / 2, STEP)
    ok = np.where(inputs > 0.01, VDD, 0.0)
    middle = int(np.argmax(inputs > 0.01)) - 1
    ok[middle] = VDD / 2 - 0.01
    path = write(tmp_path / "rise.txt", True, 0.0, idd=1e-6, ok=ok)
    lines = path.read_text().split("\n")
    words = lines[middle + 1].split()
    words[5] = "-5e-05"
    lines[middle + 1] = " ".join(words)
    path.write_text("\n".join(lines))
    rise = measure.read_sweep(path, rising=True)
    assert measure.settled_current(rise) == pytest.approx(1e-6)


def test_sweep_that_never_switches_fails(tmp_path):
    inputs = np.arange(-0.06, 0.06 + STEP / 2, STEP)
    path = write(tmp_path / "rise.txt", True, 0.0, ok=np.zeros(len(inputs)))
    with pytest.raises(SickleError, match="must start low and end high"):
        measure.threshold(measure.read_sweep(path, rising=True), True)


def test_sweep_that_switches_twice_in_one_direction_fails(tmp_path):
    inputs = np.arange(-0.06, 0.06 + STEP / 2, STEP)
    ok = np.where(inputs > -0.02, VDD, 0.0)
    ok[(inputs > 0.0) & (inputs < 0.01)] = 0.0
    path = write(tmp_path / "rise.txt", True, 0.0, ok=ok)
    with pytest.raises(SickleError, match="crosses half of VDD 3 times"):
        measure.threshold(measure.read_sweep(path, rising=True), True)


def test_sweep_in_the_wrong_sense_fails(tmp_path):
    path = write(tmp_path / "fall.txt", False, 0.0)
    with pytest.raises(SickleError, match="does not rise"):
        measure.read_sweep(path, rising=True)
    rising = measure.read_sweep(write(tmp_path / "rise.txt", True, 0.0), rising=True)
    with pytest.raises(SickleError, match="must start high and end low"):
        measure.threshold(rising, False)


def test_missing_garbled_short_or_mismatched_files_fail(tmp_path):
    with pytest.raises(SickleError, match="does not exist"):
        measure.read_sweep(tmp_path / "rise.txt", rising=True)
    path = write(tmp_path / "rise.txt", True, 0.0)
    text = path.read_text()
    path.write_text(text.replace("v(ok)", "v(out)"))
    with pytest.raises(SickleError, match="no column v\\(ok\\)"):
        measure.read_sweep(path, rising=True)
    lines = text.split("\n")
    lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("\n".join(lines))
    with pytest.raises(SickleError, match="not a row of numbers"):
        measure.read_sweep(path, rising=True)
    path.write_text("\n".join(text.split("\n")[:5]))
    with pytest.raises(SickleError, match="under the 10 of a sweep"):
        measure.read_sweep(path, rising=True)
    rise = measure.read_sweep(write(tmp_path / "rise.txt", True, 0.01), rising=True)
    fall = measure.read_sweep(write(tmp_path / "fall.txt", False, -0.01, vdd=1.8), rising=False)
    with pytest.raises(SickleError, match="not at the same VDD and VREF"):
        measure.figures(rise, fall, 1.0)
    fall = measure.read_sweep(write(tmp_path / "fall.txt", False, -0.01), rising=False)
    with pytest.raises(SickleError, match="card factor"):
        measure.figures(rise, fall, float("nan"))


def post(folder, **extra):
    env = {**os.environ, "SIGNOFF_DIR": str(folder), "SIGNOFF_TEMP": "125", "SIGNOFF_RES": "low", **extra}
    return subprocess.run([sys.executable, str(ROOT / "benches" / "cmp.py")], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=60)


def test_post_script_prints_the_figures_and_fails_on_a_missing_sweep(tmp_path):
    write(tmp_path / "rise.txt", True, 0.011)
    write(tmp_path / "fall.txt", False, -0.009)
    result = post(tmp_path)
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    assert set(printed) == {"offset_mv", "hys_mv", "idd_ua", "idd_tc_ua"}
    assert float(printed["hys_mv"]) == pytest.approx(20.0, abs=1e-4)
    assert float(printed["offset_mv"]) == pytest.approx(1.0, abs=1e-4)
    assert float(printed["idd_tc_ua"]) > float(printed["idd_ua"])
    (tmp_path / "fall.txt").unlink()
    result = post(tmp_path)
    assert result.returncode == 1 and "fall.txt" in result.stderr and " = " not in result.stdout
