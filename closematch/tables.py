import argparse
import csv
import math
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from closematch import spice

ROOT = Path(__file__).resolve().parents[1]
OUT = ROOT / "build" / "tables"

DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos")
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
TEMPS = (0, 27, 85)
LENGTHS = (0.13, 0.2, 0.3, 0.5, 1.0)
VDS = (0.3, 0.6)
VGS = (0.2, 1.2, 0.01)
WIDTH = 10.0
FINGERS = 10
RAIL = 1.2
BOLTZMANN = 1.380649e-23

SAVED = ("ids", "gm", "gds", "vth", "vdss", "cgg", "cgs", "cgd", "cgsol", "cgdol", "fug", "sid")
COLUMNS = ("l", "vds", "vgs", "id_w", "gm_id", "gm_ro", "ft", "fug", "cgs_w", "cgd_w", "cgg_w", "vdsat", "vth", "gamma")
UNITS = "l um, vds V, vgs V, id_w A/um, gm_id 1/V, gm_ro 1, ft Hz, fug Hz, cgs_w cgd_w cgg_w F/um, vdsat V, vth V, gamma 1"
LOOKUP = ("vgs", "id_w", "ft", "cgs_w", "cgd_w", "gm_ro", "vdsat", "vth", "gamma")


class TableError(ValueError):
    pass


@dataclass
class Table:
    device: str
    process: str
    temp: float
    note: str
    columns: dict

    def __getitem__(self, name):
        return self.columns[name]

    @property
    def lengths(self):
        return sorted(set(self.columns["l"].tolist()))

    @property
    def vds(self):
        return sorted(set(self.columns["vds"].tolist()))


def _temp_name(temp):
    return f"{temp:g}C"


def table_path(device, process="tt", temp=27, folder=OUT):
    return Path(folder) / f"{device}_{process}_{_temp_name(temp)}.csv"


# DECK

