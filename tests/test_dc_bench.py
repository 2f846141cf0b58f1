# ------------------------------------------------------------------
# test_dc_bench.py   dc bench deck on an ideal stand-in block
# ------------------------------------------------------------------
import os
import subprocess
import sys

import numpy as np
import pytest

from sickle_tap import SickleError
from sickle_tap.dac6 import linearity

from conftest import CASES, ROOT, ngspice

DECK = ROOT / "benches" / "dc.sp"
POST = ROOT / "benches" / "dc.py"
FALSE_CHECK = "v(out) gt v(vp) + 50m"
FALSE_SWEEP = CASES / "dc_false_tt_612250111.txt"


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
    # Only code 37 is made false after the three ops, so its ramp starts at 36.
    plant = "let false = false or v(code) eq 37\n"
    text = DECK.read_text().replace("  op\n  judge\n", "  op\n  judge\n  " + plant, 1)
    text = text.replace("    option gminfactor=3\n    op\n    judge\n", "    option gminfactor=3\n    op\n    judge\n    " + plant, 1)
    text = text.replace("    option gminfactor=3\n    judge\n", "    option gminfactor=3\n    judge\n    " + plant, 1)
    assert text.count("v(code) eq 37") == 3
    output, sweep = run(tmp_path / "ramped", text)
    assert "dc.sp: code 37 false after gmin stepping, solved again with gmin divided by 2 at a step" in output
    assert "dc.sp: code 37 false after gmin stepping by 2, ramped again from code 36" in output
    assert "false after the ramp" not in output
    assert sweep.out[37] == pytest.approx(1.8 * 37 / 64, abs=1e-9)


def test_gentler_gmin_stepping_solves_before_the_ramp(tmp_path):
    # Code 37 is made false after the ops at 30 and 3 only, so the op at
    # gmin divided by 2 solves it and no ramp runs
    plant = "let false = false or v(code) eq 37\n"
    text = DECK.read_text().replace("  op\n  judge\n", "  op\n  judge\n  " + plant, 1)
    text = text.replace("    option gminfactor=3\n    op\n    judge\n", "    option gminfactor=3\n    op\n    judge\n    " + plant, 1)
    assert text.count("v(code) eq 37") == 2
    output, sweep = run(tmp_path / "gentler", text)
    assert "dc.sp: code 37 false after gmin stepping, solved again with gmin divided by 2 at a step" in output
    assert "ramped again" not in output and "dc.sp: code 36" not in output
    assert sweep.out[37] == pytest.approx(1.8 * 37 / 64, abs=1e-9)


# ==================================================================
# First try at gmin divided by 30
# ==================================================================

FIRST_TRY = "  op\n  judge\n"
RETRY_AT_THREE = "    option gminfactor=3\n    op\n    judge\n"
OFF_THE_RAILS = "if index eq 37\n  let out = v(vp) + 1\nend\n"


def off_the_rails(text, place):
    """The deck with OUT of code 37 put 1 V above VP after the op at place, ahead of its judge."""
    assert text.count(place) == 1
    indent = place[:len(place) - len(place.lstrip())]
    plant = "".join(f"{indent}{line}\n" for line in OFF_THE_RAILS.splitlines())
    return text.replace(place, place.replace(f"{indent}judge\n", f"{plant}{indent}judge\n"))


def post_script(folder):
    environment = {**os.environ, "SIGNOFF_DIR": str(folder), "SIGNOFF_CORNER": "tt", "SIGNOFF_TEMP": "27",
                   "SIGNOFF_RES": "typ", "SIGNOFF_VDD": "1.8"}
    return subprocess.run([sys.executable, str(POST)], cwd=ROOT, env=environment, capture_output=True, text=True,
                          timeout=60)


def test_first_try_off_the_rails_is_solved_again_and_judged(tmp_path):
    # The first try of code 37 lands 1 V above VP; the deck's own judge
    # must find it, and op at 3 must solve it before any later retry.
    output, sweep = run(tmp_path / "first", off_the_rails(DECK.read_text(), FIRST_TRY))
    assert "dc.sp: code 37 false after gmin stepping by 30, solved again with gmin divided by 3 at a step" in output
    assert "divided by 2" not in output and "ramped again" not in output
    assert [line for line in output.splitlines() if line.startswith("dc.sp:")] == [
        "dc.sp: code 37 false after gmin stepping by 30, solved again with gmin divided by 3 at a step"]
    assert np.allclose(sweep.out, 1.8 * np.arange(64) / 64, atol=1e-9)


def test_retry_at_three_is_judged_in_turn(tmp_path):
    # Code 37 stays off the rails after op at 3, so op at 2 solves it
    text = off_the_rails(off_the_rails(DECK.read_text(), FIRST_TRY), RETRY_AT_THREE)
    output, sweep = run(tmp_path / "second", text)
    assert "dc.sp: code 37 false after gmin stepping by 30, solved again with gmin divided by 3 at a step" in output
    assert "dc.sp: code 37 false after gmin stepping, solved again with gmin divided by 2 at a step" in output
    assert "ramped again" not in output and "dc.sp: code 36" not in output and "dc.sp: code 38" not in output
    assert sweep.out[37] == pytest.approx(1.8 * 37 / 64, abs=1e-9)


def test_code_false_after_every_method_is_refused(tmp_path):
    # Every solve of code 37 lands off the rails, so the deck writes the
    # false row and the reader and the post script refuse the table.
    text = DECK.read_text()
    assert text.count("  judge\n") == 5
    text = text.replace("  judge\n", "  " + OFF_THE_RAILS.replace("\n", "\n  ") + "judge\n")
    folder = tmp_path / "stays"
    folder.mkdir()
    output = ngspice(deck(text), folder)
    for method in ("gmin stepping by 30, solved again with gmin divided by 3 at a step",
                   "gmin stepping, solved again with gmin divided by 2 at a step",
                   "gmin stepping by 2, ramped again from code 36", "the ramp, solved again by source stepping",
                   "every method"):
        assert f"dc.sp: code 37 false after {method}" in output
    with pytest.raises(SickleError, match=r"the solution at code 37 is no state of the block \(v\(out\) 2.8 V"):
        linearity.read_sweep(folder / "dc.txt")
    result = post_script(folder)
    assert result.returncode == 1 and "code 37" in result.stderr and "=" not in result.stdout


def test_committed_false_sweep_still_refused(tmp_path):
    lines = [line for line in FALSE_SWEEP.read_text().split("\n") if not line.startswith("#")]
    (tmp_path / "dc.txt").write_text("\n".join(lines))
    with pytest.raises(SickleError, match=r"code 38 is no state of the block"):
        linearity.read_sweep(tmp_path / "dc.txt")
    result = post_script(tmp_path)
    assert result.returncode == 1 and "code 38" in result.stderr and "=" not in result.stdout
