"""The design-review runs that are no CI row, and tables of their figures from the run folders."""

import argparse
import collections
import csv
import math
import re
import subprocess
import sys
from pathlib import Path

from . import spice

CONFIG = "signoff/closematch_lna.toml"
CROSSINGS = "review/crossings.toml"
MATCH = "review/match.toml"
OUT = Path("build/review")


# RUNS
# Name, signoff sim arguments, and the rows that belong to the run (None for every row of
# its bench). Ten samples at typical and slow_cold, the ff, 85 C, 1.32 V crossing on two
# samples, start-up behind a 100 pF port block, then each crossing of review/crossings.toml
# with the op bench (schematic, for its device probes) and the S-parameters (drawn core).

def runs():
    yield "op_typical", [CONFIG, "op", "--schematic", "--corner", "typical", "--samples", "10"], None
    yield "op_slow_cold", [CONFIG, "op", "--schematic", "--corner", "slow_cold", "--samples", "10"], None
    yield "op_ff_hot", [CONFIG, "op", "--schematic", "--corner", "fast_cold", "--at", "temp=85", "--samples", "2"], None

    # --corner moves every row of the bench to slow_hot, startup_fast_hot among them, which
    # would then be reported as met on the ss process.
    yield "startup_100p", [CONFIG, "startup", "--corner", "slow_hot", "--at", "cblock=100p"], {"startup"}

    for corner in ("ff_hot_low", "ss_cold_high", "ss_bcs", "ff_wcs"):
        yield f"op_{corner}", [CROSSINGS, "op", "--schematic", "--corner", corner], None
        yield f"sparam_{corner}", [CROSSINGS, "sparam", "--corner", corner], None

    # GROUND AND MATCH
    # 0.3 nH on each ground pin with the substrate at a third of its stated 1 kohm; the ground
    # inductance and the substrate swept at typical; a kick at the input; the slow corners with
    # both passive corners, 20 and 80 fF of route on the cascode gates and 0.03 and 0.1 nH.
    third = ["--at", "lgnd=0.3n", "--at", "rsub=333"]
    yield "mu_ground", [CONFIG, "sparam", "--corner", "typical,slow_hot,fast_cold", *third], None
    yield "lgnd_sweep", [CONFIG, "sparam", "--corner", "typical", "--at", "lgnd=0,0.05n,0.1n,0.2n,0.3n,0.4n,0.5n"], None
    yield "rsub_sweep", [CONFIG, "sparam", "--corner", "typical", "--at", "lgnd=0.3n",
                         "--at", "rsub=1,2,5,10,20,50,100,333,1k"], None
    yield "kick", [CONFIG, "kick", "--corner", "typical", *third], None
    yield "match", [MATCH, "sparam", "--corner", "ss_hot_bcs,ss_cold_wcs,slow_hot,slow_cold",
                    "--at", "croute=20f,80f", "--at", "lgnd=0.03n,0.1n"], None

    # TRIM CODES AND THE FINGER MERGE
    # 30 samples of the trim at each process, and the istage1 row and the S-parameters once on
    # Magic's netlist of a device a finger (about 20 minutes of two cores). Their merged
    # counterparts are the first ten samples of codes and the 0.1 nH point of lgnd_sweep.
    yield "codes", [CONFIG, "trim", "--corner", "typical,slow_hot,fast_cold", "--samples", "30"], {"istage1"}
    yield "istage1_unmerged", [CONFIG, "trim", "-D", "merged=", "--corner", "typical,slow_hot,fast_cold"], {"istage1"}
    yield "sparam_unmerged", [CONFIG, "sparam", "-D", "merged=", "--corner", "typical"], None
    yield "sparam_schematic", [CONFIG, "sparam", "--schematic", "--corner", "typical"], None


# JUDGEMENT

def finished(status, table):
    """Whether a run of signoff sim gave every figure, whatever the rows made of them.

    signoff sim exits 1 on a missed row as on a run that gave no figure. The second leaves its
    row not measured in the table, and a bench with no row (op) has only the exit status."""
    if status == 0:
        return True
    if status != 1 or not table.is_file():
        return False
    rows = [line for line in table.read_text().splitlines()[2:] if line.startswith("|")]
    states = [line.rstrip().rstrip("|").rsplit("|", 1)[-1].strip() for line in rows]
    return bool(states) and not any(state.startswith("not measured") for state in states)