def deck(device, process, temp, lengths=LENGTHS, vds=VDS, vgs=VGS):
    pmos = device.endswith("pmos")
    lines = [f"* {device} gm/ID sweep, mos_{process}, {temp:g} C"]
    lines += spice.model_lines(process, "typ")
    lines += [f".temp {temp:g}", f"vrail rail 0 {RAIL}"]

    # Every device shares the swept gate source, and each Vds has its own drain source.
    if pmos:
        lines.append("vg rail g 0.6")
    else:
        lines.append("vg g 0 0.6")
    for k, drain in enumerate(vds):
        lines.append(f"vd{k} rail d{k} {drain:g}" if pmos else f"vd{k} d{k} 0 {drain:g}")

    saves = []
    index = 0
    for k in range(len(vds)):
        for length in lengths:
            index += 1
            body = "rail rail" if pmos else "0 0"
            lines.append(f"xm{index} d{k} g {body} {device} w={WIDTH:g}u l={length:g}u ng={FINGERS}")
            saves += [f"@n.xm{index}.n{device}[{name}]" for name in SAVED]

    start, stop, step = vgs
    lines += [
        ".control",
        "save " + " ".join(saves),
        f"dc vg {start:g} {stop:g} {step:g}",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata sweep.txt " + " ".join(saves),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def _read_sweep(path, count):
    try:
        with open(path) as handle:
            names = handle.readline().split()
            data = np.loadtxt(handle, ndmin=2)
    except (OSError, ValueError) as error:
        raise spice.SpiceError(f"unreadable sweep {path}: {error}") from error
    if data.shape[1] != len(names) or len(names) != 1 + count * len(SAVED):
        raise spice.SpiceError(f"sweep {path} has {len(names)} vectors, expected {1 + count * len(SAVED)}")
    if not np.all(np.isfinite(data)):
        raise spice.SpiceError(f"sweep {path} holds non-finite values")
    return {name.lower(): data[:, i] for i, name in enumerate(names)}


def sweep(device, process="tt", temp=27, folder=None, lengths=LENGTHS, vds=VDS, vgs=VGS):
    """Run one deck and return its table."""
    folder = Path(folder or OUT / "runs" / f"{device}_{process}_{_temp_name(temp)}")
    spice.run(deck(device, process, temp, lengths, vds, vgs), folder, name="sweep")
    vectors = _read_sweep(folder / "sweep.txt", len(lengths) * len(vds))
    gate = np.abs(vectors["v-sweep"])
    kt4 = 4 * BOLTZMANN * (temp + 273.15)

    rows = {name: [] for name in COLUMNS}
    index = 0
    for drain in vds:
        for length in lengths:
            index += 1
            get = {name: vectors[f"@n.xm{index}.n{device}[{name}]"] for name in SAVED}
            ids = np.abs(get["ids"])
            gm = np.abs(get["gm"])
            cgg = get["cgg"] + get["cgsol"] + get["cgdol"]
            if np.any(ids <= 0) or np.any(get["gds"] <= 0) or np.any(cgg <= 0):
                raise spice.SpiceError(f"{device} L={length:g} Vds={drain:g} at {process} {temp:g} C has a non-positive ids, gds or cgg")
            columns = {
                "l": np.full_like(gate, length),
                "vds": np.full_like(gate, drain),
                "vgs": gate,
                "id_w": ids / WIDTH,
                "gm_id": gm / ids,
                "gm_ro": gm / get["gds"],
                "ft": gm / (2 * math.pi * cgg),
                "fug": get["fug"],
                "cgs_w": (get["cgs"] + get["cgsol"]) / WIDTH,
                "cgd_w": (get["cgd"] + get["cgdol"]) / WIDTH,
                "cgg_w": cgg / WIDTH,
                "vdsat": np.abs(get["vdss"]),
                "vth": np.abs(get["vth"]),
                "gamma": get["sid"] / (kt4 * gm),
            }
            for name in COLUMNS:
                rows[name].append(columns[name])

    note = (
        f"{device} mos_{process} {temp:g} C, W = {WIDTH:g} um as ng = {FINGERS} fingers of {WIDTH / FINGERS:g} um, source and bulk tied,"
        f" per-width figures per um of total W, |Vgs| and |Vds| for PMOS; ft = gm/(2 pi (cgg + cgsol + cgdol)) as PSP fug,"
        f" since PSP cgg holds no overlap; cgs_w and cgd_w include cgsol and cgdol; gamma = sid/(4 k T gm); units: {UNITS}"
    )
    return Table(device, process, temp, note, {name: np.concatenate(rows[name]) for name in COLUMNS})


# CSV

def write(table, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        handle.write(f"# {table.note}\n")
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for i in range(len(table["vgs"])):
            writer.writerow([f"{table[name][i]:.7g}" for name in COLUMNS])


def load(device, process="tt", temp=27, folder=OUT):
    path = table_path(device, process, temp, folder)
    if not path.exists():
        raise TableError(f"no table {path}; make tables writes it")
    note = ""
    rows = []
    with open(path, newline="") as handle:
        for line in handle:
            if line.startswith("#"):
                note = note or line[1:].strip()
            elif line.strip():
                rows.append(line)
    body = list(csv.reader(rows))
    if not body or tuple(name.strip() for name in body[0]) != COLUMNS:
        raise TableError(f"{path} does not begin with the columns {','.join(COLUMNS)}")
    if len(body) < 3:
        raise TableError(f"{path} holds no sweep")
    if any(len(row) != len(COLUMNS) for row in body[1:]):
        raise TableError(f"{path} has a row without {len(COLUMNS)} fields")
    try:
        data = np.array([[float(value) for value in row] for row in body[1:]], dtype=float)
    except ValueError as error:
        raise TableError(f"{path} holds a value that is not a number: {error}") from error
    if not np.all(np.isfinite(data)):
        raise TableError(f"{path} holds non-finite values")
    return Table(device, process, temp, note, {name: data[:, i] for i, name in enumerate(COLUMNS)})


# LOOKUP

def _curve(table, length, vds):
    lengths = np.array(table.lengths)
    drains = np.array(table.vds)
    if not np.any(np.isclose(lengths, length, rtol=1e-6, atol=1e-9)):
        raise TableError(f"{table.device} table has no L = {length:g} um (it holds {', '.join(f'{x:g}' for x in lengths)})")
    if not np.any(np.isclose(drains, vds, rtol=1e-6, atol=1e-9)):
        raise TableError(f"{table.device} table has no Vds = {vds:g} V (it holds {', '.join(f'{x:g}' for x in drains)})")
    pick = np.isclose(table["l"], length, rtol=1e-6, atol=1e-9) & np.isclose(table["vds"], vds, rtol=1e-6, atol=1e-9)
    order = np.argsort(table["vgs"][pick])
    curve = {name: table[name][pick][order] for name in COLUMNS}
    if len(curve["vgs"]) < 2:
        raise TableError(f"{table.device} table has a single point at L = {length:g} um, Vds = {vds:g} V")
    return curve


def at_gm_id(table, length, gm_id, vds=0.3):
    """Figures at a gm/ID, interpolated along the falling part of gm/ID over Vgs."""
    curve = _curve(table, length, vds)
    ratio = curve["gm_id"]

    # Weak inversion and leakage can make gm/ID rise with Vgs at the bottom of the sweep, so the lookup starts at its peak.
    first = int(np.argmax(ratio))
    last = first
    while last + 1 < len(ratio) and ratio[last + 1] < ratio[last]:
        last += 1
    low, high = ratio[last], ratio[first]
    where = f"{table.device} L = {length:g} um, Vds = {vds:g} V at {table.process} {table.temp:g} C"
    if last == first:
        raise TableError(f"gm/ID of {where} does not fall with Vgs")
    if not low <= gm_id <= high:
        raise TableError(f"gm/ID {gm_id:g} is outside the table's {low:.3g} to {high:.3g} 1/V for {where}")

    falling = slice(first, last + 1)
    gate = float(np.interp(gm_id, ratio[falling][::-1], curve["vgs"][falling][::-1]))
    result = {}
    for name in LOOKUP:
        values = curve[name][falling]
        if name == "id_w":
            result[name] = float(np.exp(np.interp(gate, curve["vgs"][falling], np.log(values))))
        else:
            result[name] = float(np.interp(gate, curve["vgs"][falling], values))
    return result


# COMMANDS

def generate(out=OUT, jobs=2, devices=DEVICES, processes=PROCESSES, temps=TEMPS):
    spice.kit()  # stops here without PDK_ROOT, before any folder is made
    out = Path(out)
    cases = [(device, process, temp) for device in devices for process in processes for temp in temps]

    def one(case):
        device, process, temp = case
        table = sweep(device, process, temp, out / "runs" / f"{device}_{process}_{_temp_name(temp)}")
        write(table, table_path(device, process, temp, out))
        return case, float(np.max(np.abs(table["ft"] / table["fug"] - 1)))

    worst = 0.0
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        futures = [pool.submit(one, case) for case in cases]
        try:
            for future in futures:
                (device, process, temp), mismatch = future.result()
                worst = max(worst, mismatch)
                print(f"{table_path(device, process, temp, out)}")
        except BaseException:
            for future in futures:
                future.cancel()
            raise
    return len(cases), worst


def show(device, length, gm_id, process="tt", temp=27, vds=0.3, folder=OUT):
    figures = at_gm_id(load(device, process, temp, folder), length, gm_id, vds)
    for name in LOOKUP:
        print(f"{name} = {figures[name]:.4g}")


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    try:
        if argv[:1] == ["show"]:
            parser = argparse.ArgumentParser(prog="python3 -m closematch.tables show")
            parser.add_argument("device", choices=DEVICES)
            parser.add_argument("length", type=float, help="um")
            parser.add_argument("gm_id", type=float, help="1/V")
            parser.add_argument("--process", default="tt", choices=PROCESSES)
            parser.add_argument("--temp", type=float, default=27)
            parser.add_argument("--vds", type=float, default=0.3)
            parser.add_argument("--tables", type=Path, default=OUT)
            args = parser.parse_args(argv[1:])
            show(args.device, args.length, args.gm_id, args.process, args.temp, args.vds, args.tables)
        else:
            parser = argparse.ArgumentParser(prog="python3 -m closematch.tables")
            parser.add_argument("--out", type=Path, default=OUT)
            parser.add_argument("--jobs", type=int, default=2)
            args = parser.parse_args(argv)
            start = time.monotonic()
            count, worst = generate(args.out, args.jobs)
            print(f"{count} tables in {time.monotonic() - start:.1f} s, ft within {100 * worst:.3f} % of fug")
    except (spice.SpiceError, TableError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
