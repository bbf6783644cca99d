import argparse
import sys
from pathlib import Path

import numpy as np

from closematch.tone import ToneError, read_waveforms

# Columns of a start-up waveform file, in the order the startup bench writes them.
SIGNALS = ("istage1", "replica", "supply", "stage1_out", "stage2_out")


class SettleError(ValueError):
    pass


def read_reference(path):
    """name = number lines written by the bench from its operating point."""
    path = Path(path)
    if not path.is_file():
        raise SettleError(f"{path}: no such file")
    found = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        name, equals, value = line.partition("=")
        try:
            found[name.strip()] = float(value)
        except ValueError:
            raise SettleError(f"{path}:{number}: expected name = number, read {line.strip()!r}") from None
        if not equals:
            raise SettleError(f"{path}:{number}: expected name = number, read {line.strip()!r}")
    wanted = ("istage1", "stage1_out", "stage2_out")
    if missing := [name for name in wanted if name not in found]:
        raise SettleError(f"{path}: no {', '.join(missing)}")
    return found


def settled(signals, reference, share, current_pct=2.0, window=0.02, centre=0.1):
    """True where the circuit is at its operating point: stage-1 current within current_pct of
    the reference, replica output within `window` of `share` of the supply, and both stage
    outputs within `window` of their reference and within `centre` of `share` of the supply."""
    current = np.abs(signals["istage1"] - reference["istage1"]) <= abs(reference["istage1"]) * current_pct / 100
    target = signals["supply"] * share
    replica = np.abs(signals["replica"] - target) <= window
    first = (np.abs(signals["stage1_out"] - reference["stage1_out"]) <= window) & (np.abs(signals["stage1_out"] - target) <= centre)
    second = (np.abs(signals["stage2_out"] - reference["stage2_out"]) <= window) & (np.abs(signals["stage2_out"] - target) <= centre)
    return current & replica & first & second


def settle_time(time, good, start):
    """Time from `start` after which `good` holds to the end of the run, or None if it fails at the end."""
    if start < time[0] or start > time[-1]:
        raise SettleError(f"the ramp end {start:g} s lies outside the run")
    if not good[-1]:
        return None
    failing = np.nonzero(~good)[0]
    if len(failing) == 0:
        return 0.0
    last = failing[-1]
    return max(0.0, time[last + 1] - start)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m closematch.settle")
    parser.add_argument("reference")
    parser.add_argument("waveforms", nargs="+")
    parser.add_argument("--start", type=float, required=True, help="end of the supply ramp, s")
    parser.add_argument("--share", type=float, required=True, help="replica output target as a share of the supply")
    arguments = parser.parse_args(argv)
    try:
        reference = read_reference(arguments.reference)
        times, lines = [], []
        for path in arguments.waveforms:
            time, columns = read_waveforms(path, len(SIGNALS))
            signals = dict(zip(SIGNALS, columns))
            found = settle_time(time, settled(signals, reference, arguments.share), arguments.start)
            # An unsettled run counts as its own length after the ramp.
            times.append(time[-1] - arguments.start if found is None else found)
            lines.append(f"settle_{Path(path).stem}_us = {times[-1] * 1e6:.4f}")
    except (SettleError, ToneError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    print(f"settle_us = {max(times) * 1e6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
