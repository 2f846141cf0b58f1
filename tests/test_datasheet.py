# ------------------------------------------------------------------
# test_datasheet.py   datasheet tables and plots from a run folder
# ------------------------------------------------------------------
import pytest

from sickle_tap import SickleError
from sickle_tap.dac6 import datasheet

from conftest import ROOT
import test_linearity
import test_settling

LIMITS = ROOT / "signoff" / "dac6.limits.toml"
CONFIG = ROOT / "signoff" / "dac6.toml"
HEADER = "row,where,value,unit,netlist\n"
CORNERS = ("tt", "ss_cold", "ff_hot", "ss_cold_lowres")


def run_folder(tmp_path, lines, settle_tc=True):
    if settle_tc:
        lines = [*lines, "settling_tc,ss_cold,760.0,ns,layout"]
    run = tmp_path / "run"
    (run / "spec").mkdir(parents=True)
    (run / "spec" / "values.csv").write_text(HEADER + "".join(line + "\n" for line in lines))
    for corner in CORNERS:
        for suffix in ("", "_vp_1.8"):
            folder = run / "spec" / "dc" / f"{corner}{suffix}"
            folder.mkdir(parents=True)
            test_linearity.write(folder, test_linearity.columns())
    folder = run / "spec" / "tran" / "ss_cold"
    folder.mkdir(parents=True)
    test_settling.write(folder, test_settling.waveform(taus={43: 120e-9}))
    return run


def test_values_refused_when_missing_or_garbled(tmp_path):
    with pytest.raises(SickleError, match="does not exist"):
        datasheet.values(tmp_path)
    (tmp_path / "spec").mkdir()
    path = tmp_path / "spec" / "values.csv"
    for text, message in (("row,where,value\n", "header"), (HEADER + "dnl,tt,0.1,LSB\n", "4 fields"),
                          (HEADER + "dnl,tt,0.1x,LSB,layout\n", "not a number"),
                          (HEADER + "dnl,tt,nan,LSB,layout\n", "not a finite")):
        path.write_text(text)
        with pytest.raises(SickleError, match=message):
            datasheet.values(tmp_path)


@pytest.mark.parametrize("first, second", [(0.2, 0.1), (0.1, 0.2)])
def test_worst_in_both_orders(first, second):
    found = [("tt sample 1", first), ("tt sample 2", second)]
    assert datasheet.worst(found, {"max": 0.5}) == (0.2, "tt sample 1" if first > second else "tt sample 2")
    assert datasheet.worst(found, {"min": 0.05}) == (0.1, "tt sample 2" if first > second else "tt sample 1")


def test_margin_and_status_by_hand():
    assert datasheet.margin(18.29, {"max": 25}) == pytest.approx(0.2684, abs=1e-4)
    assert datasheet.margin(1265, {"max": 1000}) == pytest.approx(-0.265)
    assert datasheet.margin(0.9, {"min": 1.0}) == pytest.approx(-0.1)
    assert datasheet.margin(0, {"max": 0}) is None
    assert datasheet.status(1000.0, {"max": 1000}) == "met"
    assert datasheet.status(1000.1, {"max": 1000}) == "missed"
    assert datasheet.status(None, {"max": 1000}) == "not measured"


def test_characteristics_per_corner(tmp_path):
    found = datasheet.values(run_folder(tmp_path, [
        "inl_mc,tt sample 1,0.09,LSB,layout", "inl_mc,tt sample 2,0.11,LSB,layout",
        "leakage,ff_hot temp=85,0.37,nA,layout", "leakage,tt temp=85,0.1,nA,layout"]))
    spec, rows = datasheet.rows(LIMITS, CONFIG)
    corners, lines = datasheet.characteristics(found, spec, rows)
    assert corners == list(CORNERS)
    by_name = {line["name"]: line for line in lines}
    assert by_name["inl_mc"]["corners"]["tt"] == 0.11
    assert by_name["leakage"]["corners"] == {"tt": 0.1, "ss_cold": None, "ff_hot": 0.37, "ss_cold_lowres": None}
    assert by_name["leakage"]["where"] == "ff_hot temp=85"
    assert by_name["model"]["status"] == "not measured"
    assert by_name["sw_rb"]["bounds"]["own"] and not by_name["inl"]["bounds"]["own"]


