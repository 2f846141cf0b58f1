# ------------------------------------------------------------------
# test_dc_bench.py   dc bench deck on an ideal stand-in block
# ------------------------------------------------------------------
import numpy as np
import pytest

from sickle_tap.dac6 import linearity

from conftest import CASES, ROOT, ngspice

DECK = ROOT / "benches" / "dc.sp"
FALSE_CHECK = "v(out) gt v(vp) + 50m"


def deck(text):
    lines = text.split("\n")
    return "\n".join([lines[0], f'.include "{CASES / "dac6_ideal.spice"}"', *lines[1:]])


def run(folder, text):
    folder.mkdir()
    output = ngspice(deck(text), folder)
    return output, linearity.read_sweep(folder / "dc.txt")


def test_every_code_by_op(tmp_path):
    output, sweep = run(tmp_path / "plain", DECK.read_text())
    assert "dc.sp:" not in output
    assert np.allclose(sweep.out, 1.8 * np.arange(64) / 64, atol=1e-9)
    assert linearity.figures(sweep, 1.0)["inl_lsb"] < 1e-6


def test_every_retry_writes_its_own_solution(tmp_path):
    # The false check is made to fire at every code in this copy of the
    # deck, so that each code passes through the ramp, source stepping
    # and the last message, and its row must still be its own solution.
    text = DECK.read_text()
    assert text.count(FALSE_CHECK) == 1
    output, sweep = run(tmp_path / "retried", text.replace(FALSE_CHECK, "v(out) gt v(vp) - 10"))
    assert "dc.sp: code 0 false after gmin stepping by 2, ramped again from code 1" in output
    assert "dc.sp: code 37 false after gmin stepping by 2, ramped again from code 36" not in output
    for code in (0, 37, 63):
        assert f"dc.sp: code {code} false after gmin stepping, solved again with gmin divided by 2 at a step" in output
        assert f"dc.sp: code {code} false after the ramp, solved again by source stepping" in output
        assert f"dc.sp: code {code} false after every method" in output
    assert np.array_equal(sweep.codes, np.arange(64))
    assert np.allclose(sweep.out, 1.8 * np.arange(64) / 64, atol=1e-9)
    assert np.allclose(sweep.i_vp, -1.8 / 128e3, rtol=1e-6)


def test_ramp_retry_from_the_last_solved_code(tmp_path):
    # Only code 37 is made false after both ops, so its ramp starts at 36.
    plant = "let false = false or v(code) eq 37\n"
    text = DECK.read_text().replace("  op\n  judge\n", "  op\n  judge\n  " + plant, 1)
    text = text.replace("    option gminfactor=3\n    judge\n", "    option gminfactor=3\n    judge\n    " + plant, 1)
    assert text.count("v(code) eq 37") == 2
    output, sweep = run(tmp_path / "ramped", text)
    assert "dc.sp: code 37 false after gmin stepping, solved again with gmin divided by 2 at a step" in output
    assert "dc.sp: code 37 false after gmin stepping by 2, ramped again from code 36" in output
    assert "false after the ramp" not in output
    assert sweep.out[37] == pytest.approx(1.8 * 37 / 64, abs=1e-9)


def test_gentler_gmin_stepping_solves_before_the_ramp(tmp_path):
    # Code 37 is made false after the first op only, so the second op at
    # gmin divided by 2 solves it and no ramp runs
    text = DECK.read_text().replace("  op\n  judge\n", "  op\n  judge\n  let false = false or v(code) eq 37\n", 1)
    output, sweep = run(tmp_path / "gentler", text)
    assert "dc.sp: code 37 false after gmin stepping, solved again with gmin divided by 2 at a step" in output
    assert "ramped again" not in output and "dc.sp: code 36" not in output
    assert sweep.out[37] == pytest.approx(1.8 * 37 / 64, abs=1e-9)
