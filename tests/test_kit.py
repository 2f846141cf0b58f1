# ------------------------------------------------------------------
# test_kit.py   xhigh_po card constants and card factor
# ------------------------------------------------------------------
import pytest

from sickle_tap import SickleError, kit

from conftest import CASES, ngspice, printed


@pytest.fixture
def resistor():
    return kit.resistor()


def test_card_values(resistor):
    assert resistor.sheet_ohm == {"typ": 2000.0, "low": 1700.0, "high": 2300.0}
    assert resistor.tc2 == pytest.approx(2.7e-6)
    assert resistor.mismatch == pytest.approx(0.0464)


def test_card_factor_by_hand(resistor):
    tc1 = -1.47e-3 - 5e-7 * 1700
    assert resistor.card_factor(125, "low") == pytest.approx(1 + tc1 * 100 + 2.7e-6 * 100 ** 2)
    assert resistor.card_factor(125, "low") == pytest.approx(0.795, abs=1e-4)
    assert resistor.card_factor(-40, "high") == pytest.approx(1.1817, abs=1e-4)
    assert resistor.card_factor(25, "typ") == 1.0


def test_unit_against_probe(resistor):
    # the plan's one-unit probe reads 16.18 kohm for 5.73 um x 45.8 um
    assert resistor.unit(45.8, 5.73) == pytest.approx(16180, rel=0.002)
    assert resistor.length(resistor.unit(30.0, 5.73), 5.73) == pytest.approx(30.0)
    assert resistor.sigma(45.8, 5.73) == pytest.approx(0.0464 / (5.73 * 45.8) ** 0.5)


def test_card_factor_against_ngspice(tmp_path, resistor):
    tc1 = resistor.tc1_base + resistor.tc1_slope * resistor.sheet_ohm["low"]
    deck = "\n".join([
        "* plain resistor with the card's coefficients at 125 C",
        ".options tnom=25",
        ".temp 125",
        "V1 a 0 1",
        f"R1 a 0 10k tc1={tc1} tc2={resistor.tc2}",
        ".control", "op", "let ratio = 1e-4 / -i(V1)", "print ratio", ".endc", ".end", ""])
    ratio = printed(ngspice(deck, tmp_path), "ratio")
    assert ratio == pytest.approx(resistor.card_factor(125, "low"), rel=0.01)


def test_unreadable_card(tmp_path):
    (tmp_path / "continuous").mkdir()
    (tmp_path / "sky130.lib.spice").write_text(".param corner_factor=1\n")
    with pytest.raises(SickleError, match="does not exist"):
        kit.resistor(str(tmp_path))
    for name in ("nom", "low", "high"):
        (tmp_path / f"continuous/parameters_res_{name}.spice").write_text("* nothing here\n")
    with pytest.raises(SickleError, match="not in the form"):
        kit.resistor(str(tmp_path))


def test_missing_pdk(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(SickleError, match="PDK_ROOT"):
        kit.models_folder()