def test_document_and_plots_written(tmp_path):
    run = run_folder(tmp_path, ["settling,ss_cold,640.0,ns,layout", "settling,tt,300.0,ns,layout",
                                "dnl,tt,0.3,LSB,layout"])
    output, figures = tmp_path / "doc" / "sheet.md", tmp_path / "doc" / "figures"
    figures.parent.mkdir()
    datasheet.main(run, "signoff run at commit abc1234", "at commit abc1234", LIMITS, CONFIG, output, figures,
                   ROOT / "views" / "dac6.va")
    text = output.read_text()
    assert "signoff run at commit abc1234" in text
    assert "| 0.3 | -20 % | missed |" in text
    assert "The slowest code, 43 at ss_cold" in text
    assert "and in 760 ns with the card's resistance factor at that corner" in text
    assert "leave out the xhigh_po body temperature coefficient" in text
    for name in ("linearity", "linearity_vp18", "settling", "resistance"):
        assert (figures / f"{name}.png").stat().st_size > 1000
        assert f"(figures/{name}.png)" in text


def test_the_layout_picture_may_name_its_own_commit(tmp_path):
    run = run_folder(tmp_path, ["settling,ss_cold,640.0,ns,layout"])
    output, figures = tmp_path / "doc" / "sheet.md", tmp_path / "doc" / "figures"
    figures.parent.mkdir()
    datasheet.main(run, "run", "at commit abc1234", LIMITS, CONFIG, output, figures, ROOT / "views" / "dac6.va",
                   layout="at commit def5678")
    text = output.read_text()
    assert "The plot was drawn at commit abc1234." in text
    assert "from build/gds/dac6.gds, at commit def5678." in text
    with pytest.raises(SickleError, match="--layout"):
        datasheet.main(run, "run", "at commit abc1234", LIMITS, CONFIG, output, figures, ROOT / "views" / "dac6.va",
                       layout=" ")


def test_unnamed_run_or_model_without_table_refused(tmp_path):
    run = run_folder(tmp_path, ["settling,ss_cold,640.0,ns,layout"])
    with pytest.raises(SickleError, match="--label"):
        datasheet.main(run, " ", "at commit abc1234", LIMITS, CONFIG, tmp_path / "sheet.md", tmp_path / "figures")
    with pytest.raises(SickleError, match="--pictures"):
        datasheet.main(run, "run", "", LIMITS, CONFIG, tmp_path / "sheet.md", tmp_path / "figures")
    bare = tmp_path / "bare.va"
    bare.write_text("module dac6_va;\nendmodule\n")
    with pytest.raises(SickleError, match="write it again"):
        datasheet.main(run, "run", "at commit abc1234", LIMITS, CONFIG, tmp_path / "sheet.md", tmp_path / "figures",
                       bare)


def test_the_rc_run_adds_its_dc_rows(tmp_path):
    run = run_folder(tmp_path, ["settling,ss_cold,640.0,ns,layout"])
    rc = tmp_path / "rc"
    (rc / "spec").mkdir(parents=True)
    (rc / "spec" / "values.csv").write_text(HEADER + "inl,tt,0.031,LSB,layout\ninl,ss_cold,0.072,LSB,layout\n"
                                            "prediction_rc,tt,0.009,LSB,layout\n")
    output, figures = tmp_path / "doc" / "sheet.md", tmp_path / "doc" / "figures"
    figures.parent.mkdir()
    datasheet.main(run, "run", "at commit abc1234", LIMITS, CONFIG, output, figures, ROOT / "views" / "dac6.va",
                   rc=rc, rc_label="rc run at commit abc1234")
    text = output.read_text()
    assert "by the run rc run at commit abc1234" in text
    assert "| 0.031 | 0.072 |  |  | 0.072 | 86 % | met |" in text
    assert "tool's prediction with the drawn wiring (project)" in text

    # Either without the other, or an RC run with no dc figure, is refused
    with pytest.raises(SickleError, match="--rc-label"):
        datasheet.main(run, "run", "at commit abc1234", LIMITS, CONFIG, output, figures, ROOT / "views" / "dac6.va",
                       rc=rc)
    (rc / "spec" / "values.csv").write_text(HEADER + "area,dac6,19715,um2,layout\n")
    with pytest.raises(SickleError, match="no dc row"):
        datasheet.main(run, "run", "at commit abc1234", LIMITS, CONFIG, output, figures, ROOT / "views" / "dac6.va",
                       rc=rc, rc_label="rc run")


