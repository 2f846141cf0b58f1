# ------------------------------------------------------------------
# test_bod_size.py   comparator equations and sizing rules
# ------------------------------------------------------------------
import copy
import math

import pytest

from cases.bod_curves import fake_curves
from conftest import ROOT
from sickle_tap import SickleError, designfile, kit, spec as spec_file
from sickle_tap.bod import design as design_file, equations, size

SPEC = ROOT / "signoff" / "bod.limits.toml"


@pytest.fixture(scope="module")
def spec():
    return spec_file.load(SPEC)


@pytest.fixture(scope="module")
def resistor():
    return kit.resistor()


@pytest.fixture(scope="module")
def curves(spec):
    return fake_curves(spec)


@pytest.fixture(scope="module")
def corners(curves):
    return equations.corners(curves)


@pytest.fixture(scope="module")
def tables(spec, resistor, corners):
    return size.bias_for(spec, resistor, corners, (1.0, 8.0), 3, 1.4e-6)


def sized(tables, cross=1.35, pair=(2.0, 8.0)):
    return size.assemble(tables, pair, (1.0, 8.0), cross, 3.0)


class Stub:
    """An estimate whose thresholds and headroom are given by corner."""

    def __init__(self, hys, offset=None):
        self.hys, self.offset = hys, offset or {}

    def thresholds(self, name, vdd, vref, falling=True):
        half = self.hys[name] / 2e3
        shift = self.offset.get(name, 0.0) / 1e3
        return equations.Thresholds(equations.Fold(half + shift, 0, 0, 0), equations.Fold(-half + shift, 0, 0, 0))


# ==================================================================
# Rules at their limits
# ==================================================================

def test_headroom_just_under_the_rule_is_refused(spec):
    share, where = size.headroom_rule({"tt": 0.3, "ss_cold": 0.099})
    assert share > 1 and "ss_cold" in where
    with pytest.raises(SickleError, match="rule headroom"):
        size.refuse_misses(spec, [], [("headroom", share, where)])
    share, where = size.headroom_rule({"tt": 0.3, "ss_cold": 0.101})
    assert share < 1
    size.refuse_misses(spec, [], [("headroom", share, where)])


@pytest.mark.parametrize("values", [{"tt": 0.2, "ff_hot": 0.15}, {"ff_hot": 0.15, "tt": 0.2}])
def test_headroom_takes_the_lower_corner_in_either_order(values):
    share, where = size.headroom_rule(values)
    assert share == pytest.approx(0.1 / 0.15) and "ff_hot" in where


def test_second_stage_rules_at_their_limits():
    on, off = size.second_rules({"a": (1.99, 0.1)})
    assert on[0] > 1 and off[0] < 1
    on, off = size.second_rules({"a": (2.01, 0.501)})
    assert on[0] < 1 and off[0] > 1
    on, off = size.second_rules({"a": (2.01, 0.499)})
    assert on[0] < 1 and off[0] < 1


@pytest.mark.parametrize("values", [{"a": (3.0, 0.1), "b": (2.5, 0.3)}, {"b": (2.5, 0.3), "a": (3.0, 0.1)}])
def test_second_stage_rules_take_the_worse_point_in_either_order(values):
    on, off = size.second_rules(values)
    assert on[0] == pytest.approx(2.0 / 2.5) and "b" in on[1]
    assert off[0] == pytest.approx(0.3 / 0.5) and "b" in off[1]


def test_worst_keeps_the_first_of_equal_shares():
    assert size.worst([(0.5, "a"), (0.9, "b"), (0.9, "c")]) == (0.9, "b")
    assert size.worst([(0.9, "c"), (0.5, "a"), (0.9, "b")]) == (0.9, "c")


def test_limit_share_of_min_and_max_rows(spec):
    assert size.limit_share(spec.row("cmp_hys_high"), 27.27) == pytest.approx(1.01)
    assert size.limit_share(spec.row("cmp_hys_high"), 26.73) == pytest.approx(0.99)
    assert size.limit_share(spec.row("cmp_hys_low"), 12.87) > 1
    assert size.limit_share(spec.row("cmp_hys_low"), 13.13) < 1
    assert size.limit_share(spec.row("cmp_hys_low"), 0.0) == math.inf


