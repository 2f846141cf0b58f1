# ------------------------------------------------------------------
# refine.py   optuna refinement of the sized design over ngspice
# ------------------------------------------------------------------
import concurrent.futures
import copy
import csv
import math
import time
from dataclasses import dataclass, field
from pathlib import Path

import optuna
from tqdm import tqdm

from .. import ROOT, SickleError, kit, spec as spec_file
from . import build, characterise, design as design_file, linearity, settling, size
from .cells import cells as registry
from ..runner import BENCH_FAILED, SPICEINIT, Runner

# ==================================================================
# Search ranges around the design as it stands
# ==================================================================

RA_PERCENT = (95, 140)         # Ra against the design's own, in whole percent
K_BELOW = 2.0                  # K from K - 2 to K + 4, never under sizing's lowest
K_ABOVE = 4.0
K_STEP = 0.5
FINE_WIDTHS_UM = (0.69, 1.41, 2.85)
UNIT_SPAN = 0.5                # a tap's unit count within half its own either way, and at least one unit
SWITCH_SPAN = (0.5, 2.0)       # fine and output nfet widths over the design's own
SWITCH_STEP_UM = 0.5
SLOWEST = 4                    # codes of the estimate simulated by the tran deck at each corner
TIE = 1e-3                     # binding margins closer than this share of a limit are tied

# ==================================================================
# Decks
# ==================================================================

DC_DECK = ROOT / "benches" / "dc.sp"
BENCHES = ("dc", "tran")
OUTPUTS = {"dc": "dc.txt", "tran": "tran.txt"}

# ==================================================================
# Rows
# ==================================================================

# The deck or equation that gives each figure of the table. A row with
# mismatch samples takes the nominal figure of the dc deck plus
# size.SIGMA_AIM sigma from the equations.
SOURCES = {"dc.inl_lsb": "dc", "dc.dnl_lsb": "dc", "dc.missing_codes": "dc", "dc.idd_ua": "dc",
           "dc.idd_tc_ua": "dc", "tran.settle_ns": "tran", "tran.settle_tc_ns": "tran",
           "leak.leak_na": "equations", "dac6.area_um2": "equations"}
SAMPLED = {"dc.inl_lsb": "inl_sigma", "dc.dnl_lsb": "dnl_sigma"}
SIGMA = "+5sigma"
LEFT_OUT = {
    "predict.error_lsb": "it compares the tool's prediction with the extracted block, so it holds the tool, not a size",
    "model.error_lsb": "it compares the Verilog-A model with the extracted block, so it holds the model, not a size",
}


@dataclass(frozen=True)
class Scored:
    row: spec_file.Row
    key: str                   # the figure's key among a corner's figures
    corners: tuple             # names of the corners it is held at


def scored_rows(spec, corners, benches=BENCHES):
    """The rows a refine scores, and the rows it leaves out with the reason of each."""
    names = [corner.name for corner in corners]
    rows, left = [], []
    for row in spec.rows:
        if row.figure in LEFT_OUT:
            left.append((row.name, LEFT_OUT[row.figure]))
            continue
        if "vp" in row.at:
            left.append((row.name, f"it holds VP at {row.at['vp']:g} V, and the refine's decks hold VP at VDD"))
            continue
        if row.figure not in SOURCES:
            raise SickleError(f"{spec.path}: row {row.name}: the refine step has no measure of {row.figure}")
        if row.samples and row.figure not in SAMPLED:
            raise SickleError(f"{spec.path}: row {row.name}: the refine step has no mismatch measure of {row.figure}")
        source = SOURCES[row.figure]
        if source != "equations" and source not in benches:
            left.append((row.name, f"the {source} deck is not run in this refine"))
            continue
        held = tuple(name for name in names if not row.corners or name in row.corners)
        if not held:
            left.append((row.name, "none of its corners is run in this refine"))
            continue
        rows.append(Scored(row, row.figure + SIGMA if row.samples else row.figure, held))
    if not any(not scored.row.stretch for scored in rows):
        raise SickleError(f"{spec.path}: no binding row is left for the refine step to score")
    return rows, left

