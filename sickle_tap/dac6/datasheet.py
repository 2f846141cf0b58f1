# ------------------------------------------------------------------
# datasheet.py   DAC6 datasheet from a signoff run
# ------------------------------------------------------------------
import csv
import math
import tomllib
from pathlib import Path

import numpy as np

from .. import SickleError, spec as spec_file
from . import divider, linearity, model, settling
from .cells import top

OUTPUT = "doc/dac6_datasheet.md"
FIGURES = "doc/datasheet"
MODEL = "views/dac6.va"
COLUMNS = ("row", "where", "value", "unit", "netlist")
THESIS_CODE = 32               # code 100000, where the thesis puts the largest output resistance
THESIS_OHM = 5000.0            # "about 5 kohm", "DAC6 equations", Section 5
FUNCTIONS = {"VP": "Top of the coarse string; supply of the decoders and of the switches' wells",
             "VN": "Bottom of the coarse string", "VDD": "Supply of the HIZ_N driver",
             "VSS": "Decoders, driver, switches' wells, array guard ring",
             "HIZ_N": "Output switch on while high", "OUT": "Tap voltage"}

# ==================================================================
# Run
# ==================================================================


def values(run):
    """Every figure of the run's spec/values.csv as (row, where, value, unit); value is None where unmeasured."""
    path = Path(run) / "spec" / "values.csv"
    if not path.is_file():
        raise SickleError(f"{path} does not exist; name the folder of a signoff run or sim")
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or tuple(rows[0]) != COLUMNS:
        raise SickleError(f"{path}: the header is not {','.join(COLUMNS)}")
    found = []
    for number, fields in enumerate(rows[1:], start=2):
        if len(fields) != len(COLUMNS):
            raise SickleError(f"{path}, line {number}: {len(fields)} fields, not {len(COLUMNS)}")
        try:
            value = float(fields[2]) if fields[2].strip() else None
        except ValueError:
            raise SickleError(f"{path}, line {number}: {fields[2]!r} is not a number") from None
        if value is not None and not math.isfinite(value):
            raise SickleError(f"{path}, line {number}: {fields[2]!r} is not a finite number")
        found.append((fields[0], fields[1], value, fields[3]))
    return found


def rows(limits, config):
    """Rows of the specification and the project's own, each with its bounds and words."""
    spec = spec_file.load(limits)
    text = {}
    for path in (limits, config):
        try:
            entries = tomllib.loads(Path(path).read_text()).get("spec", [])
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise SickleError(f"{path}: not readable ({error})") from None
        for entry in entries:
            text[entry["name"]] = {"about": entry.get("about", entry["name"]), "max": entry.get("max"),
                                   "min": entry.get("min"), "unit": entry.get("unit", ""),
                                   "stretch": bool(entry.get("stretch", False)), "own": path == config,
                                   "samples": int(entry.get("samples", 0))}
    return spec, text


def worst(found, bounds):
    """The worst of a list of (where, value): the largest against a max, the least against a min."""
    measured = [(value, where) for where, value in found if value is not None]
    if not measured:
        return None, None
    pick = max if bounds.get("max") is not None else min
    value, where = pick(measured, key=lambda item: item[0])
    return value, where


def margin(value, bounds):
    """Share of the limit left, negative where the row is missed; none for an unmeasured row or a limit of 0."""
    limit = bounds["max"] if bounds.get("max") is not None else bounds["min"]
    if value is None or limit == 0:
        return None
    if bounds.get("max") is not None:
        return (limit - value) / abs(limit)
    return (value - limit) / abs(limit)


def status(value, bounds):
    if value is None:
        return "not measured"
    held = value <= bounds["max"] if bounds.get("max") is not None else value >= bounds["min"]
    return "met" if held else "missed"


