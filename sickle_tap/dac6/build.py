# ------------------------------------------------------------------
# build.py   netlists, Magic Tcl and GDS of every cell
# ------------------------------------------------------------------
import concurrent.futures
import math
import shutil
import subprocess
from pathlib import Path

from .. import SickleError
from ..magic import bbox, layout, lef_script, run_magic
from . import cells as registry, design as design_file, settling, size, symbol
from ..templates import render

def schematics(design, folder, design_path, only=()):
    """Writes cells/NAME.spice for every cell, or those named, each naming the design file, and returns them."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    found = registry.cells(design, str(design_path), only)
    if only:
        unknown = set(only) - {cell.name for cell in found}
        if unknown:
            raise SickleError(f"no cell named {', '.join(sorted(unknown))}")
        found = [cell for cell in found if cell.name in only]
    for cell in found:
        (folder / f"{cell.name}.spice").write_text(cell.schematic)
    return found


def lef(build="build"):
    """build/views/dac6.lef from the built top cell: pins on their labelled metal, the rest obstructed."""
    from .cells import top

    folder = Path(build, "mag", top.NAME).resolve()
    if not (folder / f"{top.NAME}.mag").is_file():
        raise SickleError(f"{top.NAME} is not built in {folder}")
    target = Path(build, "views", f"{top.NAME}.lef").resolve()
    target.parent.mkdir(parents=True, exist_ok=True)
    target.unlink(missing_ok=True)
    script = folder / "lef.tcl"
    script.write_text(lef_script(top.NAME, target, top.PORTS, top.DIRECTIONS, top.USES))
    log = Path(build, "log", f"lef_{top.NAME}.log")
    log.parent.mkdir(parents=True, exist_ok=True)
    code = run_magic(script, folder, log)
    text = log.read_text(errors="replace")
    if code != 0 or not target.is_file() or "Error" in text or "invalid command" in text:
        raise SickleError(f"Magic wrote no LEF of {top.NAME} (exit {code}); see {log}")
    return target


OPENVAF_TIMEOUT_S = 120


def osdi(source="views/dac6.va", build="build"):
    """build/views/dac6.osdi, compiled by OpenVAF from the committed Verilog-A model."""
    source = Path(source)
    if not source.is_file():
        raise SickleError(f"{source} does not exist; write it with `sickle-tap model`")
    if shutil.which("openvaf") is None:
        raise SickleError("openvaf is not on PATH; it is needed to compile the Verilog-A model")
    text = source.read_text()
    if "module dac6_va" in text:
        from . import model
        try:
            model.check(text)
        except SickleError as error:
            raise SickleError(f"{source}: {error}; write it again with `sickle-tap model`") from None
    target = Path(build, "views", source.with_suffix(".osdi").name)
    target.parent.mkdir(parents=True, exist_ok=True)
    target.unlink(missing_ok=True)
    log = Path(build, "log", f"openvaf_{source.stem}.log")
    log.parent.mkdir(parents=True, exist_ok=True)
    with open(log, "w") as out:
        try:
            result = subprocess.run(["openvaf", str(source), "-o", str(target)], stdout=out, stderr=subprocess.STDOUT,
                                    stdin=subprocess.DEVNULL, timeout=OPENVAF_TIMEOUT_S)
        except subprocess.TimeoutExpired:
            raise SickleError(f"OpenVAF did not finish {source} within {OPENVAF_TIMEOUT_S} s; see {log}") from None
    if result.returncode != 0 or not target.is_file():
        raise SickleError(f"OpenVAF failed on {source} (exit {result.returncode}); see {log}")
    return target


# The tran bench: each code is held this long unless the design's
# sizing record gives a settling estimate, in which case the hold is
# HOLD_PER_SETTLE times the slowest corner's estimate.
HOLD_NS = 3000
HOLD_MIN_NS = 2000
HOLD_PER_SETTLE = 3.0
HOLD_STEP_NS = 500
EDGE_NS = 1
TMAX_NS = 20
PROBE_HZ = "1meg"
POINTS_PER_LINE = 6


def hold_ns(design):
    """Hold of each code in the tran bench, from the slowest settling estimate of the refine record, or of
    the sizing record where the design was not refined."""
    record = "refine" if "refine" in design else "first_cut"
    estimates = design.get(record, {}).get("settle")
    if not estimates:
        return HOLD_NS
    try:
        slowest = max(float(figures["settle_ns"]) for figures in estimates.values())
    except (TypeError, ValueError, KeyError, AttributeError):
        raise SickleError(f"the design's [{record}.settle] tables are garbled; run sickle-tap size again") from None
    return hold_for(slowest)


def hold_for(slowest_ns):
    """Hold of each code for a slowest settling estimate."""
    return max(HOLD_MIN_NS, math.ceil(HOLD_PER_SETTLE * slowest_ns / HOLD_STEP_NS) * HOLD_STEP_NS)


def steps(values, hold, edge):
    """PWL points of a value held for `hold` ns each, moving over `edge` ns at the start of each hold."""
    points = [(0, values[0])]
    for index in range(1, len(values)):
        if values[index] != values[index - 1]:
            points += [(index * hold, values[index - 1]), (index * hold + edge, values[index])]
    points.append((len(values) * hold, values[-1]))
    text = [f"{time}n {value}" for time, value in points]
    return ["  ".join(text[start:start + POINTS_PER_LINE]) for start in range(0, len(text), POINTS_PER_LINE)]


def tran_bench(design, source, codes=None, tmax_ns=TMAX_NS, hold=None):
    """The tran deck; codes, tmax_ns and hold replace the bench's sequence, time step and hold."""
    codes = settling.sequence() if codes is None else list(codes)
    hold = hold_ns(design) if hold is None else hold
    bits = [{"index": bit, "lines": steps([(code >> bit) & 1 for code in codes], hold, EDGE_NS)} for bit in range(6)]
    return render("dac6/tran.sp.j2", source=source, bits=bits, code_lines=steps(codes, hold, EDGE_NS), holds=len(codes),
                  hold_ns=hold, edge_ns=EDGE_NS, stop_ns=len(codes) * hold, tmax_ns=tmax_ns, load_pf=size.LOAD_PF,
                  probe_hz=PROBE_HZ)


