import argparse
import csv
import datetime
import json
import math
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from closematch import rf, tone  # noqa: E402

NAME = "closematch_lna"
RUN_COMMAND = "signoff run signoff/closematch_lna.toml"
VALUE_COLUMNS = ["row", "where", "value", "unit", "netlist"]
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
FIGURE_LINE = re.compile(r"^\s*([A-Za-z][A-Za-z0-9_.]*)\s*=\s*(\S+)\s*$")
COMPRESSION_GAIN = re.compile(r"^gain_([mp])(\d+(?:p\d+)?)dbm_db$")
NOT_RUN = "not run"

# Figures are kept near 600 x 400 px, so that the committed PNGs stay a few tens of kB.
FIGURE_SIZE = (6.5, 4.3)
DPI = 90
CORNER_COLOURS = {"typical": "C0", "slow_hot": "C3", "fast_cold": "C2", "slow_cold": "C1"}


class DatasheetError(ValueError):
    pass


@dataclass
class Row:
    name: str
    figure: str
    about: str
    unit: str = ""
    minimum: float | None = None
    maximum: float | None = None
    corners: list = field(default_factory=list)
    at: dict = field(default_factory=dict)
    samples: int = 0
    stretch: bool = False
    locked: bool = True


@dataclass
class Picks:
    minimum: float
    typical: float | None
    maximum: float
    count: int
    views: list


# READING

def _text(path, what):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file ({what})")
    try:
        return path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise DatasheetError(f"cannot read {path}: {error}") from error


def _number(word, where):
    if not NUMBER.fullmatch(word.strip()):
        raise DatasheetError(f"{where}: {word!r} is not a number")
    value = float(word)
    if not math.isfinite(value):
        raise DatasheetError(f"{where}: {word!r} is not finite")
    return value


def read_values(path):
    """Rows of spec/values.csv, each checked for its five fields and a finite value."""
    lines = _text(path, "the sign-off run's values").splitlines()
    if not lines or [word.strip() for word in lines[0].split(",")] != VALUE_COLUMNS:
        raise DatasheetError(f"{path}:1: header must be {','.join(VALUE_COLUMNS)}")
    values = []
    for number, words in enumerate(csv.reader(lines[1:]), 2):
        if not words:
            continue
        if len(words) != len(VALUE_COLUMNS):
            raise DatasheetError(f"{path}:{number}: {len(words)} fields, expected {len(VALUE_COLUMNS)}")
        row, where, value, unit, netlist = (word.strip() for word in words)
        if not row or not where or not netlist:
            raise DatasheetError(f"{path}:{number}: row, where and netlist must not be empty")
        values.append({"row": row, "where": where, "value": _number(value, f"{path}:{number}"),
                       "unit": unit, "netlist": netlist})
    return values


def _toml(path):
    try:
        return tomllib.loads(_text(path, "sign-off configuration"))
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from error


def read_config(path, root):
    """Corners, rows and cells of a configuration and of the files it includes."""
    project = _toml(path)
    includes = project.get("include", [])
    includes = [includes] if isinstance(includes, str) else includes
    locked = [_toml(Path(root) / include) for include in includes]

    corners = [corner for part in locked + [project] for corner in part.get("corner", [])]
    if not corners:
        raise DatasheetError(f"{path}: no [[corner]] in it or its includes")
    rows = []
    for part, is_locked in [(part, True) for part in locked] + [(project, False)]:
        for entry in part.get("spec", []):
            if "name" not in entry or "figure" not in entry:
                raise DatasheetError(f"{path}: a [[spec]] entry has no name or figure")
            rows.append(Row(name=entry["name"], figure=entry["figure"], about=entry.get("about", entry["name"]),
                            unit=entry.get("unit", ""), minimum=entry.get("min"), maximum=entry.get("max"),
                            corners=entry.get("corners", []), at=entry.get("at", {}),
                            samples=entry.get("samples", 0), stretch=entry.get("stretch", False),
                            locked=is_locked))
    library = project.get("library", {})
    drawn = [cell["name"] for cell in project.get("cell", []) if "layout" in cell]
    cells = library.get("cells", [])
    return {"corners": corners, "rows": rows, "cells": cells, "drawn": drawn,
            "schematic": [cell for cell in cells if cell not in drawn]}


def read_report(path):
    try:
        report = json.loads(_text(path, "the sign-off run's report"))
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from error
    if not isinstance(report, dict) or "verdict" not in report:
        raise DatasheetError(f"{path}: no verdict")
    spec = report.get("checks", {}).get("spec")
    if not isinstance(spec, dict) or not isinstance(spec.get("items"), list):
        raise DatasheetError(f"{path}: no spec check with items")
    return report


def read_pending(path):
    pending = {}
    for line in _text(path, "pending list").splitlines():
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        pending[key] = reason.strip()
    return pending


