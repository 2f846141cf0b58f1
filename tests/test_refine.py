# ------------------------------------------------------------------
# test_refine.py   refine step: scoring, trials and reproducibility
# ------------------------------------------------------------------
import concurrent.futures
import copy
import math
import shutil

import pytest

from conftest import CASES, SPEC
from sickle_tap import SickleError, spec as spec_file
from sickle_tap.dac6 import characterise, design as design_file, divider, refine, size
from sickle_tap.runner import Run, RunFailed
from sickle_tap.spec import Row

# The design file of commit 3e7b975, the curves of its switch cells and
# a dc sweep of its schematic at tt, written by the refine step's dc
# deck
START = CASES / "design_3e7b975.toml"
CURVES = CASES / "switches_3e7b975.json"
SWEEP = CASES / "dc_schematic_tt.txt"


def row(name, limit, stretch=False, samples=0):
    return Row(name, f"dc.{name}", max=limit, stretch=stretch, samples=samples)


def scored(*rows, corners=("tt",)):
    return [refine.Scored(item, item.figure, corners) for item in rows]


def trial(number, score):
    return refine.Trial(number, {}, score=score)


BINDING = row("inl_lsb", 0.5)
STRETCH = row("inl200_lsb", 0.25, stretch=True)
SECOND = row("dnl_lsb", 0.25)

# ==================================================================
# Margins
# ==================================================================


def test_a_figure_just_past_its_limit_has_a_negative_margin():
    assert refine.margin(BINDING, 0.5001) < 0 < refine.margin(BINDING, 0.4999)
    low = Row("gain", "ac.gain", min=50.0)
    assert refine.margin(low, 49.99) < 0 < refine.margin(low, 50.01)


def test_a_zero_limit_has_no_share_when_met_and_its_count_when_missed():
    missing = Row("missing_codes", "dc.missing_codes", max=0)
    assert refine.margin(missing, 0) is None
    assert refine.margin(missing, 1) == -1
    assert refine.margin(missing, 3) == -3


def test_the_margin_is_a_share_of_the_limit():
    assert refine.margin(BINDING, 0.4) == pytest.approx(0.2)
    assert refine.margin(SECOND, 0.2) == pytest.approx(0.2)

# ==================================================================
# Scores
# ==================================================================


def test_the_smallest_binding_margin_is_the_score():
    found = refine.score(scored(BINDING, SECOND), {"tt": {"dc.inl_lsb": 0.1, "dc.dnl_lsb": 0.2}})
    assert found.binding == pytest.approx(0.2) and found.binding_at == "dnl_lsb at tt"
    found = refine.score(scored(BINDING, SECOND), {"tt": {"dc.inl_lsb": 0.45, "dc.dnl_lsb": 0.05}})
    assert found.binding == pytest.approx(0.1) and found.binding_at == "inl_lsb at tt"


def test_the_worst_corner_sets_the_score():
    rows = scored(BINDING, corners=("tt", "ss_cold"))
    for first, second in ((0.1, 0.3), (0.3, 0.1)):
        found = refine.score(rows, {"tt": {"dc.inl_lsb": first}, "ss_cold": {"dc.inl_lsb": second}})
        assert found.binding == pytest.approx(0.4)
        assert found.binding_at == ("ss_cold" if second > first else "tt").join(("inl_lsb at ", ""))


def test_a_binding_margin_beats_a_stretch_margin_in_either_order():
    # One trial meets the stretch row with a thin binding margin, the
    # other misses the stretch row with a wide binding margin
    rows = scored(BINDING, STRETCH)
    wide = refine.score(rows, {"tt": {"dc.inl_lsb": 0.1, "dc.inl200_lsb": 0.4}})
    thin = refine.score(rows, {"tt": {"dc.inl_lsb": 0.45, "dc.inl200_lsb": 0.01}})
    assert wide.stretch < 0 < thin.stretch
    for order in ((wide, thin), (thin, wide)):
        trials = [trial(number, found) for number, found in enumerate(order)]
        assert refine.best(trials).score is wide


