# ------------------------------------------------------------------
# test_linearity.py   dc figures, sweep reader and post script
# ------------------------------------------------------------------
import os
import subprocess
import sys

import numpy as np
import pytest

from sickle_tap import SickleError, cli, kit
from sickle_tap.dac6 import linearity

from conftest import ROOT, SPEC

VP = 1.98
LSB = VP / 64
NAMES = ("v(code)", "v(out)", "v(vp)", "v(vn)", "i(vvp)", "i(vvdd)")
POST = ROOT / "benches" / "dc.py"


def columns(out=None, i_vp=None, i_vdd=None, codes=None):
    codes = np.arange(64) if codes is None else np.asarray(codes)
    out = LSB * codes if out is None else np.asarray(out)
    i_vp = np.full(len(codes), -19.5e-6) if i_vp is None else np.asarray(i_vp)
    i_vdd = np.full(len(codes), -0.9e-6) if i_vdd is None else np.asarray(i_vdd)
    return {"v(code)": codes, "v(out)": out, "v(vp)": np.full(len(codes), VP), "v(vn)": np.zeros(len(codes)),
            "i(vvp)": i_vp, "i(vvdd)": i_vdd}


def write(folder, table, names=NAMES):
    """A dc.txt in the form ngspice's wrdata gives with wr_singlescale and wr_vecnames."""
    lines = [" " + "".join(f"{name:<16}" for name in names)]
    for row in zip(*(table[name] for name in names)):
        lines.append("".join(f"{value: .8e} " for value in row))
    path = folder / "dc.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def sweep(tmp_path, **given):
    return linearity.read_sweep(write(tmp_path, columns(**given)))


def post(folder, res="low", temp="125"):
    environment = {**os.environ, "SIGNOFF_DIR": str(folder), "SIGNOFF_CORNER": "ff_hot", "SIGNOFF_TEMP": temp,
                   "SIGNOFF_RES": res, "SIGNOFF_VDD": "1.98"}
    return subprocess.run([sys.executable, str(POST)], cwd=ROOT, env=environment, capture_output=True, text=True,
                          timeout=60)


def judged(stdout):
    lines = [line.split("=") for line in stdout.splitlines() if "=" in line]
    return {name.strip(): float(value) for name, value in lines}

# ==================================================================
# Definitions by hand
# ==================================================================


def test_three_code_transfer():
    inl, dnl = linearity.errors([0.1, 1.0, 2.2], 3.0, 0.0)
    assert inl == pytest.approx([0.1, 0.0, 0.2])
    assert dnl == pytest.approx([-0.1, 0.2])


@pytest.mark.parametrize("values, expected", [([0.3, -0.4], (-0.4, 1)), ([-0.4, 0.3], (-0.4, 0)),
                                              ([-0.3, 0.4], (0.4, 1)), ([0.4, -0.3], (0.4, 0)),
                                              ([0.4, -0.4], (0.4, 0))])
def test_largest_keeps_sign(values, expected):
    assert linearity.largest(values) == pytest.approx(expected)


def test_missing_step():
    assert linearity.missing_codes([0.101 - 1, 0.0]) == 0
    assert linearity.missing_codes([0.099 - 1, 0.0]) == 1
    assert linearity.missing_codes([-1.2, -0.95, 0.3]) == 2


def test_card_factor_at_ff_hot(spec):
    # test_kit.py runs the same factor through ngspice.
    resistor = kit.resistor()
    corner = spec.corner("ff_hot")
    delta = corner.temp - resistor.tnom
    tc1 = resistor.tc1_base + resistor.tc1_slope * resistor.sheet_ohm[corner.res]
    assert resistor.card_factor(corner.temp, corner.res) == pytest.approx(1 + tc1 * delta + resistor.tc2 * delta ** 2)
    assert resistor.card_factor(corner.temp, corner.res) == pytest.approx(0.795, abs=1e-6)


