"""Gain of the negative-capacitance amplifier at the main loop's unity-gain frequency.

The ncc_loop deck runs Tian's two probe runs at VOUT (files of ldo_meas.tian), and
then the run that breaks the NCC's loop at its input, in which it also writes the
NCC's input and output voltages:

    wrdata ncc_gain.txt v(ncc_in) v(ncc_out)

All three runs must share one sweep. The NCC's gain is K = v(ncc_out) / v(ncc_in),
with the amplifier loaded by CN and the pass gate as in the regulator. It is read
at the main loop's UGF, the highest crossing of |T| = 1, with dB and phase
interpolated in log f.

Figures:

    loop_ugf_mhz        the main loop's UGF in this run
    ncc_gain_ugf        |K| at that frequency
    ncc_phase_ugf_deg   phase of K there, negative for a lag (wrapped to -180..180)
"""

import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ldo_meas import MeasurementError, read_wrdata, run_cli, same_sweep, tian

GAIN_RUN = "ncc_gain.txt"


@dataclass
class NccAtCrossing:
    ugf: float
    gain: float
    phase_deg: float


def at_frequency(freq, response, frequency):
    """|response| and its phase in degrees at one frequency inside the sweep, interpolated in log f."""
    if not freq[0] <= frequency <= freq[-1]:
        raise MeasurementError(f"{frequency:.4g} Hz lies outside the sweep {freq[0]:.4g} to {freq[-1]:.4g} Hz")
    log_f = np.log(freq)
    magnitude_db = np.interp(np.log(frequency), log_f, 20 * np.log10(np.abs(response)))
    phase_deg = np.interp(np.log(frequency), log_f, np.degrees(np.unwrap(np.angle(response))))
    return float(10 ** (magnitude_db / 20)), float((phase_deg + 180) % 360 - 180)


def measure(folder):
    folder = Path(folder)
    loop = tian.measure(folder)
    freq, (ncc_in, ncc_out) = read_wrdata(folder / GAIN_RUN, 2)
    same_sweep(loop.freq, freq, (tian.VOLTAGE_RUN, GAIN_RUN))
    if np.any(np.abs(ncc_in) == 0):
        raise MeasurementError(f"{GAIN_RUN}: the NCC input is zero at some frequency")
    gain, phase = at_frequency(freq, ncc_out / ncc_in, loop.ugf)
    return NccAtCrossing(ugf=loop.ugf, gain=gain, phase_deg=phase)


def figures(result):
    return [
        ("loop_ugf_mhz", result.ugf / 1e6),
        ("ncc_gain_ugf", result.gain),
        ("ncc_phase_ugf_deg", result.phase_deg),
    ]


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    return run_cli(measure, figures, argv, "python3 -m ldo_meas.ncc_gain DIR")


if __name__ == "__main__":
    sys.exit(main())
