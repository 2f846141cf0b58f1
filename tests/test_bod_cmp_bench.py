# ------------------------------------------------------------------
# test_bod_cmp_bench.py   cmp bench against a slow tran ramp
# ------------------------------------------------------------------
import math
import tomllib

import pytest

from sickle_tap import kit
from sickle_tap.bod import cells, design as design_file, measure
from sickle_tap.wrdata import read_columns

from conftest import ROOT, ngspice

DECK = ROOT / "benches" / "cmp.sp"
DESIGN = ROOT / design_file.DEFAULT_PATH
VDD, VREF = 1.5, 1.2
SLOPE_V_PER_S = 100.0          # 0.1 mV/us, 60 mV either side of VREF
OVERDRIVE_V = 0.01             # the step that measures the delay, beyond each threshold
TOLERANCE_V = 1e-3
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    folder = tmp_path_factory.mktemp("bod_cmp")
    path = folder / "bod_cmp.spice"
    path.write_text(cells.schematic(design_file.load(DESIGN), design_file.DEFAULT_PATH))
    return path


def run(folder, netlist, body):
    folder.mkdir()
    library = kit.pdk_path("libs.tech/combined/sky130.lib.spice", "the kit's model library")
    title, rest = body.split("\n", 1)
    # Without HSPICE compatibility, as signoff/bod.toml runs the bench
    return ngspice("\n".join([title, f".lib {library} tt", f".include {netlist}", rest]), folder,
                   init=("unset ngbehavior",))


def dc_thresholds(tmp_path, netlist):
    text = DECK.read_text().replace(".param vdd=1.5", f".param vdd={VDD}").replace(".param vref=1.2", f".param vref={VREF}")
    run(tmp_path / "dc", netlist, text)
    rise = measure.read_sweep(tmp_path / "dc" / "rise.txt", rising=True)
    fall = measure.read_sweep(tmp_path / "dc" / "fall.txt", rising=False)
    return measure.threshold(rise, True), measure.threshold(fall, False)


def tran(folder, netlist, points, stop):
    """INP less INN where OK first crosses half of VDD upward and downward, and the times, under a PWL input."""
    pwl = " ".join(f"{time:.9g} {volts:.9g}" for time, volts in points)
    body = "\n".join([
        "* bod_cmp under a tran input",
        f"vvdd vdd 0 {VDD}", "vvss vss 0 0", f"vvref inn 0 {VREF}", f"vin inp inn pwl({pwl})",
        "xdut vdd vss inp inn ok bod_cmp",
        ".control", "set wr_singlescale", "set wr_vecnames", "option method=gear",
        f"tran {stop / 20000:.6g} {stop:.6g} 0 {stop / 5000:.6g}",
        "let input = v(inp) - v(inn)",
        "wrdata tran.txt input v(ok)", ".endc", ".end"])
    run(folder, netlist, body)
    index, table, _ = read_columns(folder / "tran.txt", {"time": "time", "input": "input", "ok": "v(ok)"}, "waveform",
                                   "time points")
    time, input_v, ok = (table[:, index[key]] for key in ("time", "input", "ok"))
    found = {}
    for sense in ("rise", "fall"):
        high = ok > VDD / 2
        changes = [n for n in range(1, len(ok)) if high[n] != high[n - 1] and high[n] == (sense == "rise")]
        assert changes, f"OK never {sense}s"
        n = changes[0]
        share = (VDD / 2 - ok[n - 1]) / (ok[n] - ok[n - 1])
        found[sense] = (input_v[n - 1] + share * (input_v[n] - input_v[n - 1]),
                        time[n - 1] + share * (time[n] - time[n - 1]))
    return found


def test_dc_thresholds_against_a_slow_ramp(tmp_path, netlist):
    upper, lower = dc_thresholds(tmp_path, netlist)
    assert upper > lower

    # Delay of a step of OVERDRIVE_V past each threshold, from 60 mV beyond the other
    start, edge = 20e-6, 1e-9
    steps = [(0, -0.06), (start, -0.06), (start + edge, upper + OVERDRIVE_V), (2 * start, upper + OVERDRIVE_V),
             (2 * start + edge, 0.06), (3 * start, 0.06), (3 * start + edge, lower - OVERDRIVE_V),
             (4 * start, lower - OVERDRIVE_V)]
    stepped = tran(tmp_path / "step", netlist, steps, 4 * start)
    delay = max(stepped["rise"][1] - start, stepped["fall"][1] - 3 * start)
    assert 0 < delay < start

    # A ramp up from 60 mV under VREF to 60 mV over it and back down
    span = 0.12 / SLOPE_V_PER_S
    ramped = tran(tmp_path / "ramp", netlist, [(0, -0.06), (span, 0.06), (2 * span, -0.06)], 2 * span)
    allowed = TOLERANCE_V + SLOPE_V_PER_S * delay
    assert ramped["rise"][0] == pytest.approx(upper, abs=allowed)
    assert ramped["fall"][0] == pytest.approx(lower, abs=allowed)


def test_hysteresis_against_the_weak_inversion_form(tmp_path, netlist):
    # V_h is about 2 n U_T ln(alpha) with the pair's characterised n. In
    # this design the solved latch sits 0.84 of that form at tt ("BOD
    # comparator", Section 3), so a band of 0.6 to 1.0 catches a factor of 2.
    slope = tomllib.loads((ROOT / "tests" / "fixtures" / "bod_slope_tt.toml").read_text())
    design = design_file.load(DESIGN)
    assert (slope["pair"]["w_um"], slope["pair"]["l_um"]) == (design["pair"]["w_um"], design["pair"]["l_um"])
    thermal = BOLTZMANN * (27 + 273.15) / CHARGE
    form = 2 * slope["pair"]["n"] * thermal * math.log(design_file.alpha(design))
    upper, lower = dc_thresholds(tmp_path, netlist)
    assert 0.6 < (upper - lower) / form < 1.0