@pytest.mark.parametrize("call", [lambda: linearity.errors([0.1], 1.0, 0.0),
                                  lambda: linearity.errors([0.1, np.nan], 1.0, 0.0),
                                  lambda: linearity.errors([0.1, 0.2], 0.0, 0.0),
                                  lambda: linearity.largest([]),
                                  lambda: linearity.largest([0.1, np.inf]),
                                  lambda: linearity.missing_codes([np.nan])])
def test_refused_values(call):
    with pytest.raises(SickleError):
        call()

# ==================================================================
# Limits
# ==================================================================


@pytest.mark.parametrize("wide, over", [(0.249, False), (0.251, True)])
def test_dnl_at_limit(tmp_path, spec, wide, over):
    out = LSB * np.arange(64)
    out[21:] += wide * LSB
    data = sweep(tmp_path, out=out)
    result = linearity.figures(data, 1.0)
    assert result["dnl_lsb"] == pytest.approx(wide, abs=1e-6) and result["dnl_code"] == 20
    assert (result["dnl_lsb"] > spec.row("dnl").max) == over
    assert linearity.report(data, spec.row("inl").max, spec.row("dnl").max)[1] == ([20] if over else [])


@pytest.mark.parametrize("peak, over", [(0.499, False), (0.501, True), (-0.501, True)])
def test_inl_at_limit(tmp_path, spec, peak, over):
    bump = peak * np.clip(1 - np.abs(np.arange(64) - 32) / 12, 0, None)
    data = sweep(tmp_path, out=LSB * (np.arange(64) + bump))
    result = linearity.figures(data, 1.0)
    assert result["inl_lsb"] == pytest.approx(abs(peak), abs=1e-6) and result["inl_code"] == 32
    assert result["dnl_lsb"] < spec.row("dnl").max
    assert linearity.report(data, spec.row("inl").max, spec.row("dnl").max)[1] == ([32] if over else [])


@pytest.mark.parametrize("step, missing", [(0.101, 0), (0.099, 1)])
def test_missing_code_at_limit(tmp_path, step, missing):
    out = LSB * np.arange(64)
    out[41:] -= (1 - step) * LSB
    data = sweep(tmp_path, out=out)
    assert linearity.figures(data, 1.0)["missing_codes"] == missing
    text, offending = linearity.report(data, 10.0, 10.0)
    assert offending == ([40] if missing else [])
    assert ("step below 0.1 LSB" in text) == bool(missing)

# ==================================================================
# Supply current
# ==================================================================


@pytest.mark.parametrize("first, second", [(10, 30), (30, 10)])
def test_worst_current_code(tmp_path, first, second):
    i_vp, i_vdd = np.full(64, -18e-6), np.full(64, -0.2e-6)
    i_vp[first], i_vdd[first] = -19.5e-6, -0.9e-6
    i_vp[second], i_vdd[second] = -19.0e-6, -1.5e-6
    result = linearity.figures(sweep(tmp_path, i_vp=i_vp, i_vdd=i_vdd), 0.8)

    # The VDD current is added whole, so the two figures peak at
    # different codes.
    assert result["idd_ua"] == pytest.approx(20.5) and result["idd_code"] == second
    assert result["idd_tc_ua"] == pytest.approx(19.5 / 0.8 + 0.9) and result["idd_tc_code"] == first
    assert result["idd_tc_ua"] == pytest.approx(25.275)


def test_current_with_logic(tmp_path):
    result = linearity.figures(sweep(tmp_path), 0.8)
    assert result["idd_ua"] == pytest.approx(20.4)
    assert result["idd_tc_ua"] == pytest.approx(25.275)

# ==================================================================
# Bad sweeps
# ==================================================================


