# ------------------------------------------------------------------
# test_size_settling.py   output resistance, step response and the
#                         settling rule of the sizing step
# ------------------------------------------------------------------
import dataclasses
import math
import re
import tomllib

import pytest

from sickle_tap import SickleError, kit
from sickle_tap.dac6 import design as design_file, divider, settling, size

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


@pytest.fixture
def small_search(monkeypatch):
    monkeypatch.setattr(size, "FINE_WIDTHS_UM", (1.41,))
    monkeypatch.setattr(size, "K_LOWEST", 10.0)
    monkeypatch.setattr(size, "K_STEPS", 1)
    monkeypatch.setattr(size, "BUDGETS_OHM", (1500.0,))
    drawn = design_file.load(DESIGN)["switch"]
    monkeypatch.setattr(size, "FINE_SWITCH_UM", (drawn["fine"]["n_w_um"], 2 * drawn["fine"]["n_w_um"]))
    monkeypatch.setattr(size, "OUT_SWITCH_UM", (drawn["out"]["n_w_um"], 2 * drawn["out"]["n_w_um"]))
    monkeypatch.setattr(size, "BEST_POINTS", 1)
    monkeypatch.setattr(size, "C_OUT_SHARE", 10.0)
    monkeypatch.setattr(size, "FINE_REFERENCE_UM", drawn["fine"]["n_w_um"])
    monkeypatch.setattr(size, "OUT_REFERENCE_UM", drawn["out"]["n_w_um"])


def quiet(line):
    pass


def estimate(typical, resistor, curves, switches, monkeypatch, widths):
    monkeypatch.setattr(size, "FINE_WIDTHS_UM", widths)
    monkeypatch.setattr(size, "settling_rows", lambda spec: (1e9, 1e9))
    return size.first_cut(typical, resistor, curves, switches, report=quiet)["first_cut"]["settle"]["tt"]


def test_only_the_narrow_fine_string_settles(typical, resistor, small_search, monkeypatch):
    # The wide fine string's bodies hold about 16 times the narrow one's
    # charge at the same resistance; with a limit between the two
    # estimates only 1.41 um settles
    switches = design_file.load(DESIGN)["switch"]
    curves = big_switches(typical, fine=1e3, out=1e3)
    narrow = estimate(typical, resistor, curves, switches, monkeypatch, (1.41,))["settle_ns"]
    wide = estimate(typical, resistor, curves, switches, monkeypatch, (5.73,))["settle_ns"]
    assert narrow < 0.97 * wide
    limit = (narrow + wide) / 2 / size.SETTLE_SHARE
    monkeypatch.setattr(size, "settling_rows", lambda spec: (limit, limit))
    for widths in ((1.41, 5.73), (5.73, 1.41)):
        monkeypatch.setattr(size, "FINE_WIDTHS_UM", widths)
        sized = size.first_cut(typical, resistor, curves, switches, report=quiet)
        assert sized["fine"]["width_um"] == 1.41 and sized["first_cut"]["settle_share"] <= size.SETTLE_SHARE
    monkeypatch.setattr(size, "FINE_WIDTHS_UM", (5.73,))
    with pytest.raises(SickleError, match=r"takes 1\d\d% of the allowance of settle_ns at tt.*no design is chosen"):
        size.first_cut(typical, resistor, curves, switches, report=quiet)


def test_a_leaky_output_switch_is_refused_with_its_figure(typical, resistor, small_search, monkeypatch):
    # Only the doubled output switch settles, and at twice the drawn gate
    # width it leaks about 9.8 nA at ff and 85 C, over the 5 nA budget
    switches = design_file.load(DESIGN)["switch"]
    curves = big_switches(typical, fine=1e3, out=160e3, leak=4.9e-9)
    loose = estimate(typical, resistor, curves, switches, monkeypatch, (1.41,))["settle_ns"]
    limit = loose * 0.45 / size.SETTLE_SHARE
    monkeypatch.setattr(size, "settling_rows", lambda spec: (limit, limit))
    with pytest.raises(SickleError, match=r"allowance of output switch leakage at ff and 85 C, (\d+\.\d+) nA; no design") \
            as refused:
        size.first_cut(typical, resistor, curves, switches, report=quiet)
    leak = float(re.search(r"85 C, (\d+\.\d+) nA", str(refused.value))[1])
    assert 9.5 < leak < 10.5


def test_settling_out_of_reach_is_refused(typical, resistor, small_search, monkeypatch):
    switches = design_file.load(DESIGN)["switch"]
    monkeypatch.setattr(size, "settling_rows", lambda spec: (10.0, 10.0))
    with pytest.raises(SickleError, match=r"no design of the 5 judged keeps within its allowances; the best, K 10, "
                                          r"fine 1.41 um.* takes \d+% of the allowance of settle_ns at tt"):
        size.first_cut(typical, resistor, big_switches(typical), switches, report=quiet)


def test_the_search_stops_at_its_count(typical, resistor, small_search, monkeypatch):
    switches = design_file.load(DESIGN)["switch"]
    monkeypatch.setattr(size, "settling_rows", lambda spec: (1e9, 1e9))
    lines = []
    record = size.first_cut(typical, resistor, big_switches(typical), switches, report=lines.append, limit=3)["first_cut"]
    judged = [line for line in lines if "candidates judged;" in line]
    assert record["candidates"] == 3 and len(judged) == 1 and "3 candidates judged" in judged[0]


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


def test_output_capacitance_just_inside_and_past_its_share(typical, resistor, small_search, monkeypatch):
    # The output switch's drain (0.7 fF per um of gate) and OUT's wiring
    # against C_OUT_SHARE of the c_out row; the drawn output switch alone
    # is tried
    switches = design_file.load(DESIGN)["switch"]
    out = switches["out"]
    c_out = divider.JUNCTION_F_PER_UM * (out["n_w_um"] + out["p_w_um"]) * 1e15 + size.OUT_WIRE_FF
    monkeypatch.setattr(size, "OUT_SWITCH_UM", (out["n_w_um"],))
    monkeypatch.setattr(size, "settling_rows", lambda spec: (1e9, 1e9))
    monkeypatch.setattr(size, "C_OUT_SHARE", c_out / size.OUT_NET_FF / 0.99)
    record = size.first_cut(typical, resistor, big_switches(typical), switches, report=quiet)["first_cut"]
    assert record["c_out_ff"] == pytest.approx(c_out)
    monkeypatch.setattr(size, "C_OUT_SHARE", c_out / size.OUT_NET_FF / 1.01)
    with pytest.raises(SickleError, match=rf"takes 101% of the allowance of c_out, {c_out:.1f} fF estimated"):
        size.first_cut(typical, resistor, big_switches(typical), switches, report=quiet)
