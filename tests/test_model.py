# ------------------------------------------------------------------
# test_model.py   Verilog-A model table, build and comparison
# ------------------------------------------------------------------
import re
import sys

import numpy as np
import pytest

from sickle_tap import SickleError, build, design as design_file, divider, kit, model, size, spec as spec_file

from conftest import DESIGN, ROOT

sys.path.insert(0, str(ROOT / "benches"))
import model as model_bench  # noqa: E402
sys.path.remove(str(ROOT / "benches"))

VIEW = ROOT / "views" / "dac6.va"
ROW = re.compile(r"^\s*(\d+): begin share = (\S+); r_out = (\S+); g_string = (\S+); end$", re.M)


def tt():
    return spec_file.load(ROOT / "signoff" / "dac6.limits.toml").corners[0]


def flat(ohm):
    return {"v": [0.0, 2.0], "ron_ohm": [ohm, ohm]}


def no_leak():
    return {"v": [0.0, 2.0], "into_a": [[0.0, 0.0], [0.0, 0.0]], "into_b": [[0.0, 0.0], [0.0, 0.0]]}


def test_table_against_the_hand_figures():
    # With constant bottom and top switches at the compensation's own
    # values the transfer is code / 64 plus 8 Rb / (Ra + F) LSB, and the
    # string draws VP / (8 Ra).
    # The hand figures hold for the string as the equations give it,
    # before the drawn wiring is taken out of r, r7 and Rx.
    design = size.without_wiring(design_file.load(DESIGN))
    design["switch"]["bot"]["per_tap"] = design["switch"]["top"]["per_tap"] = [1] * 8
    # The string is compensated for the sum Rb + Rt = F - 7 r - r7 of the
    # switches it was sized or refined with; Rb is the first cut's
    string = design["string"]
    k = design.get("refine", design["first_cut"])["k"]
    rb = design["first_cut"]["rb_mean_tt_ohm"]
    rt = k * string["ra_ohm"] - 7 * string["r_ohm"] - string["r7_ohm"] - rb
    ron = {"bot": flat(rb), "top": flat(rt), "fine": flat(1000.0), "out": flat(2000.0)}
    grid = {name: no_leak() for name in ("bot", "top", "fine")}
    rows = model.table(design, kit.resistor(), tt(), ron, grid)
    ra, fine = design["string"]["ra_ohm"], 7 * design["string"]["r_ohm"] + design["string"]["r7_ohm"]
    offset = 8 * rb / (ra + fine)
    for code in (0, 21, 63):
        assert rows[code]["share"] * 64 - code == pytest.approx(offset, abs=0.0005)
    assert rows[21]["g_string"] * 8 * ra == pytest.approx(1.0, rel=0.001)

    # At code 0 OUT sits on FB, which the bottom switch holds near VN,
    # behind the fine and output switches
    assert rows[0]["r_out"] == pytest.approx(rb + 1000.0 + 2000.0, abs=1.0)


def test_committed_model_runs_its_own_table(tmp_path):
    # The compiled model in ngspice against the table written into it
    osdi = build.osdi(VIEW, tmp_path)
    sweep = model_bench.model_sweep(tmp_path, osdi, 1.8)
    shares = {int(code): float(share) for code, share, _, _ in ROW.findall(VIEW.read_text())}
    assert sorted(shares) == list(range(64))
    assert np.allclose(sweep.out, 1.8 * np.array([shares[code] for code in range(64)]), atol=1e-9)


@pytest.mark.parametrize("moved, held", [(0.11, False), (0.09, True)])
def test_a_code_moved_past_the_row_fails(moved, held):
    lsb = 1.8 / 64
    block = np.arange(64) * lsb
    fitted = block.copy()
    fitted[37] += moved * lsb
    error, code = model.compare(block, fitted, 1.8, 0.0)
    assert code == 37
    assert (error <= model.LIMIT_LSB) is held


@pytest.mark.parametrize("first, second", [(0.05, 0.03), (0.03, 0.05)])
def test_largest_difference_in_both_orders(first, second):
    lsb = 1.8 / 64
    block = np.arange(64) * lsb
    fitted = block.copy()
    fitted[10] -= first * lsb
    fitted[50] += second * lsb
    error, code = model.compare(block, fitted, 1.8, 0.0)
    assert error == pytest.approx(max(first, second))
    assert code == (10 if first > second else 50)


@pytest.mark.parametrize("block, fitted", [(np.zeros(63), np.zeros(64)), (np.zeros(64), np.full(64, np.nan))])
def test_garbled_comparison_refused(block, fitted):
    with pytest.raises(SickleError):
        model.compare(block, fitted, 1.8, 0.0)


def test_missing_or_unreadable_osdi_fails(tmp_path):
    with pytest.raises(SickleError, match="does not exist"):
        model_bench.model_sweep(tmp_path, tmp_path / "absent.osdi", 1.8)
    junk = tmp_path / "junk.osdi"
    junk.write_bytes(b"not a shared object\n")
    with pytest.raises(SickleError, match="ngspice failed"):
        model_bench.model_sweep(tmp_path, junk, 1.8)


def test_missing_model_source_refused(tmp_path):
    with pytest.raises(SickleError, match="does not exist"):
        build.osdi(tmp_path / "absent.va", tmp_path)


@pytest.mark.parametrize("first, second", [("1e-12", "-3e-12"), ("-3e-12", "1e-12")])
def test_high_impedance_currents(first, second):
    text = "\n".join(f"model.py: hiz rail {rail} code {code} block {value} model 1e-15"
                     for rail, code, value in (("0", 0, first), ("0", 63, second), ("1.8", 0, "0"), ("1.8", 63, "0")))
    block, fitted = model_bench.hiz_currents(text)
    assert block == pytest.approx(3e-12)
    assert fitted == pytest.approx(1e-15)


def test_high_impedance_run_short_of_points_refused():
    with pytest.raises(SickleError, match="3 of its 4"):
        model_bench.hiz_currents("\n".join(f"model.py: hiz rail 0 code {code} block 1e-12 model 0" for code in (0, 63, 5)))
