"""Loop gain at one break point by Tian's method.

Reference: M. Tian, V. Visvanathan, J. Hantgan and K. Kundert, "Striving for
Small-Signal Stability", IEEE Circuits and Devices Magazine, 2001.

The deck cuts the loop at one wire (VOUT in the LDO) with a series voltage probe
and a shunt current probe. Both are zero at DC, so the operating point and the
loads on both sides stay as they are. Two .ac runs follow, each with one probe at
an AC magnitude of exactly 1 and the other at 0, and each writes the voltage of
the probe's positive node and the probe current:

    VTIAN x y dc 0 ac 1
    ITIAN 0 x dc 0 ac 0
    .control
    ac dec 50 1 1g
    wrdata tian_v.txt v(x) i(vtian)
    alter vtian acmag=0
    alter itian acmag=1
    ac dec 50 1 1g
    wrdata tian_i.txt v(x) i(vtian)
    .endc

ITIAN must push its current into x, the positive node of VTIAN. Either side of
the cut may be x. Both runs must use the same sweep, starting well below the
loop's first pole, and wr_singlescale and wr_vecnames must not be set, so every
line holds six numbers: f, Re v(x), Im v(x), f, Re i(vtian), Im i(vtian).

Let B and A be v(x) and i(vtian) of the voltage run, and D and C those of the
current run. These four fix the admittance matrix Y of the rest of the circuit
seen from x and y, and the loop gain is taken as the return ratio

    T = u / (1 - u),  where  u = 2 (A D - B C) + B + C,

which equals (y12 + y21) / (y11 + y22). It is the exact return ratio when the
signal crosses the cut in one direction only, and T(0) is positive and large for
a negative-feedback loop.

Figures:

    dc_gain_db  20 log10 |T| at the lowest swept frequency
    ugf_mhz     the highest frequency where |T| crosses 1 (dB interpolated in log f)
    pm_deg      180 plus the phase of T at each crossing, worst crossing
    q           quality factor of the dominant closed-loop pair, from H = T / (1 + T)

Q is read the way it is defined for a second-order low-pass, Q = |H(f90)| / |H(0)|,
where f90 is the lowest frequency at which the phase of H has fallen by 90 deg from
its value at the lowest swept frequency (phase and dB interpolated in log f). For
w0^2 / (s^2 + s w0 / Q + w0^2) this is exact at any Q. In the regulator the pair
is the one that the loop's crossing makes, and poles and zeros near it shift the
reading, so q is the damping by this definition rather than a fitted pole pair. A
closed loop whose phase never falls by 90 deg in the band has no such pair, and q
then fails.

The phase is unwrapped from its value at the lowest frequency, which must lie
within 90 deg of zero. Note that 1 - u cancels as T grows while wrdata prints
nine significant digits, so very high loop gain loses some accuracy (0.03 dB at
140 dB on synthetic data).
"""

import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ldo_meas import MeasurementError, at_crossing, read_wrdata, run_cli, same_sweep, zero_crossings

VOLTAGE_RUN = "tian_v.txt"
CURRENT_RUN = "tian_i.txt"


@dataclass
class LoopGain:
    freq: np.ndarray
    loop: np.ndarray
    crossings: list  # (frequency, phase margin) at every |T| = 1
    dc_gain_db: float
    ugf: float
    pm_deg: float


def return_ratio(voltage_run, current_run):
    b, a = voltage_run
    d, c = current_run
    u = 2 * (a * d - b * c) + b + c
    with np.errstate(divide="ignore", invalid="ignore"):
        loop = u / (1 - u)
    if not np.all(np.isfinite(loop)):
        raise MeasurementError("loop gain is infinite at some frequency (u = 1)")
    return loop


def analyse(freq, loop):
    if not np.real(loop[0]) > 0:
        raise MeasurementError(
            f"T at {freq[0]:.4g} Hz is {loop[0]:.4g}, not on the positive side: "
            "the loop is not negative feedback at the cut, or the probes are miswired")
    magnitude_db = 20 * np.log10(np.abs(loop))
    phase_deg = np.degrees(np.unwrap(np.angle(loop)))

    crossings = []
    for index, weight, frequency in zero_crossings(freq, magnitude_db):
        crossings.append((frequency, 180 + at_crossing(phase_deg, index, weight)))
    if not crossings:
        raise MeasurementError(
            f"|T| never crosses 1 between {freq[0]:.4g} and {freq[-1]:.4g} Hz")

    return LoopGain(
        freq=freq,
        loop=loop,
        crossings=crossings,
        dc_gain_db=float(magnitude_db[0]),
        ugf=crossings[-1][0],
        pm_deg=min(margin for _, margin in crossings),
    )


def closed_loop_q(freq, loop):
    closed = loop / (1 + loop)
    phase_deg = np.degrees(np.unwrap(np.angle(closed)))
    fallen = phase_deg - phase_deg[0] + 90
    crossings = zero_crossings(freq, -fallen)
    if not crossings:
        raise MeasurementError(
            f"the phase of T / (1 + T) falls by {-min(fallen - 90):.1f} deg at most between "
            f"{freq[0]:.4g} and {freq[-1]:.4g} Hz, never by 90 deg")
    index, weight, _ = crossings[0]
    magnitude_db = 20 * np.log10(np.abs(closed))
    return 10 ** ((at_crossing(magnitude_db, index, weight) - magnitude_db[0]) / 20)


def measure(folder):
    folder = Path(folder)
    voltage_freq, voltage_run = read_wrdata(folder / VOLTAGE_RUN, 2)
    current_freq, current_run = read_wrdata(folder / CURRENT_RUN, 2)
    same_sweep(voltage_freq, current_freq, (VOLTAGE_RUN, CURRENT_RUN))
    return analyse(voltage_freq, return_ratio(voltage_run, current_run))


def figures(result):
    return [
        ("pm_deg", result.pm_deg),
        ("ugf_mhz", result.ugf / 1e6),
        ("dc_gain_db", result.dc_gain_db),
        ("q", closed_loop_q(result.freq, result.loop)),
    ]


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    return run_cli(measure, figures, argv, "python3 -m ldo_meas.tian DIR")


if __name__ == "__main__":
    sys.exit(main())
