# ------------------------------------------------------------------
# characterise.py   switch curves per corner from ngspice
# ------------------------------------------------------------------
import concurrent.futures
import json
import math
from pathlib import Path

from .. import SickleError, spec as spec_file
from ..kit import models
from . import design as design_file
from ..runner import Runner
from ..spec import Corner
from ..templates import render

SWITCHES = design_file.SWITCHES
STEP_V = 0.01                   # the sizing grid; the signoff bench keeps 0.1 V
DROP_V = 0.01
LEAK_TOLERANCE = 0.01
OFF_PROCESS = "ff"
OFF_TEMPS = (85, 125)
HIZ_TEMPS = (85, 125)           # the output switch's grids for the model's high-impedance current
HIZ_GMIN = 1e-15                # ngspice's gmin in those, under the junctions' own leakage

# ==================================================================
# Sweep points
# ==================================================================

def taps(vdd):
    points = []
    while STEP_V * len(points) < vdd - 1e-9:
        points.append(round(STEP_V * len(points), 9))
    return points + [vdd]


# ==================================================================
# Output tables
# ==================================================================

def table(path, names, points):
    """Columns of a wrdata file by vector name, each checked for length and finite values."""
    path = Path(path)
    lines = [line.split() for line in path.read_text().split("\n") if line.strip()]
    if not lines:
        raise SickleError(f"{path} is empty")
    header = [word.lower() for word in lines[0]]
    rows = lines[1:]
    if len(rows) != len(points):
        raise SickleError(f"{path} holds {len(rows)} points where {len(points)} were swept")
    columns = {}
    for name in names:
        if name.lower() not in header:
            raise SickleError(f"{path} has no column {name}")
        index = header.index(name.lower())
        try:
            values = [float(row[index]) for row in rows]
        except (ValueError, IndexError):
            raise SickleError(f"{path}: column {name} is not a list of numbers") from None
        if not all(map(math.isfinite, values)):
            raise SickleError(f"{path}: column {name} holds a value that is not finite")
        columns[name] = values
    swept = columns.get("v(tap)")
    if swept is not None and any(abs(value - point) > 1e-6 for value, point in zip(swept, points)):
        raise SickleError(f"{path}: the tap voltages {swept} are not the points asked for {points}")
    return columns


# ==================================================================
# Decks
# ==================================================================

def on_resistance(corner, netlists, runner):
    """{switch: {"v": [...], "ron_ohm": [...]}} at one corner, with 10 mV across each switch."""
    points = taps(corner.vdd)
    name = f"ron_{corner.name}"
    data = f"{name}.txt"
    deck = render("dac6/characterise_ron.sp.j2", title=f"on-resistance of the switches at {corner.name}",
                  models=models(corner), temp=corner.temp, vdd=corner.vdd, netlists=list(netlists.values()),
                  switches=list(netlists), step=STEP_V, drop=DROP_V, points=len(points), data=data)
    folder = runner.run(deck, name, [data]).folder
    names = ["v(tap)"] + [f"i(v{side}_{switch})" for switch in netlists for side in "ab"]
    columns = table(Path(folder, data), names, points)
    curves = {}
    for switch in netlists:
        entering, leaving = columns[f"i(va_{switch})"], [-value for value in columns[f"i(vb_{switch})"]]
        for volt, into_a, out_of_b in zip(points, entering, leaving):
            if out_of_b <= 0:
                raise SickleError(f"{name}: switch {switch} carries no current from A to B at {volt} V; see {folder}")

            # A body junction that conducts to a rail takes current from
            # A that never reaches B, so 10 mV over the A current would
            # read low. The two must agree.
            if abs(into_a - out_of_b) > LEAK_TOLERANCE * out_of_b:
                raise SickleError(f"{name}: switch {switch} at {volt} V takes {into_a:.4g} A into A but passes "
                                  f"{out_of_b:.4g} A out of B, so a body junction conducts to or from a rail; see {folder}")
        curves[switch] = {"v": points, "ron_ohm": [DROP_V / value for value in leaving]}
    return curves


