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
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2 * count or not all(NUMBER.fullmatch(word) for word in words):
            raise ToneError(f"{path}:{number}: expected {2 * count} numbers, read {line.strip()!r}")
        rows.append([float(word) for word in words])
    if len(rows) < 16:
        raise ToneError(f"{path}: {len(rows)} rows is too short a waveform")
    data = np.array(rows)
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

def fundamental(time, values, frequency, cycles):
    """Complex amplitude of the tone at `frequency` over the last `cycles` whole periods."""
    period = 1.0 / frequency
    stop = time[-1]
    start = stop - cycles * period
    if start < time[0] - 1e-6 * period:
        raise ToneError(f"the waveform holds {(stop - time[0]) / period:.2f} periods, fewer than {cycles}")
    grid = np.linspace(start, stop, int(round(cycles * 256)) + 1)
    sampled = np.interp(grid, time, values)
    phase = 2 * math.pi * frequency * grid
    in_phase = np.trapezoid(sampled * np.cos(phase), grid)
    quadrature = np.trapezoid(sampled * np.sin(phase), grid)
    return 2.0 / (stop - start) * complex(in_phase, -quadrature)


def transducer_gain_db(source, output, time, frequency, cycles):
    """Gain into the load over the power available from a 50 ohm source of EMF `source`."""
    emf = abs(fundamental(time, source, frequency, cycles))
    delivered = abs(fundamental(time, output, frequency, cycles))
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


# COMMANDS

def _gain(arguments):
    time, (source, output) = read_waveforms(arguments.file, 2)
    print(f"{arguments.name} = {transducer_gain_db(source, output, time, arguments.freq, arguments.cycles):.4f}")


def _compression(arguments):
    folder = Path(arguments.folder)
    files = sorted(folder.glob("tone_*"))
    if len(files) < 3:
        raise ToneError(f"{folder}: found {len(files)} tone_* files, need at least three")
    powers, gains = [], []
    for path in files:
        time, (source, output) = read_waveforms(path, 2)
        powers.append(available_dbm(abs(fundamental(time, source, arguments.freq, arguments.cycles))))
        gains.append(transducer_gain_db(source, output, time, arguments.freq, arguments.cycles))
    point = compression_point(powers, gains)
    print(f"gain_small_db = {gains[int(np.argmin(powers))]:.4f}")
    print(f"ip1db_dbm = {point:.4f}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m closematch.tone")
    commands = parser.add_subparsers(dest="command", required=True)
    gain = commands.add_parser("gain", help="tone gain from a wrdata file of source EMF and output")
    gain.add_argument("file")
    gain.add_argument("--freq", type=float, default=7e9)
    gain.add_argument("--cycles", type=int, default=25)
    gain.add_argument("--name", default="gain_7g_db")
    gain.set_defaults(run=_gain)
    compression = commands.add_parser("compression", help="input 1 dB compression from tone_* files")
    compression.add_argument("folder")
    compression.add_argument("--freq", type=float, default=7e9)
    compression.add_argument("--cycles", type=int, default=20)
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
