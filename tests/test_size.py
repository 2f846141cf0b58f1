# ------------------------------------------------------------------
# test_size.py   first-cut sizing rules
# ------------------------------------------------------------------
import copy
import dataclasses
import json
import math

import pytest

from sickle_tap import SickleError, kit
from sickle_tap.dac6 import characterise, design as design_file, predict, size, wiring

from conftest import DESIGN, fake_curves


@pytest.fixture
def resistor():
    return kit.resistor()


@pytest.fixture
def switches():
    return design_file.load(DESIGN)["switch"]


@pytest.fixture(autouse=True)
def small_search(monkeypatch):
    # These tests hold the current, linearity, leakage and search rules on
    # a small grid; with the fake curves no switch widths settle within
    # the rows, so the settling rows are taken as loose here.
    # test_size_settling.py holds the settling rule itself.
    monkeypatch.setattr(size, "settling_rows", lambda spec: (1e9, 1e9))
    monkeypatch.setattr(size, "FINE_WIDTHS_UM", (1.41,))
    monkeypatch.setattr(size, "K_LOWEST", 10.0)
    monkeypatch.setattr(size, "K_STEP", 2.0)
    monkeypatch.setattr(size, "K_STEPS", 2)
    monkeypatch.setattr(size, "BUDGETS_OHM", (500.0, 1500.0, 3000.0))
    drawn = design_file.load(DESIGN)["switch"]
    monkeypatch.setattr(size, "FINE_SWITCH_UM", (drawn["fine"]["n_w_um"], 2 * drawn["fine"]["n_w_um"]))
    monkeypatch.setattr(size, "OUT_SWITCH_UM", (drawn["out"]["n_w_um"], 2 * drawn["out"]["n_w_um"]))
    monkeypatch.setattr(size, "BEST_POINTS", 1)
    monkeypatch.setattr(size, "C_OUT_SHARE", 10.0)


@pytest.fixture
def typical(spec):
    return dataclasses.replace(spec, corners=spec.corners[:1])


def test_minimum_ra_by_hand(spec, resistor):
    ra, corner, limit = size.minimum_ra(spec, resistor)
    hand = 1.98 / (8 * 24e-6 * 0.85 * 0.795)
    assert corner == "ff_hot" and limit == pytest.approx(25e-6)
    assert ra == pytest.approx(hand, rel=1e-3)
    assert size.minimum_ra(spec, resistor, leak=0.0)[0] == pytest.approx(14640, rel=2e-3)


def test_first_cut_by_hand(spec, resistor, switches):
    sized = size.first_cut(spec, resistor, fake_curves(spec), switches, report=lambda line: None)
    string, record, fine = sized["string"], sized["first_cut"], sized["fine"]
    ra, k = string["ra_ohm"], record["k"]
    assert ra == pytest.approx(1.05 * 1.98 / (8 * 24e-6 * 0.85 * 0.795), rel=1e-3)
    # r = (Ra + K Ra) / 8, Rx = Ra^2 / (Ra + K Ra), r7 = K Ra - 7 r - Rb - Rt, each less the drawn wiring
    # that the floor plan gives it
    assert string["r_ohm"] + string["wire_r_ohm"] == pytest.approx(ra * (1 + k) / 8, rel=1e-4)
    assert string["rx_ohm"] + string["wire_rx_ohm"] == pytest.approx(ra / (1 + k), rel=1e-4)
    assert string["r7_ohm"] + string["wire_r7_ohm"] == pytest.approx(
        ra * (k - 7) / 8 - record["rb_mean_tt_ohm"] - record["rt_mean_tt_ohm"], rel=1e-3)
    step, top = wiring.string_wires(sized).compensated()
    assert string["wire_r_ohm"] == pytest.approx(step, abs=0.1) and string["wire_r7_ohm"] == pytest.approx(top, abs=0.1)
    assert 20 < string["wire_r_ohm"] < 200 and 100 < string["wire_r7_ohm"] < 1000

    # The recorded estimate is that of the compensated string with its drawn wiring
    counts = sized["switch"]["bot"]["per_tap"], sized["switch"]["top"]["per_tap"]
    drawn = (string["r_ohm"], string["r7_ohm"], string["rx_ohm"])
    wired = size.corner_figures(spec, resistor, fake_curves(spec), ra, drawn, *counts, wiring.string_wires(sized))
    bare = size.corner_figures(spec, resistor, fake_curves(spec), ra, drawn, *counts)
    for name in ("tt_sim", "ss_cold_lowres_sim"):
        assert record["corner"][name]["dnl_lsb"] == pytest.approx(wired[name]["dnl_lsb"], rel=1e-3)
        assert record["corner"][name]["dnl_lsb"] != pytest.approx(bare[name]["dnl_lsb"], rel=1e-2)
    assert string["fine_units"] == 1 and string["r7_pieces"] == 1
    assert fine["width_um"] == 1.41 and fine["model"] == "sky130_fd_pr__res_xhigh_po_1p41"
    assert fine["unit_length_um"] == pytest.approx(resistor.length(string["r_ohm"], 1.41), abs=0.01)
    assert fine["r7_length_um"] == pytest.approx(resistor.length(string["r7_ohm"], 1.41), abs=0.01)
    assert sized["resistor"]["width_um"] == 5.73
    assert sized["resistor"]["unit_length_um"] == pytest.approx(45.4, abs=0.5)
    card = record["corner"]["ff_hot_card"]["string_ua"]
    assert card + record["leak_allowance_ua"] <= 25.0
    assert card == pytest.approx(1.98 / (8 * ra * 0.85 * 0.795) * 1e6, rel=1e-3)
    assert record["score"] <= 1.0 and record["candidates"] <= size.SEARCH_LIMIT
    design_file.check(sized)

    # The drawn units give back the string they were sized for
    coarse, fine_string, rx = predict.string(sized, resistor, "typ")
    assert coarse[0] == pytest.approx(ra, rel=2e-3) and rx == pytest.approx(string["rx_ohm"], rel=5e-3)
    assert fine_string[0] == pytest.approx(string["r_ohm"], rel=2e-3)
    assert fine_string[7] == pytest.approx(string["r7_ohm"], rel=5e-3)