# ==================================================================
# Score
# ==================================================================


def margin(row, value):
    """The figure's margin as a share of its row's limit, positive where met.

    A limit of zero has no share: a figure that meets it has no margin
    (None), and one that misses it gives minus its own size.
    """
    found = []
    if row.max is not None:
        found.append((row.max - value) / abs(row.max) if row.max else (None if value <= 0 else -value))
    if row.min is not None:
        found.append((value - row.min) / abs(row.min) if row.min else (None if value >= 0 else value))
    found = [item for item in found if item is not None]
    return min(found) if found else None


@dataclass(frozen=True)
class Score:
    binding: float             # smallest margin over the binding rows, -inf for a failed trial
    binding_at: str = ""
    stretch: float = math.inf  # smallest margin over the stretch rows
    stretch_at: str = ""
    reason: str = ""           # why a trial failed

    @property
    def failed(self):
        return self.binding == -math.inf

    def key(self):
        """Order of trials: the smallest binding margin to TIE, then, where every binding row is met,
        the smallest stretch margin."""
        if self.failed:
            return (-math.inf, -math.inf)
        binding = math.floor(self.binding / TIE) * TIE
        return (binding, self.stretch if self.binding >= 0 else -math.inf)


def failed(reason):
    return Score(-math.inf, reason=reason)


def score(rows, figures):
    """The score of one trial's figures, {corner: {key: value}}, over the scored rows.

    A figure that is missing or not a finite number fails the trial.
    """
    binding, stretch = [], []
    for scored in rows:
        for corner in scored.corners:
            value = figures.get(corner, {}).get(scored.key)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                return failed(f"row {scored.row.name} has no figure {scored.key} at {corner} ({value!r})")
            found = margin(scored.row, value)
            if found is not None:
                (stretch if scored.row.stretch else binding).append((found, f"{scored.row.name} at {corner}"))
    if not binding:
        return failed("no binding row has a margin")
    worst = min(binding, key=lambda item: item[0])
    least = min(stretch, key=lambda item: item[0]) if stretch else (math.inf, "")
    return Score(worst[0], worst[1], least[0], least[1])


def best(trials):
    """The trial of the highest score; the earlier trial wins a tie."""
    if not trials:
        raise SickleError("there is no trial to take the best of")
    return max(trials, key=lambda trial: (trial.score.key(), -trial.number))

# ==================================================================
# Trials
# ==================================================================


@dataclass
class Trial:
    number: int
    params: dict
    design: dict = None
    figures: dict = field(default_factory=dict)
    estimates: dict = field(default_factory=dict)
    score: Score = None
    seconds: float = 0.0


def parameters(design):
    """The refine's parameters of a design: K, the fine width, the unit counts and the switch widths."""
    record = design.get("refine", design.get("first_cut"))
    if not record or "k" not in record:
        raise SickleError("the design file records no K in [first_cut] or [refine]; run sickle-tap size")
    switch = design["switch"]
    params = {"ra_percent": 100, "k": float(record["k"]), "fine_width_um": design["fine"]["width_um"]}
    for name in design_file.PER_TAP:
        for tap, count in enumerate(switch[name]["per_tap"]):
            params[f"{name}{tap}"] = count
    params["fine_n_w_um"] = switch["fine"]["n_w_um"]
    params["out_n_w_um"] = switch["out"]["n_w_um"]
    return params


def ranges(start):
    """Each parameter's range around the starting design: ("float", low, high, step), ("int", low, high) or
    ("choice", values)."""
    found = {"ra_percent": ("int", *RA_PERCENT),
             "k": ("float", max(size.K_LOWEST, start["k"] - K_BELOW), start["k"] + K_ABOVE, K_STEP),
             "fine_width_um": ("choice", FINE_WIDTHS_UM)}
    if start["fine_width_um"] not in FINE_WIDTHS_UM:
        raise SickleError(f"the fine width {start['fine_width_um']} um is none of the refine's {FINE_WIDTHS_UM}")
    for name in design_file.PER_TAP:
        for tap in range(design_file.TAPS):
            count = start[f"{name}{tap}"]
            span = max(1, math.ceil(UNIT_SPAN * count))
            found[f"{name}{tap}"] = ("int", max(1, count - span), min(size.UNITS_MAX, count + span))
    for name in ("fine_n_w_um", "out_n_w_um"):
        width = start[name]
        low = math.floor(SWITCH_SPAN[0] * width / SWITCH_STEP_UM) * SWITCH_STEP_UM
        found[name] = ("float", low, SWITCH_SPAN[1] * width, SWITCH_STEP_UM)
    return found


