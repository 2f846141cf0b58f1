# ------------------------------------------------------------------
# test_dc_draw.py   solve methods and figures of a mismatch draw
# ------------------------------------------------------------------
import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "benches"))
import dc_draw  # noqa: E402
sys.path.remove(str(ROOT / "benches"))


def sample(out, corner, number, log="", post="inl_lsb = 0.01\ndnl_lsb = 0.002\n"):
    folder = out / "spec" / "dc" / f"{corner}_sample_{number}"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("Note: Starting dynamic gmin stepping\n" + log)
    if post is not None:
        (folder / "post.log").write_text(post)
    return folder


def test_methods_and_refusals_counted(tmp_path, capsys):
    sample(tmp_path, "tt", 1)
    sample(tmp_path, "tt", 2, "dc.sp: code 38 false after gmin stepping, ramped again from code 37\n")
    sample(tmp_path, "tt", 3, "dc.sp: code 40 false after gmin stepping, ramped again from code 39\n"
                              "dc.sp: code 40 false after the ramp, solved again by source stepping\n"
                              "dc.sp: code 40 false after every method\n",
           "dc.py: dc.txt: the solution at code 40 is no state of the block\n")
    sample(tmp_path, "ss_cold", 1, "dc.sp: code 37 solved again by source stepping\n", post=None)
    sample(tmp_path, "ss_cold", 2, "dc.sp: code 0 false after gmin stepping, solved again with gmin divided by 2 at a step\n")
    sample(tmp_path, "ss_cold", 3, "dc.sp: code 5 false after gmin stepping, solved again with gmin divided by 2 at a step\n"
                                   "dc.sp: code 5 false after gmin stepping by 2, ramped again from code 4\n")
    sample(tmp_path, "ff_hot", 1, "dc.sp: code 7 false in the sweep, solved again from nothing by gmin stepping\n"
                                  "dc.sp: code 9 false in the sweep, solved again from nothing by gmin stepping\n")
    sample(tmp_path, "ff_hot", 2, "dc.sp: code 3 false in the sweep, solved again from nothing by gmin stepping\n")
    dc_draw.main([tmp_path])
    text = capsys.readouterr().out
    assert "| tt | 3 | 0 | 0 | 0 | 2 | 1 | 1 | 1 | 0.010 (1) | 0.002 (1) |" in text
    assert "| ss_cold | 3 | 0 | 0 | 2 | 1 | 1 | 0 | 1 | 0.010 (2) | 0.002 (2) |" in text
    assert "| ff_hot | 2 | 2 | 3 | 0 | 0 | 0 | 0 | 0 | 0.010 (1) | 0.002 (1) |" in text
    assert "ff_hot sample 1: fresh" not in text
    assert "tt sample 3: dc.py: dc.txt: the solution at code 40" in text
    assert "ss_cold sample 1: no post.log; the run was voided" in text


def test_first_try_retries_counted_as_solved_again(tmp_path, capsys):
    sample(tmp_path, "ss_cold", 1, "dc.sp: code 21 false after gmin stepping by 30, solved again with gmin divided by 3 at a step\n"
                                   "dc.sp: code 40 false after gmin stepping by 30, solved again with gmin divided by 3 at a step\n")
    sample(tmp_path, "ss_cold", 2, "dc.sp: code 40 false after gmin stepping by 30, solved again with gmin divided by 3 at a step\n"
                                   "dc.sp: code 40 false after gmin stepping, solved again with gmin divided by 2 at a step\n")
    sample(tmp_path, "ss_cold", 3)
    dc_draw.main([tmp_path])
    text = capsys.readouterr().out
    assert "| ss_cold | 3 | 2 | 3 | 1 | 0 | 0 | 0 | 0 | 0.010 (1) | 0.002 (1) |" in text
    assert "ss_cold sample 2: gentler at codes [40]" in text and "ss_cold sample 1:" not in text


@pytest.mark.parametrize("first, second", [(0.2, 0.1), (0.1, 0.2)])
def test_largest_figure_in_both_orders(tmp_path, capsys, first, second):
    sample(tmp_path, "tt", 1, post=f"inl_lsb = {first}\ndnl_lsb = {second}\n")
    sample(tmp_path, "tt", 2, post=f"inl_lsb = {second}\ndnl_lsb = {first}\n")
    dc_draw.main([tmp_path])
    row = next(line for line in capsys.readouterr().out.split("\n") if line.startswith("| tt |"))
    assert row.endswith(f"| {0.2:.3f} ({1 if first > second else 2}) | {0.2:.3f} ({2 if first > second else 1}) |")


def test_garbled_or_missing_run_refused(tmp_path):
    folder = sample(tmp_path, "tt", 1)
    (folder / "run.log").unlink()
    with pytest.raises(dc_draw.DrawError, match="no run.log"):
        dc_draw.main([tmp_path])
    with pytest.raises(dc_draw.DrawError, match="does not exist"):
        dc_draw.main([tmp_path / "absent"])
    (folder / "run.log").write_text("")
    (folder / "post.log").write_text("inl_lsb = 0.0x1\ndnl_lsb = 0.002\n")
    with pytest.raises(ValueError):
        dc_draw.main([tmp_path])