def off_current(corner, netlists, runner, temps=OFF_TEMPS):
    """{temp: {switch: {"v", "ioff_b0_a", "ioff_bvdd_a"}}}, amperes into A, switch off."""
    points = taps(corner.vdd)
    name = f"off_{corner.name}"
    data = [f"{name}_{temp}.txt" for temp in temps]
    deck = render("dac6/characterise_off.sp.j2", title=f"off current of the switches at {corner.name}",
                  models=models(corner), temps=list(temps), vdd=corner.vdd, netlists=list(netlists.values()),
                  switches=list(netlists), step=STEP_V, points=len(points), data=data)
    folder = runner.run(deck, name, data).folder
    found = {}
    for temp, output in zip(temps, data):
        names = ["v(tap)"] + [f"i(va_{side}_{switch})" for switch in netlists for side in ("b0", "bvdd")]
        columns = table(Path(folder, output), names, points)
        found[temp] = {switch: {"v": points, "ioff_b0_a": columns[f"i(va_b0_{switch})"],
                                "ioff_bvdd_a": columns[f"i(va_bvdd_{switch})"]} for switch in netlists}
    return found


LEAK_POINTS = 37                # each side from 0 to vdd


def leak_grid(corner, netlists, runner, gmin=None):
    """{switch: {"v": [...], "into_a", "into_b": rows by A, columns by B}}, amperes, switch off.

    Both sides are swept from 0 to vdd, so that an off switch's current
    can be taken at the voltages its two nodes hold in the string. With
    gmin, ngspice's gmin is set to it; by default it is ngspice's own,
    as in the dc bench whose sweep the prediction follows.
    """
    return leak_grids(corner, netlists, runner, (corner.temp,), gmin)[corner.temp]


def leak_grids(corner, netlists, runner, temps, gmin=None):
    """{temp: the grid of leak_grid} at each of several temperatures, from one run."""
    step = corner.vdd / (LEAK_POINTS - 1)
    points = [round(step * index, 9) for index in range(LEAK_POINTS)]
    name = f"leak_{corner.name}"
    data = [f"{name}_{temp}.txt" for temp in temps]
    deck = render("dac6/characterise_leak.sp.j2", title=f"off current of the switches over both sides at {corner.name}",
                  models=models(corner), temps=list(temps), vdd=corner.vdd, netlists=list(netlists.values()),
                  switches=list(netlists), step=f"{step:.9g}", data=data, gmin=gmin)
    folder = runner.run(deck, name, data).folder
    names = ["v(side_a)", "v(side_b)"] + [f"i({side}_{switch})" for switch in netlists for side in ("va", "vb")]
    grid = [(a, b) for b in points for a in points]
    found = {}
    for temp, output in zip(temps, data):
        columns = table(Path(folder, output), names, grid)
        for index, (a, b) in enumerate(grid):
            if abs(columns["v(side_a)"][index] - a) > 1e-6 or abs(columns["v(side_b)"][index] - b) > 1e-6:
                raise SickleError(f"{name}: point {index} at {temp} C is at A = {columns['v(side_a)'][index]} V, "
                                  f"B = {columns['v(side_b)'][index]} V, not at {a} V and {b} V")
        found[temp] = {}
        for switch in netlists:
            into_a = [[columns[f"i(va_{switch})"][b * LEAK_POINTS + a] for b in range(LEAK_POINTS)]
                      for a in range(LEAK_POINTS)]
            into_b = [[columns[f"i(vb_{switch})"][b * LEAK_POINTS + a] for b in range(LEAK_POINTS)]
                      for a in range(LEAK_POINTS)]
            found[temp][switch] = {"v": points, "into_a": into_a, "into_b": into_b}
    return found


# ==================================================================
# Whole step
# ==================================================================

def switch_netlists(design, source):
    """{switch: subcircuit text} of the unit cell of each switch, as the generator writes them."""
    from .cells import switch
    return {name: cell.schematic for name, cell in switch.unit_cells(design, source).items()}


def off_corner(spec):
    for corner in spec.corners:
        if corner.process == OFF_PROCESS:
            return corner
    raise SickleError(f"{spec.path}: no corner at the {OFF_PROCESS} process to take the off-current supply from")


def hiz_corners(spec):
    """{process_temp: Corner} of the output switch's high-impedance grids, at HIZ_TEMPS for every process
    of the specification, each at the highest supply of its corners, so that its grid spans them all."""
    found = {}
    for process in dict.fromkeys(corner.process for corner in spec.corners):
        vdd = max(corner.vdd for corner in spec.corners if corner.process == process)
        for temp in HIZ_TEMPS:
            found[f"{process}_{temp}"] = Corner(f"hiz_{process}", process, vdd, temp)
    return found