# ==================================================================
# Rows at their worst corner
# ==================================================================

@pytest.mark.parametrize("low, high", [("tt", "ff_hot"), ("ff_hot", "tt")])
def test_hysteresis_rows_take_their_own_worst_corner(spec, low, high):
    hys = {"tt": 18.0, "ss_cold": 18.0, "ff_hot": 18.0, "ss_cold_lowres": 18.0, low: 12.9, high: 27.1}
    stub = Stub(hys)
    share, where = size.worst(size.row_candidates(spec, stub, spec.row("cmp_hys_low")))
    assert share == pytest.approx(13 / 12.9) and low in where
    share, where = size.worst(size.row_candidates(spec, stub, spec.row("cmp_hys_high")))
    assert share == pytest.approx(27.1 / 27) and high in where


@pytest.mark.parametrize("order", [("ss_cold", "tt"), ("tt", "ss_cold")])
def test_offset_row_takes_the_larger_offset(spec, order):
    hys = dict.fromkeys(("tt", "ss_cold", "ff_hot", "ss_cold_lowres"), 18.0)
    stub = Stub(hys, {order[0]: 8.1, order[1]: -2.0})
    share, where = size.worst(size.row_candidates(spec, stub, spec.row("cmp_offset")))
    assert share == pytest.approx(8.1 / 8) and order[0] in where


def test_mismatch_offset_row_is_the_nominal_offset_and_four_sigma(spec, resistor, curves, corners, tables):
    design = sized(tables)
    estimate = size.Estimate(spec, resistor, curves, corners, design)
    found, offset, _ = estimate.mismatch("tt", size.MC_VDD, size.NOMINAL_VREF)
    share, _ = size.worst(size.row_candidates(spec, estimate, spec.row("cmp_offset_mc")))
    assert share == pytest.approx((found.offset_mv + size.SIGMA_AIM * offset) / 8)
    pair = design["pair"]
    assert offset >= 5.5 / math.sqrt(2 * pair["w_um"] * pair["l_um"])


def test_release_allows_the_response_time_and_the_window_margin(spec):
    assert size.response_limit(spec) == 2000
    assert size.RAMP_MARGIN_V / size.RAMP_SLOPE_V_S == pytest.approx(2.469e-6, rel=1e-3)


def test_trip_codes_of_the_reference_range():
    assert [size.trip_code(vref) for vref in (1.14, 1.2, 1.26)] == [47, 50, 52]


# ==================================================================
# Bias
# ==================================================================

def test_resistor_units_stay_short_and_make_the_resistance(resistor):
    table = size.resistor_table(resistor, 30e6)
    assert table["unit_length_um"] <= size.UNIT_MAX_UM
    total = table["resistor_units"] * resistor.unit(table["unit_length_um"], table["resistor_width_um"])
    assert total == pytest.approx(30e6, rel=1e-3)


def test_bias_meets_its_supply_target(spec, resistor, corners, tables):
    worst = max(max(pair) for pair in size.supply_currents(corners, spec, resistor, tables).values())
    assert worst == pytest.approx(1.4e-6, rel=0.01)


def test_supply_with_the_card_is_the_larger_of_its_two_readings(spec, resistor, corners, tables):
    found = size.supply_currents(corners, spec, resistor, tables)
    for corner in spec.corners:
        where = corners[corner.name]
        simulated = equations.bias(where, tables, resistor, corner.vdd, corner.res).supply_a
        card = equations.bias(where, tables, resistor, corner.vdd, corner.res, card=True).supply_a
        assert found[corner.name] == (simulated, max(simulated / where.card_factor, card))
    # ngspice drops the body coefficient, which lowers the resistor when hot
    assert found["ff_hot"][1] > 1.2 * found["ff_hot"][0]
    assert found["ss_cold"][1] < found["ss_cold"][0]


# ==================================================================
# Latch
# ==================================================================

def test_hysteresis_rises_with_alpha_and_the_offset_is_nil(spec, resistor, curves, corners, tables):
    figures = []
    for cross in (1.2, 1.35):
        estimate = size.Estimate(spec, resistor, curves, corners, sized(tables, cross))
        found = estimate.thresholds("tt", 1.5, 1.26)
        assert found.rise.input_v > 0 > found.fall.input_v
        assert found.offset_mv < 0.1
        figures.append(found.hys_mv)
    assert 0 < figures[0] < figures[1]