def read_figures(path):
    """name = number lines of a bench log; other lines are left alone."""
    figures = {}
    for line in _text(path, "bench log").splitlines():
        match = FIGURE_LINE.match(line)
        if match and NUMBER.fullmatch(match.group(2)):
            figures[match.group(1)] = float(match.group(2))
    return figures


def read_json(path, what):
    try:
        data = json.loads(_text(path, what))
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from error
    if not isinstance(data, dict):
        raise DatasheetError(f"{path}: expected a JSON object")
    return data


# ROWS

def corner_of(where, corners):
    """The corner that a values.csv place belongs to (typical, or typical temp=27 vdd=1.2 sample 3)."""
    words = where.split()
    if not words or words[0] not in corners:
        raise DatasheetError(f"place {where!r} names no corner of {', '.join(corners)}")
    return words[0]


def picks(values, corners, typical="typical"):
    """Least, typical and greatest of a row's values. The typical figure is the mean at the
    typical corner, which is a single run unless the row has mismatch samples."""
    if not values:
        return None
    numbers = [value["value"] for value in values]
    at_typical = [value["value"] for value in values if corner_of(value["where"], corners) == typical]
    middle = sum(at_typical) / len(at_typical) if at_typical else None
    views = sorted({value["netlist"] for value in values})
    return Picks(min(numbers), middle, max(numbers), len(numbers), views)


def limit_text(row):
    if row.minimum is not None and row.maximum is not None:
        return f"{row.minimum:g} to {row.maximum:g}"
    if row.minimum is not None:
        return f"at least {row.minimum:g}"
    if row.maximum is not None:
        return f"at most {row.maximum:g}"
    return "none"


def condition_text(row, corner_names):
    corners = row.corners or corner_names
    parts = ["every corner" if list(corners) == list(corner_names) else ", ".join(corners)]
    if row.at:
        settings = []
        for key, value in row.at.items():
            unit = {"temp": " C", "vdd": " V"}.get(key, "")
            shown = " and ".join(f"{item:g}{unit}" for item in value) if isinstance(value, list) else f"{value:g}{unit}"
            settings.append(shown)
        parts.append("at " + " and ".join(settings))
    if row.samples:
        parts.append(f"{row.samples} mismatch samples each")
    return ", ".join(parts)


STRETCH_NOTE = re.compile(r"^stretch row (\w+), (met|missed)\b")


def status_text(row, items, stretch, pending, has_values):
    """Met, missed or pending as the run's report and the pending list give them. A stretch
    row has no item of its own in the report, only a note."""
    item = items.get(row.name)
    listed = f"{NAME}:spec:{row.name}" in pending or bool(item and item.get("pending"))
    if not has_values:
        return "pending, not run" if listed else NOT_RUN
    if row.stretch:
        if row.name not in stretch:
            raise DatasheetError(f"report.json has no note on the stretch row {row.name}, which has values")
        return f"{stretch[row.name]} (stretch, gates nothing)"
    if item is None:
        raise DatasheetError(f"report.json has no item for the row {row.name}, which has values")
    if item.get("status") == "pass":
        return "met"
    return "missed, pending" if listed else "missed"


def number_text(value, unit):
    if value is None:
        return ""
    return f"{value:.3f}" if not unit else f"{value:.2f}"


def table_rows(config, values, report, pending):
    corner_names = [corner["name"] for corner in config["corners"]]
    items = {}
    for item in report["checks"]["spec"]["items"]:
        items.setdefault(item.get("name", ""), item)
    stretch = {}
    for note in report["checks"]["spec"].get("notes", []):
        match = STRETCH_NOTE.match(note)
        if match:
            stretch[match.group(1)] = match.group(2)
    grouped = {}
    for value in values:
        grouped.setdefault(value["row"], []).append(value)
    known = {row.name for row in config["rows"]}
    stray = sorted(set(grouped) - known)
    if stray:
        raise DatasheetError(f"values.csv holds rows that no [[spec]] entry names: {', '.join(stray)}")

    lines = []
    for row in config["rows"]:
        found = picks(grouped.get(row.name, []), corner_names)
        units = {value["unit"] for value in grouped.get(row.name, [])}
        if len(units) > 1:
            raise DatasheetError(f"row {row.name} is written in more than one unit: {', '.join(sorted(units))}")
        about = row.about if row.locked else f"{row.about} (project row)"
        if found is None:
            lines.append([about, condition_text(row, corner_names), NOT_RUN, "", "", row.unit,
                          limit_text(row), "", status_text(row, items, stretch, pending, False)])
            continue
        lines.append([about, condition_text(row, corner_names), number_text(found.minimum, row.unit),
                      number_text(found.typical, row.unit), number_text(found.maximum, row.unit), row.unit,
                      limit_text(row), view_text(row, found.views), status_text(row, items, stretch, pending, True)])
    return lines


