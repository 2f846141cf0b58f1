# ------------------------------------------------------------------
# dc_draw.py   solve methods and figures of a mismatch draw
# ------------------------------------------------------------------
# Reads the run folders that `signoff sim signoff/dac6.toml dc` left
# and prints one table row for each corner. Not part of CI:
#     .venv/bin/python benches/dc_draw.py OUT [OUT ...]
# where each OUT is the --out folder of one draw.
import re
import sys
from collections import defaultdict
from pathlib import Path

# Lines of benches/dc.sp in the run log, each with the method it names;
# fresh is a code that the sweep or the first try at gmin divided by 30
# left false, solved again from nothing.
# The source-stepping pattern also reads the lines of the deck at
# commit 0d0023d (no ramp) and 42de1ab (a dc sweep in place of it), and
# the ramp pattern those of decks before the retry at gmin divided by 2.
METHODS = (("fresh", re.compile(r"^dc\.sp: code (\d+) (false in the sweep, solved again from nothing|"
                                r"not reached by the sweep, solved from nothing|false after gmin stepping by 30, solved again)")),
           ("gentler", re.compile(r"^dc\.sp: code (\d+) false after gmin stepping, solved again")),
           ("ramp", re.compile(r"^dc\.sp: code (\d+) false after gmin stepping( by 2)?, ramped again")),
           ("source", re.compile(r"^dc\.sp: code (\d+) (false after the (ramp|sweep)|solved again by source stepping)")),
           ("unsolved", re.compile(r"^dc\.sp: code (\d+) false after every method")))
FIGURE = re.compile(r"^(inl_lsb|dnl_lsb) = (\S+)$", re.M)
RUN = re.compile(r"^(?P<corner>.+)_sample_(?P<sample>\d+)$")


class DrawError(Exception):
    pass


def run_of(folder):
    """Methods used at each code, the figures, and the refusal of one run folder."""
    log = folder / "run.log"
    if not log.is_file():
        raise DrawError(f"{folder} has no run.log; the draw is not finished")
    methods = defaultdict(set)
    for line in log.read_text(errors="replace").split("\n"):
        for name, pattern in METHODS:
            found = pattern.match(line)
            if found:
                methods[name].add(int(found[1]))
    post = folder / "post.log"
    text = post.read_text(errors="replace") if post.is_file() else ""
    figures = {name: float(value) for name, value in FIGURE.findall(text)}
    refused = None
    if set(figures) != {"inl_lsb", "dnl_lsb"}:
        refused = next((line for line in text.split("\n") if line.strip()), "no post.log; the run was voided")
    return methods, figures, refused


def corners(outs):
    found = defaultdict(dict)
    for out in outs:
        runs = Path(out) / "spec" / "dc"
        if not runs.is_dir():
            raise DrawError(f"{runs} does not exist")
        for folder in sorted(runs.iterdir()):
            match = RUN.match(folder.name)
            if match:
                found[match["corner"]][int(match["sample"])] = run_of(folder)
    if not found:
        raise DrawError("no sample folders in " + ", ".join(map(str, outs)))
    return found


def worst(samples, name):
    held = [(figures[name], sample) for sample, (_, figures, refused) in samples.items() if not refused]
    if not held:
        return "none"
    value, sample = max(held, key=lambda item: item[0])
    return f"{value:.3f} ({sample})"


def main(outs):
    print("| Corner | Samples | A code solved again from nothing | Codes so solved | Retried by gmin stepping by 2 "
          "| By the ramp | By source stepping | Unsolved | Refused | Largest INL (LSB, sample) | Largest DNL (LSB, sample) |")
    print("|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|")
    listed = []
    for corner, samples in corners(outs).items():
        counts = {name: sum(1 for methods, _, _ in samples.values() if methods[name]) for name, _ in METHODS}
        refused = [(sample, reason) for sample, (_, _, reason) in samples.items() if reason]
        fresh = sum(len(methods["fresh"]) for methods, _, _ in samples.values())
        print(f"| {corner} | {len(samples)} | {counts['fresh']} | {fresh} | {counts['gentler']} | {counts['ramp']} "
              f"| {counts['source']} | {counts['unsolved']} | {len(refused)} | {worst(samples, 'inl_lsb')} "
              f"| {worst(samples, 'dnl_lsb')} |")
        listed += [f"{corner} sample {sample}: {reason}" for sample, reason in refused]
        # A code solved from nothing is the deck's first retry and common,
        # so only the later methods are listed by sample.
        for name, _ in METHODS[1:]:
            for sample, (methods, _, _) in samples.items():
                if methods[name]:
                    listed.append(f"{corner} sample {sample}: {name} at codes {sorted(methods[name])}")
    print()
    print("\n".join(listed))


if __name__ == "__main__":
    if len(sys.argv) < 2:
        sys.exit("usage: dc_draw.py OUT [OUT ...]")
    try:
        main(sys.argv[1:])
    except DrawError as error:
        sys.exit(f"dc_draw: {error}")
