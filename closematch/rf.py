import argparse
import math
import re
import sys
import warnings
from pathlib import Path

import numpy as np
import skrf

BOLTZMANN = 1.380649e-23
T0 = 290.0
Z0 = 50.0

# ngspice writes 7 to 9 significant digits, so a band edge within 1 ppm of the
# last written frequency counts as covered.
EDGE = 1e-6

# ngspice writes noise densities in V/sqrt(Hz). With "set sqrnoise" it writes
# V^2/Hz instead, and squaring those again would give an NF of almost 0 dB, so
# a density this small is refused rather than read.
SMALLEST_DENSITY = 1e-15

NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


class RFError(ValueError):
    pass


def _text(path):
    try:
        return Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise RFError(f"cannot read {path}: {error}") from error


def _numbers(words, where):
    for word in words:
        if not NUMBER.fullmatch(word):
            raise RFError(f"{where}: {word!r} is not a number")
    return [float(word) for word in words]


def _check_frequency(frequency, path):
    if len(frequency) == 0:
        raise RFError(f"{path}: no data")
    if not np.all(np.isfinite(frequency)) or frequency[0] <= 0:
        raise RFError(f"{path}: frequencies must be positive and finite")
    if np.any(np.diff(frequency) <= 0):
        raise RFError(f"{path}: frequencies do not increase strictly")


def _covers(frequency, low, high):
    if not low <= high:
        raise RFError(f"band {low:g} to {high:g} Hz is empty")
    if frequency[0] > low * (1 + EDGE) or frequency[-1] < high * (1 - EDGE):
        asked = f"{low:g} Hz" if low == high else f"{low:g} to {high:g} Hz"
        raise RFError(f"{asked} is outside the sweep, {frequency[0]:g} to {frequency[-1]:g} Hz")


def _band(frequency, low, high):
    _covers(frequency, low, high)
    inside = (frequency >= low * (1 - EDGE)) & (frequency <= high * (1 + EDGE))
    if not inside.any():
        raise RFError(f"no frequency point from {low:g} to {high:g} Hz")
    return inside


def _at(frequency, values, at):
    _covers(frequency, at, at)
    return float(np.interp(at, frequency, values))


# NOISE FIGURE