def suggest(trial, bounds):
    params = {}
    for name, (kind, *bound) in bounds.items():
        if kind == "choice":
            params[name] = trial.suggest_categorical(name, list(bound[0]))
        elif kind == "int":
            params[name] = trial.suggest_int(name, *bound)
        else:
            params[name] = trial.suggest_float(name, bound[0], bound[1], step=bound[2])
    return params


def describe(params):
    bottom = " ".join(str(params[f"bot{tap}"]) for tap in range(design_file.TAPS))
    top = " ".join(str(params[f"top{tap}"]) for tap in range(design_file.TAPS))
    return (f"Ra {params['ra_percent']} %, K {params['k']:g}, fine {params['fine_width_um']} um, bottom units {bottom}, top units {top}, "
            f"fine switch {params['fine_n_w_um']:g} um, output switch {params['out_n_w_um']:g} um")


# Nets of the top cell that the layout routes, which the sizing
# estimate gives size.WIRE_FF of wiring each; OUT gets its own wiring,
# size.OUT_WIRE_FF, beside the output switch's drain.
ROUTED = ("C1", "C2", "C3", "C4", "C5", "C6", "C7", "C8", "FB", "F1", "F2", "F3", "F4", "F5", "F6", "F7", "FT", "X")


def wiring(netlist):
    """The schematic netlists with the sizing estimate's wiring on the routed nets of the top cell, for
    the tran deck. Without it the schematic settled 16 % to 19 % faster than the extracted block."""
    end = ".ends dac6\n"
    if netlist.count(end) != 1:
        raise SickleError("the trial's netlist has no single end of the dac6 subcircuit to add its wiring to")
    lines = ["* Wiring allowance of the refine step's tran deck"]
    lines += [f"CW{net} {net} VSS {size.WIRE_FF:g}f" for net in ROUTED]
    lines.append(f"CWOUT OUT VSS {size.OUT_WIRE_FF:g}f")
    return netlist.replace(end, "\n".join(lines) + "\n" + end)


