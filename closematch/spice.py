import os
import re
import subprocess
from pathlib import Path

# CORNERS
# name: (process, vdd, temp, passives), as in the locked limits
CORNERS = {
    "typical": ("tt", 1.2, 27.0, "typ"),
    "slow_hot": ("ss", 1.08, 85.0, "wcs"),
    "fast_cold": ("ff", 1.32, 0.0, "bcs"),
    "slow_cold": ("ss", 1.08, 0.0, "bcs"),
}


class SpiceError(RuntimeError):
    pass


def kit():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT (the folder that holds the ihp-sg13g2 kit) is not set")
    return Path(root) / "ihp-sg13g2"


def model_lines(process="tt", passives="typ", mismatch=False):
    end = "_mismatch" if mismatch else ""
    models = kit() / "libs.tech" / "ngspice" / "models"
    return [
        f".lib {models}/cornerMOSlv.lib mos_{process}{end}",
        f".lib {models}/cornerRES.lib res_{passives}{end}",
        f".lib {models}/cornerCAP.lib cap_{passives}{end}",
    ]


def write_spiceinit(folder):
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi '{path}'" for path in sorted((kit() / "libs.tech" / "ngspice" / "osdi").glob("*.osdi"))]
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def run(deck_text, folder, name="run", timeout=1800):
    """Run a deck in batch mode in its folder and return the log. Any ngspice error raises SpiceError."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if not (folder / ".spiceinit").exists() and "SPICE_USERINIT_DIR" not in os.environ:
        write_spiceinit(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text if deck_text.endswith("\n") else deck_text + "\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=timeout)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    bad = [line for line in log.splitlines() if re.search(r"^\s*(Error|ERROR|Fatal)\b|Timestep too small|simulation\(s\) aborted|Unable to open", line)]
    if done.returncode != 0 or bad:
        raise SpiceError(f"ngspice failed in {folder / name}.sp: {(bad or ['exit code %d' % done.returncode])[0].strip()}")
    return log


def values(log):
    """name = number lines of a log, last value wins."""
    found = {}
    for match in re.finditer(r"(?m)^\s*([A-Za-z_@][\w.\[\]@()#:]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$", log):
        found[match[1].lower()] = float(match[2])
    return found
