# ------------------------------------------------------------------
# test_dc_bench.py   dc bench deck on an ideal stand-in block
# ------------------------------------------------------------------
import numpy as np
import pytest

from sickle_tap import SickleError, linearity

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


# The sweep's judgement and the first op's, where a case plants a false
# code before the retries that follow them
SWEEP_JUDGED = "    judge\n    if false\n      echo \"dc.sp: code $&index false in the sweep"
OP_JUDGED = "    op\n    judge\n    if false\n      echo \"dc.sp: code $&index false after gmin stepping,"
GENTLER_JUDGED = "      option gminfactor=3\n      judge\n"


def planted(text, where, code):
    """The deck with code made false right after the judgement that starts with `where`."""
    assert text.count(where) == 1
    head, tail = where.split("judge\n", 1)
    indent = head.split("\n")[-1]
    return text.replace(where, f"{head}judge\n{indent}let false = false or v(code) eq {code}\n{tail}")


def test_every_code_from_the_sweep(tmp_path):
    output, sweep = run(tmp_path / "plain", DECK.read_text())
    assert "dc.sp:" not in output
    assert np.allclose(sweep.out, 1.8 * np.arange(64) / 64, atol=1e-9)
    assert linearity.figures(sweep, 1.0)["inl_lsb"] < 1e-6


def test_every_retry_writes_its_own_solution(tmp_path):
    # The false check is made to fire at every code in this copy of the
    # deck, so that each code passes through the sweep, both ops, the
    # ramp, source stepping and the last message, and its row must still
    # be its own solution.
    text = DECK.read_text()
    assert text.count(FALSE_CHECK) == 1
    output, sweep = run(tmp_path / "retried", text.replace(FALSE_CHECK, "v(out) gt v(vp) - 10"))
    assert "dc.sp: code 0 false after gmin stepping by 2, ramped again from code 1" in output
    assert "dc.sp: code 37 false after gmin stepping by 2, ramped again from code 36" not in output
    for code in (0, 37, 63):
        assert f"dc.sp: code {code} false in the sweep, solved again from nothing by gmin stepping" in output
        assert f"dc.sp: code {code} false after gmin stepping, solved again with gmin divided by 2 at a step" in output
        assert f"dc.sp: code {code} false after the ramp, solved again by source stepping" in output
        assert f"dc.sp: code {code} false after every method" in output
    assert np.array_equal(sweep.codes, np.arange(64))
    assert np.allclose(sweep.out, 1.8 * np.arange(64) / 64, atol=1e-9)
    assert np.allclose(sweep.i_vp, -1.8 / 128e3, rtol=1e-6)


def test_a_code_false_in_the_sweep_is_solved_from_nothing_and_judged(tmp_path):
    # Code 37 is made false in the sweep only, so op from nothing solves
    # it; the codes after it keep the sweep's solutions.
    output, sweep = run(tmp_path / "fresh", planted(DECK.read_text(), SWEEP_JUDGED, 37))
    assert "dc.sp: code 37 false in the sweep, solved again from nothing by gmin stepping" in output
    assert "false after gmin stepping" not in output and "dc.sp: code 38" not in output
    assert np.allclose(sweep.out, 1.8 * np.arange(64) / 64, atol=1e-9)


def test_ramp_retry_from_the_last_solved_code(tmp_path):
    # Code 37 is made false in the sweep and after both ops, so its ramp
    # starts at 36.
    text = planted(planted(planted(DECK.read_text(), SWEEP_JUDGED, 37), OP_JUDGED, 37), GENTLER_JUDGED, 37)
    output, sweep = run(tmp_path / "ramped", text)
    assert "dc.sp: code 37 false after gmin stepping, solved again with gmin divided by 2 at a step" in output
    assert "dc.sp: code 37 false after gmin stepping by 2, ramped again from code 36" in output
    assert "false after the ramp" not in output
    assert sweep.out[37] == pytest.approx(1.8 * 37 / 64, abs=1e-9)


def test_gentler_gmin_stepping_solves_before_the_ramp(tmp_path):
    # Code 37 is made false in the sweep and after the first op only, so
    # the second op at gmin divided by 2 solves it and no ramp runs
    output, sweep = run(tmp_path / "gentler", planted(planted(DECK.read_text(), SWEEP_JUDGED, 37), OP_JUDGED, 37))
    assert "dc.sp: code 37 false after gmin stepping, solved again with gmin divided by 2 at a step" in output
    assert "ramped again" not in output and "dc.sp: code 36" not in output
    assert sweep.out[37] == pytest.approx(1.8 * 37 / 64, abs=1e-9)


def test_a_code_false_after_every_method_is_refused(tmp_path):
    # Code 37 stays false through every retry of this copy, whose row is
    # then written out of the rails, and the sweep reader refuses it.
    text = planted(planted(planted(DECK.read_text(), SWEEP_JUDGED, 37), OP_JUDGED, 37), GENTLER_JUDGED, 37)
    ramp_judged = "      let vvdd#branch = {$ramped}.row_ivdd\n      judge\n"
    source_judged = "      option gminsteps=1\n      judge\n"
    text = planted(planted(text, ramp_judged, 37), source_judged, 37)
    written = "    alter vcode dc = 0\n  end\n"
    assert text.count(written) == 1
    text = text.replace(written, "    alter vcode dc = 0\n    let out = v(vp) + 1\n  end\n")
    folder = tmp_path / "refused"
    folder.mkdir()
    output = ngspice(deck(text), folder)
    assert "dc.sp: code 37 false after every method" in output
    with pytest.raises(SickleError, match="code 37 is no state of the block"):
        linearity.read_sweep(folder / "dc.txt")


def test_codes_past_an_aborted_sweep_are_solved_on_their_own(tmp_path):
    # ngspice may abort the sweep at a code (tt sample 127 of a CI run
    # stopped at code 53); this copy keeps only its first 40 codes, and
    # codes 40 to 63 must be solved by op, each its own solution.
    text = DECK.read_text()
    length = "let points = length(v(out))\n"
    assert text.count(length) == 1
    output, sweep = run(tmp_path / "aborted", text.replace(length, "let points = 40\n"))
    for code in (40, 52, 63):
        assert f"dc.sp: code {code} not reached by the sweep, solved from nothing by gmin stepping" in output
    assert "dc.sp: code 39" not in output and "false after gmin stepping" not in output
    assert np.array_equal(sweep.codes, np.arange(64))
    assert np.allclose(sweep.out, 1.8 * np.arange(64) / 64, atol=1e-9)
