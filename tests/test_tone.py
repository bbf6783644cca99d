import math

import numpy as np
import pytest

from closematch import tone

FREQUENCY = 7e9


def waveform(amplitude, periods=30, dc=0.1, second=0.05, phase=0.4, seed=3):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.5e-12, 2e-12, size=int(periods / FREQUENCY / 1.25e-12) + 10)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    time = time[time <= periods / FREQUENCY]
    values = dc + amplitude * np.sin(2 * math.pi * FREQUENCY * time + phase) + second * np.sin(4 * math.pi * FREQUENCY * time)
    return time, values


def write(path, time, *vectors):
    lines = [" ".join(f"{time[i]:.10e} {vector[i]:.10e}" for vector in vectors) for i in range(len(time))]
    path.write_text("\n".join(lines) + "\n")


# FUNDAMENTAL

def test_fundamental_amplitude():
    time, values = waveform(0.3)
    assert abs(tone.fundamental(time, values, FREQUENCY, 25)) == pytest.approx(0.3, rel=2e-3)


def test_gain_known_answer():
    time, source = waveform(1.0, dc=0, second=0)
    _, output = waveform(0.25, dc=0.5, second=0.02, phase=2.0)
    assert tone.transducer_gain_db(source, output, time, FREQUENCY, 25) == pytest.approx(-6.0206, abs=0.01)
    assert tone.transducer_gain_db(output, source, time, FREQUENCY, 25) == pytest.approx(18.0618, abs=0.01)


def test_too_few_periods():
    time, values = waveform(0.3, periods=10)
    with pytest.raises(tone.ToneError):
        tone.fundamental(time, values, FREQUENCY, 25)


def test_available_power():
    assert tone.available_dbm(math.sqrt(8 * 50 * 1e-3)) == pytest.approx(0.0)
    assert tone.available_dbm(2 * math.sqrt(8 * 50 * 1e-3)) == pytest.approx(6.0206, abs=1e-3)


# COMPRESSION

GAINS = {-40: 17.0, -35: 17.0, -30: 16.98, -25: 16.8, -20: 16.3, -15: 15.3, -10: 13.0}


@pytest.mark.parametrize("order", [1, -1])
def test_compression_point_either_order(order):
    powers = sorted(GAINS)[::order]
    point = tone.compression_point(powers, [GAINS[p] for p in powers])
    # The 1 dB drop is crossed between -20 (0.7 dB) and -15 (1.7 dB), at 0.3 of the step.
    assert point == pytest.approx(-18.5, abs=1e-6)


def test_compression_never_reached():
    with pytest.raises(tone.ToneError):
        tone.compression_point([-40, -35, -30], [17.0, 16.9, 16.8])


def test_compression_no_small_signal():
    with pytest.raises(tone.ToneError):
        tone.compression_point([-20, -15, -10], [16.0, 15.0, 13.0])


# FILES

def test_command_gain(tmp_path, capsys):
    time, source = waveform(1.0, dc=0, second=0)
    _, output = waveform(0.5, second=0)
    write(tmp_path / "tone.txt", time, source, output)
    assert tone.main(["gain", str(tmp_path / "tone.txt")]) == 0
    name, value = capsys.readouterr().out.strip().split(" = ")
    assert name == "gain_7g_db"
    assert float(value) == pytest.approx(0.0, abs=0.01)


def test_command_compression(tmp_path, capsys):
    for index, (power, gain) in enumerate(sorted(GAINS.items())):
        emf = math.sqrt(8 * 50 * 1e-3 * 10 ** (power / 10))
        time, source = waveform(emf, dc=0, second=0)
        _, output = waveform(emf / 2 * 10 ** (gain / 20), second=0)
        write(tmp_path / f"tone_{index:02d}.txt", time, source, output)
    assert tone.main(["compression", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())
    assert float(printed["ip1db_dbm"]) == pytest.approx(-18.5, abs=0.05)
    assert float(printed["gain_small_db"]) == pytest.approx(17.0, abs=0.01)


def test_missing_file(tmp_path, capsys):
    assert tone.main(["gain", str(tmp_path / "absent.txt")]) == 1
    assert " = " not in capsys.readouterr().out


def test_garbled_file(capsys):
    assert tone.main(["gain", "tests/cases/garbled_tone.txt"]) == 1
    assert " = " not in capsys.readouterr().out


def test_split_time_axis(tmp_path):
    time, values = waveform(0.3)
    lines = [f"{t:.10e} {v:.10e} {t * 1.001:.10e} {v:.10e}" for t, v in zip(time, values)]
    (tmp_path / "tone.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(tone.ToneError):
        tone.read_waveforms(tmp_path / "tone.txt", 2)
