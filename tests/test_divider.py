# ------------------------------------------------------------------
# test_divider.py   string equations against hand and ngspice
# ------------------------------------------------------------------
import numpy as np
import pytest

from sickle_tap import SickleError
from sickle_tap.dac6 import divider

from conftest import ngspice, printed

RA, RB, RT = 16000.0, 1500.0, 1600.0


def test_compensated_values_by_hand():
    r, r7, rx = divider.compensated(RA, 15, RB, RT)
    assert r == pytest.approx(2 * RA)
    assert r7 == pytest.approx(RA - RB - RT)
    assert rx == pytest.approx(RA / 16)


def test_compensated_transfer_is_exact():
    r, r7, rx = divider.compensated(RA, 15, RB, RT)
    volts = divider.transfer(1.8, 0.0, [RA] * 8, [r] * 7 + [r7], rx, RB, RT)
    inl, dnl = divider.errors(volts, 1.8, 0.0)
    assert np.allclose(inl, divider.offset_lsb(RA, 15 * RA, RB), atol=1e-9)
    assert divider.offset_lsb(RA, 15 * RA, RB) == pytest.approx(8 * 1500 / 256000)
    assert np.allclose(dnl, 0.0, atol=1e-9)


def test_closed_form_matches_nodal():
    fine = [30000.0] * 7 + [9000.0]
    volts = divider.transfer(1.8, 0.0, [RA] * 8, fine, 900.0, RB, RT)
    for m, k in ((0, 0), (3, 5), (7, 7)):
        assert divider.closed_form(m, k, 1.8, 0.0, RA, fine, RB, RT, 900.0) == pytest.approx(volts[8 * m + k], rel=1e-12)


def test_plain_string_loading_steps():
    k = 15
    volts = divider.transfer(1.8, 0.0, [RA] * 8, [k * RA / 8] * 8, 1e-3, 1e-3, 1e-3)
    inl, dnl = divider.errors(volts, 1.8, 0.0)
    assert dnl[0] + 1 == pytest.approx(1 - 7 / (8 * k), rel=0.01)
    assert dnl[7] + 1 == pytest.approx(1 + 7 / k, rel=0.05)


def test_no_room_for_r7():
    with pytest.raises(SickleError, match="no room for r7"):
        divider.compensated(RA, 7, 9000.0, 9000.0)


def test_bad_transfer_input():
    with pytest.raises(SickleError, match="64 finite"):
        divider.errors(np.zeros(63), 1.8, 0.0)
    with pytest.raises(SickleError, match="64 finite"):
        divider.errors([np.nan] * 64, 1.8, 0.0)
    with pytest.raises(SickleError, match="positive"):
        divider.solve(0, 1.8, 0.0, [RA] * 8, [RA] * 8, 0.0, RB, RT)
    with pytest.raises(SickleError, match="inject"):
        divider.solve(0, 1.8, 0.0, [RA] * 8, [RA] * 8, 1.0, RB, RT, {"X": 1e-9})


def test_injected_current_raises_tap():
    clean = divider.solve(0, 1.8, 0.0, [RA] * 8, [2 * RA] * 8, 1000.0, RB, RT)
    pushed = divider.solve(0, 1.8, 0.0, [RA] * 8, [2 * RA] * 8, 1000.0, RB, RT, {"F4": 1e-7})
    assert pushed["F4"] > clean["F4"]


def test_compensated_network_against_ngspice(tmp_path):
    r, r7, rx = divider.compensated(RA, 15, RB, RT)
    m, k = 3, 5
    lines = ["* compensated string, segment 3", "VP vp 0 1.8"]
    nodes = ["0"] + [f"c{index}" for index in range(1, 9)]
    lines += [f"RC{index} {nodes[index]} {nodes[index + 1]} {RA}" for index in range(8)]
    lines += [f"RX c8 vp {rx}", f"RB {nodes[m]} f0 {RB}", f"RT c{m + 1} ft {RT}"]
    lines += [f"RF{index} f{index} f{index + 1} {r}" for index in range(7)] + [f"RF7 f7 ft {r7}"]
    lines += [".control", "op", f"print v(f{k})", ".endc", ".end"]
    out = ngspice("\n".join(lines) + "\n", tmp_path)
    simulated = printed(out, f"v(f{k})")
    expected = divider.transfer(1.8, 0.0, [RA] * 8, [r] * 7 + [r7], rx, RB, RT)[8 * m + k]
    lsb = 1.8 / 64
    assert abs(simulated - expected) < 1e-4 * lsb
    assert abs(simulated / lsb - (8 * m + k) - divider.offset_lsb(RA, 15 * RA, RB)) < 1e-3


def test_closed_form_with_currents_matches_nodal_on_random_strings():
    rng = np.random.default_rng(7)
    nodes = [f"C{index}" for index in range(1, 9)] + [f"F{index}" for index in range(8)] + ["FT"]
    for _ in range(100):
        coarse, fine = rng.uniform(5e3, 30e3, 8), rng.uniform(10e3, 80e3, 8)
        rx, rb, rt = rng.uniform(100.0, 3000.0, 3)
        m, k = (int(value) for value in rng.integers(0, 8, 2))
        inject = {str(node): float(rng.uniform(-1e-6, 1e-6)) for node in rng.choice(nodes, 5, replace=False)}
        nodal = divider.solve(m, 1.8, 0.1, coarse, fine, rx, rb, rt, inject)[f"F{k}"]
        assert divider.closed_tap(m, k, 1.8, 0.1, coarse, fine, rx, rb, rt, inject) == pytest.approx(nodal, rel=1e-9)
        resistance = divider.output_resistance(1.8, 0.0, coarse, fine, rx, rb, rt)[8 * m + k]
        assert divider.closed_resistance(m, k, coarse, fine, rx, rb, rt) == pytest.approx(resistance, rel=1e-9)


def test_closed_form_refuses_a_rail():
    with pytest.raises(SickleError, match="C0"):
        divider.closed_tap(3, 2, 1.8, 0.0, [1e4] * 8, [3e4] * 8, 500.0, 200.0, 100.0, {"C0": 1e-9})