def garble(tmp_path, case):
    good = columns()
    if case == "missing":
        return tmp_path / "dc.txt"
    if case == "empty":
        path = tmp_path / "dc.txt"
        path.write_text("")
        return path
    if case == "column":
        return write(tmp_path, good, NAMES[:-1])
    if case == "short row":
        path = write(tmp_path, good)
        lines = path.read_text().splitlines()
        lines[5] = " ".join(lines[5].split()[:-1])
        path.write_text("\n".join(lines) + "\n")
        return path
    if case == "words":
        path = write(tmp_path, good)
        path.write_text(path.read_text().replace("1.98000000e+00", "1.98O00000e+00", 1))
        return path
    if case == "nan":
        good["v(out)"] = good["v(out)"].copy()
        good["v(out)"][7] = np.nan
        return write(tmp_path, good)
    if case == "inf":
        good["i(vvp)"] = good["i(vvp)"].copy()
        good["i(vvp)"][7] = -np.inf
        return write(tmp_path, good)
    codes = {"63 codes": np.arange(63), "65 codes": np.arange(65),
             "repeated": np.concatenate([np.arange(11), np.arange(10, 63)]),
             "swapped": np.concatenate([[1, 0], np.arange(2, 64)])}[case]
    return write(tmp_path, columns(codes=codes))


CASES = ["missing", "empty", "column", "short row", "words", "nan", "inf", "63 codes", "65 codes", "repeated",
         "swapped"]


@pytest.mark.parametrize("case", CASES)
def test_bad_sweep_refused(tmp_path, case):
    path = garble(tmp_path, case)
    with pytest.raises(SickleError, match="dc.txt"):
        linearity.read_sweep(path)
    result = post(tmp_path)
    assert result.returncode != 0 and "dc.txt" in result.stderr
    assert judged(result.stdout) == {}


def test_moving_rail_refused(tmp_path):
    table = columns()
    table["v(vp)"] = table["v(vp)"] + np.linspace(0, 2e-6, 64)
    with pytest.raises(SickleError, match="moves by"):
        linearity.figures(linearity.read_sweep(write(tmp_path, table)), 1.0)


@pytest.mark.parametrize("res, temp", [("nokit", "125"), ("", "125"), ("low", ""), ("low", "hot"), ("low", "nan")])
def test_post_script_bad_setting(tmp_path, res, temp):
    write(tmp_path, columns())
    result = post(tmp_path, res, temp)
    assert result.returncode == 1 and result.stderr.startswith("dc.py:")
    assert judged(result.stdout) == {}

# ==================================================================
# False solutions
# ==================================================================

MV, MA = 1e-3, 1e-3


def off_bounds(case, past):
    """A sweep with code 37 at or just past one bound; past moves it 0.1 mV or 1 uA beyond, inside 0.1 mV or 1 uA."""
    shift = 1 if past else -1
    table = columns()
    column, value = {"over vp": ("v(out)", VP + 50 * MV + shift * 0.1 * MV),
                     "under vn": ("v(out)", -50 * MV - shift * 0.1 * MV),
                     "from vp": ("i(vvp)", -(MA + shift * 1e-6)),
                     "into vp": ("i(vvp)", MA + shift * 1e-6),
                     "from vdd": ("i(vvdd)", -(MA + shift * 1e-6)),
                     "into vdd": ("i(vvdd)", MA + shift * 1e-6)}[case]
    table[column] = table[column].astype(float).copy()
    table[column][37] = value
    return table


BOUNDS = ["over vp", "under vn", "from vp", "into vp", "from vdd", "into vdd"]


@pytest.mark.parametrize("case", BOUNDS)
def test_code_just_past_a_bound_refused(tmp_path, case):
    path = write(tmp_path, off_bounds(case, past=True))
    with pytest.raises(SickleError, match="code 37 is no state of the block"):
        linearity.read_sweep(path)
    result = post(tmp_path)
    assert result.returncode == 1 and "code 37" in result.stderr
    assert judged(result.stdout) == {}


