import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
import skrf

from closematch import rf, spice

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
FIGURE_LINE = re.compile(r"^([a-z][a-z0-9_]*) = ([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)$")
ANY_FIGURE = re.compile(r"=\s*[-+]?[\d.]")


def simulate(deck, folder, temp=None):
    text = (CASES / deck).read_text()
    if temp is not None:
        text, count = re.subn(r"(?m)^\.temp .*$", f".temp {temp}", text)
        assert count == 1
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    spice.run(text, folder, name=Path(deck).stem)
    return folder


def command(*args):
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    return subprocess.run([sys.executable, "-m", "closematch.rf", *map(str, args)],
                          cwd=ROOT, env=environment, capture_output=True, text=True, timeout=120)


def figures(done):
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    matches = [FIGURE_LINE.match(line) for line in lines]
    assert all(matches), lines
    return {match[1]: float(match[2]) for match in matches}


def refused(done):
    assert done.returncode != 0
    assert not ANY_FIGURE.search(done.stdout), done.stdout
    assert done.stderr.strip()


def test_module_is_this_tree():
    assert Path(rf.__file__).resolve() == ROOT / "closematch" / "rf.py"


# PAD NOISE FIGURE

@pytest.mark.parametrize("temp, expected", [(0, 2.88), (27, 3.09), (85, 3.49), (16.85, 3.01)])
def test_pad_noise_figure(tmp_path, temp, expected):
    folder = simulate("pad_noise.sp", tmp_path, temp)
    frequency, nf_db = rf.read_noise(folder / "noise.txt")
    assert len(frequency) == 21
    assert rf.nf_at(frequency, nf_db, 7e9) == pytest.approx(expected, abs=0.01)
    assert np.ptp(nf_db) < 1e-6

    found = figures(command("noise", folder / "noise.txt"))
    assert set(found) == {"nf_6g_db", "nf_7g_db", "nf_8g_db"}
    assert found["nf_7g_db"] == pytest.approx(expected, abs=0.01)


def test_noise_interpolates_inside_and_refuses_outside(tmp_path):
    path = tmp_path / "noise.txt"
    rows = [(6e9, 8e-10), (8e9, 1.2e-9)]
    path.write_text("".join(f" {f:.8e}  {v:.8e} \n" for f, v in rows))
    frequency, nf_db = rf.read_noise(path)
    low, high = (10 * np.log10(1 + v**2 / (4 * rf.BOLTZMANN * 290 * 50)) for _, v in rows)
    assert rf.nf_at(frequency, nf_db, 7e9) == pytest.approx((low + high) / 2, abs=1e-9)
    assert rf.nf_at(frequency, nf_db, 8e9) == pytest.approx(high, abs=1e-9)
    for outside in (5.9e9, 8.1e9):
        with pytest.raises(rf.RFError, match="outside"):
            rf.nf_at(frequency, nf_db, outside)

    found = figures(command("noise", path, "--rs", 25, "--at", 7.5e9))
    assert set(found) == {"nf_7p5g_db", "nf_6g_db", "nf_7g_db", "nf_8g_db"}
    assert found["nf_8g_db"] == pytest.approx(10 * np.log10(1 + 1.2e-9**2 / (4 * rf.BOLTZMANN * 290 * 25)), abs=1e-5)
    refused(command("noise", path, "--at", 9e9))


# PAD S-PARAMETERS

def test_pad_sparameters(tmp_path):
    folder = simulate("pad_sparam.sp", tmp_path)
    network = rf.read_touchstone(folder / "sparam.s2p")
    assert len(network.f) == 200
    assert rf.mu_min(network, 1e9, 20e9) == pytest.approx(2, abs=0.01)
    assert rf.s21_min_db(network, 6e9, 8e9) == pytest.approx(-3.0103, abs=0.01)

    found = figures(command("sparam", folder / "sparam.s2p"))
    assert set(found) == {"s21_min_db", "s11_max_db", "mu_min", "mu_min_low",
                          "s21_6g_db", "s21_7g_db", "s21_8g_db", "s11_7g_db",
                          "s21_peak_low_db", "s21_peak_low_ghz"}
    assert found["s21_peak_low_db"] == pytest.approx(-3.0103, abs=0.01)
    for name in ("s21_min_db", "s21_6g_db", "s21_7g_db", "s21_8g_db"):
        assert found[name] == pytest.approx(-3.0103, abs=0.01)
    assert found["mu_min"] == pytest.approx(2, abs=0.01)
    assert found["mu_min_low"] == pytest.approx(2, abs=0.01)
    assert found["s11_max_db"] < -60


