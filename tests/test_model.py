import copy
import json
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from closematch import model, model_bench, model_spread
from closematch.model import ModelError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
FREQUENCY = np.array([6e9, 7e9, 8e9])
ANY_FIGURE = re.compile(r"=\s*[-+]?[\d.]")


def pad(loss_db, temp_k=290.0):
    k = 10 ** (-loss_db / 20)
    s = np.tile(np.array([[0, k], [k, 0]], dtype=complex), (len(FREQUENCY), 1, 1))
    return model.thermal(model.two_port(FREQUENCY, s), temp_k)


def line(degrees):
    delay = np.exp(-1j * np.radians(degrees))
    s = np.tile(np.array([[0, delay], [delay, 0]], dtype=complex), (len(FREQUENCY), 1, 1))
    return model.thermal(model.two_port(FREQUENCY, s), 290.0)


def active(gain_db, fmin_db, rn, yopt, s11=0.0):
    g = 10 ** (gain_db / 20)
    s = np.tile(np.array([[s11, 0], [g, 0]], dtype=complex), (len(FREQUENCY), 1, 1))
    noise = model.noise_from_parameters(np.full(3, 10 ** (fmin_db / 10)), np.full(3, rn), np.full(3, yopt))
    return model.two_port(FREQUENCY, s, noise)


def nf_db(network, zs=model.Z0):
    return 10 * np.log10(model.noise_figure(network, zs))


# KNOWN ANSWERS

def test_matched_pad():
    network = pad(3.0)
    assert model.db(network.s[:, 1, 0]) == pytest.approx(-3.0, abs=1e-9)
    assert nf_db(network) == pytest.approx(3.0, abs=1e-9)
    assert nf_db(model.cascade([pad(3.0), pad(3.0)])) == pytest.approx(6.0, abs=1e-9)


def test_pad_warmer_than_the_reference():
    # F = 1 + (L - 1) T / T0 for a matched loss L at temperature T
    loss = 10 ** 0.3
    assert model.noise_figure(pad(3.0, 358.15)) == pytest.approx(1 + (loss - 1) * 358.15 / 290, rel=1e-9)


def test_lossless_line_changes_nothing():
    section = line(37)
    assert np.abs(section.s[:, 1, 0]) == pytest.approx(1.0, abs=1e-12)
    assert nf_db(section) == pytest.approx(0.0, abs=1e-9)

    block = active(10, 1.5, 20, 0.01 - 0.004j)
    behind = model.cascade([section, block])
    assert nf_db(behind) == pytest.approx(nf_db(block), abs=1e-9)
    assert model.db(behind.s[:, 1, 0]) == pytest.approx(10.0, abs=1e-9)


def test_friis():
    first, second = active(10, 2, 10, 0.02), active(10, 6, 10, 0.02)
    expected = 10 ** 0.2 + (10 ** 0.6 - 1) / 10
    assert model.noise_figure(model.cascade([first, second])) == pytest.approx(expected, rel=1e-9)


def test_noise_figure_agrees_with_scikit_rf():
    block = active(10, 1.5, 20, 0.01 - 0.004j)
    for zs in (50, 20 + 30j, 100 - 40j):
        assert model.noise_figure(block, zs) == pytest.approx(block.nf(zs), rel=1e-6)


def test_input_network_resistor():
    # Lg alone in series, so F = 1 + R T / (Rs T0) with R = 2 pi 7 GHz Lg / 10
    network = model.input_network(FREQUENCY, 2.1e-9, 1.0, 16.85)
    resistance = 2 * np.pi * 7e9 * 2.1e-9 / 10
    assert resistance == pytest.approx(9.236, abs=1e-3)
    assert model.noise_figure(network) == pytest.approx(1 + resistance / 50, rel=1e-6)


# NOISE FIT

def terminations():
    omega = 2 * np.pi * FREQUENCY
    return np.array([r + 1j * omega * max(l, model_bench.SMALLEST_L) for r, l in model_bench.TERMINATIONS])


def densities(block, impedances):
    c = block.noise
    power = (c[:, 0, 0] + 2 * np.real(impedances * c[:, 1, 0]) + np.abs(impedances)**2 * c[:, 1, 1]).real
    return np.sqrt(power)


def test_fit_gives_the_block_back():
    block = active(8, 1.8, 66, 0.003 - 0.0097j)
    impedances = terminations()
    found = model.fit_noise(impedances, np.array([densities(block, z) for z in impedances]))
    assert found == pytest.approx(block.noise, rel=1e-6)