def run(name, arguments, rows, jobs):
    out = OUT / name
    command = ["signoff", "sim", *arguments, "-j", str(jobs), "--out", str(out)]
    print("== " + " ".join(command), flush=True)
    process = subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    for line in process.stdout:
        row = re.match(r"row (\S+),", line)
        if rows is None or not row or row[1] in rows:
            print(line, end="", flush=True)
    status = process.wait()
    return finished(status, out / "spec" / "table.md"), status


class ReviewError(Exception):
    pass


def _figure(text, name, path):
    found = re.findall(rf"(?m)^{name}\s*=\s*(\S+)\s*$", text)
    if not found:
        raise ReviewError(f"{path}: no {name} printed")
    try:
        value = float(found[-1])
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise ReviewError(f"{path}: {name} = {found[-1]} is not a number")
    return value


# TRIM CODES

def trim_codes(folder):
    """Bias and cap codes of every sample of a trim run, by corner."""
    logs = sorted(Path(folder).glob("spec/trim/*/run.log"))
    if not logs:
        raise ReviewError(f"{folder}: no trim runs")
    codes = collections.defaultdict(list)
    for log in logs:
        corner = log.parent.name.split("_temp_")[0]
        text = log.read_text()
        codes[corner].append((int(_figure(text, "bias_code", log)), int(_figure(text, "cap_code", log)),
                              _figure(text, "istage1_error_pct", log)))
    return codes


def print_codes(codes):
    print("| Process (corner run at 27 C, 1.2 V) | Samples | Bias codes (samples at each) | Lowest, highest | Cap codes | Current error (%) |")
    print("|---|---|---|---|---|---|")
    for corner, samples in codes.items():
        bias = collections.Counter(sample[0] for sample in samples)
        cap = collections.Counter(sample[1] for sample in samples)
        spread = ", ".join(f"{code}: {bias[code]}" for code in sorted(bias))
        caps = ", ".join(f"{code}: {cap[code]}" for code in sorted(cap))
        errors = [sample[2] for sample in samples]
        print(f"| {spice.CORNERS[corner][0] if corner in spice.CORNERS else '?'} ({corner}) | {len(samples)} | {spread} | {min(bias)}, {max(bias)} | {caps} "
              f"| {min(errors):.2f} to {max(errors):.2f} |")


# ROW FIGURES

def row_table(folder, rows):
    """Figures of the named rows at each place of a sweep, from values.csv."""
    path = Path(folder) / "spec" / "values.csv"
    if not path.exists():
        raise ReviewError(f"{path}: missing")
    table = collections.OrderedDict()
    with path.open() as handle:
        for record in csv.DictReader(handle):
            if record["row"] in rows:
                table.setdefault(record["where"], {})[record["row"]] = float(record["value"])
    if not table:
        raise ReviewError(f"{path}: none of {', '.join(rows)}")
    return table


def print_rows(table, rows):
    print("| Where | " + " | ".join(rows) + " |")
    print("|---" * (len(rows) + 1) + "|")
    for where, values in table.items():
        cells = [f"{values[row]:.3f}" if row in values else "not run" for row in rows]
        print(f"| {where} | " + " | ".join(cells) + " |")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m closematch.review")
    sub = parser.add_subparsers(dest="command", required=True)
    runs_parser = sub.add_parser("run", help="every review run, into build/review")
    runs_parser.add_argument("--jobs", type=int, default=2, help="cores for each signoff sim")
    codes = sub.add_parser("codes", help="trim codes of every sample of a run")
    codes.add_argument("folder")
    rows = sub.add_parser("rows", help="row figures over the places of a run")
    rows.add_argument("folder")
    rows.add_argument("--rows", default="s21,s11,mu,mu_low")
    arguments = parser.parse_args(argv)
    if arguments.command == "run":
        return review(arguments.jobs)
    try:
        if arguments.command == "codes":
            print_codes(trim_codes(arguments.folder))
        else:
            names = arguments.rows.split(",")
            print_rows(row_table(arguments.folder, names), names)
    except (ReviewError, OSError) as error:
        print(f"closematch.review: {error}", file=sys.stderr)
        return 1
    return 0


def review(jobs):
    results = [(name, *run(name, sim, rows, jobs)) for name, sim, rows in runs()]

    print(f"\nReview runs in {OUT}/NAME/spec:")
    for name, done, status in results:
        state = "failed to run" if not done else "finished, a row missed" if status else "finished"
        print(f"  {name:<20} {state}")
    failed = [name for name, done, _ in results if not done]
    if failed:
        print(f"{len(failed)} of {len(results)} review runs failed to run: {', '.join(failed)}", file=sys.stderr)
        return 1
    print("Tables: python3 -m closematch.review rows build/review/NAME, and codes build/review/codes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