# WORST POINT IN BOTH ORDERS

FREQUENCY = np.arange(1, 51) * 0.5e9


def rising(f):
    ghz = f / 1e9
    return 10 + 0.4 * ghz, 0.05 + 0.02 * ghz, 1.1 + 0.1 * ghz


def falling(f):
    return rising(25.5e9 - f)


def synthetic(shape):
    """Two-port with set S21 in dB, |S11| and mu. With S22 = 0, mu = (1 - |S11|) / |S12 S21|."""
    gain_db, match, stability = shape(FREQUENCY)
    gain = 10 ** (gain_db / 20)
    s = np.zeros((len(FREQUENCY), 2, 2), dtype=complex)
    phase = np.exp(-2j * np.pi * FREQUENCY * 30e-12)
    s[:, 0, 0] = match * phase
    s[:, 1, 0] = gain * phase**2
    s[:, 0, 1] = (1 - match) / (stability * gain) * phase
    return skrf.Network(frequency=skrf.Frequency.from_f(FREQUENCY, unit="hz"), s=s, z0=50)


@pytest.mark.parametrize("shape, worst_s21, worst_s11, worst_mu", [
    (rising, 6e9, 7.5e9, 1e9),
    (falling, 8e9, 6.5e9, 20e9),
])
def test_worst_point(tmp_path, shape, worst_s21, worst_s11, worst_mu):
    network = synthetic(shape)
    gain_db, _, _ = shape(worst_s21)
    _, match, _ = shape(worst_s11)
    _, _, stability = shape(worst_mu)
    assert rf.s21_min_db(network, 6e9, 8e9) == pytest.approx(gain_db, abs=1e-9)
    assert rf.s11_max_db(network, 6.5e9, 7.5e9) == pytest.approx(20 * np.log10(match), abs=1e-9)
    assert rf.mu_min(network, 1e9, 20e9) == pytest.approx(stability, abs=1e-9)

    network.write_touchstone(str(tmp_path / "synthetic"), form="ri")
    found = figures(command("sparam", tmp_path / "synthetic.s2p"))
    assert found["s21_min_db"] == pytest.approx(gain_db, abs=1e-4)
    assert found["s11_max_db"] == pytest.approx(20 * np.log10(match), abs=1e-4)
    assert found["mu_min"] == pytest.approx(stability, rel=1e-4)
    assert found["mu_min_low"] == pytest.approx(shape(np.array([0.5e9, 1e9]))[2].min(), rel=1e-4)
    assert found["s21_7g_db"] == pytest.approx(shape(7e9)[0], abs=1e-4)

    # below the band the rising shape peaks at 1 GHz and the falling one at 0.5 GHz
    low = np.array([0.5e9, 1e9])
    peak = int(np.argmax(shape(low)[0]))
    assert found["s21_peak_low_db"] == pytest.approx(shape(low)[0][peak], abs=1e-4)
    assert found["s21_peak_low_ghz"] == pytest.approx(low[peak] / 1e9, abs=1e-6)


def test_band_refused():
    network = synthetic(rising)
    with pytest.raises(rf.RFError, match="outside"):
        rf.mu_min(network, 1e9, 30e9)
    with pytest.raises(rf.RFError, match="outside"):
        rf.s21_min_db(network, 0.1e9, 8e9)
    with pytest.raises(rf.RFError, match="no frequency point"):
        rf.s11_max_db(network, 6.6e9, 6.9e9)
    with pytest.raises(rf.RFError, match="outside"):
        rf.value_at(network, rf.s21_db(network), 26e9)


# MISSING AND GARBLED FILES

def test_missing_files(tmp_path):
    with pytest.raises(rf.RFError, match="cannot read"):
        rf.read_noise(tmp_path / "noise.txt")
    with pytest.raises(rf.RFError, match="cannot read"):
        rf.read_touchstone(tmp_path / "sparam.s2p")
    refused(command("noise", tmp_path / "noise.txt"))
    refused(command("sparam", tmp_path / "sparam.s2p"))