def benches(design, folder, design_path):
    """Writes the benches that follow the design: the switch bench's groups and plain devices, and the tran bench."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    from .cells import switch
    switches = []
    for name in design_file.SWITCHES:
        counts = max(switch.parts(design, name), key=sum)
        table = switch.merged(design["switch"][name], sum(counts))
        switches.append(dict(table, name=name, cells=[f"dac6_sw_{switch.kind(name, count)}" for count in counts]))
    path = folder / "switch.sp"
    path.write_text(render("dac6/switch_bench.sp.j2", source=str(design_path), switches=switches))
    tran = folder / "tran.sp"
    tran.write_text(tran_bench(design, str(design_path)))
    return [path, tran]


def build(design_path, cells_folder="cells", build_folder="build", workers=2, only=(), benches_folder="benches"):
    """Netlists, benches, the symbol and layouts; with `only`, the named cells alone and no bench or view."""
    design = design_file.load(design_path)
    found = schematics(design, cells_folder, design_path, only)
    build = Path(build_folder)
    if not only:
        for path in benches(design, benches_folder, design_path):
            print(f"wrote {path}", flush=True)
        print(f"wrote {symbol.write(build / 'views')}", flush=True)
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        for gds in pool.map(lambda cell: layout(cell, build), found):
            print(f"wrote {gds}", flush=True)
    if not only:
        print(f"wrote {lef(build)}", flush=True)
        print(f"wrote {osdi('views/dac6.va', build)}", flush=True)
    return found