def hiz_name(corner, temp):
    return f"{corner.process}_{temp}"


def characterise(spec, netlists, folder, workers=2, report=print):
    """Runs every deck through one runner, at most `workers` at once, each worker in its own run folder.

    Besides the on-resistance curves and the one-sided off currents it
    records the two-sided off-current grid of every switch at each
    corner (the model's transfer) and of the output switch alone at
    HIZ_TEMPS at every process (the model's high-impedance current).
    """
    runs = Runner(folder, workers)
    supply = off_corner(spec)
    leak = Corner(OFF_PROCESS, OFF_PROCESS, supply.vdd, OFF_TEMPS[0])
    out = {"out": netlists["out"]}

    def job(describe, function, *arguments):
        try:
            result = function(*arguments, runs)
        except SickleError:
            report(f"characterise: {describe} failed")
            raise
        report(f"characterise: {describe} done")
        return result

    with concurrent.futures.ThreadPoolExecutor(max_workers=runs.workers) as pool:
        ron = {corner.name: pool.submit(job, f"on-resistance at {corner.name}", on_resistance, corner, netlists)
               for corner in spec.corners}
        off = pool.submit(job, f"off current at {OFF_PROCESS}, {supply.vdd} V, {' and '.join(map(str, OFF_TEMPS))} C",
                          off_current, leak, netlists)
        grids = {corner.name: pool.submit(job, f"off-current grid at {corner.name}", leak_grid, corner, netlists)
                 for corner in spec.corners}
        # One run for each process holds both temperatures
        processes = {where.name: where for where in hiz_corners(spec).values()}
        hiz = {name: pool.submit(job, f"output switch grids at {where.process}, {where.vdd} V, "
                                      f"{' and '.join(map(str, HIZ_TEMPS))} C",
                                 lambda where, runner: leak_grids(where, out, runner, HIZ_TEMPS, HIZ_GMIN), where)
               for name, where in processes.items()}
        futures = [*ron.values(), off, *grids.values(), *hiz.values()]
        concurrent.futures.wait(futures)
        for future in futures:
            future.result()

    result = {"corners": {}, "off": {}, "grids": {}, "hiz": {}}
    for corner in spec.corners:
        result["corners"][corner.name] = {"process": corner.process, "vdd": corner.vdd, "temp": corner.temp,
                                          "res": corner.res, "cap": corner.cap, "switches": ron[corner.name].result()}
        result["grids"][corner.name] = {"process": corner.process, "vdd": corner.vdd, "temp": corner.temp,
                                        "switches": grids[corner.name].result()}
    for temp, switches in off.result().items():
        result["off"][f"{OFF_PROCESS}_{temp}"] = {"process": OFF_PROCESS, "vdd": supply.vdd, "temp": temp,
                                                  "switches": switches}
    for name, where in hiz_corners(spec).items():
        result["hiz"][name] = {"process": where.process, "vdd": where.vdd, "temp": where.temp, "gmin": HIZ_GMIN,
                               "switches": hiz[where.name].result()[where.temp]}
    return result


# ==================================================================
# Curve file
# ==================================================================

def _numbers(values, what, positive=False):
    if not isinstance(values, list) or len(values) < 2:
        raise SickleError(f"{what} must be a list of two or more numbers")
    for value in values:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise SickleError(f"{what} holds {value!r}, which is not a finite number")
        if positive and value <= 0:
            raise SickleError(f"{what} holds {value!r}, which is not positive")
    return values


def _entry(entry, what, keys):
    if not isinstance(entry, dict):
        raise SickleError(f"{what} is not a table")
    for key in keys:
        if key not in entry:
            raise SickleError(f"{what} lacks {key}")
    return entry


def _curves(switches, what, vdd, figures, positive):
    _entry(switches, what, SWITCHES)
    for switch in SWITCHES:
        curve = _entry(switches[switch], f"{what} {switch}", ("v",) + figures)
        volts = _numbers(curve["v"], f"{what} {switch} v")
        if volts[0] != 0 or abs(volts[-1] - vdd) > 1e-9 or any(b <= a for a, b in zip(volts, volts[1:])):
            raise SickleError(f"{what} {switch}: v must rise from 0 to vdd ({vdd} V)")
        for figure in figures:
            if len(_numbers(curve[figure], f"{what} {switch} {figure}", positive)) != len(volts):
                raise SickleError(f"{what} {switch}: {figure} and v differ in length")


