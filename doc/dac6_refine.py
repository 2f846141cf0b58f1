# ------------------------------------------------------------------
# dac6_refine.py   tables of "DAC6 refine" from a refine and two runs
# ------------------------------------------------------------------
# Run after `sickle-tap refine` and a `signoff run` of the first cut and
# of the refined design, and of an earlier refined design if given (not
# part of CI):
#     .venv/bin/python doc/dac6_refine.py FIRST_RUN REFINED_RUN [EARLIER_RUN]
import csv
import math
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sickle_tap import SickleError, spec as spec_file  # noqa: E402
from sickle_tap.dac6 import datasheet, design as design_file, refine  # noqa: E402

SPEC = ROOT / "signoff" / "dac6.limits.toml"
CONFIG = ROOT / "signoff" / "dac6.toml"
DESIGN = ROOT / design_file.DEFAULT_PATH


def trials(path):
    with open(path, newline="") as handle:
        lines = [line for line in handle if not line.startswith("#")]
    return list(csv.DictReader(lines))


def shown(value, digits=4):
    if value is None or value == "":
        return "-"
    value = float(value)
    if math.isinf(value):
        return "none" if value > 0 else "-inf"
    if abs(value) >= 1e4:
        return f"{value:,.0f}"
    return f"{value:.{digits}g}"


def first_against_refined(spec, rows, chosen):
    """Each scored row's schematic figure at its worst corner, trial 0 against the chosen trial."""
    first = rows[0]
    picked = rows[chosen]
    print("| Row | Limit | First cut (trial 0) | Refined (trial %d) |" % chosen)
    print("|---|---:|---:|---:|")
    for row in spec.rows:
        if row.name not in first:
            continue
        limit = f"{'at most' if row.max is not None else 'at least'} {row.max if row.max is not None else row.min:g}"
        mark = " (stretch)" if row.stretch else ""
        print(f"| {row.name}{mark} | {limit} {row.unit} | {shown(first[row.name])} | {shown(picked[row.name])} |")
    print(f"| smallest binding margin | | {shown(first['binding_margin'], 3)} ({first['binding_at']}) | "
          f"{shown(picked['binding_margin'], 3)} ({picked['binding_at']}) |")


def schematic_against_extracted(spec, design, run):
    """The refined design's schematic figure of each row at each corner beside the extracted block's."""
    found = datasheet.values(run)
    record = design["refine"]["corner"]
    print("| Row | Corner | Schematic | Extracted | Extracted minus schematic |")
    print("|---|---|---:|---:|---:|")
    for row in spec.rows:
        key = row.figure + refine.SIGMA if row.samples else row.figure
        if key not in refine.NAMES:
            continue
        for corner in spec.corners:
            if row.corners and corner.name not in row.corners:
                continue
            schematic = record.get(corner.name, {}).get(refine.NAMES[key])
            entries = [value for name, where, value, _ in found
                       if name == row.name and where.split()[0] == corner.name and value is not None]
            if not entries:
                continue
            extracted = (max if row.max is not None else min)(entries)
            difference = "-" if schematic is None else shown(extracted - schematic)
            print(f"| {row.name} | {corner.name} | {shown(schematic)} | {shown(extracted)} | {difference} |")


def project_rows():
    """The project's own rows of signoff/dac6.toml."""
    entries = tomllib.loads(CONFIG.read_text()).get("spec", [])
    return [spec_file.Row(entry["name"], entry["figure"], entry.get("max"), entry.get("min"), entry.get("unit", ""),
                          entry.get("samples", 0), False, tuple(entry.get("corners", ()))) for entry in entries]


def margins(rows, runs):
    """The margin of each row at its worst corner or sample in each run, {label: folder}, and the smallest."""
    found = {label: refine.run_margins(folder, rows) for label, folder in runs.items()}
    print("| Row | " + " | ".join(f"{label}, margin (where)" for label in runs) + " |")
    print("|---|" + "---:|" * len(runs))
    names = next(iter(found.values()))[0]
    for name in names:
        print(f"| {name} | " + " | ".join(f"{shown(margins[name][0], 3)} ({margins[name][1]})"
                                           for margins, _ in found.values()) + " |")
    print("| smallest | " + " | ".join(f"{shown(margins[least][0], 3)} ({least})"
                                        for margins, least in found.values()) + " |")


def main(first_run, refined_run, earlier_run=None):
    spec = spec_file.load(SPEC)
    design = design_file.load(DESIGN)
    if "refine" not in design:
        raise SickleError(f"{DESIGN} holds no [refine] table")
    rows = trials(ROOT / design["refine"]["report"])
    print("## first cut against refined, schematic\n")
    first_against_refined(spec, rows, design["refine"]["chosen_trial"])
    print("\n## refined, schematic against extracted\n")
    schematic_against_extracted(spec, design, Path(refined_run))
    runs = {"First cut": Path(first_run)}
    if earlier_run:
        runs["Run A"] = Path(earlier_run)
    runs["Refined"] = Path(refined_run)
    print("\n## margins on the extracted block, binding rows of the table\n")
    margins(spec.binding(), runs)
    print("\n## margins on the extracted block, project rows\n")
    margins(project_rows(), runs)


if __name__ == "__main__":
    try:
        main(*sys.argv[1:])
    except SickleError as error:
        sys.exit(f"dac6_refine: {error}")
