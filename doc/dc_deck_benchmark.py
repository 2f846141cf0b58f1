# ------------------------------------------------------------------
# dc_deck_benchmark.py   two dc decks timed in turn on the same runs
# ------------------------------------------------------------------
# Each run folder is one that signoff wrote for the dc bench (its
# run.sp and cells.spice). Both decks run there in turn on one core,
# behind the same header and netlist, each whole with its retries, and
# a deck that loads the models and solves code 0 once is timed apart.
# Prints a Markdown table and the largest difference of OUT between
# the two decks' tables, in LSB. Outside CI:
#   .venv/bin/python doc/dc_deck_benchmark.py --old OLD.sp --new NEW.sp --core 7 \
#       --repeat 5 RUN [RUN ...]
import argparse
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from sickle_tap import SickleError  # noqa: E402
from sickle_tap.dac6 import linearity  # noqa: E402
from sickle_tap.runner import BENCH_INIT  # noqa: E402

INIT = ("unset ngbehavior", *BENCH_INIT)   # as signoff/dac6.toml asks
MESSAGE = re.compile(r"^dc\.sp: code \d+ (.*?)(, solved again| from code|, ramped|$)", re.M)
TIMEOUT_S = 1200


def control(deck):
    text = Path(deck).read_text()
    return text[text.index(".control"):]


def run(folder, name, text, core):
    path = folder / f"{name}.sp"
    path.write_text(text)
    (folder / "dc.txt").unlink(missing_ok=True)
    start = time.monotonic()
    result = subprocess.run(["taskset", "-c", str(core), "ngspice", "-b", path.name], cwd=folder,
                            capture_output=True, text=True, timeout=TIMEOUT_S)
    seconds = time.monotonic() - start
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SickleError(f"ngspice failed on {path} (exit {result.returncode})")
    return seconds, result.stdout + result.stderr


def retries(log):
    """How many codes each kind of retry message names, as 'kind: count' words."""
    found = {}
    for kind, _ in MESSAGE.findall(log):
        found[kind] = found.get(kind, 0) + 1
    return "; ".join(f"{kind} {count}" for kind, count in sorted(found.items())) or "none"


def pair(source, work, old, new, core):
    work.mkdir(parents=True, exist_ok=True)
    shutil.copy(source / "cells.spice", work / "cells.spice")
    (work / ".spiceinit").write_text("\n".join(INIT) + "\n")
    text = (source / "run.sp").read_text()
    head = text[:text.index(".control")]
    load, _ = run(work, "load", head + ".control\nop\n.endc\n.end\n", core)
    found = {}
    for name, deck in (("old", old), ("new", new)):
        seconds, log = run(work, name, head + control(deck), core)
        shutil.copy(work / "dc.txt", work / f"{name}.txt")
        found[name] = (seconds, retries(log), linearity.read_sweep(work / f"{name}.txt"))
    (old_s, old_retries, old_sweep), (new_s, new_retries, new_sweep) = found["old"], found["new"]
    vp, vn = linearity.rails(old_sweep)
    gap = float(np.max(np.abs(old_sweep.out - new_sweep.out)) / ((vp - vn) / 64))
    return load, old_s, new_s, old_retries, new_retries, gap


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--old", required=True)
    parser.add_argument("--new", required=True)
    parser.add_argument("--core", type=int, required=True)
    parser.add_argument("--repeat", type=int, default=1)
    parser.add_argument("--work", default="build/dc_deck_benchmark")
    parser.add_argument("runs", nargs="+")
    args = parser.parse_args()
    print("| Run | Load and code 0 (s) | Old deck (s) | New deck (s) | Retries, old | Retries, new | Largest difference of OUT (LSB) |")
    print("|---|---:|---:|---:|---|---|---:|")
    for source in map(Path, args.runs):
        for repeat in range(args.repeat):
            label = f"{source.parent.name}/{source.name}" + (f" ({repeat + 1})" if args.repeat > 1 else "")
            try:
                load, old_s, new_s, old_r, new_r, gap = pair(source, Path(args.work) / source.name / str(repeat),
                                                              args.old, args.new, args.core)
            except (SickleError, subprocess.TimeoutExpired) as error:
                print(f"| {label} | failed: {error} | | | | | |", flush=True)
                continue
            print(f"| {label} | {load:.2f} | {old_s:.2f} | {new_s:.2f} | {old_r} | {new_r} | {gap:.2g} |", flush=True)


if __name__ == "__main__":
    main()
