# ------------------------------------------------------------------
# characterise.py   comparator device curves and mismatch
# ------------------------------------------------------------------
import concurrent.futures
import json
import math
from pathlib import Path

import numpy as np

from .. import SickleError, kit, spec as spec_file, wrdata
from ..runner import Runner
from ..templates import render
from . import design as design_file

NFET     = "sky130_fd_pr__nfet_01v8"
PFET_LVT = "sky130_fd_pr__pfet_01v8_lvt"

# Geometries the sizing step may choose, in um
PAIR_W   = (0.5, 1.0, 2.0, 4.0, 8.0)
PAIR_L   = (1.0, 2.0, 4.0, 6.0, 8.0, 12.0, 16.0)
LOAD_W   = (0.42, 0.5, 0.75, 1.0, 1.5, 2.0, 3.0, 4.0, 6.0, 8.0, 12.0, 16.0)
LOAD_L   = (2.0, 3.0, 4.0, 5.0, 6.0, 8.0, 12.0)
CROSS_OF = (0.5, 1.0, 1.5, 2.0, 3.0, 4.0, 6.0)    # load widths that get cross-coupled partners
ALPHAS   = (1.15, 1.2, 1.25, 1.3, 1.35, 1.4, 1.5)
MIRROR_W = (0.5, 1.0, 2.0)
MIRROR_L = (2.0, 4.0, 8.0, 16.0)

# Sweeps
STEP_V         = 0.002
PAIR_STEP_V    = 0.004
TOP_V          = 1.4
SOURCES_V      = (0.25, 0.35, 0.45, 0.55, 0.65, 0.75, 0.85)
SOURCE_STEP_V  = 0.1
DRAINS_V       = (0.1, 0.3, 0.6)
GRID_STEP_V    = 0.01
GRID_DRAINS_V  = (0.02, 0.05, 0.1, 0.2, 0.3, 0.45, 0.6, 0.8, 1.0, 1.2, 1.4)
SUPPLY_V       = 1.5
SLOPE_WINDOW_A = (1e-11, 1e-8)
DIGITS         = 6

# Mismatch run
MC_SEED      = 1
MC_SAMPLES   = 100
MC_CORNER    = "tt"
MC_CURRENT_A = 100e-9
MC_GROUPS    = (("n_small", NFET, "n", 1.0, 4.0), ("n_large", NFET, "n", 2.0, 8.0),
                ("p_small", PFET_LVT, "p", 1.0, 4.0), ("p_large", PFET_LVT, "p", 2.0, 8.0))
DEVICE_KINDS = {"n": NFET, "p": PFET_LVT}
KINDS        = ("pair", "load", "grid", "mirror")

# signoff's benches unset ngbehavior, and every device here is a single
# finger, so the curves are taken without HSPICE compatibility as the
# benches simulate them.
INIT = ("set num_threads=1", "set ng_nomodcheck", "unset ngbehavior", "set rndseed=1")

BOLTZMANN_V = 8.617333262e-5

# ==================================================================
# Geometries
# ==================================================================

def thermal_voltage(temp):
    return BOLTZMANN_V * (temp + 273.15)


def on_grid(value):
    return round(round(value / design_file.GRID_UM) * design_file.GRID_UM, 3)


def geometries(design=None):
    """{"pair", "load", "grid", "mirror": [{"w", "l"}, ...]} swept at every corner, with the design's own
    devices. "grid" holds the latch loads, swept over V_sd as well as V_sg."""
    pair = {(w, l) for w in PAIR_W for l in PAIR_L}
    grid = {(w, l) for w in CROSS_OF for l in LOAD_L}
    grid |= {(on_grid(w * alpha), l) for w in CROSS_OF for alpha in ALPHAS for l in LOAD_L}
    load = {(w, l) for w in LOAD_W for l in LOAD_L} | grid
    mirror = {(w, l) for w in MIRROR_W for l in MIRROR_L}
    if design is not None:
        pair.add((design["pair"]["w_um"], design["pair"]["l_um"]))
        latch = {(design["load"]["w_um"], design["load"]["l_um"]), (design["load"]["cross_w_um"], design["load"]["l_um"])}
        grid |= latch
        load |= latch | {(design["second"]["w_um"], design["second"]["l_um"])}
        mirror.add((design["mirror"]["w_um"], design["mirror"]["l_um"]))
    return {kind: [{"w": w, "l": l} for w, l in sorted(found, key=lambda item: (item[1], item[0]))]
            for kind, found in (("pair", pair), ("load", load), ("grid", grid), ("mirror", mirror))}


