# ------------------------------------------------------------------
# test_characterise.py   switch characterisation and its curve file
# ------------------------------------------------------------------
import json
import re

import pytest

from conftest import CASES, DESIGN, ngspice, printed
from sickle_tap import SickleError
from sickle_tap.dac6 import characterise
from sickle_tap.dac6 import design as design_file
from sickle_tap.runner import Runner
from sickle_tap.spec import Corner

LIBRARY = CASES / "models.lib.spice"
OUT_BUDGET_A = 5e-9


def netlist(name):
    return characterise.switch_netlists(design_file.load(DESIGN), DESIGN)[name]


def main_devices(text):
    """The transistors of a switch cell that join A and B, with their parameters as written."""
    found = []
    for line in text.split("\n"):
        words = line.split()
        if len(words) < 6 or not words[0].lower().startswith("x"):
            continue
        model = words[5]
        if {words[1].lower(), words[3].lower()} == {"a", "b"} and re.search(r"[np]fet_01v8$", model):
            found.append((model, " ".join(words[6:])))
    return found


def fake_file(spec):
    curves = {"corners": {}, "off": {}}
    for corner in spec.corners:
        volts = characterise.taps(corner.vdd)
        curves["corners"][corner.name] = {
            "process": corner.process, "vdd": corner.vdd, "temp": corner.temp, "res": corner.res, "cap": corner.cap,
            "switches": {name: {"v": volts, "ron_ohm": [1000.0] * len(volts)} for name in characterise.SWITCHES}}
    volts = characterise.taps(1.98)
    for temp in characterise.OFF_TEMPS:
        curves["off"][f"ff_{temp}"] = {"process": "ff", "vdd": 1.98, "temp": temp, "switches": {
            name: {"v": volts, "ioff_b0_a": [1e-12] * len(volts), "ioff_bvdd_a": [-1e-12] * len(volts)}
            for name in characterise.SWITCHES}}
    return curves


# ==================================================================
# Model loading
# ==================================================================

def test_typical_corner_loads_the_section():
    lines = characterise.models(Corner("tt", "tt", 1.8, 27), LIBRARY)
    assert lines == [f".lib {LIBRARY} tt"]


def test_passive_corner_swaps_the_section():
    lines = characterise.models(Corner("x", "ss", 1.62, -40, "low", "low"), LIBRARY)
    assert lines == [
        ".param corner_factor=1",
        f".include {CASES}/continuous/parameters_fet_ss.spice",
        f".include {CASES}/continuous/parameters_res_low.spice",
        f".include {CASES}/continuous/parameters_cap_low.spice",
        f".include {CASES}/continuous/models_fet.spice",
        f".include {CASES}/rescap/res_low__cap_low.spice",
        f".include {CASES}/rescap/res_low__cap_low__lin.spice",
    ]
    high = characterise.models(Corner("x", "ss", 1.62, -40, "high", "low"), LIBRARY)
    assert f".include {CASES}/continuous/parameters_res_high.spice" in high
    assert f".include {CASES}/rescap/res_high__cap_low.spice" in high


def test_section_without_passives_or_missing_fails():
    with pytest.raises(SickleError, match="no passive corner"):
        characterise.models(Corner("x", "ff", 1.98, 125, "low", "low"), LIBRARY)
    with pytest.raises(SickleError, match="no section 'fs'"):
        characterise.models(Corner("x", "fs", 1.8, 27, "high", "high"), LIBRARY)


def test_sweep_points_end_at_vdd():
    assert characterise.STEP_V == 0.01
    assert characterise.taps(1.8) == pytest.approx([0.01 * k for k in range(181)])
    points = characterise.taps(1.625)
    assert len(points) == 164 and points[-2] == pytest.approx(1.62) and points[-1] == 1.625


# ==================================================================
# Curve file
# ==================================================================

def test_curve_file_reads_back(spec, tmp_path):
    path = tmp_path / "switches.json"
    path.write_text(json.dumps(fake_file(spec)))
    assert characterise.read(path, spec)["corners"]["tt"]["switches"]["bot"]["ron_ohm"][0] == 1000.0


