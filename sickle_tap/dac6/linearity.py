# ------------------------------------------------------------------
# linearity.py   INL, DNL and supply current of a transfer
# ------------------------------------------------------------------
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import SickleError
from ..wrdata import read_columns

CODES = 64
MISSING_LSB = 0.1              # a step below this is a missing code
RAIL_SPREAD_V = 1e-6
CODE_TOLERANCE = 1e-6
RAIL_MARGIN_V = 0.05           # OUT further outside VN to VP is no state of the block
SUPPLY_LIMIT_A = 1e-3          # nor is more current than this from VP or VDD
COLUMNS = {"codes": "v(code)", "out": "v(out)", "vp": "v(vp)", "vn": "v(vn)", "i_vp": "i(vvp)", "i_vdd": "i(vvdd)"}

# ==================================================================
# Error figures
# ==================================================================


def errors(volts, vp, vn):
    """INL of every code and DNL of every step, in LSB of (VP - VN) over the number of codes."""
    volts = np.asarray(volts, float)
    if volts.ndim != 1 or volts.size < 2:
        raise SickleError(f"a transfer needs at least two codes, not {volts.size}")
    if not np.all(np.isfinite(volts)) or not (math.isfinite(vp) and math.isfinite(vn)):
        raise SickleError("a transfer holds a voltage that is not finite")
    if vp <= vn:
        raise SickleError(f"VP of {vp} V is not above VN of {vn} V")
    lsb = (vp - vn) / volts.size
    inl = (volts - vn) / lsb - np.arange(volts.size)
    dnl = np.diff(volts) / lsb - 1.0
    return inl, dnl


def largest(values):
    """The value of largest magnitude with its sign, and its index; the first one wins a tie."""
    values = np.asarray(values, float)
    if values.ndim != 1 or values.size == 0:
        raise SickleError("there is no value to take the largest of")
    if not np.all(np.isfinite(values)):
        raise SickleError("a value is not finite, so no largest can be taken")
    index = int(np.argmax(np.abs(values)))
    return float(values[index]), index


def _missing(dnl):
    dnl = np.asarray(dnl, float)
    if not np.all(np.isfinite(dnl)):
        raise SickleError("a DNL value is not finite, so missing codes can't be counted")
    return dnl + 1.0 < MISSING_LSB


def missing_codes(dnl):
    """Steps below 0.1 LSB, negative ones included."""
    return int(np.count_nonzero(_missing(dnl)))

# ==================================================================
# Sweep file
# ==================================================================


@dataclass(frozen=True, eq=False)
class Sweep:
    path: Path
    codes: np.ndarray
    out: np.ndarray
    vp: np.ndarray
    vn: np.ndarray
    i_vp: np.ndarray
    i_vdd: np.ndarray


def _listed(codes):
    words = [str(code) for code in codes]
    if len(words) == 1:
        return f"code {words[0]}"
    return f"codes {', '.join(words[:-1])} and {words[-1]}"


def _check_codes(path, codes, lines):
    for code, line in zip(codes, lines):
        if abs(code - round(code)) > CODE_TOLERANCE:
            raise SickleError(f"{path}, line {line}: code {code:g} is not a whole number")
    found = [int(round(code)) for code in codes]
    expected = list(range(CODES))
    if found == expected:
        return
    absent = [code for code in expected if code not in found]
    repeated = sorted({code for code in found if found.count(code) > 1})
    extra = sorted(set(found) - set(expected))
    details = [f"{len(found)} codes"]
    if absent:
        details.append(f"{_listed(absent)} missing")
    if repeated:
        details.append(f"{_listed(repeated)} repeated")
    if extra:
        details.append(f"{_listed(extra)} outside 0 to {CODES - 1}")
    if not (absent or repeated or extra):
        details.append("out of order")
    raise SickleError(f"{path}: the codes are not 0 to {CODES - 1} in order ({', '.join(details)})")


def false_codes(sweep):
    """Every code whose solution is no state of the block, with what is wrong with it.

    OUT beyond a rail by more than RAIL_MARGIN_V, more than SUPPLY_LIMIT_A
    from VP or VDD, or current flowing back into VP marks a false
    solution of the xhigh_po body expression.
    """
    found = []
    for index, code in enumerate(sweep.codes.astype(int)):
        out, vp, vn = sweep.out[index], sweep.vp[index], sweep.vn[index]
        string, logic = -sweep.i_vp[index], -sweep.i_vdd[index]
        faults = []
        if out > vp + RAIL_MARGIN_V:
            faults.append(f"v(out) {out:.4g} V is {(out - vp) * 1e3:.4g} mV above v(vp) {vp:.4g} V")
        if out < vn - RAIL_MARGIN_V:
            faults.append(f"v(out) {out:.4g} V is {(vn - out) * 1e3:.4g} mV below v(vn) {vn:.4g} V")
        if abs(string) > SUPPLY_LIMIT_A:
            faults.append(f"{abs(string) * 1e3:.4g} mA {'from' if string > 0 else 'into'} VP")
        elif string < 0:
            faults.append(f"{-string * 1e6:.4g} uA flowing back into VP")
        if abs(logic) > SUPPLY_LIMIT_A:
            faults.append(f"{abs(logic) * 1e3:.4g} mA {'from' if logic > 0 else 'into'} VDD")
        if faults:
            found.append((int(code), faults))
    return found


