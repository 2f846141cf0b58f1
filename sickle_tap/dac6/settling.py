# ------------------------------------------------------------------
# settling.py   settling time of a code step, measured and estimated
# ------------------------------------------------------------------
# One definition serves the tran bench's post script and the sizing
# step: a code is entered from the farther of codes 0 and 63, and its
# settling time runs from the 50 % point of the code edge until OUT
# last leaves the band of 0.5 LSB around its value at the end of the
# hold.
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import SickleError
from ..wrdata import read_columns
from . import linearity

CODES = 64
BAND_LSB = 0.5                 # the settling band, each side of the final value
STILL_LSB = 0.05               # the last tenth of a hold must move by less than this
STILL_SHARE = 0.1              # the last tenth
LEVEL_TOLERANCE = 0.01         # code column, in codes, away from an edge
FINAL_TOLERANCE_LSB = 4.0      # a hold that ends further from its code's voltage is not the block's
HOLD_SPREAD = 1e-3             # holds must be equal within this share
COLUMNS = {"time": "time", "codes": "v(code)", "out": "v(out)", "vp": "v(vp)", "vn": "v(vn)"}


def far(code):
    """The farther of codes 0 and 63, from which the bench enters `code`."""
    if not 0 <= code < CODES:
        raise SickleError(f"code {code} is outside 0 to {CODES - 1}")
    return CODES - 1 if code < CODES // 2 else 0


def sequence():
    """Codes in the order the tran bench holds them: each code after the farther of codes 0 and 63."""
    codes = []
    for code in range(CODES):
        codes += [far(code), code]
    return codes


def step_lsb(code):
    return abs(code - far(code))

# ==================================================================
# Estimate
# ==================================================================


def estimate(r_ohm, c_farad, step):
    """Time in seconds for a single-pole step of `step` LSB to come within 0.5 LSB: tau ln(step / 0.5)."""
    for name, value in (("resistance", r_ohm), ("capacitance", c_farad), ("step", step)):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value >= 0):
            raise SickleError(f"the settling estimate needs a finite, non-negative {name}, not {value!r}")
    if step <= BAND_LSB:
        return 0.0
    return r_ohm * c_farad * math.log(step / BAND_LSB)

# ==================================================================
# Waveform file
# ==================================================================


@dataclass(frozen=True, eq=False)
class Wave:
    path: Path
    time: np.ndarray
    codes: np.ndarray
    out: np.ndarray
    vp: np.ndarray
    vn: np.ndarray


def read_wave(path):
    """The columns of the tran bench's wrdata file, found by vector name and checked row by row."""
    path = Path(path)
    index, table, rows = read_columns(path, COLUMNS, "waveform", "time points")
    if len(rows) < 2:
        raise SickleError(f"{path} holds {len(rows)} time points, too few for a waveform")
    time = table[:, index["time"]]
    if np.any(np.diff(time) <= 0):
        line = rows[int(np.argmax(np.diff(time) <= 0)) + 1]
        raise SickleError(f"{path}, line {line}: time does not rise")
    return Wave(path, **{key: table[:, column].copy() for key, column in index.items()})


# ==================================================================
# Holds
# ==================================================================


@dataclass(frozen=True)
class Hold:
    code: int
    before: int                # the code held before it
    start: float               # 50 % point of the code edge, s
    end: float                 # end of the hold, s
    first: int                 # index of the first sample after the edge's 50 % point
    last: int                  # index of the last sample of the hold


def holds(wave):
    """Every hold of the waveform, told apart by the code column; the first starts at time 0."""
    code = wave.codes
    level = np.round(code)
    # A held sample is at a whole code and equal to a neighbour; a
    # sample on an edge that happens to fall near a whole code is not.
    flat = np.abs(np.diff(code)) <= LEVEL_TOLERANCE
    beside = np.zeros(code.size, bool)
    beside[:-1] |= flat
    beside[1:] |= flat
    steady = (np.abs(code - level) <= LEVEL_TOLERANCE) & beside
    if not steady[0] or not steady[-1]:
        raise SickleError(f"{wave.path}: the waveform starts or ends inside a code edge")
    # Runs of steady samples at one level; a change of level between
    # runs is an edge, whose 50 % point is found on the code column.
    runs = []
    for index in np.flatnonzero(steady):
        if runs and runs[-1][2] == level[index] and runs[-1][1] == index - 1:
            runs[-1][1] = index
        elif runs and runs[-1][2] == level[index]:
            # Back at the same level after a spike in the code column.
            raise SickleError(f"{wave.path}: the code column leaves code {int(level[index])} and comes back "
                              f"at {wave.time[index] * 1e9:.1f} ns")
        else:
            runs.append([index, index, level[index]])
    found = []
    for number, (first, last, value) in enumerate(runs):
        if not 0 <= value < CODES:
            raise SickleError(f"{wave.path}: code {value:g} is outside 0 to {CODES - 1}")
        if number == 0:
            start, before = float(wave.time[0]), -1
        else:
            previous = runs[number - 1]
            middle = (previous[2] + value) / 2
            span = slice(previous[1], first + 1)
            times, values = wave.time[span], code[span]
            if value < previous[2]:
                times, values = times[::-1], values[::-1]
            start = float(np.interp(middle, values, times)) if np.all(np.diff(values) > 0) else None
            if start is None:
                raise SickleError(f"{wave.path}: the code edge at {wave.time[previous[1]] * 1e9:.1f} ns is not "
                                  "monotonic")
            before = int(previous[2])
        # The hold ends at its last held sample, before the next edge
        # moves the bits and kicks OUT.
        later = int(np.searchsorted(wave.time, start, side="right"))
        found.append(Hold(int(value), before, start, float(wave.time[last]), later, int(last)))
    return found

