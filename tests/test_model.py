# ------------------------------------------------------------------
# test_model.py   Verilog-A model table, build and comparison
# ------------------------------------------------------------------
import math
import sys
import tomllib

import numpy as np
import pytest

from sickle_tap import SickleError, kit
from sickle_tap import spec as spec_file
from sickle_tap.dac6 import build, characterise, design as design_file, model, predict, size
from sickle_tap.runner import Runner

from conftest import DESIGN, ROOT

sys.path.insert(0, str(ROOT / "benches"))
import model as model_bench  # noqa: E402
sys.path.remove(str(ROOT / "benches"))

VIEW = ROOT / "views" / "dac6.va"
CONFIG = ROOT / "signoff" / "dac6.toml"


def row(name):
    """A project row of signoff/dac6.toml, whose limits the bench's figures are judged by."""
    return next(entry for entry in tomllib.loads(CONFIG.read_text())["spec"] if entry["name"] == name)


def tt():
    return spec_file.load(ROOT / "signoff" / "dac6.limits.toml").corners[0]


def flat(ohm):
    return {"v": [0.0, 2.0], "ron_ohm": [ohm, ohm]}


def no_leak():
    return {"v": [0.0, 2.0], "into_a": [[0.0, 0.0], [0.0, 0.0]], "into_b": [[0.0, 0.0], [0.0, 0.0]]}


def test_table_against_the_hand_figures():
    # With constant bottom and top switches at the compensation's own
    # values the transfer is code / 64 plus 8 Rb / (Ra + F) LSB, and the
    # string draws VP / (8 Ra).
    # The hand figures hold for the string as the equations give it,
    # before the drawn wiring is taken out of r, r7 and Rx.
    design = size.without_wiring(design_file.load(DESIGN))
    design["switch"]["bot"]["per_tap"] = design["switch"]["top"]["per_tap"] = [1] * 8
    # The string is compensated for the sum Rb + Rt = F - 7 r - r7 of the
    # switches it was sized or refined with; Rb is the first cut's
    string = design["string"]
    k = design.get("refine", design["first_cut"])["k"]
    rb = design["first_cut"]["rb_mean_tt_ohm"]
    rt = k * string["ra_ohm"] - 7 * string["r_ohm"] - string["r7_ohm"] - rb
    ron = {"bot": flat(rb), "top": flat(rt), "fine": flat(1000.0), "out": flat(2000.0)}
    grid = {name: no_leak() for name in ("bot", "top", "fine")}
    rows = model.table(design, kit.resistor(), tt(), ron, grid)
    ra, fine = design["string"]["ra_ohm"], 7 * design["string"]["r_ohm"] + design["string"]["r7_ohm"]
    offset = 8 * rb / (ra + fine)
    for code in (0, 21, 63):
        assert rows[code]["share"] * 64 - code == pytest.approx(offset, abs=0.0005)
    assert rows[21]["g_string"] * 8 * ra == pytest.approx(1.0, rel=0.001)

    # At code 0 OUT sits on FB, which the bottom switch holds near VN,
    # behind the fine and output switches
    assert rows[0]["r_out"] == pytest.approx(rb + 1000.0 + 2000.0, abs=1.0)


def test_committed_model_runs_its_own_table_at_every_corner(tmp_path):
    # The compiled model in ngspice against the table written into it,
    # each corner's table chosen by the parameter the bench sets by name
    osdi = build.osdi(VIEW, tmp_path)
    source = VIEW.read_text()
    tables = model.rows(source)
    assert list(tables) == [corner.name for corner in spec_file.load(ROOT / "signoff" / "dac6.limits.toml").corners]
    for name, rows in tables.items():
        sweep = model_bench.model_sweep(tmp_path / name, osdi, 1.8, model.corner_index(source, name))
        assert np.allclose(sweep.out, 1.8 * np.array([share for share, _, _ in rows]), atol=1e-9), name


