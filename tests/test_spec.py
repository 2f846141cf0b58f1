# ------------------------------------------------------------------
# test_spec.py   specification table reader
# ------------------------------------------------------------------
import pytest

from sickle_tap import SickleError, spec as spec_file

from conftest import CASES, SPEC


def test_table_corners_and_rows(spec):
    assert [corner.name for corner in spec.corners] == ["tt", "ss_cold", "ff_hot", "ss_cold_lowres"]
    ff_hot = spec.corner("ff_hot")
    assert (ff_hot.process, ff_hot.vdd, ff_hot.temp, ff_hot.res) == ("ff", 1.98, 125, "low")
    assert spec.row("idd_tc").max == 25
    assert spec.row("inl_mc200").stretch and not spec.row("inl").stretch
    assert "idd_10ua" not in [row.name for row in spec.binding()]


def test_missing_table():
    with pytest.raises(SickleError, match="does not exist"):
        spec_file.load(CASES / "absent.limits.toml")


def test_garbled_table():
    with pytest.raises(SickleError, match="not readable as TOML"):
        spec_file.load(CASES / "garbled.toml")


def test_wrong_kit_refused():
    with pytest.raises(SickleError, match="nokit"):
        spec_file.load(CASES / "nokit.limits.toml")


def _edited(tmp_path, old, new):
    text = SPEC.read_text()
    assert old in text
    path = tmp_path / "edited.limits.toml"
    path.write_text(text.replace(old, new, 1))
    return path


@pytest.mark.parametrize("old, new, message", [
    ("vdd     = 1.8", "vdd     = \"1.8\"", "must be a number"),
    ("vdd     = 1.8", "vdd     = 2.3", "outside"),
    ("process = \"tt\"", "process = \"xx\"", "none of"),
    ("res     = \"high\"", "res     = \"max\"", "res and cap"),
    ("max    = 0.25\nunit   = \"LSB\"\nabout  = \"Largest |DNL| over", "unit   = \"LSB\"\nabout  = \"Largest |DNL| over", "neither max nor min"),
    ("corners = [\"tt\"]", "corners = [\"nowhere\"]", "names corner"),
    ("samples = 30", "samples = -1", "whole number"),
])
def test_bad_entries_refused(tmp_path, old, new, message):
    with pytest.raises(SickleError, match=message):
        spec_file.load(_edited(tmp_path, old, new))


def test_temperature_edge(tmp_path):
    assert spec_file.load(_edited(tmp_path, "temp    = 125", "temp    = 175")).corner("ff_hot").temp == 175
    with pytest.raises(SickleError, match="outside"):
        spec_file.load(_edited(tmp_path, "temp    = 125", "temp    = 175.1"))
