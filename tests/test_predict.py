# ------------------------------------------------------------------
# test_predict.py   prediction, off currents and the comparison
# ------------------------------------------------------------------
import os
import subprocess
import sys

import numpy as np
import pytest

from sickle_tap import SickleError
from sickle_tap.dac6 import linearity, predict

from conftest import ROOT
from test_linearity import FALSE_SWEEP, LSB, bench_output, columns, write

FLAT = {"bot": lambda volt, m: 200.0, "top": lambda volt, m: 100.0, "fine": lambda volt: 1000.0}
COARSE, FINE, RX = [10e3] * 8, [30e3] * 7 + [20e3], 500.0


def sweep_of(tmp_path, out):
    return linearity.read_sweep(write(tmp_path, columns(out=out)))

# ==================================================================
# Prediction by hand
# ==================================================================


def test_loaded_tap_by_hand():
    # Code 29 = 8 * 3 + 5, Ra = 10k, r = 30k, r7 = 20k, Rx = 500, Rb = 200,
    # Rt = 100 ohm at 1.8 V. The fine branch is 230k + 300 = 230.3k, so
    # the loaded coarse resistor is 10k || 230.3k = 9583.854 ohm and the
    # string 70k + 9583.854 + 500 = 80083.854 ohm. The tap sits at
    # 3 Ra + 9583.854 x (200 + 5 x 30k) / 230.3k = 36250.520 ohm of it:
    # 1.8 V x 36250.520 / 80083.854 = 0.8147827 V.
    volts = predict.transfer(1.8, 0.0, COARSE, FINE, RX, FLAT)
    assert volts[29] == pytest.approx(0.8147827, abs=1e-7)


def test_no_off_current_leaves_the_transfer():
    grid = {"v": [0.0, 1.8], "into_a": [[0.0, 0.0], [0.0, 0.0]], "into_b": [[0.0, 0.0], [0.0, 0.0]]}
    leaks = {"bot": [predict.OffSwitch(grid)] * 8, "top": [predict.OffSwitch(grid)] * 8, "fine": predict.OffSwitch(grid)}
    assert np.allclose(predict.transfer(1.8, 0.0, COARSE, FINE, RX, FLAT, leaks),
                       predict.transfer(1.8, 0.0, COARSE, FINE, RX, FLAT), atol=1e-12)


def test_off_fine_switches_raise_out_through_the_selected_one():
    # Each of the seven off fine switches sends 1 nA into X (its current
    # into B is -1 nA) and draws 1 nA from its own tap. The 7 nA leave X
    # through the selected switch into Fk, so OUT sits 7 nA x 1 kohm =
    # 7 uV above Fk.
    zero = {"v": [0.0, 1.8], "into_a": [[0.0, 0.0], [0.0, 0.0]], "into_b": [[0.0, 0.0], [0.0, 0.0]]}
    drawn = {"v": [0.0, 1.8], "into_a": [[1e-9, 1e-9], [1e-9, 1e-9]], "into_b": [[-1e-9, -1e-9], [-1e-9, -1e-9]]}
    leaks = {"bot": [predict.OffSwitch(zero)] * 8, "top": [predict.OffSwitch(zero)] * 8, "fine": predict.OffSwitch(drawn)}
    currents, from_x = predict.off_currents(0, 0, {f"F{k}": 0.1 * k for k in range(8)} | {"FT": 0.8} |
                                            {f"C{m}": 0.2 * m for m in range(1, 9)}, 0.0, leaks)
    assert from_x == pytest.approx(-7e-9, rel=1e-6)
    assert currents["F0"] == pytest.approx(7e-9, rel=1e-6) and currents["F3"] == pytest.approx(-1e-9, rel=1e-6)
    shifted = predict.transfer(1.8, 0.0, COARSE, FINE, RX, FLAT, leaks)
    nodes, _, _ = predict.divider._segment(0, 1.8, 0.0, COARSE, FINE, RX, lambda v, m: 200.0, lambda v, m: 100.0,
                                           lambda m: currents)
    assert shifted[0] - nodes["F0"] == pytest.approx(7e-6, rel=1e-3)


