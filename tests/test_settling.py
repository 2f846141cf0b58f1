# ------------------------------------------------------------------
# test_settling.py   settling measurement, estimate and post script
# ------------------------------------------------------------------
import math
import os
import subprocess
import sys

import numpy as np
import pytest

from sickle_tap import SickleError
from sickle_tap.dac6 import build, settling

from conftest import ROOT, SOURCE

VP = 1.8
LSB = VP / 64
HOLD = 4000e-9
EDGE = 1e-9
STEP = 10e-9
POST = ROOT / "benches" / "tran.py"
NAMES = ("time", "v(code)", "v(out)", "v(vp)", "v(vn)")


def hold_wave(start, final, tau, excursions=()):
    """Times after the edge's 50 % point and OUT of one hold: an exponential from start to final, plus
    excursions (time, size in V, width) of triangular shape."""
    times = np.arange(0.0, HOLD - EDGE / 2 + 1e-15, STEP)
    out = final + (start - final) * np.exp(-times / tau)
    for at, size, width in excursions:
        out += size * np.clip(1 - np.abs(times - at) / width, 0, None)
    return times, out


def waveform(taus=None, excursions=None, codes=None, nan_at=None):
    """Columns of a whole tran.txt: every hold of the bench's sequence, each settling with its code's tau."""
    taus = taus or {}
    excursions = excursions or {}
    codes = settling.sequence() if codes is None else codes
    time, code, out = [0.0], [codes[0]], [codes[0] * LSB]
    level = codes[0] * LSB
    for index in range(1, len(codes) + 1):
        edge = index * HOLD
        # the rest of the previous hold up to its edge
        time.append(edge - HOLD / 2), code.append(codes[index - 1]), out.append(level)
        time.append(edge), code.append(codes[index - 1]), out.append(level)
        if index == len(codes):
            break
        value = codes[index]
        time.append(edge + EDGE / 2), code.append((codes[index - 1] + value) / 2), out.append(level)
        times, wave = hold_wave(level, value * LSB, taus.get(value, 50e-9), excursions.get(value, ()))
        for t, v in zip(times[1:], wave[1:]):
            if t >= EDGE / 2:
                time.append(edge + EDGE / 2 + t), code.append(value), out.append(v)
        level = wave[-1]
    table = {"time": np.array(time), "v(code)": np.array(code, float), "v(out)": np.array(out),
             "v(vp)": np.full(len(time), VP), "v(vn)": np.zeros(len(time))}
    order = np.argsort(table["time"], kind="stable")
    table = {name: values[order] for name, values in table.items()}
    keep = np.concatenate([[True], np.diff(table["time"]) > 0])
    table = {name: values[keep] for name, values in table.items()}
    if nan_at is not None:
        table["v(out)"][nan_at] = np.nan
    return table


def write(folder, table, names=NAMES, rows=None):
    lines = [" " + "".join(f"{name:<16}" for name in names)]
    for row in list(zip(*(table[name] for name in names)))[:rows]:
        lines.append("".join(f"{value: .12e} " for value in row))
    path = folder / "tran.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def figures(tmp_path, **given):
    return settling.figures(settling.read_wave(write(tmp_path, waveform(**given))), 1.0)

# ==================================================================
# Definitions by hand
# ==================================================================


def test_ideal_rc_step_by_hand(tmp_path):
    # Code 28 is entered from code 63, a step of 35 LSB; a single pole of
    # tau = 150 ns comes within 0.5 LSB after tau ln(35 / 0.5) = 637.3 ns.
    tau = 150e-9
    result = figures(tmp_path, taus={28: tau})
    assert result["settle_code"] == 28
    assert result["settle_ns"] == pytest.approx(tau * math.log(35 / 0.5) * 1e9, rel=0.01)
    assert settling.estimate(150e3, 1e-12, 35) == pytest.approx(637.3e-9, rel=1e-3)


def test_band_limit_999_passes_1001_fails(tmp_path):
    limit = 1000.0
    for target, over in ((999e-9, False), (1001e-9, True)):
        tau = target / math.log(35 / 0.5)
        result = figures(tmp_path, taus={28: tau})
        text, offending = settling.report(result, limit, 1.0)
        assert (result["settle_ns"] > limit) is over, result["settle_ns"]
        assert (28 in offending) is over


def test_later_excursion_sets_the_figure_in_both_orders(tmp_path):
    # Two kicks out of the band after OUT has settled: at 300 ns and at
    # 600 ns, the larger first and then the larger second.
    for sizes in ((6 * LSB, 2 * LSB), (2 * LSB, 6 * LSB)):
        kicks = ((300e-9, sizes[0], 20e-9), (600e-9, sizes[1], 20e-9))
        result = figures(tmp_path, taus={40: 20e-9}, excursions={40: kicks})
        assert result["settle_code"] == 40
        # the later kick leaves the band until its size falls to 0.5 LSB
        back = 600e-9 + 20e-9 * (1 - 0.5 * LSB / sizes[1])
        assert result["settle_ns"] == pytest.approx(back * 1e9 + 0.0, abs=STEP * 1e9)


def test_slowest_code_in_both_orders(tmp_path):
    for slow, fast in ((20, 45), (45, 20)):
        result = figures(tmp_path, taus={slow: 200e-9, fast: 150e-9})
        assert result["settle_code"] == slow
    assert settling.worst({3: 5.0, 9: 7.0}) == 9
    assert settling.worst({9: 7.0, 3: 5.0}) == 9
    assert settling.worst({9: 7.0, 3: 7.0}) == 3


