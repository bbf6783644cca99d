import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "lna_ctrl.sv"
BENCHES = ROOT / "benches" / "logic"

# Each testbench and the figures it must print.
SIMULATIONS = {
    "lna_ctrl_tb": ("checks", "failures"),
    "lna_ctrl_reset_tb": ("checks", "unknown_outputs"),
}
FIGURE = re.compile(r"^(\w+) = (\d+)$")


class LogicError(RuntimeError):
    pass


def summary(text, names, source="simulation"):
    """Figures printed by a testbench, each exactly once."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match or match.group(1) not in names:
            continue
        if match.group(1) in found:
            raise LogicError(f"{source}: {match.group(1)} printed twice")
        found[match.group(1)] = int(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise LogicError(f"{source}: no summary line for {', '.join(missing)}")
    if found.get("checks", 1) == 0:
        raise LogicError(f"{source}: nothing was checked")
    return found


def _tool(name):
    path = shutil.which(name)
    if not path:
        raise LogicError(f"{name} not found")
    return path


def simulate(bench, work):
    image = work / f"{bench}.vvp"
    log = work / f"{bench}.log"
    compile_command = [_tool("iverilog"), "-g2012", "-Wall", "-Wno-timescale", "-s", bench,
                       "-o", str(image), str(BENCHES / f"{bench}.sv"), str(RTL)]
    compiled = subprocess.run(compile_command, capture_output=True, text=True)
    (work / f"{bench}.compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        sys.stderr.write(compiled.stdout + compiled.stderr)
        raise LogicError(f"{bench} did not compile")

    run = subprocess.run([_tool("vvp"), "-n", str(image)], capture_output=True, text=True, cwd=work)
    log.write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        sys.stderr.write(run.stdout[-2000:] + run.stderr[-2000:])
        raise LogicError(f"{bench} stopped with exit code {run.returncode}, see {log}")
    for line in run.stdout.splitlines():
        if line.startswith(("FAIL", "UNKNOWN")):
            sys.stderr.write(line + "\n")
    return summary(run.stdout, SIMULATIONS[bench], bench)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m closematch.logic")
    parser.add_argument("--out", type=Path, help="work folder (default $SIGNOFF_DIR, else build/logic)")
    args = parser.parse_args(argv)
    work = (args.out or Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")).resolve()
    work.mkdir(parents=True, exist_ok=True)

    try:
        bench = simulate("lna_ctrl_tb", work)
        reset = simulate("lna_ctrl_reset_tb", work)
    except LogicError as error:
        sys.stderr.write(f"logic: {error}\n")
        return 1

    print(f"failures = {bench['failures']}")
    print(f"checks = {bench['checks']}")
    print(f"unknown_outputs = {reset['unknown_outputs']}")
    print(f"reset_checks = {reset['checks']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
