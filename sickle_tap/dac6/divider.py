# ------------------------------------------------------------------
# divider.py   two-stage string equations and nodal solution
# ------------------------------------------------------------------
import numpy as np

from .. import SickleError
from . import linearity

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


def solve(m, vp, vn, coarse, fine, rx, rb, rt, inject=None, vn_ohm=0.0):
    """Node voltages with segment m selected: C0..C8 and F0..F7.

    inject maps a node name (C1..C8, F0..F7, FT) to a current into it in amperes.
    vn_ohm is a series resistance between the VN pin and tap C0 (the
    strap), which then is a node of its own.
    """
    coarse, fine = np.asarray(coarse, float), np.asarray(fine, float)
    if coarse.shape != (SEGMENTS,) or fine.shape != (SEGMENTS,):
        raise SickleError("the string needs eight coarse and eight fine resistors")
    if not 0 <= m < SEGMENTS:
        raise SickleError(f"segment {m} is outside 0 to 7")
    if min(coarse.min(), fine.min(), rx, rb, rt) <= 0:
        raise SickleError("every resistance of the string must be positive")
    if vn_ohm < 0:
        raise SickleError("the VN strap can't be a negative resistance")

    names = [f"C{index}" for index in range(1, 9)] + [f"F{index}" for index in range(8)] + ["FT"]
    if vn_ohm > 0:
        names.insert(0, "C0")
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
                    current[number[node]] += g * (vn if other in ("C0", "VN") else vp)

    if vn_ohm > 0:
        branch("VN", "C0", vn_ohm)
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
    result.setdefault("C0", vn)
    result["VP"] = vp
    return result


def wired(m, coarse, fine, rx, wires):
    """Coarse, fine and Rx resistances of segment m with the drawn wiring in series, and the VN strap."""
    if wires is None:
        return np.asarray(coarse, float), np.asarray(fine, float), rx, 0.0
    return (np.asarray(coarse, float) + np.asarray(wires.coarse), np.asarray(fine, float) + np.asarray(wires.fine[m]),
            rx + wires.rx, wires.vn)


def _segment(m, vp, vn, coarse, fine, rx, rb, rt, inject=None, wires=None):
    """Nodes of segment m with the bottom and top switch resistances taken at the tap voltages they see.

    With wires (sickle_tap.wiring.Wires), each element carries its drawn
    wiring in series; the returned switch resistances include it.
    """
    bottom, top = rb, rt
    coarse, fine, rx, vn_ohm = wired(m, coarse, fine, rx, wires)
    add_bottom, add_top = (wires.bottom[m], wires.top[m]) if wires is not None else (0.0, 0.0)
    nodes = None
    for _ in range(4 if callable(rb) or callable(rt) else 1):
        guess = nodes or {f"C{m}": vn + (vp - vn) * m / 8, f"C{m + 1}": vn + (vp - vn) * (m + 1) / 8}
        bottom = (rb(guess[f"C{m}"], m) if callable(rb) else rb) + add_bottom
        top = (rt(guess[f"C{m + 1}"], m) if callable(rt) else rt) + add_top
        nodes = solve(m, vp, vn, coarse, fine, rx, bottom, top, inject and inject(m), vn_ohm)
    return nodes, bottom, top


def transfer(vp, vn, coarse, fine, rx, rb, rt, inject=None, string_current=False, wires=None):
    """Output of all 64 codes; rb and rt may be callables of the tap voltage and segment. With wires, the
    drawn wiring is in series with each element."""
    out = np.empty(CODES)
    drawn = np.empty(SEGMENTS)
    for m in range(SEGMENTS):
        nodes, _, _ = _segment(m, vp, vn, coarse, fine, rx, rb, rt, inject, wires)
        out[SEGMENTS * m:SEGMENTS * (m + 1)] = [nodes[f"F{k}"] for k in range(SEGMENTS)]
        drawn[m] = (vp - nodes["C8"]) / (rx + (wires.rx if wires is not None else 0.0))
    return (out, drawn) if string_current else out


PROBE_A = 1e-6


def output_resistance(vp, vn, coarse, fine, rx, rb, rt):
    """Resistance of the string at the selected fine tap of every code, in ohms.

    It is the rise of the tap's voltage per ampere injected into it, with
    the bottom and top switches held at the resistance of their
    operating point; the network is linear there, so the figure does
    not depend on the probe current.
    """
    result = np.empty(CODES)
    for m in range(SEGMENTS):
        nodes, bottom, top = _segment(m, vp, vn, coarse, fine, rx, rb, rt)
        for k in range(SEGMENTS):
            tap = f"F{k}"
            pushed = solve(m, vp, vn, coarse, fine, rx, bottom, top, {tap: PROBE_A})
            result[SEGMENTS * m + k] = (pushed[tap] - nodes[tap]) / PROBE_A
    return result


