# ------------------------------------------------------------------
# test_size_settling.py   output resistance, step response and the
#                         settling rule of the sizing step
# ------------------------------------------------------------------
import dataclasses
import math
import tomllib

import pytest

from sickle_tap import SickleError, design as design_file, divider, kit, settling, size

from conftest import DESIGN, ROOT, fake_curves


@pytest.fixture
def resistor():
    return kit.resistor()


@pytest.fixture
def typical(spec):
    return dataclasses.replace(spec, corners=spec.corners[:1])


def test_output_resistance_by_hand():
    # Code 29 = 8 * 3 + 5 of a string with Ra = 10k, r = 30k, r7 = 20k,
    # Rx = 500, Rb = 200 and Rt = 100 ohm. Seen from C3 and C4 with VN and
    # VP grounded, the coarse string is a delta of R1 = 3 Ra = 30k (C3 to
    # ground), R2 = Ra = 10k (C3 to C4) and R3 = 4 Ra + Rx = 40.5k (C4 to
    # ground); as a star, with S = 80.5k, Rg = R1 R3 / S = 15.093k,
    # R(C3) = R1 R2 / S = 3.727k and R(C4) = R2 R3 / S = 5.031k. The tap
    # F5 sees A = Rb + 5 r = 150.2k down to C3 and B = 2 r + r7 + Rt =
    # 80.1k up to C4, so Rout = Rg + (A + R(C3)) || (B + R(C4))
    # = 15.093k + 153.927k || 85.131k = 15.093k + 54.816k = 69.909k.
    out = divider.output_resistance(1.8, 0.0, [10e3] * 8, [30e3] * 7 + [20e3], 500.0, 200.0, 100.0)
    assert out[29] == pytest.approx(69.909e3, rel=1e-4)
    # the probe current does not matter, the network is linear
    assert divider.output_resistance(1.8, 0.0, [10e3] * 8, [30e3] * 7 + [20e3], 500.0, 200.0, 100.0)[29] == out[29]


def test_single_pole_step_by_hand():
    # With the string's own capacitance made negligible, the step into
    # the load is a single pole: Rout of the code plus the fine and
    # output switches, into the load, settling after tau ln(step / 0.5).
    string = {"coarse": [10e3] * 8, "fine": [30e3] * 7 + [20e3], "rx": 500.0, "pieces": [3] * 7 + [2],
              "cap_coarse": [1e-21] * 8, "cap_fine": [1e-21] * 8, "cap_rx": 1e-21}
    caps = {"bot": 1e-21, "top": 1e-21, "fine": 1e-21, "out": 1e-21, "wire": 1e-21, "load": 1e-12}
    time, wave = divider.step_out(63, 29, 1.8, 0.0, string, lambda code, volts: (200.0, 100.0, 2e3, 1e3), caps)
    tau = (69.909e3 + 3e3) * 1e-12
    assert settling.settle(time, wave, 0.0, 1.8 / 64) == pytest.approx(tau * math.log(34 / 0.5), rel=0.01)


def test_string_capacitance_slows_the_step():
    string = {"coarse": [10e3] * 8, "fine": [30e3] * 7 + [20e3], "rx": 500.0, "pieces": [3] * 7 + [2],
              "cap_coarse": [1e-21] * 8, "cap_fine": [1e-21] * 8, "cap_rx": 1e-21}
    caps = {"bot": 1e-21, "top": 1e-21, "fine": 1e-21, "out": 1e-21, "wire": 1e-21, "load": 1e-12}
    switch = lambda code, volts: (200.0, 100.0, 2e3, 1e3)  # noqa: E731
    bare = settling.settle(*divider.step_out(63, 29, 1.8, 0.0, string, switch, caps), 0.0, 1.8 / 64)
    loaded = dict(string, cap_fine=[100e-15] * 8)
    slower = settling.settle(*divider.step_out(63, 29, 1.8, 0.0, loaded, switch, caps), 0.0, 1.8 / 64)
    assert slower > 1.1 * bare


def big_switches(spec, fine=40e3, out=40e3, leak=1e-9):
    curves = fake_curves(spec, {"tt": 1000.0, "ss_cold": 1000.0, "ff_hot": 1000.0, "ss_cold_lowres": 1000.0}, leak)
    for corner in curves["corners"].values():
        for name, peak in (("fine", fine), ("out", out)):
            corner["switches"][name]["ron_ohm"] = [peak] * len(corner["switches"][name]["v"])
    return curves


