"""Draw the loop gain of one loop-bench run folder (Tian's two runs) as a PNG."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from ldo_meas import tian  # noqa: E402


def draw(magnitude, phase, pairs):
    """Gain and phase of each (label, run folder) on two axes."""
    for label, folder in pairs:
        result = tian.measure(folder)
        magnitude.semilogx(result.freq, 20 * np.log10(np.abs(result.loop)), label=f"{label}, PM {result.pm_deg:.0f} deg")
        phase.semilogx(result.freq, np.degrees(np.unwrap(np.angle(result.loop))))
    magnitude.axhline(0, color="grey", linewidth=0.5)
    magnitude.set_ylabel("|T| (dB)")
    magnitude.set_ylim(-60, 120)
    phase.axhline(-180, color="grey", linewidth=0.5)
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")


def main(argv):
    if len(argv) < 3 or len(argv) % 2 == 0:
        sys.exit("usage: plot_loop.py OUT.png LABEL DIR [LABEL DIR ...]")
    out, pairs = argv[0], list(zip(argv[1::2], argv[2::2]))
    figure, (magnitude, phase) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.5))
    draw(magnitude, phase, pairs)
    magnitude.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out, dpi=90)


if __name__ == "__main__":
    main(sys.argv[1:])