# ==================================================================
# Settling of one hold
# ==================================================================


def lsb(wave):
    """The LSB of the waveform's VP and VN, which must hold still, and VN."""
    vp, vn = linearity.rails(wave)
    return (vp - vn) / CODES, vn


def settle(time, out, start, size):
    """Seconds from `start` until `out` last leaves the band of 0.5 LSB (`size` V each) around its final value.

    The samples run from just after `start` to the end of the hold; the
    crossing is put between the last sample outside the band and the
    next by linear interpolation.
    """
    time, out = np.asarray(time, float), np.asarray(out, float)
    if time.size < 2 or time.shape != out.shape:
        raise SickleError("a hold needs two or more samples of time and OUT")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(out))):
        raise SickleError("a hold holds a sample that is not finite")
    duration = time[-1] - start
    if duration <= 0:
        raise SickleError("a hold ends before its edge")
    final = out[-1]
    tail = out[time >= time[-1] - STILL_SHARE * duration]
    moved = float(np.ptp(tail)) / size if tail.size else math.inf
    if tail.size < 2 or moved >= STILL_LSB:
        raise SickleError(f"the hold has not settled: OUT moves {moved:.3g} LSB in the last tenth of the hold, "
                          f"not less than {STILL_LSB:g} LSB; lengthen the hold")
    deviation = np.abs(out - final) - BAND_LSB * size
    outside = np.flatnonzero(deviation > 0)
    if outside.size == 0:
        return 0.0
    index = int(outside[-1])
    # The band is left between sample index and index + 1.
    a, b = deviation[index], deviation[index + 1]
    crossing = time[index] + (time[index + 1] - time[index]) * a / (a - b)
    return max(0.0, float(crossing - start))


def code_times(wave):
    """Settling time in seconds of each code the waveform enters from the farther of codes 0 and 63."""
    size, vn = lsb(wave)
    found = holds(wave)
    lengths = [hold.end - hold.start for hold in found[1:]]
    if lengths and (max(lengths) - min(lengths)) > HOLD_SPREAD * max(lengths):
        short = min(range(len(lengths)), key=lengths.__getitem__) + 1
        raise SickleError(f"{wave.path}: the hold of code {found[short].code} lasts "
                          f"{lengths[short - 1] * 1e9:.1f} ns against {max(lengths) * 1e9:.1f} ns of the longest; "
                          "the waveform is truncated or the holds are unequal")
    times = {}
    for hold in found[1:]:
        if hold.before != far(hold.code):
            continue
        span = slice(hold.first - 1, hold.last + 1)
        ending = float(wave.out[hold.last])
        expected = vn + hold.code * size
        if abs(ending - expected) > FINAL_TOLERANCE_LSB * size:
            raise SickleError(f"{wave.path}: the hold of code {hold.code} ends at {ending:.6f} V, "
                              f"{(ending - expected) / size:+.2f} LSB from its code's voltage, so the run did not "
                              "reach the block's own solution")
        try:
            taken = settle(wave.time[span], wave.out[span], hold.start, size)
        except SickleError as error:
            raise SickleError(f"{wave.path}: code {hold.code}: {error}") from None
        # A code entered from the same far code more than once (63
        # after 0 opens the sequence and closes it) keeps the longest.
        times[hold.code] = max(taken, times.get(hold.code, 0.0))
    return times


def figures(wave, factor):
    """settle_ns, settle_tc_ns and the slowest code over every code entered from the farther of 0 and 63."""
    if not (isinstance(factor, (int, float)) and math.isfinite(factor) and factor > 0):
        raise SickleError(f"the card factor {factor!r} is not a positive number")
    times = code_times(wave)
    absent = [code for code in range(CODES) if code not in times]
    if absent:
        shown = ", ".join(map(str, absent[:8])) + (" and more" if len(absent) > 8 else "")
        raise SickleError(f"{wave.path}: {len(absent)} codes are not entered from the farther of codes 0 and "
                          f"{CODES - 1} (code {shown})")
    slowest = worst(times)
    return {"settle_ns": times[slowest] * 1e9, "settle_tc_ns": times[slowest] * max(1.0, factor) * 1e9,
            "settle_code": slowest, "per_code_ns": {code: value * 1e9 for code, value in sorted(times.items())}}


def worst(times):
    """The code of the longest settling time; the lowest code wins a tie."""
    if not times:
        raise SickleError("there is no code to take the slowest of")
    for code, value in times.items():
        if not (isinstance(value, (int, float)) and math.isfinite(value)):
            raise SickleError(f"the settling time of code {code} is {value!r}, not a number")
    return max(sorted(times), key=lambda code: times[code])


def report(result, limit_ns, factor):
    """Per-code text of the settling time and the codes over the limit, with the card factor applied."""
    lines = [f"{'code':>4}  {'from':>4}  {'step LSB':>8}  {'settle ns':>10}  {'with card ns':>12}"]
    offending = []
    for code, value in result["per_code_ns"].items():
        scaled = value * max(1.0, factor)
        mark = f"over {limit_ns:g} ns" if scaled > limit_ns else ""
        if mark:
            offending.append(code)
        lines.append(f"{code:4d}  {far(code):4d}  {step_lsb(code):8d}  {value:10.1f}  {scaled:12.1f}  {mark}".rstrip())
    return "\n".join(lines), offending