def _grid(entry, what, vdd):
    _entry(entry, what, ("v", "into_a", "into_b"))
    volts = _numbers(entry["v"], f"{what} v")
    if volts[0] != 0 or abs(volts[-1] - vdd) > 1e-9 or any(b <= a for a, b in zip(volts, volts[1:])):
        raise SickleError(f"{what}: v must rise from 0 to vdd ({vdd} V)")
    for key in ("into_a", "into_b"):
        rows = entry[key]
        if not isinstance(rows, list) or len(rows) != len(volts):
            raise SickleError(f"{what} {key} must hold a row for each of the {len(volts)} voltages")
        for row in rows:
            if len(_numbers(row, f"{what} {key}")) != len(volts):
                raise SickleError(f"{what} {key} must hold a column for each of the {len(volts)} voltages")


def _grids(curves, path, spec):
    """The two-sided grids at every corner of `spec` and the output switch's at HIZ_TEMPS at every process."""
    for key in ("grids", "hiz"):
        if key not in curves:
            raise SickleError(f"{path} holds no {key}; run sickle-tap characterise again")
    for corner in spec.corners:
        entry = _entry(curves["grids"], f"{path}: grids", (corner.name,))[corner.name]
        _entry(entry, f"{path}: grids {corner.name}", ("vdd", "temp", "switches"))
        if entry["temp"] != corner.temp or entry["vdd"] != corner.vdd:
            raise SickleError(f"{path}: the grids of {corner.name} are not at its {corner.vdd} V and {corner.temp} C")
        switches = _entry(entry["switches"], f"{path}: grids {corner.name}", SWITCHES)
        for switch in SWITCHES:
            _grid(switches[switch], f"{path}: grids {corner.name} {switch}", corner.vdd)
    for name, where in hiz_corners(spec).items():
        entry = _entry(curves["hiz"], f"{path}: hiz", (name,))[name]
        _entry(entry, f"{path}: hiz {name}", ("vdd", "temp", "switches"))
        if entry["temp"] != where.temp or entry["vdd"] != where.vdd:
            raise SickleError(f"{path}: the grid hiz {name} is not at {where.vdd} V and {where.temp} C")
        _grid(_entry(entry["switches"], f"{path}: hiz {name}", ("out",))["out"], f"{path}: hiz {name} out", where.vdd)


def read(path, spec=None, grids=False):
    """The switch curves, refused when garbled or incomplete, or when a corner of `spec` is missing.

    With grids, the two-sided off-current grids that the model is
    written from must be there too, for every corner of `spec`.
    """
    path = Path(path)
    if not path.is_file():
        raise SickleError(f"switch curves {path} do not exist; run sickle-tap characterise")
    try:
        curves = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise SickleError(f"{path}: not readable as JSON ({error})") from None
    _entry(curves, str(path), ("corners", "off"))
    corners = _entry(curves["corners"], f"{path}: corners", ())
    if not corners:
        raise SickleError(f"{path}: no corner is given")
    for name, corner in corners.items():
        what = f"{path}: corner {name}"
        _entry(corner, what, ("process", "vdd", "temp", "res", "switches"))
        _curves(corner["switches"], what, corner["vdd"], ("ron_ohm",), positive=True)
    off = _entry(curves["off"], f"{path}: off", [f"{OFF_PROCESS}_{temp}" for temp in OFF_TEMPS])
    for name, entry in off.items():
        what = f"{path}: off {name}"
        _entry(entry, what, ("process", "vdd", "temp", "switches"))
        _curves(entry["switches"], what, entry["vdd"], ("ioff_b0_a", "ioff_bvdd_a"), positive=False)
    if spec is not None:
        missing = [corner.name for corner in spec.corners if corner.name not in corners]
        if missing:
            raise SickleError(f"{path}: no curves at corner {', '.join(missing)} of {spec.path}")
    if grids:
        if spec is None:
            raise SickleError("the grids are checked against a specification's corners, and none was given")
        _grids(curves, path, spec)
    return curves


def main(spec_path, design_path, output, workers=2):
    spec = spec_file.load(spec_path)
    netlists = switch_netlists(design_file.load(design_path), str(design_path))
    output = Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.unlink(missing_ok=True)
    result = characterise(spec, netlists, output.parent, workers)
    output.write_text(json.dumps(result, indent=1) + "\n")
    read(output, spec)
    print(f"characterise: wrote {output}", flush=True)
    return result