def test_corner_chosen_by_name_and_a_missing_name_fails():
    source = VIEW.read_text()
    assert model.corner_index(source, "tt") == 0
    assert model.corner_index(source, "ss_cold_lowres") == 3
    with pytest.raises(SickleError, match="no table at corner 'nokit_hot'"):
        model.corner_index(source, "nokit_hot")


@pytest.mark.parametrize("drop", ["   3: begin share", "   130: begin share", "//   corner = 2:", "   17: grid ="])
def test_model_file_missing_a_code_or_a_corner_fails_at_build(tmp_path, drop):
    lines = VIEW.read_text().split("\n")
    index = next(number for number, line in enumerate(lines) if line.strip().startswith(drop.strip()))
    del lines[index]
    broken = tmp_path / "dac6.va"
    broken.write_text("\n".join(lines))
    with pytest.raises(SickleError, match="write it again"):
        build.osdi(broken, tmp_path)
    assert not (tmp_path / "views" / "dac6.osdi").exists()


def test_model_file_with_a_garbled_entry_fails():
    source = VIEW.read_text().replace("   5: begin share = ", "   5: begin share = x", 1)
    with pytest.raises(SickleError):
        model.rows(source)

@pytest.mark.parametrize("moved, held", [(0.11, False), (0.09, True)])
def test_a_code_moved_past_the_row_fails(moved, held):
    lsb = 1.8 / 64
    block = np.arange(64) * lsb
    fitted = block.copy()
    fitted[37] += moved * lsb
    error, code = model.compare(block, fitted, 1.8, 0.0)
    assert code == 37
    assert (error <= model.LIMIT_LSB) is held


@pytest.mark.parametrize("first, second", [(0.05, 0.03), (0.03, 0.05)])
def test_largest_difference_in_both_orders(first, second):
    lsb = 1.8 / 64
    block = np.arange(64) * lsb
    fitted = block.copy()
    fitted[10] -= first * lsb
    fitted[50] += second * lsb
    error, code = model.compare(block, fitted, 1.8, 0.0)
    assert error == pytest.approx(max(first, second))
    assert code == (10 if first > second else 50)


@pytest.mark.parametrize("block, fitted", [(np.zeros(63), np.zeros(64)), (np.zeros(64), np.full(64, np.nan))])
def test_garbled_comparison_refused(block, fitted):
    with pytest.raises(SickleError):
        model.compare(block, fitted, 1.8, 0.0)


def test_missing_or_unreadable_osdi_fails(tmp_path):
    with pytest.raises(SickleError, match="does not exist"):
        model_bench.model_sweep(tmp_path, tmp_path / "absent.osdi", 1.8)
    junk = tmp_path / "junk.osdi"
    junk.write_bytes(b"not a shared object\n")
    with pytest.raises(SickleError, match="ngspice failed"):
        model_bench.model_sweep(tmp_path, junk, 1.8)


def test_missing_model_source_refused(tmp_path):
    with pytest.raises(SickleError, match="does not exist"):
        build.osdi(tmp_path / "absent.va", tmp_path)


# ==================================================================
# High impedance
# ==================================================================


def hiz_text(ratios, block=(-2e-12, -150e-12, 150e-12, 2e-12)):
    points = (("0", 0), ("0", 63), ("1.8", 0), ("1.8", 63))
    return "\n".join(f"model.py: hiz rail {rail} code {code} block {current:g} model {current * ratio:g}"
                     for (rail, code), current, ratio in zip(points, block, ratios))


def judged(ratios):
    """Whether the rows model_hiz_low and model_hiz_high hold the bench's figures of these four ratios."""
    least, greatest = model_bench.hiz_ratios(model_bench.hiz_points(hiz_text(ratios)))
    return least[0] >= row("model_hiz_low")["min"] and greatest[0] <= row("model_hiz_high")["max"]