@pytest.mark.parametrize("case", [case for case in BOUNDS if case != "into vp"])
def test_code_just_inside_a_bound_kept(tmp_path, case):
    data = linearity.read_sweep(write(tmp_path, off_bounds(case, past=False)))
    result = linearity.figures(data, 1.0)
    if case in ("over vp", "under vn"):
        assert result["inl_code"] == 37 and result["inl_lsb"] > 1
    elif case.startswith("from"):
        assert result["idd_code"] == 37 and result["idd_ua"] > 999


def test_current_back_into_vp_refused(tmp_path):
    # VP feeds the string at every code, so any current back into it
    # marks a false solution even within 1 mA.
    table = columns()
    table["i(vvp)"] = table["i(vvp)"].copy()
    table["i(vvp)"][12] = 1e-9
    with pytest.raises(SickleError, match="code 12 is no state of the block.*back into VP"):
        linearity.read_sweep(write(tmp_path, table))


def test_every_false_code_named(tmp_path):
    table = off_bounds("over vp", past=True)
    table["i(vvdd)"] = table["i(vvdd)"].copy()
    table["i(vvdd)"][5] = 0.16
    with pytest.raises(SickleError, match=r"codes 5 and 37 are no state.*code 5: 160 mA into VDD; code 37: v\(out\)"):
        linearity.read_sweep(write(tmp_path, table))


FALSE_SWEEP = ROOT / "tests" / "cases" / "dc_false_tt_612250111.txt"


def bench_output(case, folder):
    """The case's sweep as the bench wrote it, without the provenance line on top, as folder/dc.txt."""
    lines = [line for line in case.read_text().split("\n") if not line.startswith("#")]
    path = folder / "dc.txt"
    path.write_text("\n".join(lines))
    return path


def test_false_sweep_of_the_draw_refused(tmp_path, capsys):
    path = bench_output(FALSE_SWEEP, tmp_path)
    with pytest.raises(SickleError, match=r"code 38 is no state of the block \(v\(out\) -1.888 V .* 157.5 mA into VP\)"):
        linearity.read_sweep(path)
    result = post(tmp_path, res="typ", temp="27")
    assert result.returncode == 1 and "code 38" in result.stderr and judged(result.stdout) == {}
    assert cli.main(["linearity", str(path), "--spec", str(SPEC), "--corner", "tt"]) == 2
    assert "code 38" in capsys.readouterr().err


# ==================================================================
# Post script and command
# ==================================================================


def test_post_script_figures(tmp_path):
    out = LSB * np.arange(64)
    out[21:] += 0.1 * LSB
    write(tmp_path, columns(out=out))
    result = post(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = judged(result.stdout)
    assert list(figures) == ["inl_lsb", "dnl_lsb", "missing_codes", "idd_ua", "idd_tc_ua"]
    assert figures["inl_lsb"] == pytest.approx(0.1, abs=1e-6) and figures["dnl_lsb"] == pytest.approx(0.1, abs=1e-6)
    assert figures["missing_codes"] == 0 and figures["idd_ua"] == pytest.approx(20.4)
    assert figures["idd_tc_ua"] == pytest.approx(19.5 / 0.795 + 0.9, rel=1e-6)


def test_command_names_bad_code(tmp_path, capsys):
    out = LSB * np.arange(64)
    out[50] += 0.6 * LSB
    path = write(tmp_path, columns(out=out))
    assert cli.main(["linearity", str(path), "--spec", str(SPEC), "--corner", "ff_hot"]) == 0
    text = capsys.readouterr().out
    assert "outside a limit: 49, 50" in text
    line = next(line for line in text.splitlines() if line.split()[:1] == ["50"])
    assert "INL over 0.5" in line and "DNL over 0.25" in line


def test_command_missing_file(tmp_path, capsys):
    assert cli.main(["linearity", str(tmp_path / "dc.txt"), "--spec", str(SPEC), "--corner", "tt"]) == 2
    assert capsys.readouterr().err.startswith("sickle-tap: error:")