# The figures of the command benches carry no netlist of the amplifier, so their view comes from
# the bench. The run labels the amplifier schematic while any block is, which is the extracted core.
BENCH_VIEWS = {"model": "model", "logic": "RTL in Icarus", "flow": "routed lna_ctrl"}
NETLIST_VIEWS = {"schematic": "extracted core"}


def view_text(row, views):
    bench = row.figure.split(".", 1)[0]
    if bench in BENCH_VIEWS:
        return BENCH_VIEWS[bench]
    return ", ".join(sorted({NETLIST_VIEWS.get(view, view) for view in views}))


def markdown_table(header, lines):
    text = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    text += ["| " + " | ".join(str(cell) for cell in line) + " |" for line in lines]
    return "\n".join(text)


PARAMETER_HEADER = ["Parameter", "Condition", "Min", "Typ", "Max", "Unit", "Limit", "View", "Status"]


# RUN DATA

def run_stamp(report_path, report):
    """The run's date and commit where report.json holds them, else the file's time."""
    stamp = []
    for key in ("date", "commit"):
        if report.get(key):
            stamp.append(f"{key} {report[key]}")
    if not stamp:
        written = datetime.datetime.fromtimestamp(Path(report_path).stat().st_mtime, datetime.timezone.utc)
        stamp.append(f"report.json written {written:%Y-%m-%d %H:%M} UTC")
    return ", ".join(stamp)


def bench_file(run, bench, corner, name):
    path = Path(run) / "spec" / bench / corner / name
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file (the {bench} bench at {corner})")
    return path


def read_corner_data(run, corner_names):
    data = {}
    for corner in corner_names:
        try:
            network = rf.read_touchstone(bench_file(run, "sparam", corner, "sparam.s2p"))
            frequency, nf_db = rf.read_noise(bench_file(run, "noise", corner, "noise.txt"))
        except rf.RFError as error:
            raise DatasheetError(str(error)) from error
        data[corner] = {"network": network, "noise": (frequency, nf_db)}
    return data


def _compression_power(sign, digits):
    power = float(digits.replace("p", "."))
    return -power if sign == "m" else power


def read_compression(run, corner="typical"):
    """Gain at each held power and the compression point, as the bench's post script
    (tone.stepped_compression) read them from its tone.txt into post.log. The waveform itself
    runs to tens of MB, so it is not read again."""
    path = bench_file(run, "compression", corner, "post.log")
    figures = read_figures(path)
    curve = []
    for name, value in figures.items():
        match = COMPRESSION_GAIN.match(name)
        if match:
            curve.append((_compression_power(*match.groups()), value))
    if len(curve) < 3 or "ip1db_dbm" not in figures:
        raise DatasheetError(f"{path}: expected ip1db_dbm and at least three gain_<power>_db figures")
    curve.sort()

    # Each scheduled power must have its gain. The post script names a gain by its measured
    # power to 0.1 dBm, which lies within 0.1 dB of the schedule.
    try:
        schedule = tone.read_schedule(bench_file(run, "compression", corner, "schedule.txt"))
    except tone.ToneError as error:
        raise DatasheetError(str(error)) from error
    read = [power for power, _ in curve]
    for power, _, _ in schedule:
        if not any(abs(power - other) <= 0.15 for other in read):
            raise DatasheetError(f"{path}: no gain for the scheduled power {power:g} dBm")
    if len(schedule) != len(curve):
        raise DatasheetError(f"{path}: {len(curve)} gains for {len(schedule)} scheduled powers")
    return np.array([power for power, _ in curve]), np.array([gain for _, gain in curve]), figures["ip1db_dbm"]


def read_model(run, corner_names, rows, values, draft):
    """Each corner's model.json, or None in a draft when the whole run has no model row."""
    model_rows = [row.name for row in rows if row.figure.startswith("model.")]
    present = [value for value in values if value["row"] in model_rows]
    if not present:
        if draft:
            return None
        raise DatasheetError(f"{Path(run) / 'spec' / 'values.csv'}: no model row ({', '.join(model_rows) or 'none listed'}) "
                             "in the whole run, so the model bench has not run")
    records = {}
    for corner in corner_names:
        records[corner] = read_json(bench_file(run, "model", corner, "model.json"), "the model bench's record")
    return records


def read_spread(path, draft):
    path = Path(path)
    if not path.is_file():
        if draft:
            return None
        raise DatasheetError(f"{path}: no such file (the model's spread record, from make spread)")
    return read_json(path, "the model's spread record")


