# ------------------------------------------------------------------
# test_cli.py   command errors and what they leave behind
# ------------------------------------------------------------------
import shutil
import subprocess
import sys

import pytest

from conftest import CASES, DESIGN, ROOT, SPEC


def run(*words, cwd=ROOT):
    return subprocess.run([sys.executable, "-m", "sickle_tap.cli", *map(str, words)], cwd=cwd,
                          capture_output=True, text=True, timeout=120)


@pytest.fixture
def design_copy(tmp_path):
    path = tmp_path / "design.toml"
    shutil.copy(DESIGN, path)
    return path


@pytest.mark.parametrize("spec", [CASES / "garbled.toml", CASES / "absent.limits.toml", CASES / "nokit.limits.toml"])
def test_size_refuses_bad_spec(spec, design_copy):
    before = design_copy.read_text()
    result = run("size", "--spec", spec, "--design", design_copy, "--switches", CASES / "absent.json")
    assert result.returncode == 2
    assert len(result.stderr.strip().splitlines()) == 1 and result.stderr.startswith("sickle-tap: error:")
    assert design_copy.read_text() == before


def test_size_refuses_inconsistent_design(design_copy):
    text = design_copy.read_text().replace('model          = "sky130_fd_pr__res_xhigh_po_5p73"',
                                           'model          = "sky130_fd_pr__res_xhigh_po_0p35"')
    design_copy.write_text(text)
    result = run("size", "--spec", SPEC, "--design", design_copy, "--switches", CASES / "absent.json")
    assert result.returncode == 2 and "does not match width" in result.stderr
    assert design_copy.read_text() == text


def test_size_without_curves(design_copy):
    before = design_copy.read_text()
    result = run("size", "--spec", SPEC, "--design", design_copy, "--switches", CASES / "absent.json")
    assert result.returncode == 2 and "absent.json" in result.stderr
    assert design_copy.read_text() == before


def test_build_refuses_unknown_cell(tmp_path):
    result = run("build", "--cells", tmp_path / "cells", "--build", tmp_path / "build", "--cell", "dac6_nothing")
    assert result.returncode == 2 and "no cell named dac6_nothing" in result.stderr
    assert not (tmp_path / "build").exists()


def test_build_refuses_garbled_design(tmp_path):
    result = run("build", "--design", CASES / "garbled.toml", "--cells", tmp_path / "cells", "--build", tmp_path / "build")
    assert result.returncode == 2 and "not readable as TOML" in result.stderr
    assert not (tmp_path / "cells").exists()


@pytest.mark.parametrize("words, reason", [
    (("--trials", "0", "--seed", "1"), "number of trials"),
    (("--trials", "3", "--seed", "1", "--switches", CASES / "absent.json"), "absent.json"),
    (("--trials", "3", "--seed", "1", "--workers", "0"), "workers must be"),
])
def test_refine_refuses_bad_input_and_leaves_the_design(words, reason, design_copy, tmp_path):
    before = design_copy.read_text()
    result = run("refine", "--design", design_copy, "--switches", CASES / "switches_3e7b975.json",
                 "--folder", tmp_path / "runs", *words)
    assert result.returncode == 2 and reason in result.stderr, result.stderr
    assert design_copy.read_text() == before
    assert not (design_copy.parent / "refine_trials.csv").exists()