def characteristics(found, spec, text):
    """One line per row: its per-corner worst, overall worst, limit and margin."""
    corners = [corner.name for corner in spec.corners]
    lines = []
    for name, bounds in text.items():
        entries = [(where, value) for row, where, value, _ in found if row == name]
        per_corner = {}
        for corner in corners:
            at = [(where, value) for where, value in entries if where.split()[0] == corner]
            per_corner[corner] = worst(at, bounds)[0]
        value, where = worst(entries, bounds)
        lines.append({"name": name, "bounds": bounds, "corners": per_corner, "worst": value, "where": where,
                      "margin": margin(value, bounds), "status": status(value, bounds)})
    return corners, lines

def sample_statistics(found, text):
    """For each row with mismatch samples and each corner where it has some: the count, the worst sample
    and where it falls, the mean and the standard deviation (n - 1) of the samples."""
    table = []
    for name, bounds in text.items():
        if not bounds.get("samples"):
            continue
        by_corner = {}
        for row, where, value, _ in found:
            words = where.split()
            if row == name and len(words) == 3 and words[1] == "sample" and value is not None:
                by_corner.setdefault(words[0], []).append((where, value))
        for corner, entries in by_corner.items():
            values = np.array([value for _, value in entries])
            value, where = worst(entries, bounds)
            table.append({"name": name, "bounds": bounds, "corner": corner, "count": len(values), "worst": value,
                          "where": where, "mean": float(values.mean()),
                          "std": float(values.std(ddof=1)) if len(values) > 1 else None})
    return table

# ==================================================================
# Plots
# ==================================================================


def _figure():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def linearity_plot(run, corners, target, suffix=""):
    """INL and DNL per code at each corner; suffix names the runs of a row's parameters, such as _vp_1.8."""
    plt = _figure()
    figure, (inl_axis, dnl_axis) = plt.subplots(2, 1, figsize=(7, 5), sharex=True)
    for corner in corners:
        path = Path(run) / "spec" / "dc" / f"{corner}{suffix}" / "dc.txt"
        sweep = linearity.read_sweep(path)
        vp, vn = linearity.rails(sweep)
        inl, dnl = linearity.errors(sweep.out, vp, vn)
        inl_axis.plot(range(divider.CODES), inl, label=corner)
        dnl_axis.plot(np.arange(divider.CODES - 1) + 0.5, dnl, label=corner)
    inl_axis.set_ylabel("INL (LSB)")
    dnl_axis.set_ylabel("DNL (LSB)")
    dnl_axis.set_xlabel("code")
    inl_axis.legend(fontsize=8)
    inl_axis.grid(alpha=0.3)
    dnl_axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(target, dpi=90)
    plt.close(figure)


def settling_plot(run, corner, target):
    """The slowest code's hold at the corner, OUT against time from its edge, with the 0.5 LSB band."""
    wave = settling.read_wave(Path(run) / "spec" / "tran" / corner / "tran.txt")
    found = settling.figures(wave, 1.0)
    code = found["settle_code"]
    hold = next(hold for hold in settling.holds(wave)[1:] if hold.code == code and hold.before == settling.far(code))
    size, vn = settling.lsb(wave)
    inside = (wave.time >= hold.start) & (wave.time <= hold.end)
    time, out = (wave.time[inside] - hold.start) * 1e9, wave.out[inside]
    final = vn + code * size
    plt = _figure()
    figure, axis = plt.subplots(figsize=(7, 3.5))
    axis.plot(time, out, label=f"code {code} from code {hold.before}")
    for edge in (final - size / 2, final + size / 2):
        axis.axhline(edge, color="grey", linewidth=0.8, linestyle="--")
    axis.axvline(found["settle_ns"], color="red", linewidth=0.8, label=f"{found['settle_ns']:.0f} ns")
    axis.set_xlabel("time after the edge (ns)")
    axis.set_ylabel("OUT (V)")
    axis.set_xlim(0, min(time[-1], 3 * found["settle_ns"]))
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(target, dpi=90)
    plt.close(figure)
    return code, found["settle_ns"]