@pytest.mark.parametrize("ratios, held", [
    ((0.51, 1.0, 1.0, 1.0), True), ((0.49, 1.0, 1.0, 1.0), False),
    ((1.0, 1.0, 1.0, 0.51), True), ((1.0, 1.0, 1.0, 0.49), False),
    ((1.99, 1.0, 1.0, 1.0), True), ((2.01, 1.0, 1.0, 1.0), False),
    ((1.0, 1.0, 1.0, 1.99), True), ((1.0, 1.0, 1.0, 2.01), False),
])
def test_high_impedance_ratio_at_its_bounds(ratios, held):
    assert judged(ratios) is held


@pytest.mark.parametrize("first, second", [(0.6, 1.7), (1.7, 0.6)])
def test_high_impedance_least_and_greatest_in_both_orders(first, second):
    least, greatest = model_bench.hiz_ratios(model_bench.hiz_points(hiz_text((first, 1.0, 1.0, second))))
    assert least[0] == pytest.approx(0.6) and greatest[0] == pytest.approx(1.7)
    assert least[2] == (0 if first < second else 63)
    assert greatest[2] == (63 if first < second else 0)


def test_model_current_of_the_wrong_sign_fails():
    # The old bench compared the largest magnitudes apart, which this passes.
    assert not judged((1.0, -1.0, 1.0, 1.0))


def test_high_impedance_run_short_garbled_or_without_block_current_refused():
    with pytest.raises(SickleError, match="3 of its 4"):
        model_bench.hiz_points("\n".join(hiz_text((1, 1, 1, 1)).split("\n")[:3]))
    with pytest.raises(SickleError, match="not a number"):
        model_bench.hiz_points(hiz_text((1, 1, 1, 1)).replace("block -2e-12", "block nan_x"))
    with pytest.raises(SickleError, match="not finite"):
        model_bench.hiz_points(hiz_text((1, 1, 1, 1)).replace("block -2e-12", "block nan"))
    with pytest.raises(SickleError, match="no ratio"):
        model_bench.hiz_ratios(model_bench.hiz_points(hiz_text((1, 1, 1, 1), block=(0.0, 1e-12, 1e-12, 1e-12))))


def test_compiled_high_impedance_current_against_its_grids(tmp_path):
    # The compiled model's current into OUT at 105 C, between the grids'
    # temperatures, and at a point between grid voltages, against the
    # template's rule worked here from the prediction's own off switch
    # on the same grids: geometric between 85 C and 125 C.
    spec = spec_file.load(ROOT / "signoff" / "dac6.limits.toml")
    netlists = {"out": characterise.switch_netlists(design_file.load(DESIGN), DESIGN)["out"]}
    runs = Runner(tmp_path / "grids")
    grids = characterise.leak_grids(characterise.Corner("hiz_tt", "tt", 1.8, 85), netlists, runs,
                                    characterise.HIZ_TEMPS, characterise.HIZ_GMIN)
    entries = [{"vdd": 1.8, "temp": temp, "switches": grids[temp]} for temp in characterise.HIZ_TEMPS]
    found, vdd = model.hiz_grid(entries)
    share = 0.3
    rows = [{"index": code, "share": share, "r_out": 1e4, "g_string": 1e-5} for code in range(64)]
    corners = [{"name": "tt", "process": "tt", "vdd": 1.8, "temp": 27, "res": "typ", "grid_vdd": vdd}]
    source = tmp_path / "dac6.va"
    source.write_text(model.text(corners, rows, [value for temp in found for line in temp for value in line]))
    osdi = build.osdi(source, tmp_path)
    v_out = 1.1
    deck = "\n".join(["* model at 105 C", ".temp 105", model_bench.SOURCES.format(vdd=1.8, hiz=0, corner=0),
                      "nmodel vp vn vdd vss d5 d4 d3 d2 d1 d0 hiz_n out dac6_model", f"vout out 0 {v_out}",
                      ".control", f"pre_osdi {osdi}", "op", "let into = -i(vout)", 'echo "into $&into"', ".endc",
                      ".end", ""])
    log = model_bench.run(tmp_path / "run", "hiz_105", deck)
    printed = float(next(line.split()[1] for line in log.splitlines() if line.startswith("into ")))

    def bilinear(grid):
        x, y = share * 1.8 / vdd * 9, v_out / vdd * 9
        i, j = int(x), int(y)
        x, y = x - i, y - j
        return (grid[i][j] * (1 - x) * (1 - y) + grid[i + 1][j] * x * (1 - y) + grid[i][j + 1] * (1 - x) * y
                + grid[i + 1][j + 1] * x * y)

    cold, hot = (predict.LEAK_SCALE_A * math.sinh(bilinear(grid)) for grid in found)
    assert cold * hot > 0
    expected = cold * (hot / cold) ** 0.5 + model.G_OFF_S * v_out
    assert printed == pytest.approx(expected, rel=1e-3)
    # Leakage rises with temperature, so 105 C lies between the grids
    assert abs(cold) < abs(printed) < abs(hot)