def _series(record, stem, nested=False):
    """A list of numbers in the record whose key starts with `stem` (nf, s11), or None. With
    nested, the record's own objects other than its check are searched too."""
    for key, value in record.items():
        if key.lower().startswith(stem) and isinstance(value, list) and len(value) > 1 \
                and all(isinstance(item, (int, float)) and not isinstance(item, bool) for item in value):
            return key, np.array(value, dtype=float)
    if nested:
        for key, value in record.items():
            if isinstance(value, dict) and key != "check":
                found = _series(value, stem)
                if found:
                    return found
    return None


def model_curves(record):
    """Frequency sweeps of the model, if its record holds any: frequency_hz or frequency_ghz with
    s21_db, s11_db or nf_db lists of the same length, at the top or in a "model" object."""
    if isinstance(record.get("frequency_hz"), list):
        frequency = np.array(record["frequency_hz"], dtype=float)
    elif isinstance(record.get("frequency_ghz"), list):
        frequency = np.array(record["frequency_ghz"], dtype=float) * 1e9
    else:
        return {}
    holder = record["model"] if isinstance(record.get("model"), dict) else record
    curves = {}
    for stem in ("s21", "s11", "nf"):
        values = holder.get(f"{stem}_db")
        if isinstance(values, list) and len(values) == len(frequency):
            curves[stem] = (frequency, np.array(values, dtype=float))
    return curves


def model_scalars(record):
    """Numbers of a model record, from its "figures" object where it has one."""
    holder = record["figures"] if isinstance(record.get("figures"), dict) else record
    return {key: float(value) for key, value in holder.items()
            if isinstance(value, (int, float)) and not isinstance(value, bool)}


def model_point(record, which):
    """The model's own figure at 7 GHz for s21, s11 or nf, or None."""
    return _first(model_scalars(record), [f"model_{which}_7g_db", f"{which}_7g_db"])


# Figures of the model record shown in the datasheet, each under the first of its keys that the
# record holds
MODEL_FIGURES = [
    ("S21 at 7 GHz, model (dB)", ["model_s21_7g_db", "s21_7g_db"]),
    ("S21 at 7 GHz, transistors (dB)", ["transistor_s21_7g_db"]),
    ("S21 at 7 GHz, model less transistors (dB)", ["s21_error_db"]),
    ("S11 at 7 GHz, model (dB)", ["model_s11_7g_db", "s11_7g_db"]),
    ("S11 at 7 GHz, transistors (dB)", ["transistor_s11_7g_db"]),
    ("S11 at 7 GHz, model less transistors (dB)", ["s11_error_db"]),
    ("NF at 7 GHz, model (dB)", ["model_nf_7g_db", "nf_7g_db"]),
    ("NF at 7 GHz, transistors (dB)", ["transistor_nf_7g_db"]),
    ("NF at 7 GHz, model less transistors (dB)", ["nf_error_db"]),
]


def _first(scalars, keys):
    return next((scalars[key] for key in keys if key in scalars), None)


# PLOTS

def _figure():
    return plt.subplots(figsize=FIGURE_SIZE)


def _save(figure, source, path):
    figure.text(0.01, 0.01, source, fontsize=6.5, color="0.35")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    return path


def _finish(figure, axes, title, source, path):
    axes.set_title(title, fontsize=10)
    axes.grid(True, linewidth=0.3)
    return _save(figure, source, path)


def plot_band(data, models, which, source, path):
    figure, axes = _figure()
    for corner, item in data.items():
        colour = CORNER_COLOURS.get(corner)
        if which == "nf":
            frequency, values = item["noise"]
        else:
            network = item["network"]
            frequency = network.f
            values = rf.s21_db(network) if which == "s21" else rf.s11_db(network)
        inside = (frequency >= 6e9 * (1 - 1e-6)) & (frequency <= 8e9 * (1 + 1e-6))
        axes.plot(frequency[inside] / 1e9, values[inside], color=colour, label=corner)
        if models and corner in models:
            curves = model_curves(models[corner])
            if which in curves:
                model_frequency, model_values = curves[which]
                axes.plot(model_frequency / 1e9, model_values, color=colour, linestyle="--", linewidth=1)
            point = model_point(models[corner], which)
            if point is not None:
                axes.plot([7], [point], marker="x", color=colour, linestyle="none")
    limit = {"s21": 11, "s11": -8, "nf": 4.5}[which]
    axes.axhline(limit, color="grey", linestyle=":", linewidth=1)
    if which == "s11":
        axes.axvspan(6.5, 7.5, color="0.93")
    axes.set_xlim(6, 8)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel({"s21": "S21 (dB)", "s11": "S11 (dB)", "nf": "NF (dB)"}[which])
    axes.legend(loc="best", fontsize=8)
    title = {"s21": "S21", "s11": "S11", "nf": "noise figure, T0 = 290 K"}[which]
    if models:
        title += ", model dashed or x"
    return _finish(figure, axes, f"{NAME} {title}", source, path)