def test_weak_inversion_form_reads_low_against_the_solved_latch(spec, resistor, curves, corners, tables):
    design = sized(tables)
    estimate = size.Estimate(spec, resistor, curves, corners, design)
    found = estimate.thresholds("tt", 1.5, 1.26).hys_mv
    balance = equations.balance(corners["tt"], design, estimate.bias("tt", 1.5).tail_a, 1.5, 1.26)
    assert balance.simple_mv < found


def test_second_stage_follows_the_latch(spec, resistor, curves, corners, tables):
    estimate = size.Estimate(spec, resistor, curves, corners, sized(tables))
    on, off = estimate.second("ff_hot", 1.5, 1.26)
    assert on > 1 > off


def test_step_response_is_slower_with_less_current(spec, resistor, curves, corners):
    times = []
    for target in (1.6e-6, 0.8e-6):
        tables = size.bias_for(spec, resistor, corners, (1.0, 8.0), 3, target)
        estimate = size.Estimate(spec, resistor, curves, corners, sized(tables))
        step = estimate.step("ss_cold")
        assert step.fall_v == pytest.approx(1.2 / (50 / 64), abs=0.05)
        times.append(step.response_s)
    assert 0 < times[0] < times[1]


def test_detector_box_takes_the_smaller_placement(tables, monkeypatch):
    design = sized(tables)
    for width, height, placement in ((60.0, 100.0, "beside"), (150.0, 40.0, "above")):
        monkeypatch.setattr(size, "outline", lambda design: (width, height))
        box, found, _, _ = size.detector_box(design)
        beside = (size.DAC6_WIDTH_UM + size.ROW_GAP_UM + width) * max(size.DAC6_HEIGHT_UM, height)
        above = max(size.DAC6_WIDTH_UM, width) * (size.DAC6_HEIGHT_UM + size.ROW_GAP_UM + height)
        assert found == placement and box == pytest.approx(min(beside, above))


def test_longer_loads_widen_the_cell(tables):
    design = sized(tables)
    longer = copy.deepcopy(design)
    longer["load"]["l_um"] = longer["second"]["l_um"] = 12.0
    assert size.outline(longer)[0] > size.outline(design)[0]


# ==================================================================
# Writing the design
# ==================================================================

def shares_of(name, share):
    return [(name, share, "at tt")], [("headroom", 0.5, "at tt")]


def test_a_design_that_misses_a_row_is_refused_and_nothing_written(spec, curves, tables, tmp_path, monkeypatch):
    path = tmp_path / "curves.json"
    path.write_text(__import__("json").dumps(curves))
    design_path = tmp_path / "design.toml"
    monkeypatch.setattr(size, "first_cut", lambda *args, **kwargs: (sized(tables), *shares_of("cmp_hys_low", 1.01), 1.4))
    with pytest.raises(SickleError, match="misses row cmp_hys_low.*nothing written"):
        size.main(SPEC, path, design_path)
    assert not design_path.exists()


def test_a_stretch_row_past_its_limit_does_not_refuse(spec):
    size.refuse_misses(spec, [("cmp_idd_1ua", 1.6, "at ff_hot")], [("headroom", 0.5, "at tt")])


def test_a_design_within_every_row_is_written_with_its_banner(spec, curves, tables, tmp_path, monkeypatch):
    path = tmp_path / "curves.json"
    path.write_text(__import__("json").dumps(curves))
    design_path = tmp_path / "design.toml"
    monkeypatch.setattr(size, "first_cut", lambda *args, **kwargs: (sized(tables), *shares_of("cmp_hys_low", 0.99), 1.4))
    monkeypatch.setattr(size, "record", lambda *args: {"supply_target_ua": 1.4})
    size.main(SPEC, path, design_path)
    assert designfile.generator(design_path) == size.COMMAND
    found = design_file.load(design_path)
    assert found["load"]["cross_w_um"] == 1.35 and found["first_cut"]["supply_target_ua"] == 1.4
