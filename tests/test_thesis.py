# ------------------------------------------------------------------
# test_thesis.py   the thesis case, printed and derived
# ------------------------------------------------------------------
import pytest

from sickle_tap import cli
from sickle_tap.dac6 import thesis


def test_printed_form_by_hand():
    # Code 101011: Out1 = 5 / 8 x 5 = 3.125 V, Out2 = 5 / 8 x 6 = 3.75 V,
    # and 3.116 as printed gives (3.75 + 3.125) / 8 x 3 = 2.578125 V.
    assert thesis.printed(0b101011) == pytest.approx(2.578125)
    # the low bits at zero give 0 V whatever the high bits
    assert thesis.printed(0b100000) == 0.0


def test_derived_code_100000_by_hand():
    # Code 100000 takes C4 itself. The fine branch, 8 x 3115 = 24.92 kohm,
    # loads the fifth coarse resistor to 500 || 24920 = 490.165 ohm, so
    # C4 = 5 V x 2000 / (3500 + 490.165) = 2.50616 V. Seen from C4 with the
    # references grounded: 750 + 250 || (187.5 + 24920) = 997.54 ohm.
    volts, ohms = thesis.derived(0b100000)
    assert volts == pytest.approx(2.50616, abs=1e-5)
    assert ohms == pytest.approx(997.54, abs=0.01)


def test_report_names_the_peak_and_the_disagreement(capsys):
    assert cli.main(["thesis"]) == 0
    text = capsys.readouterr().out
    assert "largest 7089.3 ohm at code 28 (011100)" in text
    assert "this disagrees with the thesis" in text
    assert len([line for line in text.splitlines() if line[:4].strip().isdigit()]) == 64
