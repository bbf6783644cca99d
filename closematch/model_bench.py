import argparse
import json
import math
import os
import re
import resource
import sys
from pathlib import Path

import numpy as np
import skrf

from closematch import model, rf, spice
from closematch.model import BAND, MAIN_FREQUENCY, ModelError

ROOT = Path(__file__).resolve().parents[1]
CIRCUITS = ROOT / "circuits"
BENCHES = ROOT / "benches"

PARENT = "lna_analog"
GATE_INDUCTOR = "lna_gate_inductor"
BLOCKS = (("stage1", "lna_stage1"), ("stage2", "lna_stage2"), ("buffer", "lna_buffer"))

# Source terminations of the noise runs, ohm and henry. The inductive ones sit on either side
# of the stage-1 optimum, which the gate inductor approaches.
TERMINATIONS = ((50, 0), (20, 0), (150, 0), (50, 1.5e-9), (20, 3e-9))
SMALLEST_L = 1e-15  # stands for no inductor, so the element can stay in the deck
DC_BLOCK = "10p"  # bench port coupling; 1 uF stalls the trim transient at its first step

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "": 1.0}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkg])?$", re.IGNORECASE)


# SOURCE FILES

def spice_number(text, where):
    match = NUMBER.match(text.strip())
    if not match:
        raise ModelError(f"{where}: cannot read the value {text!r}")
    return float(match[1]) * SCALE[(match[2] or "").lower()]