def model_resistance(path=MODEL):
    """{corner: output resistance by code} of the model's tables, in the order of its parameter corner."""
    if not Path(path).is_file():
        raise SickleError(f"{path} does not exist; write it with `sickle-tap model`")
    try:
        tables = model.rows(Path(path).read_text())
    except SickleError as error:
        raise SickleError(f"{path}: {error}; write it again with `sickle-tap model`") from None
    return {name: np.array([row[1] for row in rows]) for name, rows in tables.items()}


def resistance_plot(tables, target):
    plt = _figure()
    figure, axis = plt.subplots(figsize=(7, 3.5))
    for name, ohms in tables.items():
        axis.plot(range(divider.CODES), ohms / 1e3, marker=".", markersize=3, label=f"DAC6 at {name} (model table)")
    axis.plot([THESIS_CODE], [THESIS_OHM / 1e3], "rx", label="thesis: largest, about 5 kohm at code 100000")
    axis.set_xlabel("code")
    axis.set_ylabel("output resistance (kohm)")
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(target, dpi=90)
    plt.close(figure)

# ==================================================================
# Document
# ==================================================================


def _number(value):
    if value is None:
        return ""
    return f"{value:,.0f}" if abs(value) >= 1e4 else f"{value:.4g}"


def _table(corners, lines):
    out = ["| Row | Limit | " + " | ".join(corners) + " | Worst | Margin | Status |",
           "|---|---|" + "---:|" * len(corners) + "---:|---:|---|"]
    for line in lines:
        bounds = line["bounds"]
        limit = (f"at most {bounds['max']:g}" if bounds.get("max") is not None else f"at least {bounds['min']:g}")
        marks = " (project)" * bounds["own"] + " (stretch)" * bounds["stretch"]
        share = "" if line["margin"] is None else f"{line['margin'] * 100:.0f} %"
        cells = " | ".join(_number(line["corners"][corner]) for corner in corners)
        about = bounds["about"].replace("|", "\\|")
        out.append(f"| {about}{marks} | {limit} {bounds['unit']} | {cells} | {_number(line['worst'])} | "
                   f"{share} | {line['status']} |")
    return out


def _samples(table):
    out = ["| Row | Corner | Samples | Worst | Mean | Standard deviation | Limit |", "|---|---|---:|---:|---:|---:|---|"]
    for line in table:
        bounds = line["bounds"]
        limit = (f"at most {bounds['max']:g}" if bounds.get("max") is not None else f"at least {bounds['min']:g}")
        sample = line["where"].split()[-1]
        out.append(f"| {line['name']} | {line['corner']} | {line['count']} | {_number(line['worst'])} (sample {sample}) "
                   f"| {_number(line['mean'])} | {_number(line['std'])} | {limit} {bounds['unit']} |")
    return out


