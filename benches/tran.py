# ------------------------------------------------------------------
# tran.py   settling time of the tran bench
# ------------------------------------------------------------------
import sys
from pathlib import Path

# A fault run works in a copy of the project, so the package is taken
# from this tree ahead of the installed one.
ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sickle_tap import SickleError, post  # noqa: E402
from sickle_tap.dac6 import settling  # noqa: E402

WAVE = "tran.txt"


def main():
    try:
        folder, temp, res, factor = post.run()
        wave = settling.read_wave(folder / WAVE)
        result = settling.figures(wave, factor)
    except SickleError as error:
        print(f"tran.py: {error}", file=sys.stderr)
        return 1

    # Signoff judges every "name = number" line, so the notes below
    # carry no equals sign.
    print(f"settle_ns = {result['settle_ns']:.6g}")
    print(f"settle_tc_ns = {result['settle_tc_ns']:.6g}")
    code = result["settle_code"]
    print(f"# slowest code {code}, entered from code {settling.far(code)}")
    print(f"# card factor {factor:.5f} at {temp:g} C with res {res}, applied where above 1")
    return 0


if __name__ == "__main__":
    sys.exit(main())