def plot_mu(data, source, path):
    figure, axes = _figure()
    for corner, item in data.items():
        network = item["network"]
        axes.plot(network.f / 1e9, rf.mu(network), color=CORNER_COLOURS.get(corner), label=corner)
    axes.axhline(1, color="grey", linestyle=":", linewidth=1)
    axes.set_xscale("log")
    axes.set_xlim(0.1, 20)
    axes.set_xticks([0.1, 0.2, 0.5, 1, 2, 5, 10, 20], ["0.1", "0.2", "0.5", "1", "2", "5", "10", "20"])
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("mu")
    axes.legend(loc="best", fontsize=8)
    return _finish(figure, axes, f"{NAME} stability factor mu", source, path)


def plot_compression(powers, gains, point, source, path):
    figure, axes = _figure()
    axes.plot(powers, gains, marker="o", color="C0", label="gain, typical")
    axes.axhline(gains[0] - 1, color="grey", linestyle=":", linewidth=1)
    axes.axvline(point, color="C3", linestyle="--", linewidth=1, label=f"input P1dB {point:.2f} dBm")
    axes.axvline(-22, color="grey", linestyle=":", linewidth=1)
    axes.set_xlabel("available input power (dBm)")
    axes.set_ylabel("transducer gain (dB)")
    axes.legend(loc="lower left", fontsize=8)
    return _finish(figure, axes, f"{NAME} compression at 7 GHz", source, path)