def text(label, corners, lines, settle, peak, figures, pictures, layout=None, rc=None, samples=(), crossings=None):
    out = ["<!-- Generated by `sickle-tap datasheet` from the run named below; do not edit by hand. -->", "",
           "# DAC6 datasheet", "",
           f"Every figure and table below comes from the run {label}, unless a section names another.", "",
           "## 1. Description", "",
           "DAC6 is a 6-bit two-stage resistor-string DAC for the trim divider of a brown-out detector on SKY130. "
           "A coarse string of eight units spans VP to VN, and a compensated fine string of eight resistors is "
           "switched across the selected unit by bulk-switched transmission gates. A fine switch and an output "
           "switch take the selected fine tap to OUT, which is left floating while HIZ_N is low. The decoders and "
           "the wells of every switch are supplied from VP, so that each gate swings over the whole string "
           "whether VP is above or below VDD; VDD supplies the HIZ_N driver alone. The code inputs D5 to D0 and "
           "HIZ_N swing from VSS to VDD.", "",
           "## 2. Pins", "", "The pins are listed in the following table.", "",
           "| Pin | Direction | Use | Function |", "|---|---|---|---|"]
    for port in top.PORTS:
        function = FUNCTIONS.get(port, f"Code bit {port[1]}" + " (MSB)" * (port == "D5") + " (LSB)" * (port == "D0"))
        out.append(f"| {port} | {top.DIRECTIONS[port]} | {top.USES[port]} | {function} |")
    out += ["", "## 3. Electrical characteristics", "",
            "Each row is given at every corner of the specification table on the extracted block. Rows with "
            "mismatch samples give the worst sample at the corner. The margin is the share of the limit left, and "
            "a negative margin is a missed row. Rows marked (project) are the tool's own, and rows marked (stretch) "
            "gate nothing.", ""]
    out += _table(corners, lines)
    if samples:
        out += ["", "The rows with mismatch samples give, at each corner where they run, the worst sample, the mean "
                "and the standard deviation of the samples, as listed in the following table.", ""]
        out += _samples(samples)
    if rc is not None:
        rc_label, rc_corners, rc_lines = rc
        out += ["", "The table above is taken on signoff's extraction with capacitance only. The dc rows are also "
                f"held on an extraction with wire resistance, by the run {rc_label}, as given in the following "
                "table.", ""]
        out += _table(rc_corners, rc_lines)
    settle_corner, settle_code, settle_ns, settle_tc_ns = settle
    if crossings is not None:
        cross_label, cross_corners, cross_lines = crossings
        out += ["", "The specification's crossings that its table has no corner for are held with VP at 1.8 V and "
                f"VDD at 1.62 V by the run {cross_label} (signoff/dac6_crossings.toml), as given in the following "
                "table.", ""]
        out += _table(cross_corners, cross_lines)
    out += ["", "## 4. Linearity", "", "INL and DNL of every code at each corner are plotted below, first with VP "
            "equal to VDD and then with VP at 1.8 V.", "",
            f"![INL and DNL per code]({figures}/linearity.png)", "",
            f"![INL and DNL per code, VP at 1.8 V]({figures}/linearity_vp18.png)", "",
            "## 5. Settling", "",
            f"The slowest code, {settle_code} at {settle_corner}, settles in {settle_ns:.0f} ns into 1 pF as "
            f"simulated, and in {settle_tc_ns:.0f} ns with the card's resistance factor at that corner (row "
            "settling_tc of the same run). Its hold is plotted below with the 0.5 LSB band about its final value, "
            "as simulated.", "",
            f"![Slowest settling]({figures}/settling.png)", "",
            "## 6. Output resistance", "",
            "The Verilog-A model holds a table for each corner, chosen by its parameter corner. The output "
            "resistance of every code peaks as given in the following table. The thesis on an analog "
            "vector-quantization system, Section 3.5, puts the largest output resistance of its own case, about "
            "5 kohm, at code 100000, which is marked in the plot for comparison (\"DAC6 equations\", Section 5). "
            "This section comes from views/dac6.va, not from the run; the model bench holds the table's resistance "
            "at codes 0, the peak and 63 against the extracted block (row model_rout). The tables, and so the "
            "model's output resistance, leave out the xhigh_po body temperature coefficient, which scales the "
            "string's resistance by the card's factor at the corner's temperature, the factor of the rows idd_tc "
            "and settling_tc.", "",
            "| Corner | Parameter corner | Peak output resistance (kohm) | Code of the peak |", "|---|---:|---:|---:|"]
    out += [f"| {name} | {index} | {ohm / 1e3:.1f} | {code} |" for index, (name, (code, ohm)) in enumerate(peak.items())]
    out += ["", f"![Output resistance per code]({figures}/resistance.png)", "",
            "## 7. Loading window", "",
            "The loading-window study (doc/loading_window.py, outside CI) gives DNL, current and settling against "
            f"K for the plain and the compensated string. The plot was drawn {pictures}.", "",
            "![Loading window](loading_window.png)", "",
            "## 8. Layout", "",
            f"The layout is drawn by doc/dac6_layout_plot.py from build/gds/dac6.gds, {layout or pictures}.", "",
            "![dac6 layout](dac6_layout.png)", "",
            "## 9. Views", "", "The views of the block are listed in the following table.", "",
            "| View | File |", "|---|---|", "| Schematic netlist | cells/dac6.spice |",
            "| xschem symbol | views/dac6.sym |", "| LEF abstract | views/dac6.lef |",
            "| Verilog-A model | views/dac6.va |", ""]
    return "\n".join(out)