def test_unequal_smallest_margins_in_either_order():
    rows = scored(BINDING, SECOND)
    better = refine.score(rows, {"tt": {"dc.inl_lsb": 0.2, "dc.dnl_lsb": 0.1}})
    worse = refine.score(rows, {"tt": {"dc.inl_lsb": 0.1, "dc.dnl_lsb": 0.15}})
    assert better.binding > worse.binding
    for order in ((better, worse), (worse, better)):
        assert refine.best([trial(number, found) for number, found in enumerate(order)]).score is better


def test_stretch_rows_break_a_tie_only_when_every_binding_row_is_met():
    rows = scored(BINDING, STRETCH)
    plain = refine.score(rows, {"tt": {"dc.inl_lsb": 0.3, "dc.inl200_lsb": 0.3}})
    stretched = refine.score(rows, {"tt": {"dc.inl_lsb": 0.3, "dc.inl200_lsb": 0.1}})
    for order in ((plain, stretched), (stretched, plain)):
        assert refine.best([trial(number, found) for number, found in enumerate(order)]).score is stretched

    # Both miss the binding row by the same amount: the stretch row
    # decides nothing and the earlier trial stands
    plain = refine.score(rows, {"tt": {"dc.inl_lsb": 0.6, "dc.inl200_lsb": 0.3}})
    stretched = refine.score(rows, {"tt": {"dc.inl_lsb": 0.6, "dc.inl200_lsb": 0.1}})
    for order in ((plain, stretched), (stretched, plain)):
        assert refine.best([trial(number, found) for number, found in enumerate(order)]).number == 0


def test_a_trial_with_a_missing_figure_never_wins():
    rows = scored(BINDING, SECOND)
    missing = refine.score(rows, {"tt": {"dc.inl_lsb": 0.01}})
    assert missing.failed and "dnl_lsb" in missing.reason
    poor = refine.score(rows, {"tt": {"dc.inl_lsb": 2.0, "dc.dnl_lsb": 3.0}})
    assert poor.binding < -5
    for order in ((missing, poor), (poor, missing)):
        assert refine.best([trial(number, found) for number, found in enumerate(order)]).score is poor


@pytest.mark.parametrize("value", [None, math.nan, math.inf, "0.1", True])
def test_a_figure_that_is_no_finite_number_fails_the_trial(value):
    assert refine.score(scored(BINDING), {"tt": {"dc.inl_lsb": value}}).failed


def test_a_row_the_refine_cannot_measure_is_refused(tmp_path):
    text = SPEC.read_text() + '\n[[spec]]\nname = "gain"\nfigure = "ac.gain_db"\nmin = 50\n'
    path = tmp_path / "limits.toml"
    path.write_text(text)
    spec = spec_file.load(path)
    with pytest.raises(SickleError, match="row gain: the refine step has no measure of ac.gain_db"):
        refine.scored_rows(spec, spec.corners)

def test_a_row_at_vp_the_decks_do_not_set_is_left_out_with_its_reason():
    spec = spec_file.load(SPEC)
    rows, left = refine.scored_rows(spec, spec.corners)
    scored_names = {entry.row.name for entry in rows}
    assert {"dnl", "inl", "settling_tc"} <= scored_names
    assert not scored_names & {"dnl_vp18", "missing_codes_vp18", "inl_vp18", "settling_tc_vp18"}
    reasons = dict(left)
    assert reasons["dnl_vp18"] == "it holds VP at 1.8 V, and the refine's decks hold VP at VDD"
    assert "leakage" in scored_names


# ==================================================================
# Trials on a stand-in runner
# ==================================================================


class Stand:
    """A runner that writes a given dc sweep, or fails the runs that `fails` names."""

    workers = 1

    def __init__(self, folder, sweep, fails=()):
        self.folder, self.sweep, self.fails, self.names = folder, sweep, fails, []

    def run(self, deck, name, outputs=()):
        self.names.append(name)
        if any(name.startswith(prefix) for prefix in self.fails):
            raise RunFailed(f"ngspice failed on {name}: stand-in failure")
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / "dc.txt").write_text(self.sweep)
        return Run(self.folder, "", 0.0)