def points(top=TOP_V, step=STEP_V):
    count = round(top / step)
    return [round(step * index, 9) for index in range(count + 1)]


# ==================================================================
# Slope factor
# ==================================================================

def slope_factor(volts, currents, temp, diode=False, window=SLOPE_WINDOW_A):
    """n = dV / d(ln I) / U_T, the least over the weak-inversion window, or None where no step lies in it.

    A diode-connected device below about 4 U_T of drain voltage is not
    saturated, and its current rises faster than the gate alone makes
    it, so there the steps under 5 U_T are left out.
    """
    volts, currents = np.asarray(volts, float), np.asarray(currents, float)
    inside = (currents[:-1] >= window[0]) & (currents[1:] <= window[1]) & (currents[1:] > currents[:-1])
    if diode:
        inside &= volts[:-1] >= 5 * thermal_voltage(temp)
    if not inside.any():
        return None
    logs = np.log(np.clip(currents, window[0] / 10, None))
    steps = np.diff(volts)[inside] / np.diff(logs)[inside]
    return float(steps.min() / thermal_voltage(temp))


# ==================================================================
# Corner curves
# ==================================================================

def _columns(path, names, count):
    index, table, _ = wrdata.read_columns(path, {name: name for name in names}, "sweep", "points")
    if len(table) != count:
        raise SickleError(f"{path} holds {len(table)} points where {count} were swept")
    return {name: table[:, index[name]] for name in names}


def capacitance(index):
    return f"@m.xl{index}.msky130_fd_pr__pfet_01v8_lvt[cgg]"


def rounded(values):
    return [float(f"{value:.{DIGITS}g}") for value in values]


