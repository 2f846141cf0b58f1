# ------------------------------------------------------------------
# test_size.py   first-cut sizing rules
# ------------------------------------------------------------------
import copy
import math

import pytest

from sickle_tap import SickleError, characterise, design as design_file, kit, size

from conftest import DESIGN, fake_curves


@pytest.fixture
def resistor():
    return kit.resistor()


@pytest.fixture
def switches():
    return design_file.load(DESIGN)["switch"]


@pytest.fixture(autouse=True)
def loose_settling(monkeypatch):
    # These tests hold the current, linearity and leakage rules; with the
    # fake curves no switch widths settle within the rows, so the
    # settling rows are taken as loose here. test_size_settling.py holds
    # the settling rule itself.
    monkeypatch.setattr(size, "settling_rows", lambda spec: (1e9, 1e9))


def test_minimum_ra_by_hand(spec, resistor):
    ra, corner, limit = size.minimum_ra(spec, resistor)
    hand = 1.98 / (8 * 24e-6 * 0.85 * 0.795)
    assert corner == "ff_hot" and limit == pytest.approx(25e-6)
    assert ra == pytest.approx(hand, rel=1e-3)
    assert size.minimum_ra(spec, resistor, leak=0.0)[0] == pytest.approx(14640, rel=2e-3)


def test_first_cut_by_hand(spec, resistor, switches):
    sized = size.first_cut(spec, resistor, fake_curves(spec), switches)
    string, record = sized["string"], sized["first_cut"]
    assert string["ra_ohm"] == pytest.approx(1.05 * 1.98 / (8 * 24e-6 * 0.85 * 0.795), rel=1e-3)
    # K = 23: r = (Ra + 23 Ra) / 8 = 3 Ra, Rx = Ra^2 / 24 Ra, r7 = 23 Ra - 21 Ra - Rb - Rt
    assert string["r_ohm"] == pytest.approx(3 * string["ra_ohm"], rel=1e-4)
    assert string["rx_ohm"] == pytest.approx(string["ra_ohm"] / 24, rel=1e-4)
    assert string["r7_ohm"] == pytest.approx(2 * string["ra_ohm"] - record["rb_mean_tt_ohm"] - record["rt_mean_tt_ohm"], rel=1e-4)
    assert string["r7_pieces"] == 2
    assert sized["resistor"]["r7_length_um"] == pytest.approx(resistor.length(string["r7_ohm"] / 2, 5.73), abs=0.01)
    assert sized["resistor"]["width_um"] == 5.73
    assert sized["resistor"]["unit_length_um"] == pytest.approx(45.4, abs=0.5)
    # coarse mid-scale sigma is about 11.3 times the unit's, 0.032 LSB for this unit
    assert record["inl_sigma_lsb"] == pytest.approx(11.3 * resistor.sigma(45.4, 5.73), rel=0.05)
    card = record["corner"]["ff_hot_card"]["string_ua"]
    assert card + record["leak_allowance_ua"] <= 25.0
    assert card == pytest.approx(1.98 / (8 * string["ra_ohm"] * 0.85 * 0.795) * 1e6, rel=1e-3)
    design_file.check(sized)


def test_widen_at_and_past_budget():
    assert size.widen(16.0, 4, 3000.0, 3000.0) == 16.0
    assert size.widen(16.0, 4, 3000.1, 3000.0) == 18.0
    assert size.widen(16.0, 4, 6000.0, 3000.0) == 32.0


def test_worst_resistance_either_order(spec):
    corners = spec.corners[:2]
    for first, second in ((1000.0, 5000.0), (5000.0, 1000.0)):
        curves = fake_curves(spec, {"tt": first, "ss_cold": second, "ff_hot": 1.0, "ss_cold_lowres": 1.0})
        assert size.worst_resistance(curves, corners, "bot", [0.5]) == pytest.approx(5000.0, rel=0.02)


def test_worst_resistance_sees_a_peak_between_taps_and_not_past_them(spec):
    corners = spec.corners[:1]
    curves = fake_curves(spec, {"tt": 1000.0, "ss_cold": 1.0, "ff_hot": 1.0, "ss_cold_lowres": 1.0})
    entry = curves["corners"]["tt"]["switches"]["bot"]
    vdd = spec.corners[0].vdd
    between = entry["v"].index(characterise.taps(vdd)[round(0.30 * vdd / characterise.STEP_V)])
    past = entry["v"].index(characterise.taps(vdd)[round(0.95 * vdd / characterise.STEP_V)])
    entry["ron_ohm"][between] = 2500.0
    entry["ron_ohm"][past] = 9000.0
    taps = [m / 8 for m in range(8)]
    assert size.worst_resistance(curves, corners, "bot", taps) == 2500.0
    entry["ron_ohm"][between] = 1000.0
    assert size.worst_resistance(curves, corners, "bot", taps) == pytest.approx(1000.0, rel=0.01)


