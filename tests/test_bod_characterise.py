# ------------------------------------------------------------------
# test_bod_characterise.py   comparator curves and their file
# ------------------------------------------------------------------
import copy
import json
import math

import numpy as np
import pytest

from cases.bod_curves import fake_curves
from conftest import ROOT, ngspice, printed
from sickle_tap import SickleError, kit, spec as spec_file
from sickle_tap.bod import characterise, equations
from sickle_tap.runner import Runner

SPEC = ROOT / "signoff" / "bod.limits.toml"


@pytest.fixture(scope="module")
def spec():
    return spec_file.load(SPEC)


@pytest.fixture(scope="module")
def curves(spec):
    return fake_curves(spec)


def written(tmp_path, curves):
    path = tmp_path / "characterise.json"
    path.write_text(json.dumps(curves))
    return path


# ==================================================================
# Curve file
# ==================================================================

def test_curve_file_reads_back(spec, curves, tmp_path):
    found = characterise.read(written(tmp_path, curves), spec)
    assert set(found["corners"]) == {corner.name for corner in spec.corners}
    assert found["mismatch"]["devices"][characterise.NFET]["avt_mv_um"] == 5.5


def test_missing_or_unreadable_file_fails(spec, tmp_path):
    with pytest.raises(SickleError, match="do not exist"):
        characterise.read(tmp_path / "none.json", spec)
    path = tmp_path / "garbled.json"
    path.write_text('{"corners": {"tt": ')
    with pytest.raises(SickleError, match="not readable as JSON"):
        characterise.read(path, spec)


def _drop_corner(curves):
    del curves["corners"]["ff_hot"]


def _short_row(curves):
    curves["corners"]["tt"]["pair"][0]["id_a"][1][2].pop()


def _falling_gate(curves):
    volts = curves["corners"]["tt"]["load"][0]["vgs"]
    volts[3], volts[4] = volts[4], volts[3]


def _text_current(curves):
    curves["corners"]["ss_cold"]["grid"][0]["id_a"][0][5] = "1e-9"


def _no_capacitance(curves):
    del curves["corners"]["tt"]["load"][0]["cgg_f"]


def _no_mismatch(curves):
    del curves["mismatch"]


def _zero_coefficient(curves):
    curves["mismatch"]["devices"][characterise.PFET_LVT]["avt_mv_um"] = 0.0


def _wrong_temperature(curves):
    curves["corners"]["ss_cold"]["temp"] = 27


def _nan_card_factor(curves):
    curves["corners"]["ff_hot"]["card_factor"] = float("nan")


@pytest.mark.parametrize("damage, message", [
    (_drop_corner, "no curves at corner ff_hot"), (_short_row, "values where"), (_falling_gate, "must rise"),
    (_text_current, "not a finite number"), (_no_capacitance, "lacks cgg_f"), (_no_mismatch, "lacks mismatch"),
    (_zero_coefficient, "not positive"), (_wrong_temperature, "not at its process"),
    (_nan_card_factor, "not a finite number")])
def test_incomplete_or_garbled_curves_fail(spec, curves, tmp_path, damage, message):
    broken = copy.deepcopy(curves)
    damage(broken)
    path = tmp_path / "characterise.json"
    path.write_text(json.dumps(broken, allow_nan=True))
    with pytest.raises(SickleError, match=message):
        characterise.read(path, spec)


# ==================================================================
# Slope factor and geometries
# ==================================================================

def test_slope_factor_of_an_exponential():
    ut = characterise.thermal_voltage(27)
    volts = characterise.points(1.0, 0.002)
    currents = [1e-14 * math.exp(volt / (1.4 * ut)) for volt in volts]
    assert characterise.slope_factor(volts, currents, 27) == pytest.approx(1.4, rel=1e-3)


def test_slope_factor_of_a_diode_leaves_out_its_unsaturated_start():
    ut = characterise.thermal_voltage(27)
    volts = characterise.points(1.0, 0.002)
    currents = [1e-11 * math.exp(volt / (1.4 * ut)) * (1 - math.exp(-volt / ut)) for volt in volts]
    assert characterise.slope_factor(volts, currents, 27) < 1.3
    assert characterise.slope_factor(volts, currents, 27, diode=True) == pytest.approx(1.4, rel=0.02)