def test_off_grid_interpolates_decades_and_sign():
    grid = {"v": [0.0, 1.0, 2.0], "into_a": [[1e-12, 1e-10, 1e-8], [1e-12, 1e-10, 1e-8], [-1e-8, -1e-10, 1e-12]],
            "into_b": [[0.0] * 3] * 3}
    switch = predict.OffSwitch(grid)
    assert switch.currents(0.0, 2.0)[0] == pytest.approx(1e-8, rel=1e-9)
    assert switch.currents(2.0, 0.0)[0] == pytest.approx(-1e-8, rel=1e-9)
    # halfway between 1e-10 and 1e-8 in asinh is near 1e-9, not 5e-9
    assert 0.5e-9 < switch.currents(0.0, 1.5)[0] < 2e-9


@pytest.mark.parametrize("grid", [
    {"v": [0.0, 1.0], "into_a": [[0.0, 0.0]], "into_b": [[0.0, 0.0], [0.0, 0.0]]},
    {"v": [0.0, 1.0], "into_a": [[0.0, float("nan")], [0.0, 0.0]], "into_b": [[0.0, 0.0], [0.0, 0.0]]},
    {"v": [1.0, 0.0], "into_a": [[0.0, 0.0], [0.0, 0.0]], "into_b": [[0.0, 0.0], [0.0, 0.0]]},
    {"v": [0.0, 1.0], "into_a": [[0.0, 0.0], [0.0, 0.0]]},
    {"v": [0.0, 1.0], "into_a": "garbled", "into_b": [[0.0, 0.0], [0.0, 0.0]]},
])
def test_garbled_off_grid_refused(grid):
    with pytest.raises(SickleError, match="garbled"):
        predict.OffSwitch(grid)

# ==================================================================
# Comparison
# ==================================================================


def test_limit_099_passes_0101_fails(tmp_path):
    ideal = LSB * np.arange(64)
    sweep = sweep_of(tmp_path, ideal)
    for gap, holds in ((0.099, True), (0.101, False)):
        predicted = ideal.copy()
        predicted[30:34] += gap * LSB
        found = predict.compare(sweep, predicted)
        assert found["error_lsb"] == pytest.approx(gap, abs=1e-9) and predict.within(found) is holds


def test_worst_code_in_both_orders(tmp_path):
    ideal = LSB * np.arange(64)
    sweep = sweep_of(tmp_path, ideal)
    for first, second in ((0.03, 0.05), (0.05, 0.03)):
        predicted = ideal.copy()
        predicted[10] += first * LSB
        predicted[11] += first * LSB / 2
        predicted[50] -= second * LSB
        predicted[51] -= second * LSB / 2
        found = predict.compare(sweep, predicted)
        assert found["code"] == (50 if second > first else 10) and found["kind"] == "INL"


def test_inl_or_dnl_whichever_is_larger_in_both_orders(tmp_path):
    ideal = LSB * np.arange(64)
    sweep = sweep_of(tmp_path, ideal)
    # a ramp of 0.001 LSB a code: INL 0.063 LSB at code 63, DNL 0.001 LSB
    ramp = ideal + 0.001 * LSB * np.arange(64)
    found = predict.compare(sweep, ramp)
    assert found["kind"] == "INL" and found["code"] == 63 and found["error_lsb"] == pytest.approx(0.063, abs=1e-9)
    # codes 40 up raised by 0.06 LSB and codes 41 up lowered by 0.09 LSB:
    # INL 0.06 LSB at code 40, DNL 0.09 LSB on the step from code 40
    predicted = ideal.copy()
    predicted[40:] += 0.06 * LSB
    predicted[41:] -= 0.09 * LSB
    found = predict.compare(sweep, predicted)
    assert found["kind"] == "DNL" and found["code"] == 40 and found["error_lsb"] == pytest.approx(0.09, abs=1e-9)