def corner_curves(corner, devices, runner):
    """{"pair", "load", "grid", "mirror": [device entries]} at one corner, currents in A."""
    name = f"curves_{corner.name}"
    data = {"pair": [f"{name}_pair_{index}.txt" for index in range(len(DRAINS_V))],
            "grid": [f"{name}_grid_{index}.txt" for index in range(len(GRID_DRAINS_V))],
            "load": f"{name}_load.txt", "mirror": f"{name}_mirror.txt"}
    deck = render("bod/bod_characterise.sp.j2", title=f"comparator device curves at {corner.name}",
                  models=kit.models(corner), temp=corner.temp, sources=SOURCES_V, source_step=SOURCE_STEP_V,
                  drains=DRAINS_V, grid_drains=GRID_DRAINS_V, grid_step=GRID_STEP_V, supply=SUPPLY_V, top=TOP_V,
                  step=STEP_V, pair_step=PAIR_STEP_V, data=data, **devices)
    folder = runner.run(deck, name, [*data["pair"], *data["grid"], data["load"], data["mirror"]]).folder
    sweep, coarse, gates = points(), points(TOP_V, GRID_STEP_V), points(TOP_V, PAIR_STEP_V)
    shape = (len(SOURCES_V), len(gates))

    # Pair
    currents = []
    for drain, path in zip(DRAINS_V, data["pair"]):
        names = ["v(gate)", "v(source)", "v(drain)"] + [f"i(vp{index})" for index in range(len(devices["pair"]))]
        columns = _columns(Path(folder, path), names, len(gates) * len(SOURCES_V))
        gate, source = columns["v(gate)"].reshape(shape), columns["v(source)"].reshape(shape)
        for row, held in enumerate(SOURCES_V):
            if (np.abs(source[row] - held).max() > 1e-6 or np.abs(gate[row] - held - gates).max() > 1e-6
                    or np.abs(columns["v(drain)"].reshape(shape)[row] - held - drain).max() > 1e-6):
                raise SickleError(f"{name}: the pair sweep at source {held} V and drain {drain} V above it is not "
                                  f"at the points asked for; see {folder}")
        currents.append([columns[f"i(vp{index})"].reshape(shape) for index in range(len(devices["pair"]))])
    middle = len(SOURCES_V) // 2
    found = {"pair": [{**device, "vs": list(SOURCES_V), "vds": list(DRAINS_V), "vgs": gates,
                       "id_a": [[rounded(row) for row in currents[drain][index]] for drain in range(len(DRAINS_V))],
                       "n": slope_factor(gates, currents[1][index][middle], corner.temp)}
                      for index, device in enumerate(devices["pair"])]}

    # Loads and mirror, diode-connected; the loads with their gate capacitance
    for kind, scale, sign, prefix in (("load", "v(diode)", -1.0, "vl"), ("mirror", "v(mirror)", 1.0, "vm")):
        names = [scale] + [f"i({prefix}{index})" for index in range(len(devices[kind]))]
        if kind == "load":
            names += [capacitance(index) for index in range(len(devices[kind]))]
        columns = _columns(Path(folder, data[kind]), names, len(sweep))
        applied = SUPPLY_V - columns[scale] if kind == "load" else columns[scale]
        if np.abs(applied - sweep).max() > 1e-6:
            raise SickleError(f"{name}: the {kind} sweep is not at the points asked for; see {folder}")
        found[kind] = []
        for index, device in enumerate(devices[kind]):
            values = sign * columns[f"i({prefix}{index})"]
            entry = {**device, "vgs": sweep, "id_a": rounded(values),
                     "n": slope_factor(sweep, values, corner.temp, diode=True)}
            if kind == "load":
                gate = columns[capacitance(index)]
                if gate.min() <= 0:
                    raise SickleError(f"{name}: load {index} has a gate capacitance that is not positive; see {folder}")
                entry["cgg_f"] = rounded(gate)
            found[kind].append(entry)

    # Latch loads over V_sg and V_sd
    rows = [[] for _ in devices["grid"]]
    for drain, path in zip(GRID_DRAINS_V, data["grid"]):
        names = ["v(ggate)", "v(gdrain)"] + [f"i(vg{index})" for index in range(len(devices["grid"]))]
        columns = _columns(Path(folder, path), names, len(coarse))
        if (np.abs(SUPPLY_V - columns["v(ggate)"] - coarse).max() > 1e-6
                or np.abs(SUPPLY_V - columns["v(gdrain)"] - drain).max() > 1e-6):
            raise SickleError(f"{name}: the latch load sweep at V_sd {drain} V is not at the points asked for; "
                              f"see {folder}")
        for index in range(len(devices["grid"])):
            rows[index].append(rounded(-columns[f"i(vg{index})"]))
    found["grid"] = [{**device, "vsg": coarse, "vsd": list(GRID_DRAINS_V), "id_a": rows[index]}
                     for index, device in enumerate(devices["grid"])]
    return found


# ==================================================================
# Mismatch
# ==================================================================

def mismatch(corner, runner, samples=MC_SAMPLES, seed=MC_SEED):
    """Threshold mismatch of `samples` pairs of each group, as sigma of the V_gs difference and A_VT."""
    groups = [{"name": name, "model": model, "kind": kind, "w": w, "l": l, "current": f"{MC_CURRENT_A * w / l:.6g}"}
              for name, model, kind, w, l in MC_GROUPS]
    name = "mismatch_tt"
    data = f"{name}.txt"
    deck = render("bod/bod_characterise_mc.sp.j2", title=f"threshold mismatch at {corner.name}, seed {seed}",
                  models=[f".lib {kit.library()} {corner.process}_mm"], seed=seed, temp=corner.temp, supply=SUPPLY_V,
                  samples=samples, groups=groups, data=data)
    folder = runner.run(deck, name, [data]).folder
    names = [f"v(n{group['name']}_{index})" for group in groups for index in range(2 * samples)]
    index, table, _ = wrdata.read_columns(Path(folder, data), {key: key for key in names}, "operating point", "points")
    if len(table) != 1:
        raise SickleError(f"{name}: {folder / data} holds {len(table)} rows where one operating point was run")
    found = {"corner": corner.name, "seed": seed, "samples": samples, "current_density_a": MC_CURRENT_A, "devices": {}}
    for group in groups:
        volts = np.array([table[0, index[f"v(n{group['name']}_{sample})"]] for sample in range(2 * samples)])
        gate_source = volts if group["kind"] == "n" else SUPPLY_V - volts
        differences = (gate_source[0::2] - gate_source[1::2]) * 1e3
        sigma = float(np.std(differences, ddof=1))
        if not sigma > 0:
            raise SickleError(f"{name}: the pairs of {group['name']} show no mismatch; the card's mismatch is not on")
        model = found["devices"].setdefault(group["model"], {"areas": []})
        model["areas"].append({"w": group["w"], "l": group["l"], "sigma_mv": sigma,
                               "mean_mv": float(np.mean(differences)), "avt_mv_um": sigma * math.sqrt(group["w"] * group["l"])})
    for model in found["devices"].values():
        model["avt_mv_um"] = max(area["avt_mv_um"] for area in model["areas"])
    return found