@pytest.fixture
def typical(spec):
    return spec_file.Spec(spec.path, spec.kit, spec.corners, spec.rows)


def stand_refine(spec, tmp_path, sweep=None, fails=()):
    runner = Stand(tmp_path / "runs", SWEEP.read_text() if sweep is None else sweep, fails)
    return refine.Refine(spec, design_file.load(START), characterise.read(CURVES, spec), runner, [spec.corner("tt")],
                         ("dc",), report=lambda line: None)


def test_a_trial_scores_the_dc_rows_at_its_corner(spec, tmp_path):
    stand = stand_refine(spec, tmp_path)
    found = stand.evaluate(0, stand.params)
    assert not found.score.failed, found.score.reason
    figures = found.figures["tt"]
    assert figures["dc.inl_lsb"] == pytest.approx(0.0343, abs=1e-4)
    assert figures["dc.inl_lsb+5sigma"] == pytest.approx(figures["dc.inl_lsb"] + 5 * figures["inl_sigma"])
    assert stand.runner.names == ["trial0_dc_tt"]
    names = {item.row.name for item in stand.rows}
    assert {"dnl", "dnl_mc", "inl", "inl_mc", "idd", "idd_tc", "missing_codes", "leakage", "area"} <= names
    assert not names & {"settling", "settling_tc", "prediction", "model"}


def test_a_garbled_line_of_a_sweep_fails_that_trial(spec, tmp_path):
    lines = SWEEP.read_text().split("\n")
    lines[20] = lines[20].replace("e-", "x-", 1)
    stand = stand_refine(spec, tmp_path, "\n".join(lines))
    found = stand.evaluate(0, stand.params)
    assert found.score.failed and "line 21" in found.score.reason and "not a row of numbers" in found.score.reason


def test_a_failed_run_scores_minus_infinity_and_the_search_goes_on(spec, tmp_path):
    stand = stand_refine(spec, tmp_path, fails=("trial1_",))
    trials = stand.search(3, seed=5, progress=False)
    assert stand.runner.names == ["trial0_dc_tt", "trial1_dc_tt", "trial2_dc_tt"]
    assert [item.number for item in trials] == [0, 1, 2]
    assert trials[1].score.failed and trials[1].score.binding == -math.inf
    assert "stand-in failure" in trials[1].score.reason
    assert not trials[0].score.failed and "trial2_dc_tt" in stand.runner.names
    assert refine.best(trials).number != 1


def test_a_trial_under_the_k_bound_fails_with_its_reason(spec, tmp_path):
    stand = stand_refine(spec, tmp_path)
    params = dict(stand.params, k=7.0)
    found = stand.evaluate(4, params)
    assert found.score.failed and "under the bound" in found.score.reason
    assert stand.runner.names == []


def test_the_first_trial_is_the_design_as_it_stands(spec, tmp_path):
    stand = stand_refine(spec, tmp_path)
    committed = design_file.load(START)
    design, _ = stand.design(stand.params)
    for table in ("resistor", "fine", "string", "switch", "logic"):
        assert design[table] == committed[table]
    for name, (kind, *bound) in refine.ranges(stand.params).items():
        value = stand.params[name]
        assert value in bound[0] if kind == "choice" else bound[0] <= value <= bound[1], name


def test_each_tap_count_keeps_within_its_range():
    start = refine.parameters(design_file.load(START))
    bounds = refine.ranges(dict(start, bot0=1, top4=19))
    assert bounds["bot0"] == ("int", 1, 2)
    assert bounds["top4"] == ("int", 9, 24)