RC_LIMITS = "signoff/dac6_rc.limits.toml"
RC_CONFIG = "signoff/dac6_rc.toml"
CROSSINGS = "signoff/dac6_crossings.toml"
VP18 = "_vp_1.8"               # signoff's folder suffix of the runs at vp = 1.8


def side_table(run, label, limits, config, what, option, empty):
    """(label, corners, lines) of a second run's table, or None where no run is named; a run named without
    its label, or the other way round, and a run without a figure of its rows are refused."""
    if (run is None) != (label is None) or (label is not None and not label.strip()):
        raise SickleError(f"name {what} and its label together, with {option} and {option}-label")
    if run is None:
        return None
    spec, text_rows = rows(limits, config)
    corners, lines = characteristics(values(run), spec, text_rows)
    if all(line["worst"] is None for line in lines):
        raise SickleError(f"{run}: {empty}")
    return label, corners, lines


def main(run, label, pictures, limits="signoff/dac6.limits.toml", config="signoff/dac6.toml", output=OUTPUT,
         figures=FIGURES, model=MODEL, layout=None, rc=None, rc_label=None, rc_limits=RC_LIMITS, rc_config=RC_CONFIG,
         crossings=None, crossings_label=None, crossings_config=CROSSINGS):
    if not label.strip():
        raise SickleError("name the run with --label, as command and commit")
    if not pictures.strip():
        raise SickleError("name the commit of the study and layout pictures with --pictures")
    if layout is not None and not layout.strip():
        raise SickleError("name the commit of the layout picture with --layout, or leave it to --pictures")
    rc_table = side_table(rc, rc_label, rc_limits, rc_config, "the run with wire resistance", "--rc",
                          "no dc row has a figure")
    cross_table = side_table(crossings, crossings_label, crossings_config, crossings_config, "the run of the crossings",
                             "--crossings", f"no row of {crossings_config} has a figure")
    found = values(run)
    spec, text_rows = rows(limits, config)
    corners, lines = characteristics(found, spec, text_rows)
    if not lines:
        raise SickleError(f"{run}: no row of the specification has a figure")
    folder = Path(figures)
    folder.mkdir(parents=True, exist_ok=True)
    linearity_plot(run, corners, folder / "linearity.png")
    linearity_plot(run, corners, folder / "linearity_vp18.png", VP18)
    settle = next((line for line in lines if line["name"] == "settling"), None)
    if settle is None or settle["where"] is None:
        raise SickleError(f"{run}: the run holds no settling figure")
    corner = settle["where"].split()[0]
    settle_tc = next((line for line in lines if line["name"] == "settling_tc"), None)
    if settle_tc is None or settle_tc["corners"].get(corner) is None:
        raise SickleError(f"{run}: the run holds no settling_tc figure at {corner}, the corner of the slowest code")
    code, ns = settling_plot(run, corner, folder / "settling.png")
    tables = model_resistance(model)
    resistance_plot(tables, folder / "resistance.png")
    relative = Path(figures).relative_to(Path(output).parent)
    peaks = {name: (int(np.argmax(ohms)), float(ohms.max())) for name, ohms in tables.items()}
    settle = (corner, code, ns, settle_tc["corners"][corner])
    document = text(label, corners, lines, settle, peaks, relative, pictures, layout, rc_table,
                    sample_statistics(found, text_rows), cross_table)
    Path(output).write_text(document)
    print(f"wrote {output}")