def _read(path):
    try:
        return Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise ModelError(f"cannot read {path}: {error}") from error


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        line = line.split("$", 1)[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    return lines


def subckts(text):
    """Name to (pins, body lines) of every .subckt in a netlist."""
    found = {}
    current = None
    for line in logical_lines(text):
        words = line.split()
        if words[0].lower() == ".subckt":
            current = words[1].lower()
            found[current] = ([word for word in words[2:] if "=" not in word], [])
        elif words[0].lower() == ".ends":
            current = None
        elif current:
            found[current][1].append(line)
    return found


def gate_inductor(path=CIRCUITS / "lna_gate_inductor.spice"):
    """Lg and its series R from the inductor model, which must match Q = 10 at 7 GHz."""
    cells = subckts(_read(path))
    if GATE_INDUCTOR not in cells:
        raise ModelError(f"{path}: no subckt {GATE_INDUCTOR}")
    inductors = [line.split() for line in cells[GATE_INDUCTOR][1] if line[0] in "lL"]
    resistors = [line.split() for line in cells[GATE_INDUCTOR][1] if line[0] in "rR"]
    if len(inductors) != 1 or len(resistors) != 1:
        raise ModelError(f"{path}: expected one inductor and one resistor")
    lg = spice_number(inductors[0][3], path)
    r = spice_number(resistors[0][3], path)
    expected = 2 * math.pi * MAIN_FREQUENCY * lg / model.GATE_Q
    if abs(r - expected) > 0.01 * expected:
        raise ModelError(f"{path}: R {r:g} ohm is not 2 pi 7 GHz Lg / {model.GATE_Q:g} = {expected:.3g} ohm")
    return lg, r


def tester_cblock(path=BENCHES / "tester.spice"):
    match = re.search(r"(?im)^\.param\b.*\bcblock\s*=\s*(\S+)", _read(path))
    if not match:
        raise ModelError(f"{path}: no cblock parameter")
    return spice_number(match[1], path)


def trim_settings(path=BENCHES / "production_trim.spice"):
    """Target current, supply and temperature of the production trim."""
    text = _read(path)
    found = {}
    for key, pattern in (("target", r"let target = (\S+)"), ("vdd", r"alter vdd dc = (\S+)"),
                         ("temp", r"option temp = (\S+)")):
        values = set(re.findall(pattern, text))
        if len(values) != 1:
            raise ModelError(f"{path}: expected one value of {key}, found {sorted(values)}")
        found[key] = spice_number(values.pop(), path)
    return found


# SPLIT PARENT
# A copy of lna_analog whose blocks are cut apart at their signal ports, with every
# instance in its original order, so a mismatch sample draws the same devices as the
# whole amplifier. The gate inductor is left out, since the model computes it.

def split_parent(parent_text, cell_text):
    cells = subckts(cell_text)
    parents = subckts(parent_text)
    if PARENT not in parents:
        raise ModelError(f"no subckt {PARENT} in the parent netlist")
    ports, body = parents[PARENT]
    nodes = {}
    lines = []
    rf_input = None
    for line in body:
        words = line.split()
        if not words[0].lower().startswith("x"):
            lines.append(line)
            continue
        cell = words[-1].lower()
        pins = words[1:-1]
        if cell == GATE_INDUCTOR:
            rf_input, nodes["gate"] = pins
            continue
        for block, name in BLOCKS:
            if cell != name:
                continue
            if name not in cells:
                raise ModelError(f"cell {name} is not in the netlist")
            names = [pin.lower() for pin in cells[name][0]]
            if len(names) != len(pins) or "in" not in names or "out" not in names:
                raise ModelError(f"{words[0]}: pins do not match {name}({' '.join(names)})")
            nodes[block] = (pins[names.index("in")], pins[names.index("out")])
            if block != "stage1":
                pins[names.index("in")] = f"{block}_in"
            words = [words[0], *pins, words[-1]]
        lines.append(" ".join(words))

    missing = [block for block, _ in BLOCKS if block not in nodes]
    if missing or rf_input is None:
        raise ModelError(f"{PARENT}: missing {', '.join(missing) or GATE_INDUCTOR}")
    chain = [nodes["gate"], *(node for block, _ in BLOCKS for node in nodes[block])]
    if chain[0] != chain[1] or chain[2] != chain[3] or chain[4] != chain[5] or chain[6] not in ports:
        raise ModelError(f"{PARENT}: the signal path is not inductor, stage 1, stage 2, buffer, output pin")
    if any(rf_input in line.split()[1:] for line in lines):
        raise ModelError(f"{PARENT}: the RF input {rf_input} reaches more than the gate inductor")

    block_ports = {
        "stage1": (nodes["stage1"][0], nodes["stage1"][1]),
        "stage2": ("stage2_in", nodes["stage2"][1]),
        "buffer": ("buffer_in", nodes["buffer"][1]),
    }
    outer = [port for port in ports if port != rf_input]
    extra = []
    for pair in block_ports.values():
        extra += [node for node in pair if node not in outer and node not in extra]
    text = "\n".join([*_top_params(parent_text), f".subckt lna_blocks {' '.join(outer + extra)}",
                      *lines, ".ends lna_blocks"])
    return text, "Xdut " + " ".join(outer + extra) + " lna_blocks", block_ports


def _top_params(text):
    """The parent file's own .param lines (substrate and route loads), which its body reads."""
    params = []
    depth = 0
    for line in text.splitlines():
        word = line.split()[0].lower() if line.split() else ""
        if word == ".subckt":
            depth += 1
        elif word == ".ends":
            depth -= 1
        elif word == ".param" and depth == 0:
            params.append(line.strip())
    return params


def drawn_view(cell_text):
    """Cells that the netlist brings from their extraction."""
    extracted = []
    comment = []
    for line in cell_text.splitlines():
        if line.startswith("*"):
            comment.append(line.lower())
        elif line.lower().startswith(".subckt"):
            if any("extracted" in note for note in comment):
                extracted.append(line.split()[1])
            comment = []
        elif line.strip():
            comment = []
    return extracted


# DECKS

def _ports(block_ports):
    lines = []
    for block, (node_in, node_out) in block_ports.items():
        lines += [
            f"* {block.upper()} PORTS",
            f"vin_{block} src_{block} 0 dc 0 ac 0",
            f"rin_{block} src_{block} ls_{block} {model.Z0:g} noisy=0",
            f"lin_{block} ls_{block} {node_in} {SMALLEST_L:g}",
            f"cdc_{block} {node_out} port_{block} {DC_BLOCK}",
            f"rout_{block} port_{block} ld_{block} {model.Z0:g} noisy=0",
            f"vout_{block} ld_{block} 0 dc 0 ac 0",
        ]
    return lines


def _bits(names, code):
    return [f"alterparam {name} = {(code >> k) & 1}" for k, name in enumerate(names)]


def _ac(block, nodes, sweep, name):
    """Forward and reverse runs of one block, with the voltages on both sides of each bench resistor."""
    node_in, node_out = nodes
    probes = f"v(src_{block}) v(ls_{block}) v({node_in}) v({node_out}) v(port_{block}) v(ld_{block})"
    lines = []
    for direction, source in (("fwd", f"vin_{block}"), ("rev", f"vout_{block}")):
        lines += [f"alter {source} ac = 1", f"ac {sweep}", f"wrdata {name}_{direction}.txt {probes}",
                  "destroy all", f"alter {source} ac = 0"]
    return lines


def _noise(block, sweep, name):
    lines = [f"alter vin_{block} ac = 1"]
    for k, (resistance, inductance) in enumerate(TERMINATIONS):
        lines += [f"alter rin_{block} = {resistance:g}", f"alter lin_{block} = {max(inductance, SMALLEST_L):g}",
                  f"noise v(port_{block}) vin_{block} {sweep}", "setplot previous",
                  f"wrdata {name}_noise{k}.txt inoise_spectrum", "destroy all"]
    lines += [f"alter rin_{block} = {model.Z0:g}", f"alter lin_{block} = {SMALLEST_L:g}",
              f"alter vin_{block} ac = 0"]
    return lines


def _trim_condition(settings):
    return [f"alterparam vcode = {settings['vdd']:g}", "reset",
            f"alter vdd dc = {settings['vdd']:g}", f"alter vdd1 dc = {settings['vdd']:g}",
            f"option temp = {settings['temp']:g}"]


BIAS_BITS = ("bit0", "bit1", "bit2", "bit3")
CAP_BITS = ("cbit0", "cbit1", "cbit2")


def deck(title, header, netlist, split, control):
    subckt, instance, block_ports = split
    lines = [title, f".include {header}", f".include {netlist}", f".include {BENCHES / 'tester.spice'}",
             "", subckt, instance, "", *_ports(block_ports), "", ".control", "set wr_singlescale",
             *control, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def trim_control(split, settings):
    """Stage-1 current at every bias code, then the blocks at 7 GHz at every cap code, all at the trim condition."""
    block_ports = split[2]
    lines = ["let current = vector(16) * 0"]
    for code in range(16):
        lines += [*_bits(BIAS_BITS, code), *_trim_condition(settings), "tran 0.1n 20n",
                  "meas tran trim_current avg i(vdd1) from=10n to=20n",
                  f"let current[{code}] = -trim_current", "let present = -trim_current",
                  f"echo \"bias_trim {code} $&present\"",
                  "destroy all"]

    lines += [f"let target = {settings['target']:g}", "let bias_code = 0", "let code = 1", "while code < 16",
              "  if abs(current[code] - target) < abs(current[bias_code] - target)", "    let bias_code = code",
              "  end", "  let code = code + 1", "end", "echo \"bias_pick code $&bias_code\"",
              "let b0 = floor(bias_code) - 2 * floor(bias_code / 2)",
              "let b1 = floor(bias_code / 2) - 2 * floor(bias_code / 4)",
              "let b2 = floor(bias_code / 4) - 2 * floor(bias_code / 8)",
              "let b3 = floor(bias_code / 8)", "alterparam bit0 = $&b0", "alterparam bit1 = $&b1",
              "alterparam bit2 = $&b2", "alterparam bit3 = $&b3"]

    sweep = f"lin 1 {MAIN_FREQUENCY:g} {MAIN_FREQUENCY:g}"
    for code in range(8):
        lines += [*_bits(CAP_BITS, code), *_trim_condition(settings),
                  *_ac("stage1", block_ports["stage1"], sweep, f"trim_stage1_cap{code}")]
    for block in ("stage2", "buffer"):
        lines += _ac(block, block_ports[block], sweep, f"trim_{block}")
    return lines


def corner_control(split, bias_code, cap_code):
    block_ports = split[2]
    sweep = f"lin {len(BAND)} {BAND[0]:g} {BAND[-1]:g}"
    lines = [*_bits(BIAS_BITS, bias_code), *_bits(CAP_BITS, cap_code), "reset", "op"]
    for block in ("stage1", "stage2"):
        lines += [f"let rest_{block} = v({block_ports[block][1]})", f"echo \"rest {block}_out_v $&rest_{block}\""]
    lines += ["let rest_supply = -1e3 * (i(vdd) + i(vdd1))", "echo \"rest supply_ma $&rest_supply\"", "destroy all"]
    for block, nodes in block_ports.items():
        lines += _ac(block, nodes, sweep, f"corner_{block}")
        lines += _noise(block, sweep, f"corner_{block}")
    return lines


def transistor_deck(header, netlist):
    sweep = f"lin {len(BAND)} {BAND[0]:g} {BAND[-1]:g}"
    lines = [
        "closematch_lna whole amplifier at its trimmed codes, 6 to 8 GHz",
        f".include {header}", f".include {netlist}", f".include {BENCHES / 'amplifier.spice'}", "",
        "* The source and load resistors are silent, so inoise is the amplifier's own noise.",
        "vsrc src 0 dc 0 ac 1", f"Rsource src rfin {model.Z0:g} noisy=0", f"Rload rfout 0 {model.Z0:g} noisy=0", "",
        f".include {BENCHES / 'production_trim.spice'}", "",
        ".control", "set wr_singlescale", f"ac {sweep}", "wrdata amplifier_ac.txt v(rfin) v(rfout)", "destroy all",
        f"noise v(rfout) vsrc {sweep}", "setplot previous", "wrdata amplifier_noise.txt inoise_spectrum",
        ".endc", ".end"]
    return "\n".join(lines) + "\n"


# RESULTS

def read_table(path, columns, frequency):
    """Rows of a wrdata file with one frequency column, refused unless whole and on the grid."""
    rows = []
    for number, line in enumerate(_read(path).splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != columns:
            raise ModelError(f"{path}:{number}: {len(words)} fields, expected {columns}")
        try:
            rows.append([float(word) for word in words])
        except ValueError as error:
            raise ModelError(f"{path}:{number}: {error}") from error
    data = np.array(rows, dtype=float).reshape(-1, columns)
    if len(data) != len(frequency) or not np.allclose(data[:, 0], frequency, rtol=1e-6, atol=0):
        raise ModelError(f"{path}: {len(data)} rows off the grid of {len(frequency)} frequencies")
    if not np.all(np.isfinite(data)):
        raise ModelError(f"{path}: values must be finite")
    return data


def read_two_port(folder, name, frequency):
    """S of a block from its forward and reverse runs. The port currents come from the drops across
    the 50 ohm bench resistors, so Y = I V^-1 leaves out the bench's DC block and source inductor."""
    columns = []
    for direction in ("fwd", "rev"):
        data = read_table(Path(folder) / f"{name}_{direction}.txt", 13, frequency)
        src, ls, node_in, node_out, port, ld = (data[:, 1 + 2 * k] + 1j * data[:, 2 + 2 * k] for k in range(6))
        columns.append((node_in, node_out, (src - ls) / model.Z0, (ld - port) / model.Z0))
    voltage = np.empty((len(frequency), 2, 2), dtype=complex)
    current = np.empty((len(frequency), 2, 2), dtype=complex)
    for k, (v1, v2, i1, i2) in enumerate(columns):
        voltage[:, 0, k], voltage[:, 1, k], current[:, 0, k], current[:, 1, k] = v1, v2, i1, i2
    if np.any(np.abs(np.linalg.det(voltage)) < 1e-12):
        raise ModelError(f"{name}: the forward and reverse runs do not span both ports")
    y = current @ np.linalg.inv(voltage)
    return skrf.network.y2s(y, model.Z0)


def read_noisy_block(folder, name, frequency):
    s = read_two_port(folder, name, frequency)
    omega = 2 * np.pi * np.asarray(frequency)
    impedances = np.array([resistance + 1j * omega * max(inductance, SMALLEST_L)
                           for resistance, inductance in TERMINATIONS])
    densities = np.array([read_table(Path(folder) / f"{name}_noise{k}.txt", 2, frequency)[:, 1]
                          for k in range(len(TERMINATIONS))])
    try:
        noise = model.fit_noise(impedances, densities)
    except ModelError as error:
        raise ModelError(f"{name}: {error}") from error
    return model.two_port(frequency, s, noise)


def log_rows(log, tag, count):
    rows = {}
    for match in re.finditer(rf"(?m)^{tag} (\S+) (\S+)\s*$", log):
        rows[match[1]] = match[2]
    if len(rows) != count:
        raise ModelError(f"the log holds {len(rows)} '{tag}' rows, expected {count}")
    return rows


# MODEL

def run_model(folder, header, netlist, temp_c, settings=None):
    """Trim the blocks as production does, then measure them at the corner and cascade them."""
    folder = Path(folder)
    settings = settings or trim_settings()
    cell_text = _read(netlist)
    split = split_parent(_read(CIRCUITS / "lna_analog.spice"), cell_text)
    lg, r_lg = gate_inductor()
    cblock = tester_cblock()
    main = np.array([MAIN_FREQUENCY])

    log = spice.run(deck("closematch_lna blocks at the trim condition", header, netlist, split,
                         trim_control(split, settings)), folder, name="model_trim")
    _check_log(log, folder / "model_trim.log")
    currents = np.array([float(log_rows(log, "bias_trim", 16)[str(code)]) for code in range(16)])
    if not np.all(currents > 0.1 * settings["target"]):
        raise ModelError(f"{folder / 'model_trim.log'}: a stage-1 current is missing or far below target: {currents}")
    bias_code = int(np.argmin(np.abs(currents - settings["target"])))
    picked = int(float(log_rows(log, "bias_pick", 1)["code"]))
    if picked != bias_code:
        raise ModelError(f"the trim deck picked bias code {picked}, the currents give {bias_code}")

    # CAP CODE
    # The deepest model S11 at 7 GHz, with every block at the trim condition
    stage2 = model.two_port(main, read_two_port(folder, "trim_stage2", main))
    buffer = model.two_port(main, read_two_port(folder, "trim_buffer", main))
    s11_by_code = []
    for code in range(8):
        stage1 = model.two_port(main, read_two_port(folder, f"trim_stage1_cap{code}", main))
        chain = [model.input_network(main, lg, cblock, settings["temp"]), stage1, stage2, buffer,
                 model.output_block(main, cblock, settings["temp"])]
        s11_by_code.append(float(model.db(model.cascade(chain, noisy=False).s[0, 0, 0])))
    cap_code = int(np.argmin(s11_by_code))

    # CORNER
    log = spice.run(deck("closematch_lna blocks at the corner, trimmed", header, netlist, split,
                         corner_control(split, bias_code, cap_code)), folder, name="model_corner")
    _check_log(log, folder / "model_corner.log")
    rest = {key: float(value) for key, value in log_rows(log, "rest", 3).items()}
    blocks = {block: read_noisy_block(folder, f"corner_{block}", BAND) for block, _ in BLOCKS}
    network = model.amplifier(blocks["stage1"], blocks["stage2"], blocks["buffer"], lg, cblock, temp_c)

    return {
        "network": network, "blocks": blocks, "lg": lg, "r_lg": r_lg, "cblock": cblock, "temp_c": temp_c,
        "bias_code": bias_code, "cap_code": cap_code, "currents": currents, "s11_by_code": s11_by_code,
        "rest": rest, "extracted": drawn_view(cell_text), "settings": settings,
    }


def _check_log(log, path):
    """The runner stops on errors. A singular matrix or a failed operating point is refused too."""
    for line in log.splitlines():
        if re.search(r"singular matrix|gmin stepping failed|source stepping failed|no convergence", line, re.I):
            raise ModelError(f"{path}: {line.strip()}")


def run_transistor(folder, header, netlist):
    folder = Path(folder)
    log = spice.run(transistor_deck(header, netlist), folder, name="transistor")
    _check_log(log, folder / "transistor.log")
    found = spice.values(log)
    for key in ("bias_code", "cap_code", "istage1_ma"):
        if key not in found:
            raise ModelError(f"{folder / 'transistor.log'}: the trim printed no {key}")
    data = read_table(folder / "amplifier_ac.txt", 5, BAND)
    s11 = 2 * (data[:, 1] + 1j * data[:, 2]) - 1
    s21 = 2 * (data[:, 3] + 1j * data[:, 4])
    try:
        frequency, nf_db = rf.read_noise(folder / "amplifier_noise.txt")
    except rf.RFError as error:
        raise ModelError(str(error)) from error
    if len(frequency) != len(BAND) or not np.allclose(frequency, BAND, rtol=1e-6):
        raise ModelError(f"{folder / 'amplifier_noise.txt'}: off the grid")
    return {"s21_db": model.db(s21), "s11_db": model.db(s11), "nf_db": nf_db,
            "bias_code": int(found["bias_code"]), "cap_code": int(found["cap_code"]),
            "istage1_ma": found["istage1_ma"]}


# RECORD

def _complex(values):
    return [[float(np.real(value)), float(np.imag(value))] for value in np.ravel(values)]


def block_record(network, index):
    fmin, rn, yopt = model.noise_parameters(network.noise[index:index + 1])
    return {
        "s": _complex(network.s[index]),
        "y_ms": _complex(network.y[index] * 1e3),
        "noise": _complex(network.noise[index]),
        "nfmin_db": float(10 * np.log10(fmin[0])),
        "rn_ohm": float(rn[0]),
        "zopt_ohm": _complex(1 / yopt[0])[0],
    }


def model_figures(result):
    network = result["network"]
    curves = model.figures(network)
    index = int(np.argmin(np.abs(BAND - MAIN_FREQUENCY)))

    # Input match as Lg, its R and the loaded stage-1 input (Cin, device real part)
    blocks = result["blocks"]
    loaded = model.cascade([blocks["stage1"], blocks["stage2"], blocks["buffer"],
                            model.output_block(BAND, result["cblock"], result["temp_c"])])
    zin = model.input_impedance(loaded)[index]
    found = {
        "s11_7g_db": model.at(BAND, curves["s11_db"]),
        "model_s21_7g_db": model.at(BAND, curves["s21_db"]),
        "model_nf_7g_db": model.at(BAND, curves["nf_db"]),
        "model_s21_min_db": float(np.min(curves["s21_db"])),
        "model_bias_code": result["bias_code"],
        "model_cap_code": result["cap_code"],
        "stage1_re_zin_ohm": float(zin.real),
        "stage1_im_zin_ohm": float(zin.imag),
    }
    for block, _ in BLOCKS:
        found[f"{block}_s21_7g_db"] = float(model.db(result["blocks"][block].s[index, 1, 0]))
        fmin, _, _ = model.noise_parameters(result["blocks"][block].noise[index:index + 1])
        found[f"{block}_nfmin_7g_db"] = float(10 * np.log10(fmin[0]))
    return found, curves


def record(result, transistor, figures, curves, environment):
    index = int(np.argmin(np.abs(BAND - MAIN_FREQUENCY)))
    data = {
        "corner": environment.get("SIGNOFF_CORNER", ""),
        "process": environment.get("SIGNOFF_PROCESS", ""),
        "vdd": environment.get("SIGNOFF_VDD", ""),
        "temp_c": result["temp_c"],
        "seed": environment.get("SIGNOFF_SEED", ""),
        "extracted": result["extracted"],
        "source": "model: cascade of block runs; transistor: the whole amplifier",
        "figures": figures,
        "codes": {"model": {"bias": result["bias_code"], "cap": result["cap_code"]}},
        "trim": {
            "condition": result["settings"],
            "stage1_current_ma": [float(value * 1e3) for value in result["currents"]],
            "model_s11_7g_db_by_cap_code": result["s11_by_code"],
        },
        "rest": result["rest"],
        "frequency_ghz": [float(value / 1e9) for value in BAND],
        "model": {key: [float(value) for value in values] for key, values in curves.items()},
        "input": {"lg_nh": result["lg"] * 1e9, "r_lg_ohm": result["r_lg"], "q": model.GATE_Q,
                  "cblock_pf": result["cblock"] * 1e12},
        "blocks_7g": {block: block_record(result["blocks"][block], index) for block, _ in BLOCKS},
    }
    data["codes"]["transistor"] = {"bias": transistor["bias_code"], "cap": transistor["cap_code"]}
    data["transistor"] = {key: [float(value) for value in transistor[key]] for key in ("s21_db", "s11_db", "nf_db")}
    data["transistor"]["istage1_ma"] = transistor["istage1_ma"]
    return data


def _environment():
    missing = [key for key in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP") if not os.environ.get(key)]
    if missing:
        raise ModelError(f"{', '.join(missing)} not set; the bench runs under signoff sim")
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(os.environ[key]).is_file():
            raise ModelError(f"{key}: no file {os.environ[key]}")
    return dict(os.environ)


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m closematch.model bench")
    parser.parse_args(argv)
    try:
        environment = _environment()
        folder = Path(environment["SIGNOFF_DIR"])
        header, netlist = environment["SIGNOFF_HEADER"], environment["SIGNOFF_NETLIST"]
        temp_c = spice_number(environment["SIGNOFF_TEMP"], "SIGNOFF_TEMP")

        result = run_model(folder, header, netlist, temp_c)
        figures, curves = model_figures(result)
        transistor = run_transistor(folder, header, netlist)
        figures.update({
            "transistor_s21_7g_db": model.at(BAND, transistor["s21_db"]),
            "transistor_s11_7g_db": model.at(BAND, transistor["s11_db"]),
            "transistor_nf_7g_db": model.at(BAND, transistor["nf_db"]),
            "bias_code": transistor["bias_code"],
            "cap_code": transistor["cap_code"],
        })
        figures["s21_error_db"] = figures["model_s21_7g_db"] - figures["transistor_s21_7g_db"]
        figures["s11_error_db"] = figures["s11_7g_db"] - figures["transistor_s11_7g_db"]
        figures["nf_error_db"] = figures["model_nf_7g_db"] - figures["transistor_nf_7g_db"]
        figures["model_cpu_s"] = cpu_seconds()
        bad = [name for name, value in figures.items() if not math.isfinite(value)]
        if bad:
            raise ModelError(f"not finite: {', '.join(bad)}")
        (folder / "model.json").write_text(json.dumps(record(result, transistor, figures, curves, environment), indent=1) + "\n")
    except (ModelError, spice.SpiceError, OSError) as error:
        print(f"closematch.model: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0