def test_slope_factor_without_weak_inversion_is_none():
    assert characterise.slope_factor([0.0, 0.1, 0.2], [1e-6, 2e-6, 3e-6], 27) is None


def test_the_design_own_devices_are_swept():
    design = {"pair": {"w_um": 3.3, "l_um": 7.0}, "load": {"w_um": 1.1, "cross_w_um": 1.4, "l_um": 9.0},
              "second": {"w_um": 5.5, "l_um": 9.0}, "mirror": {"w_um": 1.7, "l_um": 3.0}}
    found = characterise.geometries(design)
    assert {"w": 3.3, "l": 7.0} in found["pair"]
    assert {"w": 1.1, "l": 9.0} in found["grid"] and {"w": 1.4, "l": 9.0} in found["grid"]
    assert {"w": 5.5, "l": 9.0} in found["load"] and {"w": 1.7, "l": 3.0} in found["mirror"]
    assert {"w": 3.3, "l": 7.0} not in characterise.geometries()["pair"]


# ==================================================================
# Against ngspice
# ==================================================================

def test_characterised_curves_match_an_operating_point(spec, tmp_path):
    corner = spec.corner("ss_cold")
    devices = {"pair": [{"w": 1.0, "l": 8.0}], "load": [{"w": 1.0, "l": 8.0}], "grid": [{"w": 1.0, "l": 8.0}],
               "mirror": [{"w": 1.0, "l": 8.0}]}
    found = characterise.corner_curves(corner, devices, Runner(tmp_path / "runs", init=characterise.INIT))
    entry = {**found, "temp": corner.temp, "card_factor": 1.0}
    where = equations.Corner(corner.name, entry)
    mirror = where.curve("mirror", 1.0, 8.0).vgs_at(100e-9)
    pair = where.curve("pair", 1.0, 8.0)
    source, gate = 0.55, 0.55 + pair.vgs_at(50e-9, 0.55, 0.3)
    load = where.table("grid", 1.0, 8.0).current(0.6, 0.45)

    deck = "\n".join([f"* operating point beside the characterised curves", *kit.models(corner), f".temp {corner.temp}",
                      "imir 0 m 100n", "xm m m 0 0 sky130_fd_pr__nfet_01v8 w=1.0 l=8.0",
                      f"vs s 0 {source}", f"vg g 0 {gate}", f"vd d 0 {source + 0.3}",
                      "xp d g s 0 sky130_fd_pr__nfet_01v8 w=1.0 l=8.0",
                      "vsup sup 0 1.5", "vsg sup lg 0.6", "vsd sup ld 0.45",
                      "xl ld lg sup sup sky130_fd_pr__pfet_01v8_lvt w=1.0 l=8.0",
                      ".control", "op", "print v(m)", "print -i(vd)", "print -i(vsd)", ".endc", ".end", ""])
    output = ngspice(deck, tmp_path, init=("unset ngbehavior",))
    assert printed(output, "v(m)") == pytest.approx(mirror, abs=1e-3)
    assert printed(output, "-i(vd)") == pytest.approx(50e-9, rel=0.01)
    assert printed(output, "-i(vsd)") == pytest.approx(load, rel=0.01)
    assert where.curve("pair", 1.0, 8.0).n == pytest.approx(1.4, abs=0.15)


def test_mismatch_run_gives_a_coefficient_near_the_card(spec, tmp_path):
    found = characterise.mismatch(spec.corner("tt"), Runner(tmp_path / "runs", init=characterise.INIT), samples=12)
    assert found["seed"] == characterise.MC_SEED and found["samples"] == 12
    for model, card in ((characterise.NFET, 3.356), (characterise.PFET_LVT, 10.89)):
        # The card's coefficient is for one device, so a pair's is sqrt(2) times it
        coefficient = found["devices"][model]["avt_mv_um"]
        assert 0.4 * card * math.sqrt(2) < coefficient < 2.5 * card * math.sqrt(2)
        assert [area["w"] for area in found["devices"][model]["areas"]] == [1.0, 2.0]
    assert np.isfinite(found["devices"][characterise.NFET]["areas"][0]["mean_mv"])