def test_a_trial_runs_both_decks_at_every_corner_of_the_table(spec, tmp_path):
    # The full refine's corner list is the specification table's
    runner = Stand(tmp_path / "runs", SWEEP.read_text())
    full = refine.Refine(spec, design_file.load(START), characterise.read(CURVES, spec), runner)
    assert [corner.name for corner in full.corners] == [corner.name for corner in spec.corners]
    design, _ = full.design(full.params)
    decks = full.decks(0, design, full.estimates(design))
    assert [(corner.name, bench) for corner, bench, _ in decks] == [
        (corner.name, bench) for corner in spec.corners for bench in ("dc", "tran")]
    tran = [deck for corner, bench, deck in decks if bench == "tran" and corner.name == "ss_cold"][0]
    assert ".temp -40" in tran and ".param vdd=1.62" in tran and ".subckt dac6 " in tran

    # Only the tran deck carries the wiring allowance, inside the top cell
    dc = [deck for corner, bench, deck in decks if bench == "dc" and corner.name == "ss_cold"][0]
    assert "CW" not in dc
    top = tran[tran.index(".subckt dac6 "):tran.index(".ends dac6\n")]
    assert "CWC1 C1 VSS 40f" in top and "CWFB FB VSS 40f" in top and "CWX X VSS 40f" in top
    assert "CWOUT OUT VSS 8.3f" in top and top.count("\nCW") == 19


def test_wiring_needs_one_top_cell():
    with pytest.raises(SickleError, match="no single end of the dac6 subcircuit"):
        refine.wiring(".subckt dac6_rarray A B\n.ends dac6_rarray\n")


@pytest.mark.parametrize("trials", [0, -2, 1.5, True])
def test_a_count_of_trials_that_is_no_whole_number_fails(spec, tmp_path, trials):
    with pytest.raises(SickleError, match="number of trials"):
        stand_refine(spec, tmp_path).search(trials, seed=1, progress=False)

# ==================================================================
# Whole refine in ngspice
# ==================================================================


def test_three_trials_give_the_same_best_trial_twice(spec, tmp_path):
    # A dc-only objective at tt with one worker keeps this within the
    # CI budget; every other corner and the tran deck run the same way.
    # The two searches run side by side, each in its own folders.
    curves = tmp_path / "switches.json"
    shutil.copy(CURVES, curves)

    def search(attempt):
        design = tmp_path / attempt / "design.toml"
        design.parent.mkdir()
        shutil.copy(START, design)
        found, trials = refine.main(SPEC, design, curves, 3, 7, 1, folder=tmp_path / attempt / "runs",
                                    corners=["tt"], benches=("dc",), progress=False)
        return design, found, trials

    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        searches = list(pool.map(search, ("first", "second")))
    chosen = []
    for design, found, trials in searches:
        assert len(trials) == 3 and all(not item.score.failed for item in trials)
        assert (design.parent / "refine_trials.csv").read_text().count("\n") == 5
        written = design_file.load(design)
        assert written["refine"]["chosen_trial"] == found.number and written["refine"]["seed"] == 7
        chosen.append((found.number, found.params, found.score.binding, written["string"], written["switch"]))
    assert chosen[0] == chosen[1]


# ==================================================================
# Sizing rules of a trial
# ==================================================================


def test_a_trial_past_a_sizing_rule_is_refused(spec, tmp_path):
    stand = stand_refine(spec, tmp_path)
    design, found = stand.design(stand.params)
    figures = stand.equations(design, found)
    stand.rules(design, figures)

    # Output leakage at ff and 85 C against the 5 nA budget
    with pytest.raises(SickleError, match="leaks 5.01 nA"):
        stand.rules(design, dict(figures, **{"leak.leak_na": 5.01}))
    stand.rules(design, dict(figures, **{"leak.leak_na": 4.99}))

    # OUT's drain and wiring against 80 % of the c_out row, the pfet at
    # twice the nfet: 0.7 fF/um x 3 W + 8.3 fF
    out = design["switch"]["out"]
    for width, refused in ((15.0, False), (15.2, True)):
        wide = copy.deepcopy(design)
        wide["switch"]["out"].update(n_w_um=width, p_w_um=2 * width)
        c_out = divider.JUNCTION_F_PER_UM * 3 * width * 1e15 + 8.3
        assert (c_out > 40.0) == refused
        if refused:
            with pytest.raises(SickleError, match=f"{c_out:.1f} fF, over the 40 fF"):
                stand.rules(wide, figures)
        else:
            stand.rules(wide, figures)
    assert out["n_w_um"] == 12.0

    # The widest bottom group over the tap sweep against the Rb budget
    sweep = size.worst_resistance(stand.curves, spec.corners, "bot", [0.0, 1.0])
    narrow = copy.deepcopy(design)
    units = math.ceil(sweep / 3000.0)
    narrow["switch"]["bot"]["per_tap"] = [1] * 7 + [units]
    stand.rules(narrow, figures)
    narrow["switch"]["bot"]["per_tap"] = [1] * 7 + [units - 1]
    with pytest.raises(SickleError, match="3000 ohm Rb budget"):
        stand.rules(narrow, figures)


