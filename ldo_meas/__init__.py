import math
import sys
from pathlib import Path

import numpy as np


class MeasurementError(Exception):
    pass


# WRDATA FILES

def read_wrdata(path, vectors, real=False):
    """Frequencies and complex vectors of one .ac run written by ngspice's wrdata.

    Every complex vector takes three columns (frequency, real, imaginary), so a file
    of n vectors has 3n numbers on each line; with real set, as for a noise spectrum,
    every vector takes two (frequency, value). A header, another column count, a word,
    NaN or infinity, disagreeing frequency columns or a sweep that is not strictly
    rising all raise MeasurementError.
    """
    width = 2 if real else 3
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: file missing")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasurementError(f"{path}: unreadable ({error})") from None

    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != width * vectors:
            raise MeasurementError(
                f"{path}:{number}: {len(fields)} columns, expected {width * vectors}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a number: {line.strip()}") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasurementError(f"{path}:{number}: NaN or infinite value")
        if any(values[width * k] != values[0] for k in range(1, vectors)):
            raise MeasurementError(f"{path}:{number}: frequency columns disagree")
        rows.append(values)

    if len(rows) < 2:
        raise MeasurementError(f"{path}: fewer than two frequency points")
    table = np.array(rows)
    freq = table[:, 0]
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise MeasurementError(f"{path}: frequencies are not positive and strictly rising")
    if real:
        return freq, [table[:, 2 * k + 1] for k in range(vectors)]
    return freq, [table[:, 3 * k + 1] + 1j * table[:, 3 * k + 2] for k in range(vectors)]


def write_wrdata(path, freq, vectors):
    """Write complex vectors in the layout of ngspice's wrdata, nine significant digits."""
    lines = []
    for row, frequency in enumerate(freq):
        fields = []
        for vector in vectors:
            fields += [frequency, vector[row].real, vector[row].imag]
        lines.append("".join(f" {value:.8e} " for value in fields))
    Path(path).write_text("\n".join(lines) + "\n")


def same_sweep(first, second, names):
    if len(first) != len(second) or not np.allclose(first, second, rtol=1e-9, atol=0):
        raise MeasurementError(f"{names[0]} and {names[1]} have different frequency sweeps")


# CROSSINGS

def zero_crossings(freq, values):
    """Every sign change of values, as (index, weight, frequency) interpolated in log f.

    A crossing lies between points index and index + 1, at the fraction weight of the
    way in log f. A value of exactly zero counts as negative, so a touch is not a crossing.
    """
    above = values > 0
    found = []
    for index in np.nonzero(above[:-1] != above[1:])[0]:
        low, high = values[index], values[index + 1]
        weight = low / (low - high)
        log_f = (1 - weight) * math.log(freq[index]) + weight * math.log(freq[index + 1])
        found.append((int(index), float(weight), math.exp(log_f)))
    return found


def at_crossing(values, index, weight):
    return float((1 - weight) * values[index] + weight * values[index + 1])


# COMMAND LINE

def run_cli(measure, figures, argv, usage):
    if len(argv) != 1:
        print(f"usage: {usage}", file=sys.stderr)
        return 2
    try:
        lines = [f"{name} = {value:.6g}" for name, value in figures(measure(argv[0]))]
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0