def test_bad_prediction_refused(tmp_path):
    sweep = sweep_of(tmp_path, LSB * np.arange(64))
    for bad in (LSB * np.arange(63), np.full(64, np.nan)):
        with pytest.raises(SickleError, match="64 finite"):
            predict.compare(sweep, bad)


@pytest.mark.parametrize("case", ["missing", "extra", "nan", "garbled"])
def test_bad_sweep_refused(tmp_path, case):
    table = columns()
    if case == "missing":
        table = {name: np.delete(values, 17) for name, values in table.items()}
    elif case == "extra":
        table = {name: np.append(values, values[-1]) for name, values in table.items()}
        table["v(code)"][-1] = 64
    elif case == "nan":
        table["v(out)"] = table["v(out)"].astype(float)
        table["v(out)"][20] = np.nan
    path = write(tmp_path, table)
    if case == "garbled":
        lines = path.read_text().splitlines()
        lines[5] = lines[5].replace(lines[5].split()[1], "0.4x", 1)
        path.write_text("\n".join(lines) + "\n")
    with pytest.raises(SickleError, match="dc.txt"):
        linearity.read_sweep(path)

# ==================================================================
# Bench command
# ==================================================================


def test_bench_refuses_a_missing_setting(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment.update(SIGNOFF_DIR=str(tmp_path), SIGNOFF_TEMP="27", SIGNOFF_RES="typ")
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "predict.py")], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 1 and result.stderr.startswith("predict.py:") and "=" not in result.stdout


def test_bench_refuses_the_false_sweep(tmp_path):
    # A stand-in for ngspice that leaves the draw's false sweep in the
    # run folder, so that the bench reads it as its own.
    tools = tmp_path / "tools"
    tools.mkdir()
    folder = tmp_path / "run"
    folder.mkdir()
    bench_output(FALSE_SWEEP, tools)
    stand_in = tools / "ngspice"
    stand_in.write_text(f"#!/bin/sh\ncp {tools / 'dc.txt'} dc.txt\n")
    stand_in.chmod(0o755)
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment.update(PATH=f"{tools}:{os.environ['PATH']}", SIGNOFF_DIR=str(folder), SIGNOFF_CORNER="tt",
                       SIGNOFF_PROCESS="tt", SIGNOFF_VDD="1.8", SIGNOFF_TEMP="27", SIGNOFF_RES="typ",
                       SIGNOFF_CAP="typ", SIGNOFF_HEADER=str(folder / "header.spice"),
                       SIGNOFF_NETLIST=str(folder / "cells.spice"))
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "predict.py")], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 1 and "code 38 is no state of the block" in result.stderr, result.stderr
    assert "=" not in result.stdout


def test_dc_deck_for_the_bench_drops_title_and_supply():
    sys.path.insert(0, str(ROOT / "benches"))
    try:
        import predict as bench
    finally:
        sys.path.remove(str(ROOT / "benches"))
    deck = bench.dc_deck("/h/header.spice", "/n/cells.spice").split("\n")
    assert deck[0].startswith("* ") and deck[1] == '.include "/h/header.spice"' and deck[2] == '.include "/n/cells.spice"'
    assert not any(line.startswith(".param vdd=") for line in deck)
    assert "wrdata dc.txt v(code) v(out) v(vp) v(vn) i(vvp) i(vvdd)" in "\n".join(deck)


