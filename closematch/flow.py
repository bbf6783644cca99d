import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from .netlist import NetlistError, cell_ports

ROOT = Path(__file__).resolve().parents[1]
FLOW = ROOT / "flow"
DESIGN = "lna_ctrl"
PLATFORM = "ihp-sg13g2"
CORNERS = ("slow", "fast")
CELL_PREFIX = "sg13g2_"

SLACK = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$")
DRC_ENTRY = re.compile(r"^\s*violation type:", re.IGNORECASE)
ANTENNA_COUNT = re.compile(r"^antenna_nets (\d+)$")
ROUTE_VIOLATIONS = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$", re.MULTILINE)
INSTANCE = re.compile(r"^\s*(\w+)\s+(\\\S+|\w+)\s*\(")


class FlowError(RuntimeError):
    pass


def _read(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    return path.read_text()


# REPORT PARSERS

def path_slack(text, source="report"):
    """Worst slack over the paths (one a group) of an OpenSTA report_checks report."""
    slacks = []
    for line in text.splitlines():
        match = SLACK.match(line)
        if match:
            value = float(match.group(1))
            violated = match.group(2) == "VIOLATED"
            if (violated and value > 0) or (not violated and value < 0):
                raise FlowError(f"{source}: slack {value} marked {match.group(2)}")
            # A violation rounded to zero is read as one step of the last printed digit below it.
            if violated and value == 0:
                value = -10.0 ** -len(match.group(1).partition(".")[2])
            slacks.append(value)
        elif "slack" in line.lower():
            raise FlowError(f"{source}: unparsed slack line {line.strip()!r}")
    if "No paths found" in text or not slacks:
        raise FlowError(f"{source}: no constrained path")
    return min(slacks)


def drc_count(text):
    """Number of markers in a detailed-route DRC report (empty when clean)."""
    count = 0
    for line in text.splitlines():
        if not line.strip():
            continue
        if DRC_ENTRY.match(line):
            count += 1
        elif not (count and line[0] in " \t"):
            raise FlowError(f"DRC report: unparsed line {line.strip()!r}")
    return count


def route_violations(text):
    """Violations after the last iteration of the detailed router, from its log."""
    counts = [int(match.group(1)) for match in ROUTE_VIOLATIONS.finditer(text)]
    if not counts:
        raise FlowError("route log: no violation count")
    return counts[-1]


def antenna_count(text):
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if len(lines) != 1 or not ANTENNA_COUNT.match(lines[0]):
        raise FlowError(f"antenna count: unparsed {text.strip()!r}")
    return int(ANTENNA_COUNT.match(lines[0]).group(1))


def netlist_cells(text):
    """Count of instances by master in a flat Yosys netlist."""
    cells = {}
    for line in text.splitlines():
        match = INSTANCE.match(line)
        if match and match.group(1) not in ("module", "input", "output", "wire", "inout"):
            cells[match.group(1)] = cells.get(match.group(1), 0) + 1
    return cells


# FLOW STEPS

def _environment(name):
    value = os.environ.get(name)
    if not value:
        raise FlowError(f"{name} is not set")
    return Path(value)


def _tool(name):
    path = shutil.which(name)
    if not path:
        raise FlowError(f"{name} not found")
    return path


def _directories(work):
    variant = Path(PLATFORM) / DESIGN / "base"
    return {kind: work / kind / variant for kind in ("results", "reports", "logs")}


def run_flow(work, target):
    _environment("FLOW_HOME")
    _environment("PDK_ROOT")
    _tool("make")

    # Earlier results are removed, because the flow's make does not see a change of config.mk.
    for folder in ("objects", "results", "reports", "logs", "timing"):
        shutil.rmtree(work / folder, ignore_errors=True)
    work.mkdir(parents=True, exist_ok=True)
    log = work / f"flow_{target}.log"
    with open(log, "w") as stream:
        result = subprocess.run([str(FLOW / "run.sh"), str(work), target],
                                stdout=stream, stderr=subprocess.STDOUT, cwd=ROOT)
    if result.returncode != 0:
        tail = log.read_text().splitlines()[-30:]
        sys.stderr.write("\n".join(tail) + "\n")
        raise FlowError(f"flow target {target} failed, see {log}")


def kit_cells():
    try:
        return set(cell_ports())
    except NetlistError as error:
        raise FlowError(str(error)) from error


def check_netlist(netlist, known):
    cells = netlist_cells(_read(netlist))
    if not cells:
        raise FlowError(f"{netlist}: no cells")
    unknown = sorted(name for name in cells if not name.startswith(CELL_PREFIX) or name not in known)
    if unknown:
        raise FlowError(f"{netlist}: cells missing from the kit's SPICE library: {', '.join(unknown)}")
    return cells


def synth(out):
    out = out.resolve()
    work = out / "flow"
    run_flow(work, "synth")
    netlist = _directories(work)["results"] / "1_2_yosys.v"
    cells = check_netlist(netlist, kit_cells())
    shutil.copyfile(netlist, out / f"{DESIGN}.v")
    print(f"cells = {sum(cells.values())}")


def timing(work):
    folders = _directories(work)
    reports = work / "timing"
    reports.mkdir(exist_ok=True)
    environment = dict(os.environ, RESULTS_DIR=str(folders["results"]), TIMING_REPORTS=str(reports),
                       SLOW_LIB_FILES=str(_library("slow_1p08V_125C")),
                       FAST_LIB_FILES=str(_library("fast_1p32V_m40C")))
    log = work / "timing.log"
    with open(log, "w") as stream:
        result = subprocess.run([_tool("openroad"), "-no_init", "-no_splash", "-threads", "2", "-exit",
                                 str(FLOW / "timing.tcl")],
                                stdout=stream, stderr=subprocess.STDOUT, env=environment, cwd=work)
    if result.returncode != 0:
        raise FlowError(f"timing of the routed design failed, see {log}")
    return reports


def _library(corner):
    return _environment("PDK_ROOT") / f"ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_{corner}.lib"


def figures(work, reports):
    folders = _directories(work)
    setup = {corner: path_slack(_read(reports / f"setup_{corner}.rpt"), f"setup {corner}") for corner in CORNERS}
    hold = {corner: path_slack(_read(reports / f"hold_{corner}.rpt"), f"hold {corner}") for corner in CORNERS}
    drc = drc_count(_read(folders["reports"] / "5_route_drc.rpt"))
    routed = route_violations(_read(folders["logs"] / "5_2_route.log"))
    if routed != drc:
        raise FlowError(f"the router logged {routed} violations, its DRC report holds {drc}")
    antennas = antenna_count(_read(reports / "antenna_count.rpt"))
    return {
        "setup_slack_ns": min(setup.values()),
        "hold_slack_ns": min(hold.values()),
        "violations": drc + antennas,
        "drc_markers": drc,
        "antenna_nets": antennas,
        "setup_slack_slow_ns": setup["slow"],
        "setup_slack_fast_ns": setup["fast"],
        "hold_slack_slow_ns": hold["slow"],
        "hold_slack_fast_ns": hold["fast"],
    }


def run(work):
    work = work.resolve()
    run_flow(work, "finish")
    reports = timing(work)
    results = _directories(work)["results"]
    values = figures(work, reports)
    values["cells"] = sum(check_netlist(results / "1_2_yosys.v", kit_cells()).values())
    values["placed_cells"] = sum(netlist_cells(_read(results / "6_final.v")).values())
    for name, value in values.items():
        print(f"{name} = {value:g}" if isinstance(value, float) else f"{name} = {value}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m closematch.flow")
    commands = parser.add_subparsers(dest="command", required=True)
    full = commands.add_parser("run", help="the whole flow to a routed design, then its timing and checks")
    full.add_argument("--out", type=Path, help="work folder (default $SIGNOFF_DIR, else build/flow)")
    netlist = commands.add_parser("synth", help="synthesis alone, netlist copied to OUT")
    netlist.add_argument("--out", type=Path, required=True)
    args = parser.parse_args(argv)

    try:
        if args.command == "synth":
            synth(args.out)
        else:
            default = os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow"
            run(args.out or Path(default))
    except FlowError as error:
        sys.stderr.write(f"flow: {error}\n")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