def test_card_factor_applies_only_above_one(tmp_path):
    wave = settling.read_wave(write(tmp_path, waveform(taus={28: 150e-9})))
    plain = settling.figures(wave, 1.0)["settle_ns"]
    assert settling.figures(wave, 1.18)["settle_tc_ns"] == pytest.approx(1.18 * plain)
    assert settling.figures(wave, 0.8)["settle_tc_ns"] == pytest.approx(plain)
    with pytest.raises(SickleError, match="card factor"):
        settling.figures(wave, float("nan"))

# ==================================================================
# Bad waveforms
# ==================================================================


def test_empty_truncated_nan_and_unsettled_fail(tmp_path):
    path = tmp_path / "tran.txt"
    path.write_text("")
    with pytest.raises(SickleError, match="empty"):
        settling.read_wave(path)
    with pytest.raises(SickleError, match="does not exist"):
        settling.read_wave(tmp_path / "none.txt")
    table = waveform()
    # truncated in the middle of the last hold
    with pytest.raises(SickleError, match="truncated"):
        settling.figures(settling.read_wave(write(tmp_path, table, rows=len(table["time"]) - 200)), 1.0)
    with pytest.raises(SickleError, match="not finite"):
        settling.read_wave(write(tmp_path, waveform(nan_at=500)))
    # a hold that is still moving at its end
    with pytest.raises(SickleError, match="has not settled"):
        figures(tmp_path, taus={28: 900e-9})


def test_garbled_and_incomplete_files_fail(tmp_path):
    table = waveform()
    with pytest.raises(SickleError, match="v\\(out\\)"):
        settling.read_wave(write(tmp_path, table, names=("time", "v(code)", "v(vp)", "v(vn)")))
    path = write(tmp_path, table)
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace(lines[40].split()[2], "garbled", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(SickleError, match="line 41"):
        settling.read_wave(path)
    # a sequence that leaves out code 17
    codes = [code for code in settling.sequence()]
    index = codes.index(17)
    del codes[index - 1:index + 1]
    with pytest.raises(SickleError, match="code 17"):
        figures(tmp_path, codes=codes)


def test_a_hold_far_off_its_code_is_refused(tmp_path):
    table = waveform()
    late = table["time"] > 2 * HOLD + 10e-9
    early = table["time"] <= 3 * HOLD
    table["v(out)"][late & early] += 10 * LSB
    with pytest.raises(SickleError, match="did not reach the block's own solution"):
        settling.figures(settling.read_wave(write(tmp_path, table)), 1.0)

# ==================================================================
# Generated bench
# ==================================================================


def pwl_value(lines, at):
    words = " ".join(lines).split()
    times = [float(word.rstrip("n")) for word in words[0::2]]
    values = [float(word) for word in words[1::2]]
    return float(np.interp(at, times, values))


def test_tran_bench_bits_spell_the_sequence():
    codes = settling.sequence()
    hold = build.hold_ns({})
    for index, code in enumerate(codes):
        middle = (index + 0.5) * hold
        spelled = sum(int(round(pwl_value(build.steps([(c >> bit) & 1 for c in codes], hold, 1), middle))) << bit
                      for bit in range(6))
        assert spelled == code
    text = build.tran_bench({}, SOURCE)
    assert f"tran 0.1n {len(codes) * hold}n 0 {build.TMAX_NS}n" in text
    assert "cload  out    0  1.0p" in text


def test_hold_follows_the_sizing_record():
    assert build.hold_ns({}) == build.HOLD_NS
    record = {"first_cut": {"settle": {"tt": {"settle_ns": 700.0}, "ss_cold": {"settle_ns": 1010.0}}}}
    assert build.hold_ns(record) == 3500
    with pytest.raises(SickleError, match="garbled"):
        build.hold_ns({"first_cut": {"settle": {"tt": {"settle_ns": "fast"}}}})

# ==================================================================
# Post script
# ==================================================================


def post(folder, res="high", temp="-40"):
    environment = {**os.environ, "SIGNOFF_DIR": str(folder), "SIGNOFF_CORNER": "ss_cold", "SIGNOFF_TEMP": temp,
                   "SIGNOFF_RES": res}
    return subprocess.run([sys.executable, str(POST)], cwd=ROOT, env=environment, capture_output=True, text=True,
                          timeout=120)


def test_post_prints_both_figures(tmp_path):
    write(tmp_path, waveform(taus={28: 150e-9}))
    result = post(tmp_path)
    assert result.returncode == 0, result.stderr
    judged = {line.split("=")[0].strip(): float(line.split("=")[1]) for line in result.stdout.splitlines() if "=" in line}
    assert set(judged) == {"settle_ns", "settle_tc_ns"}
    assert judged["settle_tc_ns"] > judged["settle_ns"] == pytest.approx(637.3, rel=0.01)
    assert "slowest code 28" in result.stdout


def test_post_fails_without_a_waveform_or_corner(tmp_path):
    result = post(tmp_path)
    assert result.returncode != 0 and "does not exist" in result.stderr and "=" not in result.stdout
    write(tmp_path, waveform())
    for res, temp in (("nokit", "-40"), ("", "-40"), ("high", "cold")):
        result = post(tmp_path, res, temp)
        assert result.returncode != 0 and "=" not in result.stdout and result.stderr.startswith("tran.py:")
