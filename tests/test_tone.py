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


# STEPPED TONE
# Holds of 3 ns, each judged over two windows of 5 periods that end at the hold's end. The
# output gain and the stage-output means step at the boundary between the windows by the
# drift given for that power.

HOLD = 3e-9
RAMP = 0.5e-9
DRIFTS = {-40: (0.0, 0.1, -0.2), -35: (0.01, 0.5, 0.3), -30: (-0.02, -1.0, 2.0), -25: (0.03, 1.5, -2.5),
          -20: (0.05, -3.0, 7.0), -15: (-0.3, 12.0, -4.0), -10: (0.1, -20.0, 9.0)}


def stepped(powers, gains, drifts, seed=5):
    """Time, source EMF, output, o1 and o2 of a tone stepped through `powers`, and the schedule."""
    schedule = []
    start = RAMP
    for power in powers:
        schedule.append((power, start, start + HOLD))
        start += HOLD + RAMP
    cycles = int(HOLD / 4 * FREQUENCY)
    boundaries = [stop - cycles / FREQUENCY for _, _, stop in schedule]
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.5e-12, 2e-12, size=int(start / 1.25e-12) + 100)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    time = np.union1d(time[time <= schedule[-1][2]], [schedule[-1][2], *boundaries, *(b - 1e-16 for b in boundaries)])
    emf = np.zeros_like(time)
    gain = np.zeros_like(time)
    o1 = np.full_like(time, 0.6)
    o2 = np.full_like(time, 0.58)
    previous = 0.0
    for (power, begin, stop), boundary in zip(schedule, boundaries):
        amplitude = math.sqrt(8 * 50 * 1e-3 * 10 ** (power / 10))
        drift_db, drift_o1, drift_o2 = drifts[power]
        rising = (time >= begin - RAMP) & (time < begin)
        emf[rising] = previous + (amplitude - previous) * (time[rising] - begin + RAMP) / RAMP
        gain[rising] = gains[power] - drift_db
        early = (time >= begin) & (time < boundary)
        late = (time >= boundary) & (time <= stop)
        emf[early | late] = amplitude
        gain[early] = gains[power] - drift_db
        gain[late] = gains[power]
        o1[late] += drift_o1 * 1e-3
        o2[late] += drift_o2 * 1e-3
        previous = amplitude
    phase = 2 * math.pi * FREQUENCY * time
    source = emf * np.sin(phase)
    output = 0.3 + emf / 2 * 10 ** (gain / 20) * np.sin(phase + 1.1)
    o1 = o1 + 0.05 * np.sin(phase)
    o2 = o2 + 0.2 * np.sin(phase + 0.3)
    return time, [source, output, o1, o2], schedule


def write_stepped(folder, powers=None, gains=GAINS, drifts=DRIFTS, scheduled=None):
    powers = sorted(gains) if powers is None else powers
    time, vectors, schedule = stepped(powers, gains, drifts)
    write(folder / "tone.txt", time, *vectors)
    lines = ["* dbm hold_start hold_end"]
    for index, (power, start, stop) in enumerate(schedule):
        shown = power if scheduled is None else scheduled[index]
        lines.append(f"{shown:g} {start:.6E} {stop:.6E}")
    (folder / "schedule.txt").write_text("\n".join(lines) + "\n")


def figures_of(capsys):
    return {name: float(value) for name, value in (line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())}


def test_stepped_compression_known_answer(tmp_path, capsys):
    write_stepped(tmp_path)
    assert tone.main(["compression", str(tmp_path)]) == 0
    printed = figures_of(capsys)
    assert printed["ip1db_dbm"] == pytest.approx(-18.5, abs=0.05)
    assert printed["gain_small_db"] == pytest.approx(17.0, abs=0.01)
    # -20 dBm is the power nearest the compression point.
    assert printed["gain_drift_db"] == pytest.approx(0.05, abs=0.005)
    assert printed["o1_drift_mv"] == pytest.approx(-3.0, abs=0.05)
    assert printed["o2_drift_mv"] == pytest.approx(7.0, abs=0.05)
    assert printed["gain_drift_worst_db"] == pytest.approx(-0.3, abs=0.005)
    assert printed["o1_drift_worst_mv"] == pytest.approx(-20.0, abs=0.05)
    assert printed["o2_drift_worst_mv"] == pytest.approx(9.0, abs=0.05)
    assert printed["gain_m30dbm_db"] == pytest.approx(16.98, abs=0.005)
    assert printed["o1_drift_m25dbm_mv"] == pytest.approx(1.5, abs=0.05)


def test_stepped_compression_powers_in_any_order(tmp_path, capsys):
    write_stepped(tmp_path, powers=sorted(GAINS, reverse=True))
    assert tone.main(["compression", str(tmp_path)]) == 0
    printed = figures_of(capsys)
    assert printed["ip1db_dbm"] == pytest.approx(-18.5, abs=0.05)
    assert printed["gain_small_db"] == pytest.approx(17.0, abs=0.01)


@pytest.mark.parametrize("values, expected", [([0.2, -0.5], -0.5), ([-0.5, 0.2], -0.5), ([0.5, -0.2], 0.5), ([-0.2, 0.5], 0.5)])
def test_worst_either_order(values, expected):
    assert tone.worst(values) == expected


@pytest.mark.parametrize("order", [1, -1])
def test_nearest_either_order(order):
    levels = [{"power_dbm": power} for power in (-24.0, -21.0, -18.0)][::order]
    assert tone.nearest(levels, -20.2)["power_dbm"] == -21.0
    assert tone.nearest(levels, -19.2)["power_dbm"] == -18.0


def test_scheduled_power_must_match(tmp_path, capsys):
    # A source twice its scheduled EMF reads 6 dB high.
    powers = sorted(GAINS)
    write_stepped(tmp_path, scheduled=[power - 6.0206 if power == -30 else power for power in powers])
    assert tone.main(["compression", str(tmp_path)]) == 1
    assert " = " not in capsys.readouterr().out


def test_missing_schedule(tmp_path, capsys):
    write_stepped(tmp_path)
    (tmp_path / "schedule.txt").unlink()
    assert tone.main(["compression", str(tmp_path)]) == 1
    assert " = " not in capsys.readouterr().out


def test_missing_waveform(tmp_path, capsys):
    write_stepped(tmp_path)
    (tmp_path / "tone.txt").unlink()
    assert tone.main(["compression", str(tmp_path)]) == 1
    assert " = " not in capsys.readouterr().out


@pytest.mark.parametrize("line", ["-40 1e-9", "-40 one 2e-9", "-40 3e-9 2e-9"])
def test_garbled_schedule(tmp_path, capsys, line):
    write_stepped(tmp_path)
    schedule = tmp_path / "schedule.txt"
    schedule.write_text(schedule.read_text() + line + "\n")
    assert tone.main(["compression", str(tmp_path)]) == 1
    assert " = " not in capsys.readouterr().out


def test_hold_outside_waveform(tmp_path, capsys):
    write_stepped(tmp_path)
    schedule = tmp_path / "schedule.txt"
    schedule.write_text(schedule.read_text() + "-5 1e-6 1.003e-6\n")
    assert tone.main(["compression", str(tmp_path)]) == 1
    assert " = " not in capsys.readouterr().out


def test_two_vectors_are_not_enough(tmp_path, capsys):
    write_stepped(tmp_path)
    time, source = waveform(1.0, dc=0, second=0)
    write(tmp_path / "tone.txt", time, source, source)
    assert tone.main(["compression", str(tmp_path)]) == 1
    assert " = " not in capsys.readouterr().out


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