def plot_spread(record, source, path):
    panels = [found for found in (_series(record, "nf", True), _series(record, "s11", True)) if found]
    if not panels:
        raise DatasheetError(f"the spread record holds no list of NF or S11 values; its keys are {', '.join(record)}")
    figure, axes_list = plt.subplots(1, len(panels), figsize=FIGURE_SIZE)
    axes_list = np.atleast_1d(axes_list)
    check = record.get("check") if isinstance(record.get("check"), dict) else {}
    for axes, (key, values) in zip(axes_list, panels):
        axes.hist(values, bins=min(20, max(5, len(values) // 5)), color="C0", alpha=0.8, label="model")
        stem = "nf" if key.lower().startswith("nf") else "s11"
        found = _series(check, stem) if check else None
        if found:
            for value in found[1]:
                axes.axvline(value, color="C3", linewidth=0.8)
            axes.plot([], [], color="C3", label="transistors")
        axes.set_xlabel({"nf": "NF at 7 GHz (dB)", "s11": "S11 at 7 GHz (dB)"}[stem])
        axes.set_ylabel("samples")
        axes.legend(loc="best", fontsize=7)
        axes.grid(True, linewidth=0.3)
    figure.suptitle(f"{NAME} predicted spread, trimmed mismatch population", fontsize=10)
    return _save(figure, source, path)


# LAYOUT

def layout_sizes(gds_folder, cells):
    import gdstk

    sizes = []
    for cell in cells:
        path = Path(gds_folder) / f"{cell}.gds"
        if not path.is_file():
            raise DatasheetError(f"{path}: no such file (make draw)")
        library = gdstk.read_gds(str(path))
        top = [item for item in library.top_level() if item.name == cell]
        if not top:
            raise DatasheetError(f"{path}: no top cell named {cell}")
        box = top[0].bounding_box()
        if box is None:
            raise DatasheetError(f"{path}: {cell} is empty")
        scale = library.unit / 1e-6
        (x0, y0), (x1, y1) = box
        sizes.append((cell, (x1 - x0) * scale, (y1 - y0) * scale))
    return sizes


# DOCUMENT

INTRODUCTION = """\
closematch_lna is a 6 to 8 GHz low-noise amplifier hard macro on IHP SG13G2, built from sg13_lv
MOS devices for a 1.08 to 1.32 V supply and 0 to 85 C. It is the first warm gain stage of a
readout chip for frequency-multiplexed superconducting resonator arrays, and its main figure is
the noise figure at 7 GHz.

The first stage is a cascoded CMOS inverter whose input is matched by capacitive feedback. The
Cgd of its input devices works into the load capacitance that the cascode multiplies, which gives
the real part of the input impedance, and a gate inductor (lumped, Q 10, outside the drawn core)
resonates the input capacitance. There is no source-degeneration inductor. A second cascoded
inverter and an NMOS follower into 50 ohm follow. A replica bias generator with a 4-bit current
trim sets the stage-1 current, and a 3-bit cap_cmim bank on the stage-1 load trims the match.
Both codes are found by a production trim at 27 C and 1.2 V on the part's process and held in a
serial trim register. The macro carries its own damped decoupling of both supplies."""

DIAGRAM = """\
```
            Lg 2.1 nH, Q 10
 in o--------^^^^------> lna_stage1 --+--> lna_stage2 -----> lna_buffer -----o out
                         2 pF block   |    0.6 pF coupled,   NMOS follower,
                         Mn1 from vbn |    self-biased NMOS  70 um at 4 mA,
                         Mp1 own bias |    PMOS from vbp2    5 pF block
                               lna_capbank <-- c[2:0]
 iref o---> lna_bias: trim DAC, stage-1 replica and error amplifier,
            cascode and follower bias                     <-- b[3:0]
 clk, rst_n, sdi, load o---> lna_ctrl ---> b[3:0], c[2:0]
                             lna_ctrl ---> sdo
 vdd, vdd1 ---> lna_decap: 22 pF on each rail to vss, vss1, 59 pF behind 6.5 ohm
```"""

PIN_HEADER = ["Pin", "Type", "Direction", "Range"]
PINS = [
    ["vdd", "supply", "input", "1.08 to 1.32 V, stage 2, buffer, bias and trim register"],
    ["vdd1", "supply", "input", "1.08 to 1.32 V, stage 1 alone, at the level of vdd"],
    ["vss", "ground", "", "0 V, return of stage 2, the buffer, the bias and the trim register"],
    ["vss1", "ground", "", "0 V, return of stage 1, its cap bank and the vdd1 decoupling, bonded apart from vss"],
    ["in", "RF", "input", "6 to 8 GHz from 50 ohm, no DC on the pin"],
    ["out", "RF", "output", "into 50 ohm, no DC on the pin"],
    ["iref", "analog", "input", "20 uA into the pin"],
    ["clk", "digital", "input", "CMOS at vdd, 1.08 to 1.32 V"],
    ["rst_n", "digital", "input", "CMOS at vdd, asynchronous, active low"],
    ["sdi", "digital", "input", "CMOS at vdd, sampled on the rising edge of clk"],
    ["load", "digital", "input", "CMOS at vdd, sampled on the rising edge of clk"],
    ["sdo", "digital", "output", "CMOS at vdd"],
]

REGISTER_HEADER = ["Shift position", "Field", "Reset", "Function"]
REGISTER = [
    ["1st to 4th bit", "bias_code[3:0], bit 3 first", "8", "stage-1 current trim, the DAC adds code/32 of iref to 20/32"],
    ["5th to 7th bit", "cap_code[2:0], bit 2 first", "4", "units of 1, 2 and 4 Cu switched onto the stage-1 load"],
]

REGISTER_TEXT = """\
lna_ctrl is a 7-bit serial shift register with a parallel copy. While load is low, sdi is
shifted in on every rising edge of clk, most significant bit first, so bias_code[3] goes in
first and cap_code[0] last. A rising edge of clk with load high copies the shifted word to
bias_code and cap_code, and the shift register holds while load is high. sdo carries the bit
that leaves the shift register, which is the first bit shifted in once seven bits have been
shifted, so a word can be read back or passed on to a chained register.

The load sequence is:
1. Hold load low and shift the seven bits in with seven rising edges of clk.
2. Raise load and give one rising edge of clk. The codes change on that edge.
3. Lower load.

A low level on rst_n sets bias code 8 and cap code 4 at once, whatever clk does, and clears
the shift register. Its flow constrains clk to a 20 ns period. The function bench loads the
trimmed codes into the macro top this way, with the register in the kit's cells at transistor
level. The other benches drive the codes straight into lna_analog (b0 to b3, c0 to c2)."""


def _names(names):
    names = list(names)
    if len(names) < 2:
        return "".join(names) or "none"
    return ", ".join(names[:-1]) + " and " + names[-1]


def _view_text(config):
    drawn = _names(config["drawn"])
    schematic = config["schematic"]
    verb = "is" if len(schematic) == 1 else "are"
    return (f"The drawn blocks ({drawn}) are simulated from their extracted layout, capacitance only, "
            f"while {_names(schematic)} {verb} still schematic with estimated wire loads. The sign-off run labels "
            "a netlist schematic as soon as one block in it is schematic, so every figure of the whole "
            "amplifier is labelled schematic there although its drawn blocks are extracted. We call this "
            "mix the extracted core, and the tables below name it so. Figures of the two-port model are "
            "labelled model, those of the trim register RTL in Icarus or routed lna_ctrl.")


def _corner_table(config):
    lines = []
    for corner in config["corners"]:
        passives = ", ".join(f"{key} {corner[key]}" for key in ("res", "cap", "hbt") if key in corner) or "typical"
        lines.append([corner["name"], corner.get("process", ""), f"{corner.get('vdd', ''):g} V",
                      f"{corner.get('temp', ''):g} C", passives])
    return markdown_table(["Corner", "Process", "Supply", "Temperature", "Passives"], lines)


def _open_items(pending):
    parts = [f"- {key}: {reason}" for key, reason in pending.items() if ":" not in key]
    return "\n".join(parts)


def _image(path, out_folder, caption):
    relative = Path(path).resolve().relative_to(Path(out_folder).resolve())
    return f"![{caption}]({relative.as_posix()})"


def _model_section(models, corner_names):
    if models is None:
        return (f"The model bench has {NOT_RUN} in the sign-off run that this datasheet reads, so no "
                "model figure is shown. This is a draft.")
    scalars = {corner: model_scalars(models[corner]) for corner in corner_names}
    chosen = [(label, keys) for label, keys in MODEL_FIGURES
              if any(_first(scalars[corner], keys) is not None for corner in corner_names)]
    if not chosen:
        chosen = [(key, [key]) for key in sorted({key for held in scalars.values() for key in held})]
    lines = [[label] + [number_text(_first(scalars[corner], keys), "dB") for corner in corner_names]
             for label, keys in chosen]
    return "\n".join([
        "The model cascades two-ports of the input network, stage 1 with its cap bank, stage 2 and the "
        "buffer, each taken from a block run at the same corner. Its figures below are read from the "
        f"model bench's model.json at each corner of `{RUN_COMMAND}`, and its points are marked on the "
        "S21, S11 and NF plots.", "",
        markdown_table(["Figure"] + corner_names, lines)])


def _record_lines(record, prefix=""):
    return [[f"{prefix}{key}", f"{value:.4g}" if isinstance(value, (int, float)) else str(value)]
            for key, value in record.items()
            if isinstance(value, (int, float, str)) and not isinstance(value, bool)]


def _spread_section(record, image, source):
    if record is None:
        return (f"The predicted spread of NF and S11 has {NOT_RUN}, because there is no spread record "
                "from `make spread`. This is a draft.")
    lines = _record_lines(record)
    if isinstance(record.get("check"), dict):
        lines += _record_lines(record["check"], "check ")
    return "\n".join([
        "The model predicts the spread of NF and S11 at 7 GHz over a trimmed mismatch population of the "
        f"extracted core, and a short transistor run checks it. The record is {source}, written by "
        "`make spread`. The histograms are the model and the lines are the transistor check.", "",
        markdown_table(["Record", "Value"], lines), "", image])


def _layout_section(sizes, config, gds_folder):
    lines = [[cell, f"{width:.1f} x {height:.1f}", f"{width * height:,.0f}"] for cell, width, height in sizes]
    lines.append(["drawn core", "", f"{sum(width * height for _, width, height in sizes):,.0f}"])
    verb = "is" if len(config["schematic"]) == 1 else "are"
    return "\n".join([
        f"The sizes are read from the GDS of each drawn block in {Path(gds_folder).as_posix()}.", "",
        markdown_table(["Block", "Size (um)", "Area (um2)"], lines), "",
        f"{_names(config['schematic'])} {verb} not drawn yet, so the area of the whole macro is not known.", "",
        " ".join(f"![{cell}]({cell}.png)" for cell, _, _ in sizes), "",
        "The pictures are made by `make pictures` from the same GDS."])


def gather(run, config_path, pending_path, spread_path, gds_folder, out, draft):
    """Every input of the datasheet, read and checked before anything is written."""
    config = read_config(config_path[0], config_path[1])
    report = read_report(run / "report.json")
    values = read_values(run / "spec" / "values.csv")
    _text(run / "spec" / "table.md", "the sign-off run's table")
    pending = read_pending(pending_path)
    corner_names = [corner["name"] for corner in config["corners"]]
    inputs = {"config": config, "report": report, "values": values, "pending": pending,
              "corners": corner_names, "rows": table_rows(config, values, report, pending)}

    # Both missing records are named at once, so that one run shows all that is missing
    missing = []
    try:
        inputs["models"] = read_model(run, corner_names, config["rows"], values, draft)
    except DatasheetError as error:
        missing.append(str(error))
    try:
        inputs["spread"] = read_spread(spread_path, draft)
    except DatasheetError as error:
        missing.append(str(error))
    if missing:
        raise DatasheetError("; ".join(missing) + f". make datasheet DRAFT=1 (--draft) writes a draft "
                             f"that says {NOT_RUN} there")

    inputs["data"] = read_corner_data(run, corner_names)
    inputs["compression"] = read_compression(run)
    inputs["sizes"] = layout_sizes(gds_folder, config["drawn"])
    for cell, _, _ in inputs["sizes"]:
        picture = out.parent / f"{cell}.png"
        if not picture.is_file():
            raise DatasheetError(f"{picture}: no such file (make pictures)")
    return inputs


def generate(run, config_path, pending_path, spread_path, gds_folder, out, figures, draft=False, root="."):
    run, out, figures = Path(run), Path(out), Path(figures)
    inputs = gather(run, (config_path, root), pending_path, spread_path, gds_folder, out, draft)
    config, report, models, spread_record = inputs["config"], inputs["report"], inputs["models"], inputs["spread"]

    # PLOTS
    stamp = run_stamp(run / "report.json", report)
    view = "/".join(sorted({value["netlist"] for value in inputs["values"]
                            if value["row"] in ("s21", "nf", "s11", "mu")})) or "schematic"
    source = f"{RUN_COMMAND}, {stamp}, labelled {view} (extracted core)"
    images = {}
    for which in ("s21", "s11", "nf"):
        images[which] = plot_band(inputs["data"], models, which,
                                  source + (", model dashed or x" if models else ""), figures / f"{which}.png")
    images["mu"] = plot_mu(inputs["data"], source, figures / "mu.png")
    images["compression"] = plot_compression(*inputs["compression"], source, figures / "compression.png")
    spread_image = figures / "spread.png"
    if spread_record is not None:
        plot_spread(spread_record, f"{Path(spread_path).as_posix()}, make spread, model", spread_image)
    elif spread_image.exists():
        spread_image.unlink()

    # DOCUMENT
    folder = out.parent
    text = [f"# {NAME} datasheet", "", INTRODUCTION, "",
            "This file and its plots are generated by `make datasheet` from the last whole sign-off run, "
            f"`{RUN_COMMAND}` ({stamp}, verdict SIGNOFF {report['verdict']}). The limits are the "
            "specification's.", ""]
    if draft:
        text += [f"This is a draft. Where an input is missing it says {NOT_RUN}.", ""]
    text += [
        "## Block diagram", "", DIAGRAM, "",
        "## Pins", "", markdown_table(PIN_HEADER, PINS), "",
        "The RF pins are DC blocked inside the macro.", "",
        "## Operating conditions", "",
        "Every row holds at the corners below unless its condition says otherwise. The RF rows are "
        "taken with the production-trimmed codes, and every RF testbench feeds each supply through "
        "1 nH and 0.2 ohm.", "",
        _corner_table(config), "",
        "## Parameters", "", _view_text(config), "",
        markdown_table(PARAMETER_HEADER, inputs["rows"]), "",
        "Min and Max are taken over every corner and sample of a row. Typ is the typical corner, the "
        "mean of its samples where the row has mismatch samples. Rows not marked as project rows are "
        "the specification's. A row marked pending stands in the project's pending list.", "",
        "## Trim register", "", markdown_table(REGISTER_HEADER, REGISTER), "", REGISTER_TEXT, "",
        "## Plots", "",
        f"Every plot below comes from `{RUN_COMMAND}` ({stamp}) and shows the extracted core "
        f"({_names(config['drawn'])} extracted, the rest schematic), which the run labels {view}. "
        "The limits are drawn dotted.", "",
        _image(images["s21"], folder, "S21 at every corner"), "",
        _image(images["s11"], folder, "S11 at every corner"), "",
        _image(images["nf"], folder, "NF at every corner"), "",
        _image(images["mu"], folder, "mu from 0.1 to 20 GHz at every corner"), "",
        "Compression is read from a stepped 7 GHz tone at typical. Each power is held for 300 ns and "
        "the gain is read over the last quarter of the hold.", "",
        _image(images["compression"], folder, "gain against input power at typical"), "",
        "## Model", "", _model_section(models, inputs["corners"]), "",
        "## Predicted spread", "",
        _spread_section(spread_record,
                        _image(spread_image, folder, "predicted NF and S11 spread") if spread_record else "",
                        Path(spread_path).as_posix()), "",
        "## Layout", "", _layout_section(inputs["sizes"], config, gds_folder), ""]
    items = _open_items(inputs["pending"])
    if items:
        text += ["## Open items", "", "Besides the rows above, the project's pending list holds:", "", items, ""]
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(text))
    return inputs["rows"]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m closematch.datasheet")
    parser.add_argument("--run", default="build/signoff/closematch_lna", help="folder of the last whole sign-off run")
    parser.add_argument("--config", default="signoff/closematch_lna.toml")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--spread", default="doc/records/model_spread.json")
    parser.add_argument("--gds", default="build/gds")
    parser.add_argument("--out", default="doc/datasheet.md")
    parser.add_argument("--figures", default="doc/datasheet")
    parser.add_argument("--root", default=".", help="the project's root, for the configuration's includes")
    parser.add_argument("--draft", action="store_true", help=f"write {NOT_RUN!r} where the model or its spread is missing")
    arguments = parser.parse_args(argv)
    try:
        generate(arguments.run, arguments.config, arguments.pending, arguments.spread, arguments.gds,
                 arguments.out, arguments.figures, arguments.draft, arguments.root)
    except DatasheetError as error:
        print(f"closematch.datasheet: {error}", file=sys.stderr)
        return 1
    print(f"closematch.datasheet: wrote {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