def test_the_output_switch_range_ends_at_the_c_out_allowance(spec, tmp_path):
    # The 12 um switch is drawn in 4 fingers, so 14.5 um is drawn as
    # 16 um, whose drain and wiring come to 41.9 fF against 40 fF
    stand = stand_refine(spec, tmp_path)
    kind, low, high, step = stand.bounds["out_n_w_um"]
    assert (kind, low, high, step) == ("float", 6.0, 14.0, 0.5)
    for width, drawn in ((14.0, 14.0), (14.5, 16.0)):
        table = size.resized(stand.drawn["out"], width, stand.tallest)
        assert table["n_w_um"] == drawn
        assert (size.c_out_ff(table) > size.c_out_allowed()) == (width > high)


# ==================================================================
# Margins of a signoff run
# ==================================================================

HELD = {"dnl": 0.1, "dnl_mc": 0.1, "missing_codes": 0, "inl": 0.2, "inl_mc": 0.2, "idd": 20.0, "idd_tc": 20.0,
        "settling": 500.0, "settling_tc": 600.0, "leakage": 1.0, "area": 18000.0, "prediction": 0.01, "model": 0.01,
        "dnl_vp18": 0.1, "missing_codes_vp18": 0, "inl_vp18": 0.2, "settling_tc_vp18": 600.0}


def values_file(folder, figures, extra=()):
    lines = ["row,where,value,unit,netlist"]
    lines += [f"{name},tt,{value},,extracted" for name, value in figures.items()]
    lines += list(extra)
    (folder / "spec").mkdir(parents=True, exist_ok=True)
    (folder / "spec" / "values.csv").write_text("\n".join(lines) + "\n")
    return folder


def test_the_smallest_margin_of_a_run_in_either_order(spec, tmp_path):
    for first, second in ((0.15, 0.2), (0.2, 0.15)):
        run = values_file(tmp_path / f"{first}", dict(HELD, dnl=first, dnl_mc=second))
        margins, name = refine.run_margins(run, spec.binding())
        assert name == ("dnl" if first > second else "dnl_mc")
        assert margins[name][0] == pytest.approx(0.2)
    assert margins["missing_codes"][0] == math.inf


def test_a_run_just_past_a_limit_has_a_negative_margin(spec, tmp_path):
    run = values_file(tmp_path, HELD, ["inl_mc,tt sample 3,0.5001,LSB,extracted", "inl_mc,tt sample 4,0.4,LSB,extracted"])
    margins, name = refine.run_margins(run, spec.binding())
    assert name == "inl_mc" and margins["inl_mc"][1] == "tt sample 3" and margins["inl_mc"][0] < 0
    run = values_file(tmp_path / "missing", dict(HELD, missing_codes=1))
    assert refine.run_margins(run, spec.binding())[1] == "missing_codes"


def test_a_run_without_a_row_or_its_value_fails(spec, tmp_path):
    held = dict(HELD)
    del held["leakage"]
    with pytest.raises(SickleError, match="no figure of row leakage"):
        refine.run_margins(values_file(tmp_path / "absent", held), spec.binding())
    with pytest.raises(SickleError, match="row leakage is not measured at tt"):
        refine.run_margins(values_file(tmp_path / "empty", held, ["leakage,tt,,nA,extracted"]), spec.binding())
    with pytest.raises(SickleError, match="is not a number"):
        refine.run_margins(values_file(tmp_path / "garbled", held, ["leakage,tt,1.2.3,nA,extracted"]), spec.binding())