def test_figures_of_a_matching_sweep(tmp_path, spec):
    from sickle_tap import kit
    from sickle_tap.dac6 import design as design_file
    from conftest import DESIGN
    design = design_file.load(DESIGN)
    counts = [1, 2, 3, 4, 4, 3, 2, 1]
    design["switch"]["bot"]["per_tap"] = design["switch"]["top"]["per_tap"] = counts
    corner = spec.corner("tt")
    volts = [0.0, 0.9, 1.8]
    ron = {name: {"v": volts, "ron_ohm": [ohm] * 3} for name, ohm in (("bot", 200.0), ("top", 100.0), ("fine", 1e3),
                                                                        ("out", 1e3))}
    zero = [[0.0] * 3] * 3
    grid = {name: {"v": volts, "into_a": zero, "into_b": zero} for name in ("bot", "top", "fine", "out")}
    coarse, fine, rx = predict.string(design, kit.resistor(), corner.res)
    # Each tap's switch is the unit's resistance over its own count
    out = predict.transfer(1.8, 0.0, coarse, fine, rx, {"bot": lambda v, m: 200.0 / counts[m],
                                                        "top": lambda v, m: 100.0 / counts[m], "fine": lambda v: 1e3})
    table = columns(out=out)
    table["v(vp)"][:] = 1.8
    sweep = linearity.read_sweep(write(tmp_path, table))
    found = predict.figures(design, kit.resistor(), corner, ron, grid, sweep)
    assert found["error_lsb"] < 1e-5 and found["off_lsb"] == 0.0
    del grid["top"]
    with pytest.raises(SickleError, match="top"):
        predict.figures(design, kit.resistor(), corner, ron, grid, sweep)
    del ron["fine"]
    with pytest.raises(SickleError, match="fine"):
        predict.figures(design, kit.resistor(), corner, ron, {**grid, "top": grid["bot"]}, sweep)


def test_a_tap_of_several_units_leaks_their_sum():
    # Segment 2's bottom switch of three units, off while segment 0 is
    # selected, draws three times the unit's 1 nA from C2
    zero = {"v": [0.0, 1.8], "into_a": [[0.0, 0.0], [0.0, 0.0]], "into_b": [[0.0, 0.0], [0.0, 0.0]]}
    unit = {"v": [0.0, 1.8], "into_a": [[1e-9, 1e-9], [1e-9, 1e-9]], "into_b": [[0.0, 0.0], [0.0, 0.0]]}
    counts = [1, 1, 3, 1, 1, 1, 1, 1]
    leaks = {"bot": [predict.Parallel(predict.OffSwitch(unit), count) for count in counts],
             "top": [predict.OffSwitch(zero)] * 8, "fine": predict.OffSwitch(zero)}
    nodes = {f"F{k}": 0.1 * k for k in range(8)} | {"FT": 0.8} | {f"C{m}": 0.2 * m for m in range(1, 9)}
    currents, _ = predict.off_currents(0, 0, nodes, 0.0, leaks)
    assert currents["C2"] == pytest.approx(-3e-9, rel=1e-9) and currents["C1"] == pytest.approx(-1e-9, rel=1e-9)


def _bench_corner(monkeypatch, **settings):
    sys.path.insert(0, str(ROOT / "benches"))
    try:
        import predict as bench
    finally:
        sys.path.remove(str(ROOT / "benches"))
    for key in [key for key in os.environ if key.startswith("SIGNOFF_")]:
        monkeypatch.delenv(key)
    base = dict(SIGNOFF_CORNER="ss_cold", SIGNOFF_PROCESS="ss", SIGNOFF_VDD="1.62", SIGNOFF_TEMP="-40",
                SIGNOFF_RES="high", SIGNOFF_CAP="high")
    for key, value in {**base, **settings}.items():
        monkeypatch.setenv(key, value)
    return bench.corner()


def test_bench_corner_takes_vp_where_a_row_sets_it(monkeypatch):
    assert _bench_corner(monkeypatch).vdd == 1.62
    assert _bench_corner(monkeypatch, SIGNOFF_VP="1.8").vdd == 1.8
    assert _bench_corner(monkeypatch, SIGNOFF_VP="1.8").temp == -40


def test_bench_corner_refuses_a_garbled_vp(monkeypatch):
    with pytest.raises(SickleError, match="SIGNOFF_VP 'high' is not a voltage"):
        _bench_corner(monkeypatch, SIGNOFF_VP="high")