def test_output_leakage_just_past_budget(spec, resistor, switches):
    size.first_cut(spec, resistor, fake_curves(spec, leak=4.99e-9), switches)
    with pytest.raises(SickleError, match="leaks 5.0 nA"):
        size.first_cut(spec, resistor, fake_curves(spec, leak=5.01e-9), switches)


def test_output_leakage_sign_either_way(spec):
    curves = fake_curves(spec, leak=1e-9)
    curves["off"]["ff_85"]["switches"]["out"]["ioff_bvdd_a"][-1] = -7e-9
    assert size.out_leakage(curves) == pytest.approx(7e-9)
    curves["off"]["ff_85"]["switches"]["out"]["ioff_b0_a"][0] = 8e-9
    assert size.out_leakage(curves) == pytest.approx(8e-9)


def test_bottom_switch_widened(spec, resistor, switches):
    peak = {"tt": 1500.0, "ss_cold": 4000.0, "ff_hot": 1000.0, "ss_cold_lowres": 6000.0}
    sized = size.first_cut(spec, resistor, fake_curves(spec, peak), switches)
    assert sized["switch"]["bot"]["n_w_um"] > switches["bot"]["n_w_um"]
    assert sized["first_cut"]["rb_worst_ohm"] <= size.RB_BUDGET_OHM


def test_mismatch_added_to_each_corner(spec, resistor, switches, monkeypatch):
    # With the top switch held at its drawn width, the INL of the worst
    # corner plus SIGMA_AIM sigma must stay within LIMIT_SHARE of inl_mc.
    monkeypatch.setattr(size, "TOP_STEPS", 0)
    curves = fake_curves(spec)
    record = size.first_cut(spec, resistor, curves, switches)["first_cut"]
    worst = max(record["corner"], key=lambda name: record["corner"][name]["inl_lsb"])
    nominal = record["corner"][worst]["inl_lsb"]
    assert worst.startswith("ss_cold_lowres")
    edge = (size.LIMIT_SHARE * spec.row("inl_mc").max - nominal) / record["inl_sigma_lsb"]
    monkeypatch.setattr(size, "SIGMA_AIM", edge * 0.99)
    assert size.first_cut(spec, resistor, curves, switches)["first_cut"]["limit_share_at"].startswith("inl_mc at ss_cold_lowres")
    monkeypatch.setattr(size, "SIGMA_AIM", edge * 1.01)
    with pytest.raises(SickleError, match=r"reaches 8\d% \(inl_mc at ss_cold_lowres"):
        size.first_cut(spec, resistor, curves, switches)


def test_top_switch_widened_until_the_corners_fit(spec, resistor, switches):
    # The fake curves peak at 4.2 kohm at ss_cold_lowres, which the drawn
    # top switch can't hold within the share; each step widens it.
    sized = size.first_cut(spec, resistor, fake_curves(spec), switches)
    assert sized["switch"]["top"]["n_w_um"] >= switches["top"]["n_w_um"]
    assert sized["first_cut"]["limit_share"] <= size.LIMIT_SHARE
    worse = fake_curves(spec, {"tt": 1500.0, "ss_cold": 4000.0, "ff_hot": 1000.0, "ss_cold_lowres": 8000.0})
    wider = size.first_cut(spec, resistor, worse, switches)["switch"]["top"]
    assert wider["n_w_um"] > sized["switch"]["top"]["n_w_um"]
    assert wider["p_w_um"] / wider["n_w_um"] == pytest.approx(switches["top"]["p_w_um"] / switches["top"]["n_w_um"], rel=0.05)


def test_garbled_curves(spec, resistor, switches):
    curves = fake_curves(spec)
    curves["corners"]["ss_cold"]["switches"]["bot"]["ron_ohm"][3] = math.nan
    with pytest.raises(SickleError, match="garbled"):
        size.first_cut(spec, resistor, curves, switches)
    curves = fake_curves(spec)
    del curves["corners"]["ff_hot"]
    with pytest.raises(SickleError, match="run `sickle-tap characterise`"):
        size.first_cut(spec, resistor, curves, switches)
    curves = fake_curves(spec)
    del curves["off"]["ff_85"]
    with pytest.raises(SickleError, match="off current"):
        size.first_cut(spec, resistor, curves, switches)


def test_no_current_room(spec, resistor):
    tight = copy.deepcopy(spec)
    rows = tuple(row if row.figure not in ("dc.idd_ua", "dc.idd_tc_ua") else
                 type(row)(**{**row.__dict__, "max": 1.0}) for row in spec.rows)
    object.__setattr__(tight, "rows", rows)
    with pytest.raises(SickleError, match="leaves nothing"):
        size.minimum_ra(tight, resistor)
