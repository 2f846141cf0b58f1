# ------------------------------------------------------------------
# dc_deck_benchmark.py   two dc decks timed in turn on the same runs
# ------------------------------------------------------------------
# Each run folder is one that signoff wrote for the dc bench (its
# run.sp and cells.spice). Both decks run there in turn on one core,
# behind the same header and netlist, each whole with its retries, and
# a deck that loads the models and solves code 0 once is timed apart.
# Prints a Markdown table with ngspice's count of Newton iterations of
# each deck, the largest difference of OUT between the two decks'
# tables in LSB, and the totals of each corner. Outside CI:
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
from sickle_tap.runner import BENCH_FAILED, BENCH_INIT  # noqa: E402

INIT = ("unset ngbehavior", *BENCH_INIT)   # as signoff/dac6.toml asks
MESSAGE = re.compile(r"^dc\.sp: code \d+ (.*?)(, solved again| from code|, ramped|$)", re.M)
ITERATIONS = re.compile(r"^Total iterations = (\d+)", re.M)
ANALYSIS = re.compile(r"^Total analysis time \(seconds\) = (\S+)", re.M)
SAMPLE = re.compile(r"^(?P<corner>.+)_sample_\d+$")
TIMEOUT_S = 1200


class Voided(SickleError):
    pass


def control(deck):
    """The deck from .control on, with ngspice's own counters printed last."""
    text = Path(deck).read_text()
    text = text[text.index(".control"):]
    end = text.rindex(".endc")
    return text[:end] + "rusage all\n" + text[end:]


def run(folder, name, text, core):
    path = folder / f"{name}.sp"
    path.write_text(text)
    (folder / "dc.txt").unlink(missing_ok=True)
    start = time.monotonic()
    result = subprocess.run(["taskset", "-c", str(core), "ngspice", "-b", path.name], cwd=folder,
                            capture_output=True, text=True, timeout=TIMEOUT_S)
    seconds = time.monotonic() - start
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise Voided(f"ngspice failed on {path} (exit {result.returncode})")
    error = BENCH_FAILED.search(log)
    if error:
        raise Voided(f"{path}: {error[0].strip()!r} in the log voids the run")
    return seconds, log


def counters(log):
    """Newton iterations and analysis seconds of a whole run, as its last rusage printed them."""
    iterations, analysis = ITERATIONS.findall(log), ANALYSIS.findall(log)
    if not (iterations and analysis):
        raise SickleError("ngspice printed no iteration count")
    return int(iterations[-1]), float(analysis[-1])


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
        found[name] = (seconds, *counters(log), retries(log), linearity.read_sweep(work / f"{name}.txt"))
    old_sweep, new_sweep = found["old"][-1], found["new"][-1]
    vp, vn = linearity.rails(old_sweep)
    gap = float(np.max(np.abs(old_sweep.out - new_sweep.out)) / ((vp - vn) / 64))
    return load, found["old"][:-1], found["new"][:-1], gap


def totals(rows):
    """Per corner and over all runs: runs, old and new seconds, iterations and analysis seconds."""
    sums = {}
    for corner, old, new in rows:
        for key in (corner, "all runs"):
            entry = sums.setdefault(key, [0, 0.0, 0.0, 0, 0, 0.0, 0.0])
            entry[0] += 1
            for index, value in enumerate((old[0], new[0], old[1], new[1], old[2], new[2]), 1):
                entry[index] += value
    return sums


def main():
    parser = argparse.ArgumentParser(description="Two dc decks timed in turn on the same run folders")
    parser.add_argument("--old", required=True)
    parser.add_argument("--new", required=True)
    parser.add_argument("--core", type=int, required=True)
    parser.add_argument("--repeat", type=int, default=1)
    parser.add_argument("--work", default="build/dc_deck_benchmark")
    parser.add_argument("runs", nargs="+")
    args = parser.parse_args()
    print("| Run | Load and code 0 (s) | Old deck (s) | New deck (s) | Old deck, iterations | New deck, iterations "
          "| Retries, old | Retries, new | Largest difference of OUT (LSB) |")
    print("|---|---:|---:|---:|---:|---:|---|---|---:|")
    rows, failures, largest = [], 0, 0.0
    for source in map(Path, args.runs):
        match = SAMPLE.match(source.name)
        corner = match["corner"] if match else source.name
        for repeat in range(args.repeat):
            label = f"{source.parent.name}/{source.name}" + (f" ({repeat + 1})" if args.repeat > 1 else "")
            try:
                load, old, new, gap = pair(source, Path(args.work) / source.name / str(repeat),
                                           args.old, args.new, args.core)
            except (SickleError, subprocess.TimeoutExpired) as error:
                failures += 1
                kind = "voided" if isinstance(error, Voided) else "failed"
                print(f"| {label} | {kind}: {error} | | | | | | | |", flush=True)
                continue
            rows.append((corner, old, new))
            largest = max(largest, gap)
            print(f"| {label} | {load:.2f} | {old[0]:.2f} | {new[0]:.2f} | {old[1]} | {new[1]} | {old[3]} | {new[3]} "
                  f"| {gap:.2g} |", flush=True)

    print()
    print("| Runs | Count | Old deck (s) | New deck (s) | Change | Old deck, iterations | New deck, iterations "
          "| Old deck, analysis (s) | New deck, analysis (s) |")
    print("|---|---:|---:|---:|---:|---:|---:|---:|---:|")
    for key, (count, old_s, new_s, old_i, new_i, old_a, new_a) in totals(rows).items():
        print(f"| {key} | {count} | {old_s:.1f} | {new_s:.1f} | {(new_s / old_s - 1) * 100:+.1f} % | {old_i} | {new_i} "
              f"| {old_a:.1f} | {new_a:.1f} |")
    print()
    print(f"largest difference of OUT over every run: {largest:.2g} LSB; runs voided, refused or failed: {failures}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
