"""Tables of the design-review runs that are no CI row, read from signoff sim's run folders."""

import argparse
import collections
import csv
import math
import re
import sys
from pathlib import Path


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
PROCESS = {"typical": "tt", "slow_hot": "ss", "fast_cold": "ff", "slow_cold": "ss"}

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
        print(f"| {PROCESS.get(corner, '?')} ({corner}) | {len(samples)} | {spread} | {min(bias)}, {max(bias)} | {caps} "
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
    parser = argparse.ArgumentParser(prog="closematch.review")
    sub = parser.add_subparsers(dest="command", required=True)
    codes = sub.add_parser("codes", help="trim codes of every sample")
    codes.add_argument("folder")
    rows = sub.add_parser("rows", help="row figures over a sweep")
    rows.add_argument("folder")
    rows.add_argument("--rows", default="s21,s11,mu,mu_low")
    args = parser.parse_args(argv)
    try:
        if args.command == "codes":
            print_codes(trim_codes(args.folder))
        else:
            names = args.rows.split(",")
            print_rows(row_table(args.folder, names), names)
    except (ReviewError, OSError) as error:
        print(f"closematch.review: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
