# ------------------------------------------------------------------
# dc.py   INL, DNL and supply current of the dc bench
# ------------------------------------------------------------------
import sys
from pathlib import Path

# A fault run works in a copy of the project, so the package is taken
# from this tree ahead of the installed one.
ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sickle_tap import SickleError, post  # noqa: E402
from sickle_tap.dac6 import linearity  # noqa: E402

SWEEP = "dc.txt"
JUDGED = ("inl_lsb", "dnl_lsb", "missing_codes", "idd_ua", "idd_tc_ua")


def measure():
    """The run folder, its sweep and the figures of the sweep."""
    folder, temp, res, factor = post.run()
    sweep = linearity.read_sweep(folder / SWEEP)
    return folder, sweep, linearity.figures(sweep, factor), (temp, res, factor)


def show(result, temp, res, factor):
    # Signoff judges every "name = number" line, so the notes below
    # carry no equals sign.
    for name in JUDGED:
        value = result[name]
        print(f"{name} = {value:d}" if isinstance(value, int) else f"{name} = {value:.8g}")
    print(f"# worst INL at code {result['inl_code']}, worst DNL on the step from code {result['dnl_code']}")
    print(f"# worst idd at code {result['idd_code']}, worst idd_tc at code {result['idd_tc_code']}")
    print(f"# card factor {factor:.5f} at {temp:g} C with res {res}")


def main():
    try:
        _, _, result, corner = measure()
    except SickleError as error:
        print(f"dc.py: {error}", file=sys.stderr)
        return 1
    show(result, *corner)
    return 0


if __name__ == "__main__":
    sys.exit(main())