def test_fit_refuses_too_few_or_inconsistent_terminations():
    block = active(8, 1.8, 66, 0.003 - 0.0097j)
    impedances = terminations()
    measured = np.array([densities(block, z) for z in impedances])
    with pytest.raises(ModelError, match="four terminations"):
        model.fit_noise(impedances[:3], measured[:3])
    measured[2] *= 1.01
    with pytest.raises(ModelError, match="disagree"):
        model.fit_noise(impedances, measured)


# RECORDED TYPICAL RUN
# tests/cases/model_typical.json is the record of the model bench at typical on the extracted core.

def recorded():
    return json.loads((CASES / "model_typical.json").read_text())


def test_record_gives_its_own_figures():
    record, names, values = model_spread.read_record(CASES / "model_typical.json")
    assert len(names) == 36
    nf, s11, s21 = model_spread.evaluate(record, values)
    assert s21 == pytest.approx(record["figures"]["model_s21_7g_db"], abs=1e-6)
    assert s21 - record["figures"]["transistor_s21_7g_db"] == pytest.approx(record["figures"]["s21_error_db"], abs=1e-6)


def test_factor_two_in_a_parameter_is_caught(tmp_path):
    record, names, values = model_spread.read_record(CASES / "model_typical.json")
    base = model_spread.evaluate(record, values)

    doubled = values.copy()
    doubled[names.index("stage1.y21.re")] *= 2
    doubled[names.index("stage1.y21.im")] *= 2
    assert abs(model_spread.evaluate(record, doubled)[2] - base[2]) > 1.0

    slipped = copy.deepcopy(record)
    slipped["input"]["lg_nh"] *= 2
    assert abs(model_spread.evaluate(slipped, values)[1] - base[1]) > 1.0

    # A record whose stage-1 noise was doubled no longer gives its own NF
    garbled = copy.deepcopy(record)
    garbled["blocks_7g"]["stage1"]["noise"] = [[2 * re, 2 * im] for re, im in garbled["blocks_7g"]["stage1"]["noise"]]
    path = tmp_path / "garbled.json"
    path.write_text(json.dumps(garbled))
    with pytest.raises(ModelError, match="its figures say"):
        model_spread.read_record(path)


def test_sensitivities_predict_small_steps():
    record, names, values = model_spread.read_record(CASES / "model_typical.json")
    slopes = model_spread.sensitivities(record, values)
    step = 10 * model_spread.steps(values)
    moved = values + step * np.sign(np.arange(len(values)) % 3 - 1)
    linear = model_spread.evaluate(record, values) + slopes @ (moved - values)
    assert model_spread.evaluate(record, moved) == pytest.approx(linear, abs=2e-3)


# SOURCE FILES AND THE SPLIT PARENT

def leaf_text():
    return "\n".join((ROOT / "circuits" / f"{cell}.spice").read_text()
                     for cell in ("lna_stage1", "lna_capbank", "lna_stage2", "lna_buffer", "lna_bias", "lna_decap"))


def test_split_parent_cuts_the_signal_path_only():
    parent = (ROOT / "circuits" / "lna_analog.spice").read_text()
    text, instance, ports = model_bench.split_parent(parent, leaf_text())
    assert ports == {"stage1": ("gate", "o1"), "stage2": ("stage2_in", "o2"), "buffer": ("buffer_in", "out")}
    assert "lna_gate_inductor" not in text
    assert re.search(r"(?m)^Xs2 vdd vss stage2_in o2 o2 ", text)
    assert re.search(r"(?m)^Xbuf vdd vss buffer_in out ", text)
    order = [line.split()[0] for line in text.splitlines() if line.startswith("X")]
    original = [line.split()[0] for line in parent.splitlines() if line.startswith("X") and "lna_gate_inductor" not in line]
    assert order == original
    assert instance.split()[1:6] == ["vdd", "vdd1", "vss", "vss1", "out"] and " in " not in instance
    # the parent's own parameters (substrate, route loads) come with its body
    assert text.splitlines()[0].startswith(".param") and "rsub" in text.splitlines()[0]


def test_split_parent_refuses_a_broken_chain():
    parent = (ROOT / "circuits" / "lna_analog.spice").read_text()
    with pytest.raises(ModelError, match="missing buffer"):
        model_bench.split_parent(re.sub(r"(?m)^Xbuf .*$", "", parent), leaf_text())
    with pytest.raises(ModelError, match="signal path"):
        model_bench.split_parent(parent.replace("Xs2 vdd vss o1 ", "Xs2 vdd vss o9 "), leaf_text())
    with pytest.raises(ModelError, match="not in the netlist"):
        model_bench.split_parent(parent, leaf_text().replace("lna_stage2", "lna_other"))


