import argparse
import datetime
import json
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import skrf

from closematch import model
from closematch.model import MAIN_FREQUENCY, ModelError

ROOT = Path(__file__).resolve().parents[1]
BLOCKS = ("stage1", "stage2", "buffer")
ELEMENTS = ("y11", "y12", "y21", "y22")
NOISE = ("fmin", "rn", "gopt", "bopt")
FIGURES = ("nf_7g_db", "s11_7g_db", "s21_7g_db")
STEP = 1e-4  # finite-difference step, relative to each block's scale
TOLERANCE_DB = 1e-6  # a rebuilt record must give its own figures back


# BLOCK PARAMETERS
# At 7 GHz each block is its Y matrix and its noise parameters, twelve real numbers.

def _complex(pairs):
    values = np.array(pairs, dtype=float)
    if values.ndim != 2 or values.shape[1] != 2 or not np.all(np.isfinite(values)):
        raise ModelError("a complex entry of the record is not a finite [re, im] pair")
    return values[:, 0] + 1j * values[:, 1]


def parameters(record):
    """Names and values of every block parameter at 7 GHz."""
    names, values = [], []
    try:
        blocks = record["blocks_7g"]
        for block in BLOCKS:
            y = _complex(blocks[block]["y_ms"]) * 1e-3
            noise = _complex(blocks[block]["noise"]).reshape(1, 2, 2)
            fmin, rn, yopt = model.noise_parameters(noise)
            for element, value in zip(ELEMENTS, y):
                names += [f"{block}.{element}.re", f"{block}.{element}.im"]
                values += [value.real, value.imag]
            names += [f"{block}.{name}" for name in NOISE]
            values += [fmin[0], rn[0], yopt[0].real, yopt[0].imag]
    except (KeyError, TypeError, ValueError) as error:
        raise ModelError(f"the record lacks its block parameters: {error!r}") from error
    return names, np.array(values)


def evaluate(record, values):
    """NF, S11 and S21 at 7 GHz in dB of the cascade built from a parameter vector."""
    frequency = np.array([MAIN_FREQUENCY])
    values = np.asarray(values, dtype=float)
    blocks = []
    for k in range(len(BLOCKS)):
        chunk = values[12 * k:12 * (k + 1)]
        y = (chunk[0:8:2] + 1j * chunk[1:8:2]).reshape(1, 2, 2)
        noise = model.noise_from_parameters(chunk[8], chunk[9], chunk[10] + 1j * chunk[11])
        blocks.append(model.two_port(frequency, skrf.network.y2s(y, model.Z0), noise))
    try:
        lg = record["input"]["lg_nh"] * 1e-9
        cblock = record["input"]["cblock_pf"] * 1e-12
        temp_c = record["temp_c"]
    except (KeyError, TypeError) as error:
        raise ModelError(f"the record lacks its input network: {error!r}") from error
    network = model.amplifier(*blocks, lg, cblock, temp_c)
    curves = model.figures(network)
    return np.array([curves["nf_db"][0], curves["s11_db"][0], curves["s21_db"][0]])


def steps(values):
    """One step a parameter: a part of the block's largest admittance, Fmin, Rn or |Yopt|."""
    result = np.empty(len(values))
    for k in range(len(BLOCKS)):
        chunk = values[12 * k:12 * (k + 1)]
        admittance = np.max(np.abs(chunk[0:8]))
        result[12 * k:12 * k + 8] = STEP * admittance
        result[12 * k + 8] = STEP * chunk[8]
        result[12 * k + 9] = STEP * chunk[9]
        result[12 * k + 10:12 * k + 12] = STEP * math.hypot(chunk[10], chunk[11])
    return result


def sensitivities(record, values):
    """d(figure)/d(parameter) by central differences, one row a figure."""
    step = steps(values)
    columns = []
    for k in range(len(values)):
        upper, lower = values.copy(), values.copy()
        upper[k] += step[k]
        lower[k] -= step[k]
        columns.append((evaluate(record, upper) - evaluate(record, lower)) / (2 * step[k]))
    return np.array(columns).T


# RUNS

def read_record(path):
    try:
        record = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise ModelError(f"cannot read {path}: {error}") from error
    names, values = parameters(record)
    try:
        own = np.array([record["figures"]["model_nf_7g_db"], record["figures"]["s11_7g_db"],
                        record["figures"]["model_s21_7g_db"]])
    except (KeyError, TypeError) as error:
        raise ModelError(f"{path}: no model figures: {error!r}") from error
    rebuilt = evaluate(record, values)
    if np.max(np.abs(rebuilt - own)) > TOLERANCE_DB:
        raise ModelError(f"{path}: its block parameters give {rebuilt}, its figures say {own}")
    return record, names, values


def run_folders(base, count):
    """The nominal run and samples 1 to count of a signoff sim of the model bench at typical."""
    folder = Path(base) / "spec" / "model"
    nominal = folder / "typical" / "model.json"
    samples = [folder / f"typical_sample_{seed}" / "model.json" for seed in range(1, count + 1)]
    missing = [str(path) for path in [nominal, *samples] if not path.is_file()]
    if missing:
        raise ModelError(f"no model record in {', '.join(missing[:3])}{' and more' if len(missing) > 3 else ''}")
    return nominal, samples


def _summary(values):
    values = np.asarray(values, dtype=float)
    return {"mean": float(values.mean()), "sigma": float(values.std(ddof=1)),
            "min": float(values.min()), "max": float(values.max())}


def _view(extracted):
    drawn = ("lna_stage1", "lna_capbank", "lna_bias")
    if all(cell in extracted for cell in drawn):
        return "extracted core: " + ", ".join(drawn) + " from their extraction, the other blocks schematic"
    return "schematic"