def test_the_cheapest_widths_that_settle_are_chosen(typical, resistor, monkeypatch):
    switches = design_file.load(DESIGN)["switch"]
    curves = big_switches(typical)
    lines = []
    monkeypatch.setattr(size, "settling_rows", lambda spec: (1e9, 1e9))
    loose = size.first_cut(typical, resistor, curves, switches, report=lines.append)["first_cut"]["settle"]["tt"]
    assert len(lines) == 1
    # A limit between the drawn switches' estimate and that of the
    # widest pair: the drawn widths fail and a wider pair is chosen.
    limit = loose["settle_ns"] * 0.9 / size.SETTLE_SHARE
    monkeypatch.setattr(size, "settling_rows", lambda spec: (limit, limit))
    lines.clear()
    sized = size.first_cut(typical, resistor, curves, switches, report=lines.append)
    record = sized["first_cut"]
    assert record["settle_share"] <= size.SETTLE_SHARE < float(lines[0].split("takes ")[1].split("%")[0]) / 100
    assert all(float(line.split("takes ")[1].split("%")[0]) / 100 > size.SETTLE_SHARE for line in lines[:-1])
    assert sized["switch"]["fine"]["n_w_um"] + sized["switch"]["out"]["n_w_um"] > \
        switches["fine"]["n_w_um"] + switches["out"]["n_w_um"]


def test_a_leaky_output_switch_is_refused_with_both_figures(typical, resistor, monkeypatch):
    switches = design_file.load(DESIGN)["switch"]
    curves = big_switches(typical, fine=1e3, out=80e3, leak=4.9e-9)
    monkeypatch.setattr(size, "settling_rows", lambda spec: (1e9, 1e9))
    loose = size.first_cut(typical, resistor, curves, switches, report=lambda line: None)["first_cut"]["settle"]["tt"]
    limit = loose["settle_ns"] * 0.9 / size.SETTLE_SHARE
    monkeypatch.setattr(size, "settling_rows", lambda spec: (limit, limit))
    with pytest.raises(SickleError, match=r"leaks \d+\.\d+ nA at ff and 85 C, over the 5 nA budget.*no design is chosen"):
        size.first_cut(typical, resistor, curves, switches, report=lambda line: None)


def test_settling_out_of_reach_is_refused(typical, resistor, monkeypatch):
    switches = design_file.load(DESIGN)["switch"]
    monkeypatch.setattr(size, "settling_rows", lambda spec: (10.0, 10.0))
    monkeypatch.setattr(size, "SETTLE_SCALES", (1.0, 2.0))
    with pytest.raises(SickleError, match=r"no fine and output switches up to 2 times.*the best, fine n .* takes \d+%"):
        size.first_cut(typical, resistor, big_switches(typical), switches, report=lambda line: None)


def test_missing_settling_row_is_refused(spec):
    rows = tuple(row for row in spec.rows if row.figure != "tran.settle_tc_ns")
    with pytest.raises(SickleError, match="tran.settle_tc_ns"):
        size.settling_rows(dataclasses.replace(spec, rows=rows))
    assert size.settling_rows(spec) == (1000, 1000)


def test_c_out_row_holds_the_sizing_allowance():
    config = tomllib.loads((ROOT / "signoff" / "dac6.toml").read_text())
    rows = [row for row in config["spec"] if row["figure"] == "tran.c_out_ff"]
    assert len(rows) == 1 and rows[0]["max"] == size.OUT_NET_FF


def test_widened_adds_fingers_and_keeps_the_rows():
    table = {"n_w_um": 4.0, "p_w_um": 8.0, "n_fingers": 1, "p_fingers": 2}
    wide = size.widened(table, 3.0, {"n": 6.5, "p": 6.5})
    assert wide["n_w_um"] >= 12.0 and wide["n_w_um"] / wide["n_fingers"] <= 6.5
    assert wide["p_w_um"] >= 24.0 and wide["p_w_um"] / wide["p_fingers"] <= 6.5
    assert size.widened(table, 1.0, {"n": 6.5, "p": 6.5}) == table
