# ------------------------------------------------------------------
# cmp.py   offset, hysteresis and current of the cmp bench
# ------------------------------------------------------------------
import sys
from pathlib import Path

# A fault run works in a copy of the project, so the package is taken
# from this tree ahead of the installed one.
ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sickle_tap import SickleError, post  # noqa: E402
from sickle_tap.bod import measure  # noqa: E402

JUDGED = ("offset_mv", "hys_mv", "idd_ua", "idd_tc_ua")


def main():
    try:
        folder, temp, res, factor = post.run()
        rise = measure.read_sweep(folder / "rise.txt", rising=True)
        fall = measure.read_sweep(folder / "fall.txt", rising=False)
        result = measure.figures(rise, fall, factor)
    except SickleError as error:
        print(f"cmp.py: {error}", file=sys.stderr)
        return 1

    # Signoff judges every "name = number" line, so the notes below
    # carry no equals sign.
    for name in JUDGED:
        print(f"{name} = {result[name]:.6g}")
    print(f"# input thresholds {result['rise_mv']:+.3f} mV rising and {result['fall_mv']:+.3f} mV falling, "
          f"about VREF {result['vref']:.4g} V at VDD {result['vdd']:.4g} V")
    print(f"# largest current in the {result['idd_sweep']} sweep; card factor {factor:.5f} at {temp:g} C with res {res}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