# ==================================================================
# Whole step
# ==================================================================

def resistor_factors(spec, resistor):
    return {corner.name: {"sheet_ohm": resistor.sheet_ohm[corner.res],
                          "card_factor": resistor.card_factor(corner.temp, corner.res)} for corner in spec.corners}


def characterise(spec, devices, folder, workers=2, report=print):
    runs = Runner(folder, workers, init=INIT)
    typical = spec.corner(MC_CORNER)

    def job(describe, function, *arguments):
        try:
            result = function(*arguments, runs)
        except SickleError:
            report(f"characterise: {describe} failed")
            raise
        report(f"characterise: {describe} done")
        return result

    with concurrent.futures.ThreadPoolExecutor(max_workers=runs.workers) as pool:
        mc = pool.submit(job, f"mismatch at {typical.name}, seed {MC_SEED}", mismatch, typical)
        curves = {corner.name: pool.submit(job, f"curves at {corner.name}", corner_curves, corner, devices)
                  for corner in spec.corners}
        futures = [mc, *curves.values()]
        concurrent.futures.wait(futures)
        for future in futures:
            future.result()

    factors = resistor_factors(spec, kit.resistor())
    result = {"init": list(INIT), "corners": {}, "mismatch": mc.result()}
    for corner in spec.corners:
        result["corners"][corner.name] = {"process": corner.process, "vdd": corner.vdd, "temp": corner.temp,
                                          "res": corner.res, "cap": corner.cap, **factors[corner.name],
                                          "supply_v": SUPPLY_V, **curves[corner.name].result()}
    return result


# ==================================================================
# Curve file
# ==================================================================

def _entry(entry, what, keys):
    if not isinstance(entry, dict):
        raise SickleError(f"{what} is not a table")
    for key in keys:
        if key not in entry:
            raise SickleError(f"{what} lacks {key}")
    return entry


def _number(value, what, positive=False):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SickleError(f"{what} holds {value!r}, which is not a finite number")
    if positive and value <= 0:
        raise SickleError(f"{what} is {value!r}, which is not positive")
    return value


def _numbers(values, what, length=None):
    if not isinstance(values, list) or len(values) < 2:
        raise SickleError(f"{what} must be a list of two or more numbers")
    for value in values:
        _number(value, what)
    if length is not None and len(values) != length:
        raise SickleError(f"{what} holds {len(values)} values where {length} are needed")
    return values


def _rising(values, what):
    if any(b <= a for a, b in zip(values, values[1:])):
        raise SickleError(f"{what} must rise")


