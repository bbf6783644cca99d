import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

Z0 = 50.0
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


class ToneError(ValueError):
    pass


# READING

def read_waveforms(path, count):
    """Columns of an ngspice wrdata file of `count` real vectors: time, value, time, value..."""
    path = Path(path)
    if not path.is_file():
        raise ToneError(f"{path}: no such file")
    # loadtxt keeps the long compression runs (millions of rows) fast. It reads nan and inf,
    # which the finiteness check below refuses.
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise ToneError(f"{path}: expected {2 * count} numbers a row: {error}") from None
    if data.shape[1] != 2 * count:
        raise ToneError(f"{path}: {data.shape[1]} columns, expected {2 * count}")
    if len(data) < 16:
        raise ToneError(f"{path}: {len(data)} rows is too short a waveform")
    time = data[:, 0]
    if not np.all(np.isfinite(data)):
        raise ToneError(f"{path}: a value is not finite")
    if np.any(np.diff(time) <= 0):
        raise ToneError(f"{path}: time does not increase")
    for column in range(2, 2 * count, 2):
        if not np.array_equal(data[:, column], time):
            raise ToneError(f"{path}: the vectors do not share one time axis")
    return time, [data[:, column] for column in range(1, 2 * count, 2)]


# FUNDAMENTAL

def _window(time, frequency, cycles, stop):
    period = 1.0 / frequency
    stop = time[-1] if stop is None else stop
    start = stop - cycles * period
    if cycles < 1:
        raise ToneError(f"a window of {cycles} periods is too short")
    if start < time[0] - 1e-6 * period or stop > time[-1] + 1e-6 * period:
        raise ToneError(f"the window {start:g} to {stop:g} s lies outside the waveform, {time[0]:g} to {time[-1]:g} s")
    return np.linspace(start, stop, int(round(cycles * 256)) + 1)


def fundamental(time, values, frequency, cycles, stop=None):
    """Complex amplitude of the tone at `frequency` over the `cycles` whole periods that end at
    `stop` (default: the end of the waveform)."""
    if stop is None and time[-1] - cycles / frequency < time[0] - 1e-6 / frequency:
        raise ToneError(f"the waveform holds {(time[-1] - time[0]) * frequency:.2f} periods, fewer than {cycles}")
    grid = _window(time, frequency, cycles, stop)
    sampled = np.interp(grid, time, values)
    phase = 2 * math.pi * frequency * grid
    in_phase = np.trapezoid(sampled * np.cos(phase), grid)
    quadrature = np.trapezoid(sampled * np.sin(phase), grid)
    return 2.0 / (grid[-1] - grid[0]) * complex(in_phase, -quadrature)


def mean(time, values, frequency, cycles, stop=None):
    """Mean over the same window as fundamental, so that the tone itself averages out."""
    grid = _window(time, frequency, cycles, stop)
    return float(np.trapezoid(np.interp(grid, time, values), grid) / (grid[-1] - grid[0]))


def transducer_gain_db(source, output, time, frequency, cycles, stop=None):
    """Gain into the load over the power available from a 50 ohm source of EMF `source`."""
    emf = abs(fundamental(time, source, frequency, cycles, stop))
    delivered = abs(fundamental(time, output, frequency, cycles, stop))
    if emf <= 0 or delivered <= 0:
        raise ToneError("the tone is absent")
    return 20 * math.log10(2 * delivered / emf)


def available_dbm(emf_amplitude):
    return 10 * math.log10(emf_amplitude ** 2 / (8 * Z0) / 1e-3)


def compression_point(powers_dbm, gains_db, drop_db=1.0):
    """Input power where the gain has fallen `drop_db` below its value at the lowest power."""
    powers = np.asarray(powers_dbm, dtype=float)
    gains = np.asarray(gains_db, dtype=float)
    if len(powers) < 3 or len(powers) != len(gains):
        raise ToneError("compression needs at least three powers, each with its gain")
    order = np.argsort(powers)
    powers, gains = powers[order], gains[order]
    if np.any(np.diff(powers) <= 0):
        raise ToneError("each power must appear once")
    loss = gains[0] - gains
    if loss[1] > drop_db / 4:
        raise ToneError("the lowest powers are already compressing, so there is no small-signal gain")
    beyond = np.nonzero(loss >= drop_db)[0]
    if len(beyond) == 0:
        raise ToneError(f"the gain never fell {drop_db} dB up to {powers[-1]:g} dBm")
    k = beyond[0]
    fraction = (drop_db - loss[k - 1]) / (loss[k] - loss[k - 1])
    return powers[k - 1] + fraction * (powers[k] - powers[k - 1])


# STEPPED TONE