# ==================================================================
# Output resistance
# ==================================================================


@pytest.mark.parametrize("first, second", [(0.04, 0.09), (0.09, 0.04)])
def test_output_resistance_error_in_both_orders(first, second):
    rows = [(0.0, 240.0, 240.0), (36.0, 7e4, 7e4 * (1 + first)), (63.0, 5e3, 5e3 * (1 - second))]
    error, code = model_bench.rout_error(rows)
    assert error == pytest.approx(100 * max(first, second))
    assert code == (36 if first > second else 63)


@pytest.mark.parametrize("moved, held", [(0.099, True), (0.101, False)])
def test_output_resistance_just_inside_and_past_the_row(moved, held):
    error, _ = model_bench.rout_error([(0.0, 240.0, 240.0 * (1 + moved)), (36.0, 7e4, 7e4), (63.0, 5e3, 5e3)])
    assert (error <= row("model_rout")["max"]) is held


def test_output_resistance_codes_are_the_ends_and_the_peak():
    rows = [(code / 64, 1e3 + (500 - (code - 40) ** 2), 1e-5) for code in range(64)]
    assert model_bench.rout_codes(rows) == [0, 40, 63]


def test_output_resistance_run_short_garbled_or_negative_refused():
    text = "\n".join(f"model.py: rout code {code} block 1e4 model 1e4" for code in (0, 36))
    with pytest.raises(SickleError, match="not \\[0, 36, 63\\]"):
        model_bench.rout_points(text, [0, 36, 63])
    with pytest.raises(SickleError, match="not a number"):
        model_bench.rout_points(text.replace("block 1e4", "block x", 1), [0, 36])
    with pytest.raises(SickleError, match="not positive"):
        model_bench.rout_points(text.replace("block 1e4", "block -1e4", 1), [0, 36])


def test_output_resistance_near_vp_read_to_the_ohm(tmp_path):
    # A stand-in block of 5178.9 ohm behind 1.5952559 V, beside the
    # compiled model at ss_cold_lowres, code 63. Six significant digits
    # of OUT there are 10 uV, against the 0.1 mV that the step moves it.
    osdi = build.osdi(VIEW, tmp_path)
    source = VIEW.read_text()
    corner = model.corner_index(source, "ss_cold_lowres")
    _, table_ohm, _ = model.rows(source)["ss_cold_lowres"][63]
    header, netlist = tmp_path / "header.spice", tmp_path / "block.spice"
    header.write_text("* stand-in block needs no models\n")
    netlist.write_text("\n".join([".subckt dac6 VP VN VDD VSS D5 D4 D3 D2 D1 D0 HIZ_N OUT",
                                  "vtap    tap  VN   1.5952559",
                                  "rtap    tap  OUT  5178.9",
                                  "rstring VP   VN   200k",
                                  ".ends dac6", ""]))
    deck = model_bench.rout_deck(osdi, 1.62, corner, header, netlist, [63])
    (_, block, fitted), = model_bench.rout_points(model_bench.run(tmp_path / "run", "rout", deck), [63])
    assert block == pytest.approx(5178.9, rel=1e-4)
    assert fitted == pytest.approx(table_ohm, rel=1e-4)

def test_bench_refuses_an_unknown_mode():
    assert model_bench.main(["nokit"]) == 1