def test_per_tap_units_hold_each_tap_within_its_budget(spec):
    # The fake curves are a tent of 4.2 kohm at mid-rail and 2.1 kohm at the
    # rails at ss_cold_lowres, so a 1500 ohm budget needs three units at
    # mid-rail and two at VN
    curves = fake_curves(spec)
    taps = [m / 8 for m in range(8)]
    counts = size.unit_counts(curves, spec.corners, "bot", 1500.0, taps)
    for fraction, count in zip(taps, counts):
        worst = size.worst_resistance(curves, spec.corners, "bot", [fraction])
        assert worst / count <= 1500.0 and (count == 1 or worst / (count - 1) > 1500.0)
    assert counts[4] == 3 and counts[0] == 2
    assert size.unit_counts(curves, spec.corners, "bot", 1.0, taps) == [size.UNITS_MAX] * 8


def test_k_bound_just_under_and_over(spec, resistor):
    # r7 = Ra (K - 7) / 8 - (Rb + Rt) is one shortest unit of the fine width
    # exactly at the bound
    ra, rb, rt = 16000.0, 300.0, 400.0
    shortest = size.shortest_unit(resistor, 1.41)
    bound = size.k_bound(ra, shortest, rb, rt)
    assert ra * (bound - 7) / 8 - rb - rt == pytest.approx(shortest, rel=1e-9)
    assert bound == pytest.approx(7 + 8 * (shortest + 700.0) / 16000.0)

    # At the search: the typical corner's means set the bound
    curves = fake_curves(spec)
    counts = [1] * 8
    rb_mean, rt_mean = size.switch_means(curves, spec.corners[0], counts, counts)
    coarse = {"width_um": 5.73, "unit_length_um": 45.4}
    edge = size.k_bound(ra, shortest, rb_mean, rt_mean)
    assert size.string_at(spec, resistor, curves, ra, edge * 0.999, coarse, 1.41, counts, counts) is None
    found = size.string_at(spec, resistor, curves, ra, edge * 1.001, coarse, 1.41, counts, counts)
    assert found["r7"] >= shortest and found["r7_length"] >= 0.5


def test_narrow_fine_string_has_its_own_mismatch(spec, resistor):
    curves = fake_curves(spec)
    counts = [2] * 8
    coarse = {"width_um": 5.73, "unit_length_um": 45.4}
    wide = size.string_at(spec, resistor, curves, 16000.0, 11.0, coarse, 5.73, counts, counts)
    narrow = size.string_at(spec, resistor, curves, 16000.0, 11.0, coarse, 0.69, counts, counts)
    # The coarse string sets most of the INL sigma; one fine resistor sets
    # a fine step
    assert wide["inl_sigma"] < narrow["inl_sigma"] < 1.3 * wide["inl_sigma"]
    assert narrow["dnl_sigma"] > 2 * wide["dnl_sigma"]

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


def test_output_leakage_just_past_budget(typical, resistor, switches):
    size.first_cut(typical, resistor, fake_curves(typical, leak=4.99e-9), switches, report=lambda line: None)
    with pytest.raises(SickleError, match="leaks 5.0 nA"):
        size.first_cut(typical, resistor, fake_curves(typical, leak=5.01e-9), switches, report=lambda line: None)


