# ------------------------------------------------------------------
# dc.py   INL, DNL and supply current of the dc bench
# ------------------------------------------------------------------
import math
import os
import sys
from pathlib import Path

# A fault run works in a copy of the project, so the package is taken
# from this tree ahead of the installed one.
ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sickle_tap import SickleError, kit, linearity, spec as spec_file  # noqa: E402

LIMITS = ROOT / "signoff" / "dac6.limits.toml"
SWEEP = "dc.txt"
JUDGED = ("inl_lsb", "dnl_lsb", "missing_codes", "idd_ua", "idd_tc_ua")


def setting(name):
    value = os.environ.get(name, "").strip()
    if not value:
        raise SickleError(f"{name} is not set")
    return value


def temperature():
    text = setting("SIGNOFF_TEMP")
    try:
        temp = float(text)
    except ValueError:
        raise SickleError(f"SIGNOFF_TEMP {text!r} is not a temperature in degrees C") from None
    if not math.isfinite(temp):
        raise SickleError(f"SIGNOFF_TEMP {text!r} is not a temperature in degrees C")
    return temp


def main():
    try:
        folder = Path(setting("SIGNOFF_DIR"))
        corner = spec_file.load(LIMITS).corner(setting("SIGNOFF_CORNER"))
        temp = temperature()
        sweep = linearity.read_sweep(folder / SWEEP)
        factor = kit.resistor().card_factor(temp, corner.res)
        result = linearity.figures(sweep, factor)
    except SickleError as error:
        print(f"dc.py: {error}", file=sys.stderr)
        return 1

    # Signoff judges every "name = number" line, so the notes below
    # carry no equals sign.
    for name in JUDGED:
        value = result[name]
        print(f"{name} = {value:d}" if isinstance(value, int) else f"{name} = {value:.8g}")
    print(f"# worst INL at code {result['inl_code']}, worst DNL on the step from code {result['dnl_code']}")
    print(f"# worst idd at code {result['idd_code']}, worst idd_tc at code {result['idd_tc_code']}")
    print(f"# card factor {factor:.5f} at {temp:g} C with res {corner.res}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
