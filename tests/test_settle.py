import numpy as np
import pytest

from closematch import settle

REFERENCE = {"istage1": 1.6e-3, "stage1_out": 0.6, "stage2_out": 0.6}


def run(settle_at, stop=12e-6, points=2401):
    time = np.linspace(0, stop, points)
    approach = np.exp(-np.clip(time - settle_at, 0, None) / 0.2e-6) * (time > 1e-6)
    late = time >= settle_at
    signals = {
        "istage1": np.where(late, 1.6e-3 * (1 - 0.01 * approach), 0.5e-3),
        "replica": np.where(late, 0.6, 0.2),
        "supply": np.minimum(time / 1e-6, 1.0) * 1.2,
        "stage1_out": np.where(late, 0.6 + 0.01 * approach, 1.0),
        "stage2_out": np.where(late, 0.6, 0.1),
    }
    return time, signals


def write(path, time, signals):
    lines = [" ".join(f"{time[i]:.8e} {signals[name][i]:.8e}" for name in settle.SIGNALS) for i in range(len(time))]
    path.write_text("\n".join(lines) + "\n")


def test_known_settle_time():
    time, signals = run(4e-6)
    found = settle.settle_time(time, settle.settled(signals, REFERENCE, 0.5), 1e-6)
    assert found == pytest.approx(3e-6, abs=2 * (time[1] - time[0]))


def test_relapse_counts():
    time, signals = run(3e-6)
    signals["replica"][(time > 6e-6) & (time < 6.5e-6)] = 0.7
    found = settle.settle_time(time, settle.settled(signals, REFERENCE, 0.5), 1e-6)
    assert found == pytest.approx(5.5e-6, abs=2 * (time[1] - time[0]))


def test_each_condition_alone():
    time, signals = run(2e-6)
    for name, wrong in (("istage1", 1.65e-3), ("replica", 0.63), ("stage1_out", 0.63), ("stage2_out", 0.57)):
        bad = {key: value.copy() for key, value in signals.items()}
        bad[name][time > 9e-6] = wrong
        assert settle.settle_time(time, settle.settled(bad, REFERENCE, 0.5), 1e-6) is None, name


def test_unsettled_prints_run_length(tmp_path, capsys):
    (tmp_path / "ref.txt").write_text("istage1 = 1.6e-3\nstage1_out = 0.6\nstage2_out = 0.6\n")
    time, early = run(2e-6)
    _, never = run(20e-6)
    write(tmp_path / "early.txt", time, early)
    write(tmp_path / "never.txt", time, never)
    assert settle.main([str(tmp_path / "ref.txt"), str(tmp_path / "early.txt"), str(tmp_path / "never.txt"), "--start", "1e-6", "--share", "0.5"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())
    assert float(printed["settle_early_us"]) == pytest.approx(1.0, abs=0.02)
    assert float(printed["settle_never_us"]) == pytest.approx(11.0)
    assert float(printed["settle_us"]) == pytest.approx(11.0)


def test_missing_reference(tmp_path, capsys):
    time, signals = run(2e-6)
    write(tmp_path / "run.txt", time, signals)
    (tmp_path / "ref.txt").write_text("istage1 = 1.6e-3\nstage1_out = 0.6\n")
    assert settle.main([str(tmp_path / "ref.txt"), str(tmp_path / "run.txt"), "--start", "1e-6", "--share", "0.5"]) == 1
    assert " = " not in capsys.readouterr().out


def test_garbled_waveform(tmp_path, capsys):
    (tmp_path / "ref.txt").write_text("istage1 = 1.6e-3\nstage1_out = 0.6\nstage2_out = 0.6\n")
    assert settle.main([str(tmp_path / "ref.txt"), "tests/cases/garbled_tone.txt", "--start", "1e-6", "--share", "0.5"]) == 1
    assert " = " not in capsys.readouterr().out


def test_replica_share():
    time, signals = run(2e-6)
    signals["replica"] = np.where(time >= 2e-6, 0.552, 0.2)
    assert settle.settle_time(time, settle.settled(signals, REFERENCE, 0.5), 1e-6) is None
    assert settle.settle_time(time, settle.settled(signals, REFERENCE, 0.46), 1e-6) == pytest.approx(1e-6, abs=2 * (time[1] - time[0]))


def test_output_off_centre():
    time, signals = run(2e-6)
    reference = dict(REFERENCE, stage2_out=0.75)
    signals["stage2_out"] = np.where(time >= 2e-6, 0.75, 0.1)
    # Settled on its own operating point, but 0.15 V from mid-supply.
    assert settle.settle_time(time, settle.settled(signals, reference, 0.5), 1e-6) is None