def test_output_leakage_sign_either_way(spec):
    curves = fake_curves(spec, leak=1e-9)
    curves["off"]["ff_85"]["switches"]["out"]["ioff_bvdd_a"][-1] = -7e-9
    assert size.out_leakage(curves) == pytest.approx(7e-9)
    curves["off"]["ff_85"]["switches"]["out"]["ioff_b0_a"][0] = 8e-9
    assert size.out_leakage(curves) == pytest.approx(8e-9)


def test_bottom_switch_held_to_its_budget(spec, resistor, switches):
    peak = {"tt": 1500.0, "ss_cold": 4000.0, "ff_hot": 1000.0, "ss_cold_lowres": 6000.0}
    sized = size.first_cut(spec, resistor, fake_curves(spec, peak), switches, report=lambda line: None)
    assert max(sized["switch"]["bot"]["per_tap"]) > 1
    assert sized["first_cut"]["rb_worst_ohm"] <= size.RB_BUDGET_OHM


def test_mismatch_added_to_each_corner(spec, resistor, switches, monkeypatch):
    # The nominal error of the worst corner plus SIGMA_AIM sigma must stay
    # within LIMIT_SHARE of its row
    curves = fake_curves(spec)
    record = size.first_cut(spec, resistor, curves, switches, report=lambda line: None)["first_cut"]
    at = record["limit_share_at"]
    row, corner = at.split(" at ")[0], at.split(" at ")[1].split(",")[0]
    key, sigma = ("inl_lsb", "inl_sigma_lsb") if row == "inl_mc" else ("dnl_lsb", "dnl_sigma_lsb")
    nominal = record["corner"][corner][key]
    assert record["limit_share"] == pytest.approx((nominal + size.SIGMA_AIM * record[sigma]) / spec.row(row).max,
                                                  rel=1e-6)
    monkeypatch.setattr(size, "SIGMA_AIM", 40.0)
    with pytest.raises(SickleError, match="keep every corner within 80% of the mismatch rows; no design is chosen"):
        size.first_cut(spec, resistor, curves, switches, report=lambda line: None)


def test_worst_share_in_both_orders(spec):
    low = {"inl_5sigma_lsb": 0.1, "dnl_5sigma_lsb": 0.05}
    high = {"inl_5sigma_lsb": 0.3, "dnl_5sigma_lsb": 0.05}
    for corners in ({"a": low, "b": high}, {"b": high, "a": low}):
        share, where = size.share_used(spec, corners)
        assert share == pytest.approx(0.3 / spec.row("inl_mc").max) and where.startswith("inl_mc at b")
    fast = {"settle_ns": 500.0, "settle_tc_ns": 550.0, "code": 3}
    slow = {"settle_ns": 700.0, "settle_tc_ns": 900.0, "code": 40}
    for estimates in ({"fast": fast, "slow": slow}, {"slow": slow, "fast": fast}):
        share, where = size.settling_share(estimates, (1000.0, 1000.0))
        assert share == pytest.approx(0.9) and where.startswith("settle_tc_ns at slow, code 40")


def test_garbled_curves(spec, resistor, switches):
    curves = fake_curves(spec)
    curves["corners"]["ss_cold"]["switches"]["bot"]["ron_ohm"][3] = math.nan
    with pytest.raises(SickleError, match="garbled"):
        size.first_cut(spec, resistor, curves, switches, report=lambda line: None)
    curves = fake_curves(spec)
    del curves["corners"]["ff_hot"]
    with pytest.raises(SickleError, match="run `sickle-tap characterise`"):
        size.first_cut(spec, resistor, curves, switches, report=lambda line: None)
    curves = fake_curves(spec)
    del curves["off"]["ff_85"]
    with pytest.raises(SickleError, match="off current"):
        size.first_cut(spec, resistor, curves, switches, report=lambda line: None)


def test_no_current_room(spec, resistor):
    tight = copy.deepcopy(spec)
    rows = tuple(row if row.figure not in ("dc.idd_ua", "dc.idd_tc_ua") else
                 type(row)(**{**row.__dict__, "max": 1.0}) for row in spec.rows)
    object.__setattr__(tight, "rows", rows)
    with pytest.raises(SickleError, match="leaves nothing"):
        size.minimum_ra(tight, resistor)

# ==================================================================
# A variant sized against a stretch row
# ==================================================================


