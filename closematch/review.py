import argparse
import re
import subprocess
import sys
from pathlib import Path

CONFIG = "signoff/closematch_lna.toml"
CROSSINGS = "review/crossings.toml"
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


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m closematch.review")
    parser.add_argument("--jobs", type=int, default=2, help="cores for each signoff sim")
    arguments = parser.parse_args(argv)
    results = [(name, *run(name, sim, rows, arguments.jobs)) for name, sim, rows in runs()]

    print(f"\nReview runs in {OUT}/NAME/spec:")
    for name, done, status in results:
        state = "failed to run" if not done else "finished, a row missed" if status else "finished"
        print(f"  {name:<20} {state}")
    failed = [name for name, done, _ in results if not done]
    if failed:
        print(f"{len(failed)} of {len(results)} review runs failed to run: {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