def test_garbled_case_files():
    with pytest.raises(rf.RFError):
        rf.read_noise(CASES / "garbled_noise.txt")
    with pytest.raises(rf.RFError):
        rf.read_touchstone(CASES / "garbled_pad.s2p")
    refused(command("noise", CASES / "garbled_noise.txt"))
    refused(command("sparam", CASES / "garbled_pad.s2p"))


GOOD_NOISE = [" 6.00000000e+09  9.10386350e-10 ", " 7.00000000e+09  9.10386350e-10 ",
              " 8.00000000e+09  9.10386350e-10 "]


@pytest.mark.parametrize("lines", [
    [],
    [" frequency       inoise_spectrum"] + GOOD_NOISE,
    [GOOD_NOISE[0], " 7.00000000e+09", GOOD_NOISE[2]],
    [GOOD_NOISE[0], GOOD_NOISE[1] + " 1.0", GOOD_NOISE[2]],
    [GOOD_NOISE[0], GOOD_NOISE[2], GOOD_NOISE[1]],
    [GOOD_NOISE[0], GOOD_NOISE[1], GOOD_NOISE[1]],
    [GOOD_NOISE[0], " 7.00000000e+09  nan", GOOD_NOISE[2]],
    [GOOD_NOISE[0], " 7.00000000e+09  inf", GOOD_NOISE[2]],
    [GOOD_NOISE[0], " 7.00000000e+09  1e999", GOOD_NOISE[2]],
    [GOOD_NOISE[0], " 7.00000000e+09  -9.1e-10", GOOD_NOISE[2]],
    [GOOD_NOISE[0], " 7.00000000e+09  0", GOOD_NOISE[2]],
    [" -6.00000000e+09  9.10386350e-10 "] + GOOD_NOISE[1:],
    [GOOD_NOISE[0], " 7.00000000e+09  9.1O386350e-10", GOOD_NOISE[2]],
    [" 6.00000000e+09  8.28803349e-19 ", " 8.00000000e+09  8.28803349e-19 "],
])
def test_garbled_noise(tmp_path, lines):
    path = tmp_path / "noise.txt"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(rf.RFError):
        rf.read_noise(path)
    refused(command("noise", path))


GOOD_TOUCHSTONE = (CASES / "garbled_pad.s2p").read_text().splitlines()
HEADER, ROWS = GOOD_TOUCHSTONE[:5], [GOOD_TOUCHSTONE[5], GOOD_TOUCHSTONE[6], GOOD_TOUCHSTONE[7]]


@pytest.mark.parametrize("lines", [
    [],
    HEADER,
    [HEADER[0], HEADER[1], HEADER[2], HEADER[4]] + ROWS,
    HEADER + [HEADER[3]] + ROWS,
    HEADER + [ROWS[0], ROWS[1][:40], ROWS[2]],
    HEADER + [ROWS[0], ROWS[1] + " 0.0", ROWS[2]],
    HEADER + [ROWS[0], ROWS[1].replace("7.071068e-01", "nan", 1), ROWS[2]],
    HEADER + [ROWS[0], ROWS[1].replace("7.071068e-01", "7.07l068e-01", 1), ROWS[2]],
    HEADER + [ROWS[0], ROWS[2], ROWS[1]],
    HEADER + [ROWS[0], ROWS[0], ROWS[1]],
    [line.replace("R 50", "R 75") for line in HEADER] + ROWS,
    ["hello world", "foo bar"],
])
def test_garbled_touchstone(tmp_path, lines):
    path = tmp_path / "sparam.s2p"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(rf.RFError):
        rf.read_touchstone(path)
    refused(command("sparam", path))


def test_whole_lines_read(tmp_path):
    noise = tmp_path / "noise.txt"
    noise.write_text("\n".join(GOOD_NOISE) + "\n")
    assert len(rf.read_noise(noise)[0]) == 3
    touchstone = tmp_path / "sparam.s2p"
    touchstone.write_text("\n".join(HEADER + ROWS) + "\n")
    assert len(rf.read_touchstone(touchstone).f) == 3