@pytest.mark.parametrize("first, second", [(0.10, 0.16), (0.16, 0.10)])
def test_sample_rows_give_worst_mean_and_deviation(tmp_path, first, second):
    lines = [f"inl_mc,tt sample {index + 1},{value},LSB,layout" for index, value in enumerate((first, 0.12, second))]
    lines += ["inl_mc,tt,0.09,LSB,layout", "dnl,tt,0.05,LSB,layout", "settling,ss_cold,640.0,ns,layout"]
    run = run_folder(tmp_path, lines)
    spec, text = datasheet.rows(LIMITS, CONFIG)
    table = datasheet.sample_statistics(datasheet.values(run), text)
    assert [(line["name"], line["corner"], line["count"]) for line in table] == [("inl_mc", "tt", 3)]
    line = table[0]
    # By hand: mean 0.38 / 3, deviation of 0.10, 0.12 and 0.16 with n - 1
    assert line["worst"] == pytest.approx(0.16) and line["where"] == f"tt sample {1 if first > second else 3}"
    assert line["mean"] == pytest.approx(0.38 / 3)
    assert line["std"] == pytest.approx(((0.10 - 0.38 / 3) ** 2 + (0.12 - 0.38 / 3) ** 2 + (0.16 - 0.38 / 3) ** 2) ** 0.5 / 2 ** 0.5)
    output, figures = tmp_path / "doc" / "sheet.md", tmp_path / "doc" / "figures"
    figures.parent.mkdir()
    datasheet.main(run, "run", "at commit abc1234", LIMITS, CONFIG, output, figures, ROOT / "views" / "dac6.va")
    assert f"| inl_mc | tt | 3 | 0.16 (sample {1 if first > second else 3}) | 0.1267 | 0.03055 | at most 0.5 LSB |" in output.read_text()


def test_a_single_sample_has_no_deviation(tmp_path):
    run = run_folder(tmp_path, ["dnl_mc,ss_cold sample 4,0.07,LSB,layout"])
    _, text = datasheet.rows(LIMITS, CONFIG)
    (line,) = datasheet.sample_statistics(datasheet.values(run), text)
    assert line["count"] == 1 and line["std"] is None and line["mean"] == pytest.approx(0.07)


def test_a_run_without_the_sweeps_at_vp_18_is_refused(tmp_path):
    run = run_folder(tmp_path, ["settling,ss_cold,640.0,ns,layout"])
    (run / "spec" / "dc" / "ff_hot_vp_1.8" / "dc.txt").unlink()
    output, figures = tmp_path / "doc" / "sheet.md", tmp_path / "doc" / "figures"
    figures.parent.mkdir()
    with pytest.raises(SickleError, match="ff_hot_vp_1.8/dc.txt does not exist"):
        datasheet.main(run, "run", "at commit abc1234", LIMITS, CONFIG, output, figures, ROOT / "views" / "dac6.va")


def test_the_crossings_run_adds_its_rows(tmp_path):
    run = run_folder(tmp_path, ["settling,ss_cold,640.0,ns,layout"])
    cross = tmp_path / "cross"
    (cross / "spec").mkdir(parents=True)
    (cross / "spec" / "values.csv").write_text(
        HEADER + "dnl_vp18_crossings,ff_hot_lowvdd vp=1.8,0.03,LSB,layout\n"
        "dnl_vp18_crossings,ss_cold_typres vp=1.8,0.3,LSB,layout\n")
    output, figures = tmp_path / "doc" / "sheet.md", tmp_path / "doc" / "figures"
    figures.parent.mkdir()
    datasheet.main(run, "run", "at commit abc1234", LIMITS, CONFIG, output, figures, ROOT / "views" / "dac6.va",
                   crossings=cross, crossings_label="crossings run at commit abc1234")
    text = output.read_text()
    assert "by the run crossings run at commit abc1234" in text
    assert "| tt_lowvdd | ff_hot_lowvdd | ff_hot_lowvdd_hires | ss_cold_typres |" in text
    assert "| Largest \\|DNL\\| over the 63 code steps, VP at 1.8 V (project) | at most 0.25 LSB |  | 0.03 |  | 0.3 | 0.3 | -20 % | missed |" in text

    with pytest.raises(SickleError, match="--crossings-label"):
        datasheet.main(run, "run", "at commit abc1234", LIMITS, CONFIG, output, figures, ROOT / "views" / "dac6.va",
                       crossings=cross)
    (cross / "spec" / "values.csv").write_text(HEADER + "area,dac6,19715,um2,layout\n")
    with pytest.raises(SickleError, match="has a figure"):
        datasheet.main(run, "run", "at commit abc1234", LIMITS, CONFIG, output, figures, ROOT / "views" / "dac6.va",
                       crossings=cross, crossings_label="crossings run")


def test_a_run_without_settling_tc_at_the_slowest_corner_is_refused(tmp_path):
    run = run_folder(tmp_path, ["settling,ss_cold,640.0,ns,layout", "settling_tc,tt,500.0,ns,layout"], settle_tc=False)
    output, figures = tmp_path / "doc" / "sheet.md", tmp_path / "doc" / "figures"
    figures.parent.mkdir()
    with pytest.raises(SickleError, match="no settling_tc figure at ss_cold"):
        datasheet.main(run, "run", "at commit abc1234", LIMITS, CONFIG, output, figures, ROOT / "views" / "dac6.va")