class Refine:
    """One refine: the starting design, the switch curves, the runner and the scored rows."""

    def __init__(self, spec, design, curves, runner, corners=None, benches=BENCHES, report=print):
        unknown = set(benches) - set(BENCHES)
        if unknown or not benches:
            raise SickleError(f"the refine's decks are {', '.join(BENCHES)}, not {', '.join(sorted(unknown)) or 'none'}")
        self.spec, self.curves, self.runner, self.report = spec, curves, runner, report
        self.corners = tuple(spec.corners if corners is None else corners)
        self.benches = tuple(bench for bench in BENCHES if bench in benches)
        self.rows, self.left_out = scored_rows(spec, self.corners, self.benches)
        if "dc" in self.benches and not DC_DECK.is_file():
            raise SickleError(f"the dc bench {DC_DECK} does not exist")
        self.resistor = kit.resistor()
        # Trials run on the schematic, which holds no wire resistance, so
        # each runs its string as the equations give it; the drawn wiring
        # is taken out of the design that is written (size.compensate_wiring).
        design = size.without_wiring(design)
        self.start = {name: table for name, table in design.items() if name != "refine"}
        self.params = parameters(design)
        self.drawn = {name: dict(table) for name, table in design["switch"].items()}
        self.tallest = size.tallest_fingers(self.drawn)
        self.bounds = ranges(self.params)

        # The output switch's range ends where its drain, drawn in whole
        # finger steps, reaches the c_out allowance.
        kind, low, high, step = self.bounds["out_n_w_um"]
        while high > low and size.c_out_ff(size.resized(self.drawn["out"], high, self.tallest)) > size.c_out_allowed():
            high -= step
        if high < self.params["out_n_w_um"]:
            raise SickleError(f"the output switch of {self.params['out_n_w_um']:g} um already holds more than the "
                              f"c_out allowance of {size.c_out_allowed():g} fF")
        self.bounds["out_n_w_um"] = (kind, low, high, step)
        self.coarse = {"width_um": design["resistor"]["width_um"], "unit_length_um": design["resistor"]["unit_length_um"]}
        self.ra = design["string"]["ra_ohm"]
        self.leak_a = size.out_leakage(curves)
        self.bottom_sweep_ohm = size.worst_resistance(curves, spec.corners, "bot", [0.0, 1.0])

    # ------------------------------------------------------------------
    # A trial's design and its equation figures
    # ------------------------------------------------------------------

    def design(self, params):
        """The design of a trial and its string figures from the equations; the starting design as it is."""
        bottom = [params[f"bot{tap}"] for tap in range(design_file.TAPS)]
        top = [params[f"top{tap}"] for tap in range(design_file.TAPS)]
        ra = self.ra * params["ra_percent"] / 100
        coarse = dict(self.coarse)
        if params["ra_percent"] != 100:
            coarse["unit_length_um"] = self.resistor.length(ra, coarse["width_um"])
        found = size.string_at(self.spec, self.resistor, self.curves, ra, params["k"], coarse,
                               params["fine_width_um"], bottom, top)
        if found is None:
            raise SickleError(f"K {params['k']:g} is under the bound at which r7 is one drawable unit")
        if params == self.params:
            design = {name: copy.deepcopy(table) for name, table in self.start.items() if name != "first_cut"}
        else:
            fine = size.resized(self.drawn["fine"], params["fine_n_w_um"], self.tallest)
            out = size.resized(self.drawn["out"], params["out_n_w_um"], self.tallest)
            design = size.assemble(self.drawn, ra, coarse, found, fine, out, bottom, top)
        return design_file.check(design, "trial design"), found

    def equations(self, design, found):
        """Figures that no deck measures: mismatch sigma, the box and the output switch's leakage."""
        leak = size.out_leak(self.leak_a, design["switch"]["out"], self.drawn["out"])
        width, height = size.box_estimate(design)
        return {"leak.leak_na": leak * 1e9, "dac6.area_um2": width * height,
                "inl_sigma": found["inl_sigma"], "dnl_sigma": found["dnl_sigma"]}

    def rules(self, design, figures):
        """Refuses a trial that breaks a sizing rule held by a project row of the sign-off: the output
        switch's leakage and drain capacitance, and the widest bottom group over the tap sweep."""
        if figures["leak.leak_na"] > size.OUT_LEAK_BUDGET_A * 1e9:
            raise SickleError(f"the output switch leaks {figures['leak.leak_na']:.2f} nA at ff and 85 C, over the "
                              f"{size.OUT_LEAK_BUDGET_A * 1e9:g} nA that sizing allows")
        c_out = size.c_out_ff(design["switch"]["out"])
        if c_out > size.c_out_allowed():
            raise SickleError(f"OUT holds an estimated {c_out:.1f} fF, over the {size.c_out_allowed():g} fF that sizing allows")
        rb = self.bottom_sweep_ohm / max(design["switch"]["bot"]["per_tap"])
        if rb > size.RB_BUDGET_OHM:
            raise SickleError(f"the widest bottom switch reaches {rb:.0f} ohm over the tap sweep, over the "
                              f"{size.RB_BUDGET_OHM:g} ohm Rb budget")

    def estimates(self, design):
        return size.settling_estimate(self.spec, self.resistor, self.curves, design, size.scales(design, self.drawn),
                                      slowest=SLOWEST)

    # ------------------------------------------------------------------
    # Decks of a trial
    # ------------------------------------------------------------------

    def decks(self, number, design, estimates):
        """(corner, bench, deck) of every run of a trial."""
        netlist = "\n".join(cell.schematic for cell in registry(design, f"refine trial {number}"))
        wired = wiring(netlist)
        dc_body = DC_DECK.read_text().split("\n")
        hold = build.hold_for(max(figures["settle_ns"] for figures in estimates.values()))
        found = []
        for corner in self.corners:
            models = [*characterise.models(corner), f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}"]
            for bench in self.benches:
                if bench == "dc":
                    head, body = [*models, netlist], dc_body
                else:
                    head = [*models, wired]
                    codes = estimates[corner.name]["slowest"]
                    sequence = [code for slow in codes for code in (settling.far(slow), slow)]
                    body = build.tran_bench(design, source=f"refine trial {number}", codes=sequence,
                                            hold=hold).split("\n")
                title = f"* DAC6 {bench} deck of refine trial {number} at {corner.name}"
                lines = [line for line in body[1:] if not line.startswith(".param vdd=")]
                found.append((corner, bench, "\n".join([title, *head, *lines])))
        return found

    def measure(self, corner, bench, folder, estimates):
        """The figures of one finished run, read by the benches' own definitions."""
        factor = self.resistor.card_factor(corner.temp, corner.res)
        if bench == "dc":
            result = linearity.figures(linearity.read_sweep(folder / OUTPUTS[bench]), factor)
            return {f"dc.{name}": result[name] for name in ("inl_lsb", "dnl_lsb", "missing_codes", "idd_ua", "idd_tc_ua")}
        times = settling.code_times(settling.read_wave(folder / OUTPUTS[bench]))
        codes = estimates[corner.name]["slowest"]
        absent = [code for code in codes if code not in times]
        if absent:
            raise SickleError(f"the tran deck at {corner.name} gave no settling time of code "
                              f"{', '.join(map(str, absent))}")
        slowest = settling.worst({code: times[code] for code in codes})
        return {"tran.settle_ns": times[slowest] * 1e9, "tran.settle_tc_ns": times[slowest] * max(1.0, factor) * 1e9,
                "tran.settle_code": slowest}

    def run(self, number, corner, bench, deck, estimates):
        run = self.runner.run(deck, f"trial{number}_{bench}_{corner.name}", [OUTPUTS[bench]])
        return self.measure(corner, bench, run.folder, estimates)

    def runs_per_trial(self):
        return len(self.corners) * len(self.benches)

    # ------------------------------------------------------------------
    # One trial
    # ------------------------------------------------------------------

    def evaluate(self, number, params, done=lambda: None):
        """Builds, runs and scores one trial; a failed run or figure fails the trial, never the refine."""
        trial = Trial(number, dict(params))
        start = time.monotonic()
        try:
            trial.design, found = self.design(params)
            trial.estimates = self.estimates(trial.design)
            equations = self.equations(trial.design, found)
            self.rules(trial.design, equations)
            jobs = self.decks(number, trial.design, trial.estimates)
        except SickleError as error:
            trial.score = failed(str(error))
            for _ in range(self.runs_per_trial()):
                done()
            return trial

        figures = {corner.name: dict(equations) for corner in self.corners}
        reasons = []
        with concurrent.futures.ThreadPoolExecutor(max_workers=self.runner.workers) as pool:
            futures = [(corner, bench, pool.submit(self.run, number, corner, bench, deck, trial.estimates))
                       for corner, bench, deck in jobs]
            for corner, bench, future in futures:
                try:
                    figures[corner.name].update(future.result())
                except SickleError as error:
                    reasons.append(f"{bench} at {corner.name}: {error}")
                done()
        for values in figures.values():
            for key, sigma in SAMPLED.items():
                if key in values:
                    values[key + SIGMA] = values[key] + size.SIGMA_AIM * values[sigma]
        trial.figures = figures
        trial.score = failed(reasons[0]) if reasons else score(self.rows, figures)
        trial.seconds = time.monotonic() - start
        return trial

    # ------------------------------------------------------------------
    # The search
    # ------------------------------------------------------------------

    def search(self, trials, seed, progress=True):
        """Exactly `trials` trials of optuna's TPE sampler with `seed`; the first is the starting design."""
        if isinstance(trials, bool) or not isinstance(trials, int) or trials < 1:
            raise SickleError(f"the number of trials must be a whole number of 1 or more, not {trials!r}")
        if isinstance(seed, bool) or not isinstance(seed, int):
            raise SickleError(f"the seed must be a whole number, not {seed!r}")
        optuna.logging.set_verbosity(optuna.logging.WARNING)
        study = optuna.create_study(direction="maximize", sampler=optuna.samplers.TPESampler(seed=seed))
        study.enqueue_trial(self.params)
        found = []
        bar = tqdm(total=trials * self.runs_per_trial(), unit="run", disable=not progress, dynamic_ncols=True)

        def objective(trial):
            params = suggest(trial, self.bounds)
            bar.set_description(f"trial {trial.number + 1}/{trials}")
            result = self.evaluate(trial.number, params, done=lambda: bar.update(1))
            found.append(result)
            chosen = best(found)
            bar.set_postfix_str(f"best {chosen.score.binding:.4f} (trial {chosen.number})")
            if result.score.failed:
                line = f"trial {result.number}: failed, {result.score.reason}"
            else:
                line = (f"trial {result.number}: smallest binding margin {result.score.binding:.4f} "
                        f"({result.score.binding_at}), {result.seconds:.0f} s")
            (bar.write if progress else self.report)(line)
            return result.score.binding

        try:
            study.optimize(objective, n_trials=trials)
        finally:
            bar.close()
        if len(found) != trials:
            raise SickleError(f"optuna ran {len(found)} trials where {trials} were asked for")
        return found