def errors(volts, vp, vn):
    """INL of every code and DNL of every step, in LSB."""
    volts = np.asarray(volts, float)
    if volts.shape != (CODES,) or not np.all(np.isfinite(volts)):
        raise SickleError(f"a transfer needs {CODES} finite voltages")
    return linearity.errors(volts, vp, vn)

# ==================================================================
# Step response of the string with its capacitance
# ==================================================================

JUNCTION_F_PER_UM = 0.7e-15    # drain or source of a switch, per um of gate width, junction and overlap


def _rc(m, k, vp, vn, string, r_fine, r_out, rb, rt, caps):
    """Conductance matrix, source vector, node capacitances and node names with code 8m + k selected.

    string holds coarse (8 ohms), fine (8 ohms), rx (ohm), pieces (units
    in each fine resistor), cap_coarse, cap_fine (8 farads each, a whole
    resistor's body) and cap_rx. caps holds the junction of the bottom
    and top switch of each segment (8 each, or one for all), of one fine
    and the output switch, and the load on OUT, in farads. The body
    capacitance of each unit sits half at each of its ends, as in the
    kit's card.
    """
    chain = []
    for index in range(SEGMENTS):
        chain.append(f"F{index}")
        chain.extend(f"F{index}_{piece}" for piece in range(1, string["pieces"][index]))
    chain.append("FT")
    names = [f"C{index}" for index in range(1, SEGMENTS + 1)] + chain + ["X", "OUT"]
    number = {name: index for index, name in enumerate(names)}
    conductance = np.zeros((len(names), len(names)))
    current = np.zeros(len(names))
    capacitance = np.zeros(len(names))

    def branch(a, b, ohm, farad=0.0):
        g = 1.0 / ohm
        for node, other in ((a, b), (b, a)):
            if node in number:
                conductance[number[node], number[node]] += g
                capacitance[number[node]] += farad / 2
                if other in number:
                    conductance[number[node], number[other]] -= g
                else:
                    current[number[node]] += g * (vn if other == "C0" else vp)

    for index in range(SEGMENTS):
        branch(f"C{index}", f"C{index + 1}", string["coarse"][index], string["cap_coarse"][index])
    branch("C8", "VP", string["rx"], string["cap_rx"])
    position = 0
    for index in range(SEGMENTS):
        pieces = string["pieces"][index]
        for piece in range(pieces):
            branch(chain[position], chain[position + 1], string["fine"][index] / pieces,
                   string["cap_fine"][index] / pieces)
            position += 1
    branch(f"C{m}", "F0", rb)
    branch(f"C{m + 1}", "FT", rt)
    branch(f"F{k}", "X", r_fine)
    branch("X", "OUT", r_out)

    # Switch junctions: C1..C7 carry a bottom switch, C1..C8 a top one;
    # all bottom switches meet at F0 and all top ones at FT.
    bottom = np.broadcast_to(np.asarray(caps["bot"], float), (SEGMENTS,))
    top = np.broadcast_to(np.asarray(caps["top"], float), (SEGMENTS,))
    for index in range(1, SEGMENTS + 1):
        capacitance[number[f"C{index}"]] += top[index - 1] + (bottom[index] if index < SEGMENTS else 0.0)
    capacitance[number["F0"]] += bottom.sum()
    capacitance[number["FT"]] += top.sum()
    for index in range(SEGMENTS):
        capacitance[number[f"F{index}"]] += caps["fine"]
    capacitance[number["X"]] += SEGMENTS * caps["fine"] + caps["out"]
    capacitance[number["OUT"]] += caps["load"]

    # Every net that the layout routes (the coarse and fine taps, FT and
    # X) carries its wiring; the pieces inside a fine resistor do not.
    for name in names:
        if name != "OUT" and "_" not in name:
            capacitance[number[name]] += caps["wire"]
    if np.any(capacitance <= 0):
        raise SickleError("every node of the string needs some capacitance for its step response")
    return conductance, current, capacitance, number