def _device(entry, what, kind):
    """A device entry: V_gs and currents for every kind; a pair's by drain and source, a latch load's by
    V_sd and V_sg."""
    _entry(entry, what, ("w", "l", "id_a") + (("vsg", "vsd") if kind == "grid" else ("vgs", "n")))
    _number(entry["w"], f"{what} w", positive=True)
    _number(entry["l"], f"{what} l", positive=True)
    if kind == "grid":
        volts = _numbers(entry["vsg"], f"{what} vsg")
        axes = [("vsd", _numbers(entry["vsd"], f"{what} vsd"))]
    else:
        volts = _numbers(entry["vgs"], f"{what} vgs")
        if entry["n"] is not None:
            _number(entry["n"], f"{what} n", positive=True)
        axes = []
        if kind == "pair":
            _entry(entry, what, ("vs", "vds"))
            axes = [("vds", _numbers(entry["vds"], f"{what} vds")), ("vs", _numbers(entry["vs"], f"{what} vs"))]
    _rising(volts, f"{what} {'vsg' if kind == 'grid' else 'vgs'}")
    if kind == "load":
        _entry(entry, what, ("cgg_f",))
        for value in _numbers(entry["cgg_f"], f"{what} cgg_f", len(volts)):
            _number(value, f"{what} cgg_f", positive=True)
    for key, axis in axes:
        _rising(axis, f"{what} {key}")

    def rows(values, depth, where):
        if depth == len(axes):
            _numbers(values, where, len(volts))
            return
        key, axis = axes[depth]
        if not isinstance(values, list) or len(values) != len(axis):
            raise SickleError(f"{where} must hold a row for each of the {len(axis)} values of {key}")
        for row in values:
            rows(row, depth + 1, where)

    rows(entry["id_a"], 0, f"{what} id_a")


def _mismatch(entry, path):
    what = f"{path}: mismatch"
    _entry(entry, what, ("corner", "seed", "samples", "devices"))
    devices = _entry(entry["devices"], f"{what} devices", DEVICE_KINDS.values())
    for model in DEVICE_KINDS.values():
        found = _entry(devices[model], f"{what} {model}", ("areas", "avt_mv_um"))
        _number(found["avt_mv_um"], f"{what} {model} avt_mv_um", positive=True)
        if not isinstance(found["areas"], list) or not found["areas"]:
            raise SickleError(f"{what} {model} holds no areas")
        for area in found["areas"]:
            _entry(area, f"{what} {model} area", ("w", "l", "sigma_mv", "avt_mv_um"))
            _number(area["sigma_mv"], f"{what} {model} sigma_mv", positive=True)


def read(path, spec=None):
    """The device curves, refused when garbled or incomplete, or when a corner of `spec` is missing."""
    path = Path(path)
    if not path.is_file():
        raise SickleError(f"comparator curves {path} do not exist; run sickle-tap bod characterise")
    try:
        curves = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise SickleError(f"{path}: not readable as JSON ({error})") from None
    _entry(curves, str(path), ("corners", "mismatch"))
    corners = _entry(curves["corners"], f"{path}: corners", ())
    if not corners:
        raise SickleError(f"{path}: no corner is given")
    for name, corner in corners.items():
        what = f"{path}: corner {name}"
        _entry(corner, what, ("process", "vdd", "temp", "res", "sheet_ohm", "card_factor", *KINDS))
        _number(corner["temp"], f"{what} temp")
        _number(corner["sheet_ohm"], f"{what} sheet_ohm", positive=True)
        _number(corner["card_factor"], f"{what} card_factor", positive=True)
        for kind in KINDS:
            if not isinstance(corner[kind], list) or not corner[kind]:
                raise SickleError(f"{what} holds no {kind} devices")
            for device in corner[kind]:
                _device(device, f"{what} {kind} {device.get('w')}/{device.get('l')}"
                        if isinstance(device, dict) else f"{what} {kind}", kind)
    _mismatch(curves["mismatch"], path)
    if spec is not None:
        missing = [corner.name for corner in spec.corners if corner.name not in corners]
        if missing:
            raise SickleError(f"{path}: no curves at corner {', '.join(missing)} of {spec.path}")
        for corner in spec.corners:
            entry = corners[corner.name]
            if entry["temp"] != corner.temp or entry["process"] != corner.process or entry["res"] != corner.res:
                raise SickleError(f"{path}: the curves of {corner.name} are not at its process, temperature and "
                                  f"resistor corner")
    return curves


def main(spec_path, design_path, output, workers=2):
    spec = spec_file.load(spec_path)
    design = design_file.load(design_path) if design_path and Path(design_path).is_file() else None
    if design is None:
        print(f"characterise: no design file at {design_path}, so the grid alone is swept", flush=True)
    output = Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.unlink(missing_ok=True)
    result = characterise(spec, geometries(design), output.parent / "runs", workers)
    output.write_text(json.dumps(result, indent=1) + "\n")
    read(output, spec)
    print(f"characterise: wrote {output}", flush=True)
    return result