def read_noise(path, rs=Z0):
    """Frequency and NF in dB from `wrdata FILE inoise_spectrum` of a noise1 plot."""
    if not (math.isfinite(rs) and rs > 0):
        raise RFError(f"source resistance {rs!r} must be positive")
    rows = []
    for number, line in enumerate(_text(path).splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2:
            raise RFError(f"{path}:{number}: {len(words)} fields, expected 2 (frequency, inoise_spectrum)")
        rows.append(_numbers(words, f"{path}:{number}"))
    data = np.array(rows, dtype=float).reshape(-1, 2)
    frequency, density = data[:, 0], data[:, 1]
    _check_frequency(frequency, path)
    if not np.all(np.isfinite(density)) or np.any(density <= 0):
        raise RFError(f"{path}: noise densities must be positive and finite")
    if density.min() < SMALLEST_DENSITY:
        raise RFError(f"{path}: density {density.min():g} is far below any V/sqrt(Hz) "
                      "of a real circuit (was sqrnoise set?)")

    # Source noise taken at T0 whatever the circuit temperature
    factor = 1 + density**2 / (4 * BOLTZMANN * T0 * rs)
    return frequency, 10 * np.log10(factor)


def nf_at(frequency, nf_db, at):
    return _at(frequency, nf_db, at)


# S-PARAMETERS

def read_touchstone(path, z0=Z0):
    """Two-port network from a `wrs2p` file, refused unless every row is whole."""
    options = 0
    rows = []
    for number, line in enumerate(_text(path).splitlines(), 1):
        body = line.split("!", 1)[0].strip()
        if not body:
            continue
        if body.startswith("#"):
            options += 1
            continue
        if options != 1:
            raise RFError(f"{path}:{number}: data needs exactly one option line before it")
        words = body.split()
        if len(words) != 9:
            raise RFError(f"{path}:{number}: {len(words)} fields, a two-port row holds 9")
        rows.append(_numbers(words, f"{path}:{number}"))
    if options != 1 or not rows:
        raise RFError(f"{path}: no option line or no data")

    # scikit-rf drops out-of-order points with a warning only
    written = np.array(rows)
    _check_frequency(written[:, 0], path)
    if not np.all(np.isfinite(written)):
        raise RFError(f"{path}: values must be finite")

    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore")
            network = skrf.Network(str(path))
    except Exception as error:
        raise RFError(f"{path}: scikit-rf cannot read it: {error}") from error

    if network.nports != 2 or len(network.f) != len(rows):
        raise RFError(f"{path}: read {network.nports} ports and {len(network.f)} points from {len(rows)} rows")
    _check_frequency(network.f, path)
    if not np.allclose(network.z0, z0, rtol=1e-9, atol=0):
        raise RFError(f"{path}: reference impedance {network.z0[0, 0]} ohm, expected {z0:g}")
    return network


def s21_db(network):
    return 20 * np.log10(np.abs(network.s[:, 1, 0]))


def s11_db(network):
    return 20 * np.log10(np.abs(network.s[:, 0, 0]))


def mu(network):
    """Edwards-Sinsky geometric stability factor mu."""
    s11, s12 = network.s[:, 0, 0], network.s[:, 0, 1]
    s21, s22 = network.s[:, 1, 0], network.s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    return (1 - np.abs(s11)**2) / (np.abs(s22 - delta * np.conj(s11)) + np.abs(s12 * s21))


def s21_min_db(network, low, high):
    return float(s21_db(network)[_band(network.f, low, high)].min())


def s11_max_db(network, low, high):
    return float(s11_db(network)[_band(network.f, low, high)].max())


def mu_min(network, low, high):
    return float(mu(network)[_band(network.f, low, high)].min())


def s21_peak(network, low, high):
    """Highest S21 in dB from low to high, and the frequency where it stands."""
    inside = _band(network.f, low, high)
    gain = s21_db(network)[inside]
    k = int(np.argmax(gain))
    return float(gain[k]), float(network.f[inside][k])


def value_at(network, values, at):
    return _at(network.f, values, at)


# FIGURES

def _ghz_name(prefix, at):
    return f"{prefix}_{at / 1e9:g}g_db".replace(".", "p")


def noise_figures(path, rs=Z0, at=7e9):
    frequency, nf_db = read_noise(path, rs)
    figures = {_ghz_name("nf", at): nf_at(frequency, nf_db, at)}
    for extra in (6e9, 7e9, 8e9):
        if frequency[0] <= extra * (1 + EDGE) and frequency[-1] >= extra * (1 - EDGE):
            figures.setdefault(_ghz_name("nf", extra), nf_at(frequency, nf_db, extra))
    return figures


def sparam_figures(path):
    network = read_touchstone(path)
    gain, match = s21_db(network), s11_db(network)
    figures = {
        "s21_min_db": s21_min_db(network, 6e9, 8e9),
        "s11_max_db": s11_max_db(network, 6.5e9, 7.5e9),
        "mu_min": mu_min(network, 1e9, 20e9),
    }
    if network.f[0] < 1e9:
        figures["mu_min_low"] = mu_min(network, network.f[0], 1e9)
        peak, where = s21_peak(network, network.f[0], 1e9)
        figures["s21_peak_low_db"] = peak
        figures["s21_peak_low_ghz"] = where / 1e9
    for at in (6e9, 7e9, 8e9):
        figures[_ghz_name("s21", at)] = value_at(network, gain, at)
    figures["s11_7g_db"] = value_at(network, match, 7e9)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m closematch.rf")
    commands = parser.add_subparsers(dest="command", required=True)
    noise = commands.add_parser("noise", help="NF from wrdata of inoise_spectrum")
    noise.add_argument("file")
    noise.add_argument("--rs", type=float, default=Z0, help="source resistance in ohm")
    noise.add_argument("--at", type=float, default=7e9, help="frequency of the main figure in Hz")
    sparam = commands.add_parser("sparam", help="S21, S11 and mu from a wrs2p file")
    sparam.add_argument("file")
    args = parser.parse_args(argv)

    try:
        if args.command == "noise":
            figures = noise_figures(args.file, args.rs, args.at)
        else:
            figures = sparam_figures(args.file)
        for name, value in figures.items():
            if not math.isfinite(value):
                raise RFError(f"{name} is {value}")
    except RFError as error:
        print(f"closematch.rf: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