def step_out(before, after, vp, vn, string, switch_at, caps, points=3000, span=14.0):
    """OUT against time after the code steps from `before` to `after`, from the settled state of `before`.

    switch_at(code, volts) gives (rb, rt, r_fine, r_out) for a code at
    the node voltages of its settled state; the switches keep the
    resistance of their final operating point through the step. The
    time runs to `span` times the slowest time constant.
    """
    states = []
    for code in (before, after):
        m, k = divmod(code, SEGMENTS)
        volts = None
        for _ in range(4):
            rb, rt, r_fine, r_out = switch_at(code, volts)
            conductance, current, capacitance, number = _rc(m, k, vp, vn, string, r_fine, r_out, rb, rt, caps)
            solved = np.linalg.solve(conductance, current)
            volts = dict(zip(number, solved))
        states.append((conductance, capacitance, solved, number))
    (_, _, start, _), (conductance, capacitance, final, number) = states

    # With D the node capacitances, D^-1/2 G D^-1/2 is symmetric and its
    # eigenvalues are the network's inverse time constants.
    scale = 1.0 / np.sqrt(capacitance)
    rates, modes = np.linalg.eigh(conductance * scale[:, None] * scale[None, :])
    if rates.min() <= 0:
        raise SickleError("the string's RC network has a mode that does not decay")
    weights = modes.T @ ((start - final) / scale)
    out = number["OUT"]
    amplitude = scale[out] * modes[out, :] * weights
    time = np.linspace(0.0, span / rates.min(), points)
    wave = final[out] + np.exp(-np.outer(time, rates)) @ amplitude
    return time, wave

# ==================================================================
# Closed form of a loaded tap
# ==================================================================


def _loop(m, coarse, fine, rx, rb, rt):
    """The string seen from segment m with VP and VN grounded: the loop through the selected coarse resistor
    and the fine branch, whose star point reaches ground through rg. Returns below (L), above (H), rg and
    the loop positions of C(m), F0..F7, FT and C(m+1) from the star point, with the loop's length."""
    coarse, fine = np.asarray(coarse, float), np.asarray(fine, float)
    below = coarse[:m].sum()
    above = coarse[m + 1:].sum() + rx
    total = below + coarse[m] + above
    rg, rc, rd = below * above / total, below * coarse[m] / total, coarse[m] * above / total
    arms = rb + np.concatenate([[0.0], np.cumsum(fine)])           # A(k) for k = 0..8, A(8) to FT
    branch = arms[-1] + rt
    places = {f"C{m}": rc, f"C{m + 1}": rc + branch}
    for index in range(SEGMENTS):
        places[f"F{index}"] = rc + arms[index]
    places["FT"] = rc + arms[SEGMENTS]
    return below, above, rg, places, rc + branch + rd


def closed_tap(m, k, vp, vn, coarse, fine, rx, rb, rt, inject=None):
    """Output of code 8m + k by the closed form, with constant switches and currents injected at the taps.

    inject maps C1..C8, F0..F7 and FT to amperes into that node. A
    current into a coarse node outside the segment acts on the segment's
    nearer node scaled by the share of the string it sees to its rail.
    """
    coarse, fine = np.asarray(coarse, float), np.asarray(fine, float)
    branch = rb + fine.sum() + rt
    parallel = coarse[m] * branch / (coarse[m] + branch)
    below, above, rg, places, loop = _loop(m, coarse, fine, rx, rb, rt)
    volts = vn + (vp - vn) * (below + parallel * (rb + fine[:k].sum()) / branch) / (below + parallel + above)

    def mutual(p, q):
        low, high = min(p, q), max(p, q)
        return rg + low * (loop - high) / loop

    tap = places[f"F{k}"]
    for node, amperes in (inject or {}).items():
        if node in places:
            volts += mutual(tap, places[node]) * amperes
            continue
        index = int(node[1:]) if node[:1] == "C" and node[1:].isdigit() else -1
        if 1 <= index < m:
            volts += coarse[:index].sum() / below * mutual(tap, places[f"C{m}"]) * amperes
        elif m + 1 < index <= SEGMENTS:
            volts += (coarse[index:].sum() + rx) / above * mutual(tap, places[f"C{m + 1}"]) * amperes
        else:
            raise SickleError(f"can't inject current into {node}")
    return volts


def closed_resistance(m, k, coarse, fine, rx, rb, rt):
    """Output resistance of code 8m + k by the closed form: rg + (rc + A) || (rd + U)."""
    _, _, rg, places, loop = _loop(m, coarse, fine, rx, rb, rt)
    place = places[f"F{k}"]
    return rg + place * (loop - place) / loop
