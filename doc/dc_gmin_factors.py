# ------------------------------------------------------------------
# dc_gmin_factors.py   first-try op of every code at several gmin factors
# ------------------------------------------------------------------
# Each run folder is one that signoff wrote for the dc bench. Every code
# is solved once by op from dynamic gmin stepping at each factor in
# turn, in one ngspice run on one core, with no retry, and each code is
# judged as benches/dc.sp judges it. Prints a Markdown table. Outside CI:
#   .venv/bin/python doc/dc_gmin_factors.py --factors 3,10,30,100,1000 --core 6 RUN [RUN ...]
import argparse
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sickle_tap.runner import BENCH_FAILED, BENCH_INIT  # noqa: E402

INIT = ("unset ngbehavior", *BENCH_INIT)
TIMEOUT_S = 600
CODE = re.compile(r"^factors: code (\d+) (false|not finite)$", re.M)
JUDGE = ("alias judge let false = -i(vvp) lt 0 or abs(i(vvp)) gt 1m or abs(i(vvdd)) gt 1m "
         "or v(out) lt v(vn) - 50m or v(out) gt v(vp) + 50m")
PASS = re.compile(r"^factors: (\S+) false (\d+) not finite (\d+)$", re.M)
ITERATIONS = re.compile(r"^Total iterations = (\d+)", re.M)
ANALYSIS = re.compile(r"^Total analysis time \(seconds\) = (\S+)", re.M)


def control(factors):
    lines = [".control", JUDGE]
    for factor in factors:
        lines += [f"option noopiter gminfactor={factor}", "let index = 0", "let bad = 0", "let odd = 0",
                  "while index lt 64",
                  "  alter vcode dc = $&index",
                  "  op",
                  "  judge",
                  "  if false",
                  "    let bad = bad + 1",
                  '    echo "factors: code $&index false"',
                  "  end",
                  # a comparison with NaN is false, so judge passes it
                  "  if v(out) ne v(out) or i(vvp) ne i(vvp)",
                  "    let odd = odd + 1",
                  '    echo "factors: code $&index not finite"',
                  "  end",
                  "  let index = index + 1",
                  "end",
                  f'echo "factors: {factor} false $&bad not finite $&odd"',
                  "rusage all"]
    return "\n".join([*lines, ".endc", ".end", ""])


def probe(source, work, factors, core, klu, timeout):
    work.mkdir(parents=True, exist_ok=True)
    shutil.copy(source / "cells.spice", work / "cells.spice")
    (work / ".spiceinit").write_text("\n".join(INIT) + "\n")
    text = (source / "run.sp").read_text()
    head = text[:text.index(".control")] + (".options klu\n" if klu else "")
    (work / "factors.sp").write_text(head + control(factors))
    try:
        result = subprocess.run(["taskset", "-c", str(core), "stdbuf", "-oL", "ngspice", "-b", "factors.sp"], cwd=work,
                                capture_output=True, text=True, timeout=timeout)
        log, note = result.stdout + result.stderr, ""
    except subprocess.TimeoutExpired as error:
        log = error.stdout.decode(errors="replace") if isinstance(error.stdout, bytes) else error.stdout or ""
        # codes of the pass that did not finish
        codes = CODE.findall(log[log.rfind("Total analysis time"):] if "Total analysis time" in log else log)
        false = sorted({int(code) for code, kind in codes if kind == "false"})
        odd = sorted({int(code) for code, kind in codes if kind != "false"})
        note = f"stopped after {timeout:g} s; codes false so far {false or 'none'}, not finite {odd or 'none'}"
    (work / "factors.log").write_text(log)
    error = BENCH_FAILED.search(log)
    if error:
        note = f"{error[0].strip()!r} in the log"
    passes = PASS.findall(log)
    iterations = [int(value) for value in ITERATIONS.findall(log)]
    analysis = [float(value) for value in ANALYSIS.findall(log)]

    # rusage prints totals since the start, so each pass is a difference
    rows, last_i, last_a = [], 0, 0.0
    for (factor, false, odd), total_i, total_a in zip(passes, iterations, analysis):
        rows.append((factor, total_i - last_i, total_a - last_a, int(false), int(odd)))
        last_i, last_a = total_i, total_a
    return rows, note


def main():
    parser = argparse.ArgumentParser(description="First-try op of every code at several gmin factors")
    parser.add_argument("--factors", required=True)
    parser.add_argument("--core", type=int, required=True)
    parser.add_argument("--klu", action="store_true", help="solve with KLU, as signoff/dac6_rc.toml does")
    parser.add_argument("--timeout", type=float, default=TIMEOUT_S, help="seconds for the whole ngspice run")
    parser.add_argument("--work", default="build/dc_gmin_factors")
    parser.add_argument("runs", nargs="+")
    args = parser.parse_args()
    factors = args.factors.split(",")
    print("| Run | gminfactor | Newton iterations | Analysis (s) | Codes off the rails | Codes not finite |")
    print("|---|---:|---:|---:|---:|---:|")
    for source in map(Path, args.runs):
        label = f"{source.parent.name}/{source.name}"
        rows, note = probe(source, Path(args.work) / source.name, factors, args.core, args.klu, args.timeout)
        for factor, iterations, analysis, false, odd in rows:
            print(f"| {label} | {factor} | {iterations} | {analysis:.1f} | {false} | {odd} |", flush=True)
        if len(rows) < len(factors) or note:
            print(f"| {label} | {', '.join(factors[len(rows):]) or '-'} | {note or 'no count printed'} | | | |",
                  flush=True)


if __name__ == "__main__":
    main()