def test_garbled_curve_file_fails(spec, tmp_path):
    path = tmp_path / "switches.json"
    text = json.dumps(fake_file(spec))
    path.write_text(text[: len(text) // 2])
    with pytest.raises(SickleError, match="not readable as JSON"):
        characterise.read(path, spec)
    path.write_text(text.replace("1000.0", '"1k"', 1))
    with pytest.raises(SickleError, match="not a finite number"):
        characterise.read(path, spec)


def test_incomplete_curve_file_fails(spec, tmp_path):
    path = tmp_path / "switches.json"
    cases = []
    curves = fake_file(spec)
    del curves["corners"]["ss_cold_lowres"]
    cases.append((curves, "no curves at corner ss_cold_lowres"))
    curves = fake_file(spec)
    del curves["off"]["ff_125"]["switches"]["out"]
    cases.append((curves, "lacks out"))
    curves = fake_file(spec)
    curves["corners"]["tt"]["switches"]["fine"]["ron_ohm"].pop()
    cases.append((curves, "differ in length"))
    curves = fake_file(spec)
    curves["off"]["ff_85"]["switches"]["bot"]["v"].pop()
    cases.append((curves, "rise from 0 to vdd"))
    for curves, reason in cases:
        path.write_text(json.dumps(curves))
        with pytest.raises(SickleError, match=reason):
            characterise.read(path, spec)


def with_grids(curves, spec):
    """The fake curves with two-sided grids at every corner and the output switch's at every process."""
    def grid(vdd):
        volts = [vdd * index / 3 for index in range(4)]
        return {"v": volts, "into_a": [[1e-12] * 4 for _ in volts], "into_b": [[-1e-12] * 4 for _ in volts]}

    curves["grids"] = {corner.name: {"process": corner.process, "vdd": corner.vdd, "temp": corner.temp,
                                     "switches": {name: grid(corner.vdd) for name in characterise.SWITCHES}}
                       for corner in spec.corners}
    curves["hiz"] = {name: {"process": where.process, "vdd": where.vdd, "temp": where.temp,
                            "gmin": characterise.HIZ_GMIN, "switches": {"out": grid(where.vdd)}}
                     for name, where in characterise.hiz_corners(spec).items()}
    return curves


def test_grids_read_back_and_every_process_has_both_temperatures(spec, tmp_path):
    path = tmp_path / "switches.json"
    path.write_text(json.dumps(with_grids(fake_file(spec), spec)))
    assert characterise.read(path, spec, grids=True)["hiz"]["ss_125"]["vdd"] == 1.62
    assert sorted(characterise.hiz_corners(spec)) == ["ff_125", "ff_85", "ss_125", "ss_85", "tt_125", "tt_85"]


def test_incomplete_or_garbled_grids_fail(spec, tmp_path):
    path = tmp_path / "switches.json"
    cases = [(fake_file(spec), "holds no grids")]
    curves = with_grids(fake_file(spec), spec)
    del curves["hiz"]["ff_125"]
    cases.append((curves, "lacks ff_125"))
    curves = with_grids(fake_file(spec), spec)
    del curves["grids"]["ss_cold"]
    cases.append((curves, "lacks ss_cold"))
    curves = with_grids(fake_file(spec), spec)
    curves["grids"]["tt"]["temp"] = 85
    cases.append((curves, "not at its 1.8 V and 27"))
    curves = with_grids(fake_file(spec), spec)
    curves["hiz"]["tt_85"]["switches"]["out"]["into_b"][2].pop()
    cases.append((curves, "a column for each"))
    curves = with_grids(fake_file(spec), spec)
    curves["hiz"]["tt_85"]["switches"]["out"]["into_a"].pop()
    cases.append((curves, "a row for each"))
    curves = with_grids(fake_file(spec), spec)
    curves["grids"]["tt"]["switches"]["fine"]["into_a"][0][0] = "x"
    cases.append((curves, "not a finite number"))
    for curves, reason in cases:
        path.write_text(json.dumps(curves))
        with pytest.raises(SickleError, match=reason):
            characterise.read(path, spec, grids=True)
    with pytest.raises(SickleError, match="no grids|none was given"):
        characterise.read(path, None, grids=True)


@pytest.mark.parametrize("first, second", [(1.6, 1.7), (1.7, 1.6)])
def test_high_impedance_grid_takes_the_highest_supply_of_a_process(first, second):
    class Table:
        corners = [Corner("a", "ss", first, -40), Corner("b", "ss", second, 27)]

    found = characterise.hiz_corners(Table)
    assert sorted(found) == ["ss_125", "ss_85"]
    assert {where.vdd for where in found.values()} == {1.7}
    assert [where.temp for where in found.values()] == list(characterise.HIZ_TEMPS)


def test_grid_deck_sets_gmin_only_when_asked(tmp_path):
    netlists = {"out": netlist("out")}
    runs = Runner(tmp_path / "cell")
    characterise.leak_grid(Corner("hiz_tt_85", "tt", 1.8, 85), netlists, runs, characterise.HIZ_GMIN)
    assert ".option gmin=1e-15" in (tmp_path / "cell" / "leak_hiz_tt_85.sp").read_text()
    characterise.leak_grid(Corner("tt", "tt", 1.8, 27), netlists, runs)
    assert "gmin" not in (tmp_path / "cell" / "leak_tt.sp").read_text()


# ==================================================================
# Output tables
# ==================================================================

def test_short_data_file_fails(tmp_path):
    path = tmp_path / "short.txt"
    path.write_text(" v-sweep v(tap) i(va_bot)\n 0 0 1e-4\n 1 0.1 1e-4\n")
    with pytest.raises(SickleError, match="holds 2 points where 181 were swept"):
        characterise.table(path, ["v(tap)", "i(va_bot)"], characterise.taps(1.8))


def test_resistor_reads_as_its_value_and_a_leak_fails(tmp_path):
    corner = Corner("ss_cold_lowres", "ss", 1.62, -40, "low", "low")
    plain = ".subckt dac6_sw_bot A B EN ENB VDD VSS\nr1 A B 1k\n.ends\n"
    curves = characterise.on_resistance(corner, {"bot": plain}, Runner(tmp_path / "plain"))
    assert curves["bot"]["v"] == characterise.taps(1.62)
    assert curves["bot"]["ron_ohm"] == pytest.approx([1000.0] * len(characterise.taps(1.62)), rel=1e-6)

    leaky = plain.replace(".ends", "r2 A VSS 100k\n.ends")
    # 100 kohm to VSS takes 1 % of the 10 uA at 0.01 V, which the 1 %
    # tolerance lets through, and 2 % at 0.02 V, the first point past it.
    with pytest.raises(SickleError, match="switch bot at 0.02 V takes .* into A but passes"):
        characterise.on_resistance(corner, {"bot": leaky}, Runner(tmp_path / "leaky"))


def test_sweep_matches_an_operating_point(tmp_path):
    corner = Corner("tt", "tt", 1.8, 27)
    curves = characterise.on_resistance(corner, {"bot": netlist("bot")}, Runner(tmp_path / "sweep"))
    middle = round(0.9 / characterise.STEP_V)
    swept = curves["bot"]["ron_ohm"][middle]
    assert curves["bot"]["v"][middle] == pytest.approx(0.9)

    folder = tmp_path / "op"
    folder.mkdir()
    deck = "\n".join([
        "* bot switch at 0.9 V",
        *characterise.models(corner),
        ".temp 27",
        netlist("bot"),
        "vdd vdd 0 1.8", "ven en 0 1.8", "venb enb 0 0",
        "va tap a 0", "vtap tap 0 0.9", "vb b 0 0.89",
        "x1 a b en enb vdd 0 dac6_sw_bot",
        ".control", "op", "let ron = 0.01 / i(vb)", "print ron", ".endc", ".end", ""])
    single = printed(ngspice(deck, folder), "ron")
    assert single > 0
    assert swept == pytest.approx(single, rel=0.05)


def test_off_current_matches_device_probes(tmp_path):
    text = netlist("out")
    found = characterise.off_current(Corner("ff", "ff", 1.98, 85), {"out": text}, Runner(tmp_path / "cell"), temps=(85,))
    curve = found[85]["out"]
    cell_low, cell_high = -curve["ioff_bvdd_a"][0], curve["ioff_b0_a"][-1]

    # Each transistor of the gate is probed alone, off, with 1.98 V
    # across it, and the two currents on the A side are summed.
    devices = main_devices(text)
    assert sorted(model[-9:] for model, _ in devices) == ["nfet_01v8", "pfet_01v8"]
    lines = ["* off current probes at ff, 85 C", *characterise.models(Corner("ff", "ff", 1.98, 85)), ".temp 85",
             "vdd vdd 0 1.98", "vn dn 0 1.98", "vs sn 0 0", "vp dp 0 0"]
    for model, parameters in devices:
        if model.endswith("nfet_01v8"):
            lines.append(f"xn dn 0 sn 0 {model} {parameters}")
        else:
            lines.append(f"xp dp vdd vdd vdd {model} {parameters}")
    lines += ["vl dl 0 0", "xl dl vdd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15",
              ".control", "op", "let ileak_n = i(vs)", "let ileak_p = i(vp)", "let ileak_l = i(vl)",
              "print ileak_n ileak_p ileak_l", ".endc", ".end", ""]
    folder = tmp_path / "probe"
    folder.mkdir()
    output = ngspice("\n".join(lines), folder)
    probe = printed(output, "ileak_n") + printed(output, "ileak_p")
    short = printed(output, "ileak_l")

    assert probe > 0
    assert cell_low == pytest.approx(probe, rel=0.2)
    assert cell_high == pytest.approx(probe, rel=0.2)
    assert short > OUT_BUDGET_A