def read_sweep(path):
    """The columns of the dc bench's wrdata file, found by vector name and checked row by row.

    A sweep holding a false solution at any code is refused whole, so that
    no figure is taken from it.
    """
    path = Path(path)
    index, table, rows = read_columns(path, COLUMNS, "sweep", "codes")
    _check_codes(path, table[:, index["codes"]], rows)
    sweep = Sweep(path, **{key: table[:, column].copy() for key, column in index.items()})
    false = false_codes(sweep)
    if false:
        if len(false) == 1:
            code, faults = false[0]
            what = f"the solution at code {code} is no state of the block ({', '.join(faults)})"
        else:
            named = "; ".join(f"code {code}: {', '.join(faults)}" for code, faults in false)
            what = f"the solutions at {_listed([code for code, _ in false])} are no state of the block ({named})"
        raise SickleError(f"{path}: {what}; the run is refused and no figure is taken from it")
    return sweep

# ==================================================================
# Figures and report
# ==================================================================


def rails(sweep):
    """VP and VN of a sweep, which must hold still over the codes."""
    for name, values in (("v(vp)", sweep.vp), ("v(vn)", sweep.vn)):
        if np.ptp(values) > RAIL_SPREAD_V:
            raise SickleError(f"{sweep.path}: {name} moves by {np.ptp(values) * 1e6:.3g} uV over the codes")
    vp, vn = float(sweep.vp[0]), float(sweep.vn[0])
    if vp <= vn:
        raise SickleError(f"{sweep.path}: v(vp) of {vp} V is not above v(vn) of {vn} V")
    return vp, vn


def figures(sweep, factor):
    """The dc figures of one sweep and the codes where each is reached; factor is the card factor."""
    if not (math.isfinite(factor) and factor > 0):
        raise SickleError(f"the card factor {factor} is not a positive number")
    vp, vn = rails(sweep)
    inl, dnl = errors(sweep.out, vp, vn)
    inl_worst, inl_index = largest(inl)
    dnl_worst, dnl_index = largest(dnl)

    # ngspice gives the current into the positive terminal, so a
    # source that feeds the block reads negative.
    string_ua, logic_ua = -sweep.i_vp * 1e6, -sweep.i_vdd * 1e6
    idd = string_ua + logic_ua
    idd_tc = string_ua / factor + logic_ua
    idd_index, idd_tc_index = int(np.argmax(idd)), int(np.argmax(idd_tc))

    code = sweep.codes.astype(int)
    return {"inl_lsb": abs(inl_worst), "dnl_lsb": abs(dnl_worst), "missing_codes": missing_codes(dnl),
            "idd_ua": float(idd[idd_index]), "idd_tc_ua": float(idd_tc[idd_tc_index]),
            "inl_code": int(code[inl_index]), "dnl_code": int(code[dnl_index]),
            "idd_code": int(code[idd_index]), "idd_tc_code": int(code[idd_tc_index])}


def report(sweep, inl_max, dnl_max):
    """Per-code text of V(out), INL and DNL with every code outside a limit marked, and those codes.

    DNL on the line of code c is the step from c to c + 1, and a step outside a limit names code c.
    """
    vp, vn = rails(sweep)
    inl, dnl = errors(sweep.out, vp, vn)
    missing = _missing(dnl)
    lines = [f"{'code':>4}  {'V(out) V':>11}  {'INL LSB':>8}  {'DNL LSB':>8}"]
    offending = []
    for index, code in enumerate(sweep.codes.astype(int)):
        marks, step = [], ""
        if abs(inl[index]) > inl_max:
            marks.append(f"INL over {inl_max:g}")
        if index < len(dnl):
            step = f"{dnl[index]:+8.4f}"
            if abs(dnl[index]) > dnl_max:
                marks.append(f"DNL over {dnl_max:g}")
            if missing[index]:
                marks.append(f"step below {MISSING_LSB:g} LSB")
        if marks:
            offending.append(int(code))
        lines.append(f"{code:4d}  {sweep.out[index]:11.8f}  {inl[index]:+8.4f}  {step:>8}  {', '.join(marks)}".rstrip())
    return "\n".join(lines), offending
