# ------------------------------------------------------------------
# bod_curves.py   stand-in comparator curves for the BOD tests
# ------------------------------------------------------------------
import math

from sickle_tap import kit
from sickle_tap.bod import characterise

# A charge-based long-channel model, not the kit's: each process moves
# the thresholds by SHIFT_V and each degree by TEMP_V_K.
NFET = {"vt": 0.50, "n": 1.35, "kp": 250e-6, "dibl": 0.2}
PFET = {"vt": 0.40, "n": 1.30, "kp": 60e-6, "dibl": 0.2}
SHIFT_V = {"tt": 0.0, "ss": 0.06, "ff": -0.06}
TEMP_V_K = -1.0e-3
COX_F_UM2 = 8.3e-15
STEP_V = 0.01
TOP_V = 1.4
AVT = {characterise.NFET: 5.5, characterise.PFET_LVT: 12.6}

PAIRS = ((1.0, 8.0), (2.0, 8.0))
LOADS = ((1.0, 8.0),)
ALPHAS = (1.2, 1.35)
SECONDS = (1.0, 2.0, 3.0, 4.0, 6.0, 8.0)
MIRRORS = ((1.0, 8.0),)


def _charge(x):
    return math.log1p(math.exp(x / 2)) ** 2 if x < 60 else (x / 2) ** 2


def current(model, w, l, vg, vs, vd, temp, process):
    """Drain current of the stand-in device, voltages from its body, in A."""
    ut = characterise.thermal_voltage(temp)
    vt = model["vt"] + SHIFT_V[process] + TEMP_V_K * (temp - 27)
    pinch = (vg - vt) / model["n"]
    spec = 2 * model["n"] * model["kp"] * ut ** 2 * w / l
    found = spec * (_charge((pinch - vs) / ut) - _charge((pinch - vd) / ut))
    return found * (1 + model["dibl"] * max(vd - vs, 0.0))


def gate_cap(model, w, l, vsg, temp, process):
    """cgg from the weak-inversion share of Cox to 2/3 of it in strong inversion."""
    level = current(model, w, l, vsg, 0.0, vsg, temp, process) / (2 * model["n"] * model["kp"]
                                                                 * characterise.thermal_voltage(temp) ** 2 * w / l)
    return COX_F_UM2 * w * l * (0.3 + 0.37 * level / (1 + level))


def axis(top=TOP_V, step=STEP_V):
    return [round(step * index, 9) for index in range(round(top / step) + 1)]


def corner_entry(corner, resistor):
    volts = axis()
    process, temp = corner.process, corner.temp
    pair = []
    for w, l in PAIRS:
        rows = [[[current(NFET, w, l, source + vgs, source, source + drain, temp, process) for vgs in volts]
                 for source in characterise.SOURCES_V] for drain in characterise.DRAINS_V]
        pair.append({"w": w, "l": l, "vs": list(characterise.SOURCES_V), "vds": list(characterise.DRAINS_V),
                     "vgs": volts, "id_a": rows, "n": NFET["n"]})
    latch = [(w, l) for w, l in LOADS] + [(characterise.on_grid(w * alpha), l) for w, l in LOADS for alpha in ALPHAS]
    sizes = latch + [(w, l) for w in SECONDS for _, l in LOADS]
    load = [{"w": w, "l": l, "vgs": volts, "n": PFET["n"],
             "id_a": [current(PFET, w, l, vsg, 0.0, vsg, temp, process) for vsg in volts],
             "cgg_f": [gate_cap(PFET, w, l, vsg, temp, process) for vsg in volts]} for w, l in dict.fromkeys(sizes)]
    grid = [{"w": w, "l": l, "vsg": volts, "vsd": list(characterise.GRID_DRAINS_V),
             "id_a": [[current(PFET, w, l, vsg, 0.0, vsd, temp, process) for vsg in volts]
                      for vsd in characterise.GRID_DRAINS_V]} for w, l in latch]
    mirror = [{"w": w, "l": l, "vgs": volts, "n": NFET["n"],
               "id_a": [current(NFET, w, l, vgs, 0.0, vgs, temp, process) for vgs in volts]} for w, l in MIRRORS]
    return {"process": corner.process, "vdd": corner.vdd, "temp": corner.temp, "res": corner.res, "cap": corner.cap,
            "sheet_ohm": resistor.sheet_ohm[corner.res], "card_factor": resistor.card_factor(corner.temp, corner.res),
            "supply_v": characterise.SUPPLY_V, "pair": pair, "load": load, "grid": grid, "mirror": mirror}


def fake_curves(spec):
    """A curve file's content at every corner of `spec`, from the stand-in model."""
    resistor = kit.resistor()
    devices = {model: {"areas": [{"w": 1.0, "l": 4.0, "sigma_mv": value / 2, "mean_mv": 0.0, "avt_mv_um": value}],
                       "avt_mv_um": value} for model, value in AVT.items()}
    return {"init": list(characterise.INIT),
            "corners": {corner.name: corner_entry(corner, resistor) for corner in spec.corners},
            "mismatch": {"corner": "tt", "seed": 1, "samples": 100, "current_density_a": 1e-7, "devices": devices}}
