# ------------------------------------------------------------------
# thesis.py   the thesis's DAC6 case beside the derived expression
# ------------------------------------------------------------------
# Thesis on an analog vector-quantization system, Section 3.5: eight
# coarse resistors of 500 ohm, eight fine resistors of 3115 ohm, 5 V and
# 0 V references, ideal switches. A comparison only; no row of DAC6 is
# judged by it.
import numpy as np

from . import divider, linearity

COARSE_OHM = 500.0
FINE_OHM = 3115.0
VP, VN = 5.0, 0.0
PEAK_CODE = 0b100000           # where the thesis puts the largest output resistance


def printed(code, vp=VP, vn=VN):
    """Equations 3.115 and 3.116 as printed: Out1 and Out2 from (VP + VN) / 2^3, and the output from
    (Out2 + Out1) / 2^3 times the low three bits."""
    m, k = divmod(code, divider.SEGMENTS)
    out1 = (vp + vn) / 2 ** 3 * m
    out2 = (vp + vn) / 2 ** 3 * (m + 1)
    return (out2 + out1) / 2 ** 3 * k


def derived(code, vp=VP, vn=VN):
    """Output and output resistance of the loaded string with ideal switches, by the closed form."""
    m, k = divmod(code, divider.SEGMENTS)
    coarse, fine = [COARSE_OHM] * divider.SEGMENTS, [FINE_OHM] * divider.SEGMENTS
    return (divider.closed_tap(m, k, vp, vn, coarse, fine, 0.0, 0.0, 0.0),
            divider.closed_resistance(m, k, coarse, fine, 0.0, 0.0, 0.0))


def table(vp=VP, vn=VN):
    codes = np.arange(divider.CODES)
    thesis = np.array([printed(code, vp, vn) for code in codes])
    ours = np.array([derived(code, vp, vn) for code in codes])
    thesis_inl, thesis_dnl = linearity.errors(thesis, vp, vn)
    inl, dnl = linearity.errors(ours[:, 0], vp, vn)
    return {"printed": thesis, "printed_inl": thesis_inl, "printed_dnl": thesis_dnl,
            "derived": ours[:, 0], "inl": inl, "dnl": dnl, "rout": ours[:, 1]}


def report(vp=VP, vn=VN):
    found = table(vp, vn)
    lines = [f"Thesis case: 8 x {COARSE_OHM:g} ohm, 8 x {FINE_OHM:g} ohm, VP = {vp:g} V, VN = {vn:g} V, ideal switches",
             "",
             f"{'code':>4}  {'bits':>6}  {'printed V':>10}  {'INL':>8}  {'derived V':>10}  {'INL':>8}  {'DNL':>8}  {'Rout ohm':>9}"]
    for code in range(divider.CODES):
        step = f"{found['dnl'][code]:+8.4f}" if code < divider.CODES - 1 else ""
        lines.append(f"{code:4d}  {code:06b}  {found['printed'][code]:10.5f}  {found['printed_inl'][code]:+8.3f}  "
                     f"{found['derived'][code]:10.5f}  {found['inl'][code]:+8.4f}  {step:>8}  {found['rout'][code]:9.1f}")
    lines.append("")
    for label, inl, dnl in (("printed form", found["printed_inl"], found["printed_dnl"]),
                            ("derived expression", found["inl"], found["dnl"])):
        worst_inl, inl_code = linearity.largest(inl)
        worst_dnl, dnl_code = linearity.largest(dnl)
        lines.append(f"{label}: largest INL {worst_inl:+.4f} LSB at code {inl_code}, largest DNL {worst_dnl:+.4f} LSB "
                     f"on the step from code {dnl_code}")
    peak = int(np.argmax(found["rout"]))
    lines.append(f"derived output resistance: largest {found['rout'][peak]:.1f} ohm at code {peak} ({peak:06b}), "
                 f"{found['rout'][PEAK_CODE]:.1f} ohm at code {PEAK_CODE} ({PEAK_CODE:06b})")
    if peak != PEAK_CODE:
        lines.append(f"this disagrees with the thesis, which puts the largest output resistance, about 5 kohm, at code "
                     f"{PEAK_CODE:06b}: with ideal switches that code's tap is the bottom of the fine string, on the "
                     f"coarse node itself, and the resistance peaks at the middle of the fine string")
    return "\n".join(lines)