def read_schedule(path):
    """Powers in dBm and the start and end of each one's hold, from the compression bench."""
    path = Path(path)
    if not path.is_file():
        raise ToneError(f"{path}: no such file")
    levels = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if len(words) != 3 or not all(NUMBER.fullmatch(word) for word in words):
            raise ToneError(f"{path}:{number}: expected dBm, hold start and hold end, read {line.strip()!r}")
        power, start, stop = (float(word) for word in words)
        if not stop > start:
            raise ToneError(f"{path}:{number}: the hold ends before it starts")
        levels.append((power, start, stop))
    if len(levels) < 3:
        raise ToneError(f"{path}: {len(levels)} powers, compression needs at least three")
    return levels


def hold_figures(time, signals, frequency, start, stop):
    """Gain and stage-output means over the last two quarters of a hold, and their drift from
    the third quarter to the fourth. The first half is left out, because it still carries the
    dip that the step of power leaves in the gain."""
    source, output, first, second = signals
    cycles = int((stop - start) / 4 * frequency)
    middle = stop - cycles / frequency
    early, late = {}, {}
    for window, end in ((early, middle), (late, stop)):
        window["emf"] = abs(fundamental(time, source, frequency, cycles, end))
        window["gain_db"] = transducer_gain_db(source, output, time, frequency, cycles, end)
        window["o1"] = mean(time, first, frequency, cycles, end)
        window["o2"] = mean(time, second, frequency, cycles, end)
    return {
        "power_dbm": available_dbm(late["emf"]),
        "gain_db": late["gain_db"],
        "gain_drift_db": late["gain_db"] - early["gain_db"],
        "o1_drift_mv": (late["o1"] - early["o1"]) * 1e3,
        "o2_drift_mv": (late["o2"] - early["o2"]) * 1e3,
    }


def worst(values):
    """The value farthest from zero, with its sign."""
    values = list(values)
    if not values:
        raise ToneError("no values to take the worst of")
    return max(values, key=abs)


def nearest(levels, power_dbm):
    """The level whose power lies nearest `power_dbm`."""
    if not levels:
        raise ToneError("no levels")
    return min(levels, key=lambda level: abs(level["power_dbm"] - power_dbm))


def _tag(power_dbm):
    return f"{'m' if power_dbm < 0 else 'p'}{abs(power_dbm):g}dbm".replace(".", "p")


def stepped_compression(folder, frequency):
    folder = Path(folder)
    schedule = read_schedule(folder / "schedule.txt")
    time, signals = read_waveforms(folder / "tone.txt", 4)
    levels = [hold_figures(time, signals, frequency, start, stop) for _, start, stop in schedule]
    for (scheduled, start, _), level in zip(schedule, levels):
        if abs(level["power_dbm"] - scheduled) > 0.1:
            raise ToneError(f"the hold from {start:g} s carries {level['power_dbm']:.2f} dBm, scheduled {scheduled:g} dBm")
    point = compression_point([level["power_dbm"] for level in levels], [level["gain_db"] for level in levels])
    smallest = min(levels, key=lambda level: level["power_dbm"])
    figures = {"ip1db_dbm": point, "gain_small_db": smallest["gain_db"]}
    near = nearest(levels, point)
    for name in ("gain_drift_db", "o1_drift_mv", "o2_drift_mv"):
        figures[name] = near[name]
    for name in ("gain_drift_db", "o1_drift_mv", "o2_drift_mv"):
        figures[name.replace("_drift", "_drift_worst")] = worst(level[name] for level in levels)
    for level in levels:
        tag = _tag(round(level["power_dbm"], 1))
        figures[f"gain_{tag}_db"] = level["gain_db"]
        for name in ("gain_drift_db", "o1_drift_mv", "o2_drift_mv"):
            stem, unit = name.rsplit("_", 1)
            figures[f"{stem}_{tag}_{unit}"] = level[name]
    return figures


# COMMANDS

def _gain(arguments):
    time, (source, output) = read_waveforms(arguments.file, 2)
    print(f"{arguments.name} = {transducer_gain_db(source, output, time, arguments.freq, arguments.cycles):.4f}")


def _compression(arguments):
    figures = stepped_compression(arguments.folder, arguments.freq)
    for name, value in figures.items():
        if not math.isfinite(value):
            raise ToneError(f"{name} is {value}")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m closematch.tone")
    commands = parser.add_subparsers(dest="command", required=True)
    gain = commands.add_parser("gain", help="tone gain from a wrdata file of source EMF and output")
    gain.add_argument("file")
    gain.add_argument("--freq", type=float, default=7e9)
    gain.add_argument("--cycles", type=int, default=25)
    gain.add_argument("--name", default="gain_7g_db")
    gain.set_defaults(run=_gain)
    compression = commands.add_parser("compression", help="input 1 dB compression from the stepped tone")
    compression.add_argument("folder", help="holds schedule.txt and tone.txt (source EMF, output, o1, o2)")
    compression.add_argument("--freq", type=float, default=7e9)
    compression.set_defaults(run=_compression)
    arguments = parser.parse_args(argv)
    try:
        arguments.run(arguments)
    except ToneError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
