# ------------------------------------------------------------------
# divider.py   two-stage string equations and nodal solution
# ------------------------------------------------------------------
import numpy as np

from . import SickleError, linearity

CODES = 64
SEGMENTS = 8

# ==================================================================
# Compensated string
# ==================================================================


def compensated(ra, k, rb, rt):
    """Fine resistor r, top fine resistor r7 and top series Rx that make the loaded transfer exact."""
    fine_branch = k * ra
    r = (ra + fine_branch) / SEGMENTS
    r7 = fine_branch - 7 * r - rb - rt
    if r7 <= 0:
        raise SickleError(f"K = {k} leaves no room for r7 with Rb + Rt = {rb + rt:.0f} ohm; "
                          f"F must be at least 7 Ra + 8 (Rb + Rt)")
    return r, r7, ra * ra / (ra + fine_branch)


def closed_form(m, k, vp, vn, ra, fine, rb, rt, rx):
    """Output of code 8m + k for equal coarse resistors, no leakage and constant switches."""
    fine = np.asarray(fine, dtype=float)
    branch = fine.sum() + rb + rt
    loaded = ra * branch / (ra + branch)
    total = 7 * ra + loaded + rx
    return vn + (vp - vn) * (m * ra + loaded * (rb + fine[:k].sum()) / branch) / total


def offset_lsb(ra, fine_branch, rb):
    """Bottom-switch offset of the compensated string."""
    return SEGMENTS * rb / (ra + fine_branch)

# ==================================================================
# Nodal solution
# ==================================================================


def solve(m, vp, vn, coarse, fine, rx, rb, rt, inject=None):
    """Node voltages with segment m selected: C0..C8 and F0..F7.

    inject maps a node name (C1..C8, F0..F7, FT) to a current into it in amperes.
    """
    coarse, fine = np.asarray(coarse, float), np.asarray(fine, float)
    if coarse.shape != (SEGMENTS,) or fine.shape != (SEGMENTS,):
        raise SickleError("the string needs eight coarse and eight fine resistors")
    if not 0 <= m < SEGMENTS:
        raise SickleError(f"segment {m} is outside 0 to 7")
    if min(coarse.min(), fine.min(), rx, rb, rt) <= 0:
        raise SickleError("every resistance of the string must be positive")

    names = [f"C{index}" for index in range(1, 9)] + [f"F{index}" for index in range(8)] + ["FT"]
    number = {name: index for index, name in enumerate(names)}
    conductance = np.zeros((len(names), len(names)))
    current = np.zeros(len(names))

    def branch(a, b, ohm):
        g = 1.0 / ohm
        for node, other in ((a, b), (b, a)):
            if node in number:
                conductance[number[node], number[node]] += g
                if other in number:
                    conductance[number[node], number[other]] -= g
                else:
                    current[number[node]] += g * (vn if other == "C0" else vp)

    for index in range(SEGMENTS):
        branch(f"C{index}", f"C{index + 1}", coarse[index])
    branch("C8", "VP", rx)
    for index in range(7):
        branch(f"F{index}", f"F{index + 1}", fine[index])
    branch("F7", "FT", fine[7])
    branch(f"C{m}", "F0", rb)
    branch(f"C{m + 1}", "FT", rt)
    for node, amperes in (inject or {}).items():
        if node not in number:
            raise SickleError(f"can't inject current into {node}")
        current[number[node]] += amperes
    volts = np.linalg.solve(conductance, current)
    result = dict(zip(names, volts))
    result["C0"], result["VP"] = vn, vp
    return result


def transfer(vp, vn, coarse, fine, rx, rb, rt, inject=None, string_current=False):
    """Output of all 64 codes; rb and rt may be callables of the tap voltage and segment."""
    out = np.empty(CODES)
    drawn = np.empty(SEGMENTS)
    for m in range(SEGMENTS):
        bottom, top = rb, rt
        nodes = None
        for _ in range(4 if callable(rb) or callable(rt) else 1):
            guess = nodes or {f"C{m}": vn + (vp - vn) * m / 8, f"C{m + 1}": vn + (vp - vn) * (m + 1) / 8}
            bottom = rb(guess[f"C{m}"], m) if callable(rb) else rb
            top = rt(guess[f"C{m + 1}"], m) if callable(rt) else rt
            nodes = solve(m, vp, vn, coarse, fine, rx, bottom, top, inject and inject(m))
        out[SEGMENTS * m:SEGMENTS * (m + 1)] = [nodes[f"F{k}"] for k in range(SEGMENTS)]
        drawn[m] = (vp - nodes["C8"]) / rx
    return (out, drawn) if string_current else out


def errors(volts, vp, vn):
    """INL of every code and DNL of every step, in LSB."""
    volts = np.asarray(volts, float)
    if volts.shape != (CODES,) or not np.all(np.isfinite(volts)):
        raise SickleError(f"a transfer needs {CODES} finite voltages")
    return linearity.errors(volts, vp, vn)