def _git(*args):
    done = subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        raise ModelError(f"git {' '.join(args)} failed: {done.stderr.strip()}")
    return done.stdout.strip()


def spread(base, count, largest=6):
    nominal_path, sample_paths = run_folders(base, count)
    nominal, names, center = read_record(nominal_path)
    slopes = sensitivities(nominal, center)
    center_figures = evaluate(nominal, center)

    rows = []
    deviations = []
    for seed, path in enumerate(sample_paths, 1):
        record, sample_names, values = read_record(path)
        if sample_names != names:
            raise ModelError(f"{path}: other block parameters than the nominal run")
        if str(record.get("seed")) != str(seed):
            raise ModelError(f"{path}: seed {record.get('seed')!r}, expected {seed}")
        deviation = values - center
        deviations.append(deviation)
        linear = center_figures + slopes @ deviation
        figures = record["figures"]
        row = {
            "seed": seed,
            "model_codes": record["codes"]["model"],
            "model": {"nf_7g_db": figures["model_nf_7g_db"], "s11_7g_db": figures["s11_7g_db"],
                      "s21_7g_db": figures["model_s21_7g_db"]},
            "linear": dict(zip(FIGURES, map(float, linear))),
        }
        if "transistor" in record["codes"]:
            row["transistor_codes"] = record["codes"]["transistor"]
            row["transistor"] = {"nf_7g_db": figures["transistor_nf_7g_db"],
                                 "s11_7g_db": figures["transistor_s11_7g_db"],
                                 "s21_7g_db": figures["transistor_s21_7g_db"]}
        rows.append(row)
    deviations = np.array(deviations)

    result = {}
    terms = {}
    block_terms = {}
    for k, figure in enumerate(FIGURES):
        entry = {
            "linear": _summary([row["linear"][figure] for row in rows]),
            "model": _summary([row["model"][figure] for row in rows]),
        }
        checked = [row for row in rows if "transistor" in row]
        if checked:
            entry["transistor"] = _summary([row["transistor"][figure] for row in checked])
            difference = [row["model"][figure] - row["transistor"][figure] for row in checked]
            entry["model_less_transistor"] = {"mean": float(np.mean(difference)),
                                              "largest": float(np.max(np.abs(difference))),
                                              "samples": len(checked)}
        result[figure] = entry

        # Each parameter's own share: sensitivity times its spread over the samples
        contribution = deviations * slopes[k]
        sigma = contribution.std(axis=0, ddof=1)
        order = np.argsort(sigma)[::-1][:largest]
        terms[figure] = [{"parameter": names[i], "sensitivity": float(slopes[k, i]),
                          "parameter_sigma": float(deviations[:, i].std(ddof=1)),
                          "sigma_db": float(sigma[i])} for i in order]

        # A device moves all of its block's parameters at once, so the block sums show what the
        # single terms, which partly cancel, do not.
        for b, block in enumerate(BLOCKS):
            share = contribution[:, 12 * b:12 * (b + 1)].sum(axis=1)
            block_terms.setdefault(figure, {})[block] = float(share.std(ddof=1))

    flat = {figure: [row["model"][figure] for row in rows] for figure in FIGURES}
    checked = [row for row in rows if "transistor" in row]
    if checked:
        flat["check"] = {"samples": len(checked), "seeds": [row["seed"] for row in checked],
                         **{figure: [row["transistor"][figure] for row in checked] for figure in FIGURES}}

    return {
        **flat,
        "nominal": {"model": dict(zip(FIGURES, map(float, center_figures))),
                    "codes": nominal["codes"], "extracted": nominal.get("extracted", [])},
        "spread": result,
        "block_terms_sigma_db": block_terms,
        "largest_terms": terms,
        "samples": rows,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m closematch.model spread")
    parser.add_argument("runs", help="--out folder of signoff sim of the model bench with --samples")
    parser.add_argument("--samples", type=int, required=True)
    parser.add_argument("--record", required=True, help="JSON record to write")
    parser.add_argument("--command", default="", help="the command that made the runs, for the record")
    args = parser.parse_args(argv)
    try:
        if args.samples < 2:
            raise ModelError("a spread needs at least two samples")
        found = spread(args.runs, args.samples)
        record = {
            "generator": "make spread",
            "command": args.command,
            "date": datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d"),
            "commit": _git("rev-parse", "HEAD"),
            "tree_modified": bool(_git("status", "--porcelain", "--untracked-files=no")),
            "view": _view(found["nominal"]["extracted"]),
            "corner": "typical",
            "seeds": list(range(1, args.samples + 1)),
            "source": "model: cascade of block runs of each trimmed sample; transistor: the whole trimmed amplifier, same seeds",
            **found,
        }
        Path(args.record).parent.mkdir(parents=True, exist_ok=True)
        Path(args.record).write_text(json.dumps(record, indent=1) + "\n")
    except (KeyError, TypeError) as error:
        print(f"closematch.model: a model record lacks {error!r}", file=sys.stderr)
        return 1
    except (ModelError, OSError) as error:
        print(f"closematch.model: {error}", file=sys.stderr)
        return 1

    for figure in FIGURES:
        entry = found["spread"][figure]
        line = f"{figure}: linear sigma {entry['linear']['sigma']:.4f}, model sigma {entry['model']['sigma']:.4f}"
        if "transistor" in entry:
            line += f", transistor sigma {entry['transistor']['sigma']:.4f}"
            line += f", model less transistor at most {entry['model_less_transistor']['largest']:.4f} dB"
        print(line)
    return 0