def test_gate_inductor_must_have_its_q(tmp_path):
    lg, r = model_bench.gate_inductor()
    assert r == pytest.approx(2 * np.pi * 7e9 * lg / 10, rel=0.01)
    text = (ROOT / "circuits" / "lna_gate_inductor.spice").read_text()
    doubled = tmp_path / "inductor.spice"
    doubled.write_text(re.sub(r"(?m)^(R1 \S+ \S+ )(\S+)", lambda m: m[1] + str(2 * float(m[2])), text))
    with pytest.raises(ModelError, match="is not 2 pi 7 GHz"):
        model_bench.gate_inductor(doubled)


# BLOCK RUNS

def test_block_run_missing_or_garbled(tmp_path):
    main = np.array([7e9])
    with pytest.raises(ModelError, match="cannot read"):
        model_bench.read_two_port(tmp_path, "absent", main)

    (tmp_path / "short_fwd.txt").write_text((CASES / "model_garbled_fwd.txt").read_text())
    (tmp_path / "short_rev.txt").write_text((CASES / "model_garbled_fwd.txt").read_text())
    with pytest.raises(ModelError, match="12 fields, expected 13"):
        model_bench.read_two_port(tmp_path, "short", main)

    row = " 7.0e+09" + " 1.0 0.0" * 6 + "\n"
    (tmp_path / "grid_fwd.txt").write_text(row.replace("7.0e+09", "6.0e+09"))
    with pytest.raises(ModelError, match="off the grid"):
        model_bench.read_two_port(tmp_path, "grid", main)

    (tmp_path / "nan_fwd.txt").write_text(row.replace(" 1.0 0.0\n", " nan 0.0\n"))
    with pytest.raises(ModelError, match="finite"):
        model_bench.read_two_port(tmp_path, "nan", main)


def test_block_run_that_spans_one_port_only(tmp_path):
    main = np.array([7e9])
    row = " 7.0e+09" + " 1.0 0.0" + " 0.5 0.0" * 2 + " 0.1 0.0" * 2 + " 0.0 0.0" + "\n"
    for direction in ("fwd", "rev"):
        (tmp_path / f"same_{direction}.txt").write_text(row)
    with pytest.raises(ModelError, match="do not span"):
        model_bench.read_two_port(tmp_path, "same", main)


def bench(tmp_path, **overrides):
    environment = dict(os.environ, PYTHONPATH=str(ROOT), SIGNOFF_DIR=str(tmp_path), SIGNOFF_TEMP="27",
                       SIGNOFF_HEADER=str(tmp_path / "header.spice"), SIGNOFF_NETLIST=str(tmp_path / "cells.spice"))
    environment.update(overrides)
    return subprocess.run([sys.executable, "-m", "closematch.model", "bench"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=120)


def test_bench_without_its_files_fails(tmp_path):
    done = bench(tmp_path)
    assert done.returncode != 0
    assert "SIGNOFF_HEADER: no file" in done.stderr
    assert not ANY_FIGURE.search(done.stdout)


def test_bench_with_a_netlist_lacking_a_block_fails(tmp_path):
    (tmp_path / "header.spice").write_text("* empty\n")
    (tmp_path / "cells.spice").write_text(leaf_text().replace(".subckt lna_buffer", ".subckt lna_follower"))
    done = bench(tmp_path)
    assert done.returncode != 0
    assert "lna_buffer is not in the netlist" in done.stderr
    assert not ANY_FIGURE.search(done.stdout)


def test_spread_without_its_runs_fails(tmp_path):
    done = subprocess.run([sys.executable, "-m", "closematch.model", "spread", str(tmp_path), "--samples", "3",
                           "--record", str(tmp_path / "record.json")], cwd=ROOT, capture_output=True, text=True,
                          env=dict(os.environ, PYTHONPATH=str(ROOT)), timeout=120)
    assert done.returncode != 0
    assert "no model record" in done.stderr
    assert not (tmp_path / "record.json").exists()


def test_spread_of_identical_samples(tmp_path):
    record = recorded()
    folder = tmp_path / "spec" / "model"
    for name, seed in (("typical", ""), ("typical_sample_1", "1"), ("typical_sample_2", "2")):
        (folder / name).mkdir(parents=True)
        (folder / name / "model.json").write_text(json.dumps(dict(record, seed=seed)))
    found = model_spread.spread(tmp_path, 2)
    assert found["spread"]["nf_7g_db"]["model"]["sigma"] == pytest.approx(0, abs=1e-12)
    assert found["nf_7g_db"] == [record["figures"]["model_nf_7g_db"]] * 2
    assert found["check"]["s11_7g_db"] == [record["figures"]["transistor_s11_7g_db"]] * 2

    (folder / "typical_sample_2" / "model.json").write_text(json.dumps(dict(record, seed="7")))
    with pytest.raises(ModelError, match="expected 2"):
        model_spread.spread(tmp_path, 2)
