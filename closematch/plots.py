import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from closematch import rf  # noqa: E402

# The committed PNG must come out byte for byte from the same runs, so the style ignores any
# matplotlibrc, the font is the one that matplotlib ships, and no version or date is written.
STYLE = {
    "font.family": "DejaVu Sans",
    "text.hinting": "default",
    "text.antialiased": True,
    "svg.hashsalt": "closematch",
}
METADATA = {
    ".png": {"Software": None},
    ".svg": {"Date": None, "Creator": None},
    ".pdf": {"CreationDate": None, "Creator": None, "Producer": None},
}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m closematch.plots")
    parser.add_argument("sparam", help="wrs2p file of the sparam bench")
    parser.add_argument("noise", help="wrdata file of the noise bench")
    parser.add_argument("--title", default="typical, schematic")
    parser.add_argument("--out", default="doc/typical.png")
    arguments = parser.parse_args(argv)
    try:
        network = rf.read_touchstone(arguments.sparam)
        frequency, nf_db = rf.read_noise(arguments.noise)
    except rf.RFError as error:
        print(f"closematch.plots: {error}", file=sys.stderr)
        return 1

    plt.style.use("default")
    plt.rcParams.update(STYLE)
    figure, (gain, noise) = plt.subplots(2, 1, figsize=(6, 5.5))
    ghz = network.f / 1e9
    gain.plot(ghz, rf.s21_db(network), label="S21")
    gain.plot(ghz, rf.s11_db(network), label="S11")
    gain.axhline(11, color="grey", linestyle=":", linewidth=1)
    gain.axhline(-8, color="grey", linestyle=":", linewidth=1)
    gain.axvspan(6, 8, color="0.93")
    gain.set_xlabel("frequency (GHz)")
    gain.set_ylabel("dB")
    gain.set_xlim(0, 20)
    gain.legend(loc="lower left")
    gain.set_title(f"closematch_lna, {arguments.title}")
    gain.grid(True, linewidth=0.3)

    noise.plot(frequency / 1e9, nf_db, color="C2", label="NF")
    noise.axhline(4.5, color="grey", linestyle=":", linewidth=1)
    noise.set_xlim(6, 8)
    noise.set_xlabel("frequency (GHz)")
    noise.set_ylabel("NF (dB)")
    noise.legend(loc="upper left")
    noise.grid(True, linewidth=0.3)

    figure.tight_layout()
    Path(arguments.out).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(arguments.out, dpi=90, metadata=METADATA.get(Path(arguments.out).suffix.lower()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