def test_stretch_row_made_binding_and_a_missing_or_binding_name_fails(spec):
    bound = spec.bound("idd_10ua")
    assert not bound.row("idd_10ua").stretch and spec.row("idd_10ua").stretch
    assert size.minimum_ra(bound, kit.resistor())[2] == pytest.approx(10e-6)
    with pytest.raises(SickleError, match="no row named 'nokit_10ua'"):
        spec.bound("nokit_10ua")
    with pytest.raises(SickleError, match="binding already"):
        spec.bound("idd")


def variant_files(tmp_path, spec):
    design = tmp_path / "designs" / "dac6" / "design.toml"
    design.parent.mkdir(parents=True)
    design.write_bytes(DESIGN.read_bytes())
    curves = tmp_path / "switches.json"
    curves.write_text(json.dumps(fake_curves(spec)))
    return design, curves


def test_variant_written_and_the_committed_design_unchanged(tmp_path, spec):
    design, curves = variant_files(tmp_path, spec)
    before = design.read_bytes()
    output = tmp_path / "designs" / "dac6_10ua" / "design.toml"
    size.main(spec.path, design, curves, "idd_10ua", output, {"k_lowest": 10.0})
    assert design.read_bytes() == before
    variant = design_file.load(output)
    assert output.read_text().split("\n")[1].endswith(
        f"generated by `sickle-tap size --stretch idd_10ua --k-from 10 --output {output}`")
    record = variant["first_cut"]
    assert record["current_limit_ua"] == pytest.approx(10.0)
    assert variant["string"]["ra_ohm"] > 2 * design_file.load(design)["string"]["ra_ohm"]
    assert "idd_10ua" in record["rows"] and record["rows"]["idd_10ua"]["share"] <= 1.0


def test_variant_options_refused_where_they_do_not_belong(tmp_path, spec):
    design, curves = variant_files(tmp_path, spec)
    with pytest.raises(SickleError, match="is a variant"):
        size.main(spec.path, design, curves, "idd_10ua", design)
    with pytest.raises(SickleError, match="is a variant"):
        size.main(spec.path, design, curves, "idd_10ua", None)
    with pytest.raises(SickleError, match="need --stretch"):
        size.main(spec.path, design, curves, None, tmp_path / "other.toml")
    with pytest.raises(SickleError, match="need --stretch"):
        size.main(spec.path, design, curves, None, None, {"k_lowest": 9.0})
    with pytest.raises(SickleError, match="no row named"):
        size.main(spec.path, design, curves, "nokit_10ua", tmp_path / "other.toml")
    assert design.read_bytes() == DESIGN.read_bytes()


@pytest.mark.parametrize("search, reason", [({"coarse_width": 3.0}, "none of the kit's"), ({"k_lowest": 7.0}, "must exceed 7"),
                                            ({"leak_allowance": -1e-7}, "0 or more")])
def test_garbled_search_settings_refused(spec, resistor, switches, search, reason):
    with pytest.raises(SickleError, match=reason):
        size.first_cut(spec, resistor, fake_curves(spec), switches, report=lambda line: None, **search)


def test_row_shares_by_hand(spec, resistor, switches):
    sized = size.first_cut(spec, resistor, fake_curves(spec), switches, report=lambda line: None)
    record = sized["first_cut"]
    # The current rows: the string's current at the corner that sized Ra
    # plus the leakage allowance, over the limit
    corner = record["corner"]["ff_hot_card"]
    assert record["rows"]["idd_tc"]["share"] == pytest.approx((corner["string_ua"] + 1.0) / 25.0)
    assert record["rows"]["area"]["share"] == pytest.approx(record["box_estimate_um2"] / 25000)
    assert "missing_codes" not in record["rows"] and "prediction" not in record["rows"]
    # A row at VP 1.8 V is not estimated: sizing holds VP at VDD
    assert "dnl_vp18" not in record["rows"] and "settling_tc_vp18" not in record["rows"]
    assert "dnl" in record["rows"] and "settling_tc" in record["rows"]


def test_a_variant_that_misses_its_allowances_is_written_as_the_attempt(tmp_path, spec, monkeypatch):
    # With settling rows of 10 ns no candidate keeps within its
    # allowances; the committed design is refused, the variant written
    design, curves = variant_files(tmp_path, spec)
    monkeypatch.setattr(size, "settling_rows", lambda spec: (10.0, 10.0))
    with pytest.raises(SickleError, match="no design is chosen"):
        size.main(spec.path, design, curves)
    output = tmp_path / "variant.toml"
    size.main(spec.path, design, curves, "idd_10ua", output, {"k_lowest": 10.0})
    assert design_file.load(output)["first_cut"]["score"] > 1.0
    assert design.read_bytes() == DESIGN.read_bytes()
