import math
import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from ldo_meas import MeasurementError

FAILURE = re.compile(r"\berror\b|timestep too small|simulation\(s\) aborted", re.IGNORECASE)


# NGSPICE

def run_ngspice(deck_text, folder, name="search.sp", timeout=600, command="ngspice"):
    """Write the deck into folder, run it there in batch mode and return its stdout.

    A missing program, a time-out, a non-zero exit and any output line that reports an
    error, a timestep failure or an aborted simulation raise MeasurementError.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / name).write_text(deck_text)
    try:
        done = subprocess.run(
            [command, "-b", name], cwd=folder, capture_output=True, text=True, timeout=timeout)
    except FileNotFoundError:
        raise MeasurementError(f"{command} not found") from None
    except subprocess.TimeoutExpired:
        raise MeasurementError(f"{command} -b {name} ran past {timeout} s") from None

    failures = [line.strip() for line in (done.stdout + done.stderr).splitlines()
                if FAILURE.search(line)]
    if failures:
        raise MeasurementError(f"{command} -b {name} in {folder}: " + " | ".join(failures[:5]))
    if done.returncode != 0:
        raise MeasurementError(f"{command} -b {name} in {folder} exited with {done.returncode}")
    return done.stdout


# BISECTION

@dataclass
class SearchResult:
    cm: float
    pm: float
    evaluations: int
    history: list = field(default_factory=list)  # (cm, pm) in the order run


def match_margin(pm, low, high, target, tolerance=0.2, evaluations=14):
    """Bisect cm between low and high until pm(cm) is within tolerance of target.

    The midpoint is geometric because capacitor ranges span decades. Every call of pm
    counts against evaluations, the bracket included. A bracket whose ends do not
    straddle the target, an end that already matches, a NaN from pm, or no match
    within the count raises MeasurementError. An end that matches is refused because
    the true match may lie beyond it, and a ratio taken there would be false.
    """
    if not 0 < low < high:
        raise MeasurementError(f"bracket must satisfy 0 < low < high, got {low:g}, {high:g}")
    if evaluations < 3:
        raise MeasurementError("at least three evaluations are needed")
    history = []

    def error_at(cm):
        margin = pm(cm)
        if not math.isfinite(margin):
            raise MeasurementError(f"phase margin at cm = {cm:g} is {margin}")
        history.append((cm, margin))
        return margin - target

    def found(cm):
        return SearchResult(cm=cm, pm=history[-1][1], evaluations=len(history), history=history)

    low_error = error_at(low)
    high_error = error_at(high)
    for end, error in ((low, low_error), (high, high_error)):
        if abs(error) <= tolerance:
            raise MeasurementError(
                f"the match lies at the end of its bracket: pm({end:g}) = {target + error:.2f} deg "
                f"is within {tolerance} deg of {target:g} deg; widen the bracket {low:g} to {high:g}")
    if (low_error > 0) == (high_error > 0):
        raise MeasurementError(
            f"bracket does not hold: pm({low:g}) = {history[0][1]:.2f} and "
            f"pm({high:g}) = {history[1][1]:.2f} deg are on the same side of {target:g} deg")

    while len(history) < evaluations:
        middle = math.sqrt(low * high)
        middle_error = error_at(middle)
        if abs(middle_error) <= tolerance:
            return found(middle)
        if (middle_error > 0) == (low_error > 0):
            low, low_error = middle, middle_error
        else:
            high = middle

    raise MeasurementError(
        f"no cm within {tolerance} deg of {target:g} deg after {evaluations} evaluations, "
        f"last bracket {low:g} to {high:g}")