# ==================================================================
# Trials report
# ==================================================================


def worst_figures(refine, trial):
    """The figure of each scored row at its worst corner, by row name."""
    found = {}
    for scored in refine.rows:
        values = [trial.figures.get(corner, {}).get(scored.key) for corner in scored.corners]
        values = [value for value in values if isinstance(value, (int, float))]
        if not values:
            found[scored.row.name] = ""
            continue
        worst = min(values, key=lambda value: margin(scored.row, value) if margin(scored.row, value) is not None
                    else math.inf)
        found[scored.row.name] = f"{worst:.6g}"
    return found


def report_rows(refine, trials):
    names = list(refine.params)
    rows = []
    for trial in trials:
        row = {"trial": trial.number}
        for name in names:
            row[name] = trial.params[name]
        row.update(worst_figures(refine, trial))
        score = trial.score
        row.update(binding_margin="-inf" if score.failed else f"{score.binding:.6f}", binding_at=score.binding_at,
                   stretch_margin="" if score.failed or score.stretch == math.inf else f"{score.stretch:.6f}",
                   stretch_at=score.stretch_at, failed=score.reason, seconds=f"{trial.seconds:.1f}")
        rows.append(row)
    return rows


def write_report(path, refine, trials, command):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    rows = report_rows(refine, trials)
    with open(path, "w", newline="") as out:
        out.write(f"# generated by `{command}`; one line a trial, each row's figure at its worst corner\n")
        writer = csv.DictWriter(out, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    return path

# ==================================================================
# Margins of a signoff run
# ==================================================================


def run_margins(run, rows):
    """{row: (margin, where, value)} of each of the given rows in a signoff run's spec/values.csv, at its
    worst corner or sample, and the name of the row of the smallest margin. A row that the run does not
    hold, or holds unmeasured anywhere, fails."""
    from . import datasheet
    found = datasheet.values(run)
    margins = {}
    for row in rows:
        entries = [(where, value) for name, where, value, _ in found if name == row.name]
        if not entries:
            raise SickleError(f"{run}: the run holds no figure of row {row.name}")
        unmeasured = [where for where, value in entries if value is None]
        if unmeasured:
            raise SickleError(f"{run}: row {row.name} is not measured at {', '.join(unmeasured)}")
        scored = []
        for where, value in entries:
            share = margin(row, value)
            scored.append((math.inf if share is None else share, where, value))
        margins[row.name] = min(scored, key=lambda item: item[0])
    return margins, min(margins, key=lambda name: margins[name][0])


# ==================================================================
# Design file record
# ==================================================================

NAMES = {"dc.inl_lsb": "inl_lsb", "dc.dnl_lsb": "dnl_lsb", "dc.missing_codes": "missing_codes", "dc.idd_ua": "idd_ua",
         "dc.idd_tc_ua": "idd_tc_ua", "tran.settle_ns": "settle_ns", "tran.settle_tc_ns": "settle_tc_ns",
         "tran.settle_code": "settle_code", "dc.inl_lsb" + SIGMA: "inl_5sigma_lsb",
         "dc.dnl_lsb" + SIGMA: "dnl_5sigma_lsb", "inl_sigma": "inl_sigma_lsb", "dnl_sigma": "dnl_sigma_lsb",
         "leak.leak_na": "leak_na", "dac6.area_um2": "area_um2"}


def record(refine, chosen, seed, trials, workers, report):
    score = chosen.score
    found = {"seed": seed, "trials": trials, "workers": workers, "corners": [corner.name for corner in refine.corners],
             "decks": list(refine.benches), "chosen_trial": chosen.number, "ra_percent": chosen.params["ra_percent"],
             "k": chosen.params["k"],
             "score": score.binding, "score_at": score.binding_at}
    if score.stretch != math.inf:
        found.update(stretch_margin=score.stretch, stretch_at=score.stretch_at)
    found.update(report=str(report), left_out=[f"{name}: {reason}" for name, reason in refine.left_out])
    found["corner"] = {name: {NAMES[key]: value for key, value in values.items() if key in NAMES}
                       for name, values in chosen.figures.items()}
    found["settle"] = size.recorded(chosen.estimates)
    return found


def main(spec_path, design_path, curves_path, trials, seed, workers, folder="build/refine", report_path=None,
         corners=None, benches=BENCHES, progress=True):
    spec = spec_file.load(spec_path)
    design = design_file.load(design_path)
    curves = characterise.read(curves_path, spec)
    chosen_corners = None if corners is None else [spec.corner(name) for name in corners]
    # The schematic netlists give multi-finger devices by nf, which the
    # kit's cards evaluate only in HSPICE compatibility mode: without it
    # an nfet_01v8 of 6 um in 4 fingers solves to NaN everywhere.
    runner = Runner(folder, workers, init=SPICEINIT, failed=BENCH_FAILED)
    refine = Refine(spec, design, curves, runner, chosen_corners, benches)
    command = f"sickle-tap refine --trials {trials} --seed {seed} --workers {workers}"
    report_path = Path(report_path or Path(design_path).with_name("refine_trials.csv"))
    print(f"refine: {trials} trials from {describe(refine.params)}, {refine.runs_per_trial()} runs a trial, "
          f"{runner.workers} at once", flush=True)
    for name, reason in refine.left_out:
        print(f"refine: row {name} is not scored, because {reason}", flush=True)

    found = refine.search(trials, seed, progress)
    write_report(report_path, refine, found, command)
    chosen = best(found)
    print(f"refine: wrote {report_path}", flush=True)
    if chosen.score.failed or chosen.score.binding < 0:
        raise SickleError(f"no trial of {trials} meets every binding row (best: trial {chosen.number}, "
                          f"{chosen.score.reason or chosen.score.binding_at}); {design_path} is left as it stands")
    refined, _ = size.compensate_wiring(chosen.design, refine.resistor)
    if "first_cut" in design:
        refined["first_cut"] = design["first_cut"]
    refined["refine"] = record(refine, chosen, seed, trials, runner.workers, report_path)
    design_file.write(design_path, refined, command)
    print(f"refine: trial {chosen.number} ({describe(chosen.params)}) has the smallest binding margin "
          f"{chosen.score.binding:.4f} at {chosen.score.binding_at}; wrote {design_path}", flush=True)
    return chosen, found
