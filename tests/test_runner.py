# ------------------------------------------------------------------
# test_runner.py   batch ngspice runs through spicelib
# ------------------------------------------------------------------
import concurrent.futures
import json
import math
import re

import pytest

from conftest import CASES, SPEC
from sickle_tap import SickleError, spec as spec_file
from sickle_tap.dac6 import characterise, design as design_file
from sickle_tap.runner import RunFailed, Runner

QUIET = "* quiet\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nwrdata out.txt v(a)\n.endc\n.end\n"

# Written by the characterise step of commit 3e7b975, which ran ngspice
# through a subprocess runner of its own, on the switch cells of the
# design file of that commit.
REFERENCE = CASES / "switches_3e7b975.json"
REFERENCE_DESIGN = CASES / "design_3e7b975.toml"
RELTOL = 1e-3                  # ngspice's defaults
ABSTOL_A = 1e-12


def test_a_run_writes_its_output_in_its_folder(tmp_path):
    run = Runner(tmp_path).run(QUIET, "quiet", ["out.txt"])
    assert run.folder == tmp_path.resolve()
    assert (tmp_path / "out.txt").is_file() and (tmp_path / "quiet.sp").read_text() == QUIET
    assert (tmp_path / ".spiceinit").read_text().startswith("set ngbehavior=hsa")


def test_deck_with_an_error_fails(tmp_path):
    deck = "* broken\nv1 a 0 1\nx1 a 0 no_such_cell\n.control\nop\nwrdata out.txt v(a)\n.endc\n.end\n"
    with pytest.raises(RunFailed, match="ngspice failed on broken"):
        Runner(tmp_path).run(deck, "broken", ["out.txt"])


def test_deck_without_its_output_fails(tmp_path):
    deck = "* quiet\nv1 a 0 1\nr1 a 0 1k\n.control\nop\n.endc\n.end\n"
    with pytest.raises(RunFailed, match="wrote no out.txt"):
        Runner(tmp_path).run(deck, "quiet", ["out.txt"])


def test_an_output_of_an_earlier_run_is_not_taken(tmp_path):
    (tmp_path / "out.txt").write_text("left over\n")
    deck = "* quiet\nv1 a 0 1\nr1 a 0 1k\n.control\nop\n.endc\n.end\n"
    with pytest.raises(RunFailed, match="wrote no out.txt"):
        Runner(tmp_path).run(deck, "quiet", ["out.txt"])


def test_a_run_past_its_time_fails(tmp_path):
    deck = ("* long\nv1 a 0 sin(0 1 1meg)\nr1 a b 1k\nc1 b 0 1n\n.control\n"
            "tran 1p 10m\nwrdata out.txt v(b)\n.endc\n.end\n")
    with pytest.raises(RunFailed, match="did not finish long within 1 s"):
        Runner(tmp_path, timeout=1).run(deck, "long", ["out.txt"])


def test_a_failed_op_counts_only_for_a_strict_runner(tmp_path):
    # A bench deck that retries a code itself passes through such lines
    deck = "* probe\nv1 a 0 1\nr1 a 0 1k\n.control\necho failed to converge\nop\nwrdata out.txt v(a)\n.endc\n.end\n"
    with pytest.raises(RunFailed, match="failed to converge"):
        Runner(tmp_path / "strict").run(deck, "probe", ["out.txt"])
    from sickle_tap.runner import BENCH_FAILED
    Runner(tmp_path / "bench", failed=BENCH_FAILED).run(deck, "probe", ["out.txt"])


def test_each_worker_has_its_own_folder(tmp_path):
    runs = Runner(tmp_path, workers=2)
    slow = ("* slow\nv1 a 0 sin(0 1 1meg)\nr1 a b 1k\nc1 b 0 1n\n.control\n"
            "tran 1n 2m\nwrdata out.txt v(b)\n.endc\n.end\n")
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        folders = list(pool.map(lambda name: runs.run(slow, name, ["out.txt"]).folder, ("one", "two")))
    assert sorted(folder.name for folder in folders) == ["worker1", "worker2"]


@pytest.mark.parametrize("workers", [0, -1, 1.5, True])
def test_a_count_of_workers_that_is_no_whole_number_fails(tmp_path, workers):
    with pytest.raises(SickleError, match="workers must be"):
        Runner(tmp_path, workers=workers)


def test_characterise_keeps_the_curves_of_its_own_runner(tmp_path):
    # The step moved from its own subprocess runner to this one; every
    # figure must stay within ngspice's tolerance of the earlier curves.
    spec = spec_file.load(SPEC)
    netlists = characterise.switch_netlists(design_file.load(REFERENCE_DESIGN), REFERENCE_DESIGN)
    # The cells of that commit carried no diffusion areas and perimeters
    netlists = {name: re.sub(r" (ad|pd|as|ps)=\S+", "", text) for name, text in netlists.items()}
    found = characterise.characterise(spec, netlists, tmp_path, workers=2, report=lambda line: None)
    reference = json.loads(REFERENCE.read_text())
    # The two-sided grids came later than the reference file; they are
    # checked against device probes in tests/test_characterise.py.
    assert set(found) == set(reference) | {"grids", "hiz"}
    found = {key: found[key] for key in reference}
    compared = []

    def walk(new, old, where):
        if isinstance(old, dict):
            assert new.keys() == old.keys(), where
            for key in old:
                walk(new[key], old[key], f"{where}/{key}")
        elif isinstance(old, list):
            assert len(new) == len(old), where
            for index, (a, b) in enumerate(zip(new, old)):
                walk(a, b, f"{where}[{index}]")
        elif isinstance(old, float):
            assert math.isclose(new, old, rel_tol=RELTOL, abs_tol=ABSTOL_A), where
            compared.append(where)
        else:
            assert new == old, where

    walk(found, reference, "")
    assert len(compared) > 5000


def test_a_finger_split_device_solves_under_the_tools_start_up_lines(tmp_path):
    # An nfet_01v8 of 6 um in 4 fingers solves to NaN without HSPICE
    # compatibility, and runs past its time in the dc bench's retries
    from sickle_tap.runner import BENCH_FAILED, BENCH_INIT, SPICEINIT
    from sickle_tap.spec import Corner
    deck = "\n".join(["* four fingers", *characterise.models(Corner("tt", "tt", 1.8, 27)),
                      "vd d 0 0.9", "vg g 0 1.8", "xm d g 0 0 sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=4",
                      ".control", "op", "print i(vd)", ".endc", ".end"])
    log = Runner(tmp_path / "tool", init=SPICEINIT, failed=BENCH_FAILED).run(deck, "fingers").log
    current = float(log.split("i(vd) =")[1].split()[0])
    assert -3e-3 < current < -2e-3
    with pytest.raises(RunFailed, match="could not be simulated"):
        Runner(tmp_path / "bench", init=BENCH_INIT, failed=BENCH_FAILED).run(deck, "fingers")
