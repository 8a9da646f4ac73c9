import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from ldo_meas import MeasurementError, write_wrdata
from ldo_meas.search import run_ngspice
from ldo_meas.tian import CURRENT_RUN, VOLTAGE_RUN, closed_loop_q, measure, return_ratio
from refusal import assert_refused

ROOT = Path(__file__).resolve().parents[1]
EXAMPLE = ROOT / "benches" / "tian_example.sp"
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


# HELPERS

def spice_number(text):
    number, suffix = re.fullmatch(r"([-+0-9.e]+?)(meg|[tgkmunpf])?", text.lower()).groups()
    return float(number) * SUFFIXES.get(suffix, 1.0)


def deck_values(text):
    values = {}
    for line in text.splitlines():
        if line.lower().startswith(".param"):
            for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", line):
                values[name] = spice_number(value)
    return values


def example_loop(values, freq):
    s = 2j * np.pi * freq
    first = values["gm1"] * values["rout1"] / (1 + s * values["rout1"] * values["cout1"])
    divider = values["rtop"] + values["rbot"]
    output = 1 / (1 / values["rout2"] + 1 / values["rload"] + 1 / divider + s * values["cload"])
    return first * values["gm2"] * output * values["rbot"] / divider


def unity_crossing(loop, low, high):
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(loop(middle)) > 1:
            low = middle
        else:
            high = middle
    return low


def probe_runs(y11, y12, y21, y22):
    """Solve the cut for both probe runs: v(x) - v(y) = vinj, iinj into x."""
    runs = []
    for vinj, iinj in ((1, 0), (0, 1)):
        vx, ix = [], []
        for a11, a12, a21, a22 in zip(y11, y12, y21, y22):
            matrix = np.array([[a11, a12, 1], [a21, a22, -1], [1, -1, 0]])
            x, _, current = np.linalg.solve(matrix, [iinj, 0, vinj])
            vx.append(x)
            ix.append(current)
        runs.append([np.array(vx), np.array(ix)])
    return runs


def write_runs(folder, freq, loop):
    load = 1e-3 * (1 + 2j * np.pi * freq * 1e-6)
    drive = np.full_like(load, 2e-3)
    voltage_run, current_run = probe_runs(drive, loop * (drive + load), 0 * load, load)
    write_wrdata(folder / VOLTAGE_RUN, freq, voltage_run)
    write_wrdata(folder / CURRENT_RUN, freq, current_run)


def second_order_loop(freq, quality, natural=1e6, dc_loop=1000.0):
    """Loop gain whose closed loop T / (1 + T) is a second-order low-pass of the given Q."""
    ratio = 1j * freq / natural
    closed = dc_loop / (1 + dc_loop) / (ratio**2 + ratio / quality + 1)
    return closed / (1 - closed)


def piecewise(freq, knots):
    decades, values = zip(*knots)
    return np.interp(np.log10(freq), decades, values)


def cli(folder):
    return subprocess.run([sys.executable, "-m", "ldo_meas.tian", str(folder)],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)


# EXAMPLE DECK IN NGSPICE

def run_example(folder, text):
    run_ngspice(text, folder, name="tian_example.sp", timeout=120)
    return measure(folder)


def test_example_deck_matches_analytic_loop(tmp_path):
    text = EXAMPLE.read_text()
    values = deck_values(text)
    result = run_example(tmp_path, text)

    expected = example_loop(values, result.freq)
    # Far above the crossing T is tiny and wrdata's nine digits no longer resolve it.
    relevant = np.abs(expected) > 1e-2
    assert np.max(np.abs(result.loop / expected - 1)[relevant]) < 1e-4
    ugf = unity_crossing(lambda f: example_loop(values, np.array(f)), 1.0, 1e8)
    pm = 180 + math.degrees(np.angle(example_loop(values, np.array(ugf))))
    dc_gain = abs(example_loop(values, np.array(0.0)))
    assert result.dc_gain_db == pytest.approx(20 * math.log10(dc_gain), abs=0.1)
    assert result.ugf == pytest.approx(ugf, rel=0.01)
    assert result.pm_deg == pytest.approx(pm, abs=0.5)
    assert len(result.crossings) == 1


def test_example_deck_gives_same_loop_with_probe_reversed(tmp_path):
    text = EXAMPLE.read_text()
    forward = run_example(tmp_path / "forward", text)
    reversed_text = (text.replace("VTIAN drv out", "VTIAN out drv")
                     .replace("ITIAN 0 drv", "ITIAN 0 out")
                     .replace("v(drv)", "v(out)"))
    assert reversed_text.count("out") > text.count("out")
    backward = run_example(tmp_path / "backward", reversed_text)
    relevant = np.abs(forward.loop) > 1e-2
    assert np.max(np.abs(backward.loop / forward.loop - 1)[relevant]) < 1e-4
    assert backward.pm_deg == pytest.approx(forward.pm_deg, abs=0.01)


# SYNTHETIC LOOPS

def test_one_pole_loop(tmp_path):
    freq = np.logspace(0, 9, 9 * 40 + 1)
    write_runs(tmp_path, freq, 1000 / (1 + 1j * freq / 1e3))
    result = measure(tmp_path)
    ugf = 1e3 * math.sqrt(1000**2 - 1)
    assert result.dc_gain_db == pytest.approx(60, abs=0.01)
    assert result.ugf == pytest.approx(ugf, rel=1e-3)
    assert result.pm_deg == pytest.approx(180 - math.degrees(math.atan(ugf / 1e3)), abs=0.05)


def test_two_pole_loop(tmp_path):
    gain, first, second = 1000.0, 100.0, 1e5
    freq = np.logspace(0, 8, 8 * 40 + 1)
    write_runs(tmp_path, freq, gain / ((1 + 1j * freq / first) * (1 + 1j * freq / second)))
    result = measure(tmp_path)
    # |T| = 1 is a quadratic in f squared
    b = first**2 + second**2
    ugf = math.sqrt((-b + math.sqrt(b**2 + 4 * (gain**2 - 1) * first**2 * second**2)) / 2)
    pm = 180 - math.degrees(math.atan(ugf / first) + math.atan(ugf / second))
    assert result.ugf == pytest.approx(ugf, rel=1e-3)
    assert result.pm_deg == pytest.approx(pm, abs=0.05)
    assert 40 < pm < 60


def test_reverse_transmission_counts_both_ways(tmp_path):
    rng = np.random.default_rng(7)
    y11, y12, y21, y22 = rng.normal(size=(4, 5)) + 1j * rng.normal(size=(4, 5))
    voltage_run, current_run = probe_runs(y11, y12, y21, y22)
    loop = return_ratio(voltage_run, current_run)
    assert np.allclose(loop, (y12 + y21) / (y11 + y22))


@pytest.mark.parametrize("margins, worst", [((30, 80, 60), 30), ((80, 60, 30), 30)])
def test_worst_of_several_crossings(tmp_path, margins, worst):
    freq = np.logspace(0, 8, 8 * 20 + 1)
    magnitude = piecewise(freq, [(0, 40), (3, 0), (4, -10), (5, 0), (6, 10), (7, 0), (8, -20)])
    phase = piecewise(freq, [(0, 0), (3, margins[0] - 180), (5, margins[1] - 180),
                             (7, margins[2] - 180), (8, -200)])
    write_runs(tmp_path, freq, 10 ** (magnitude / 20) * np.exp(1j * np.radians(phase)))
    result = measure(tmp_path)
    assert [round(f) for f, _ in result.crossings] == [1000, 100000, 10000000]
    assert [margin for _, margin in result.crossings] == pytest.approx(margins, abs=0.01)
    assert result.pm_deg == pytest.approx(worst, abs=0.01)
    assert result.ugf == pytest.approx(1e7, rel=1e-4)


# CLOSED-LOOP Q

@pytest.mark.parametrize("quality", [0.5, 1 / math.sqrt(2), 2.0])
def test_q_of_second_order_closed_loop(tmp_path, quality):
    freq = np.logspace(0, 9, 9 * 40 + 1)
    write_runs(tmp_path, freq, second_order_loop(freq, quality))
    result = measure(tmp_path)
    assert closed_loop_q(result.freq, result.loop) == pytest.approx(quality, rel=0.005)


def test_q_does_not_depend_on_the_natural_frequency_or_dc_gain():
    freq = np.logspace(0, 9, 9 * 40 + 1)
    for natural, dc_loop in ((3e5, 100.0), (2e6, 1e5)):
        loop = second_order_loop(freq, 1 / math.sqrt(2), natural, dc_loop)
        assert closed_loop_q(freq, loop) == pytest.approx(1 / math.sqrt(2), rel=0.005)


def test_q_of_flat_pair_matches_two_pole_loop_at_65_deg(tmp_path):
    # T = K / (s (1 + s / p)) closes to Q = sqrt(K / p); K = p / 2 is flat and leaves 65.5 deg.
    freq = np.logspace(0, 9, 9 * 40 + 1)
    pole = 2 * np.pi * 2e6
    s = 2j * np.pi * freq
    loop = (pole / 2) / ((s + 1e-3 * pole) * (1 + s / pole))
    write_runs(tmp_path, freq, loop)
    result = measure(tmp_path)
    assert closed_loop_q(result.freq, result.loop) == pytest.approx(1 / math.sqrt(2), rel=0.01)
    assert result.pm_deg == pytest.approx(65.5, abs=0.3)


def test_first_order_closed_loop_has_no_q():
    freq = np.logspace(0, 9, 9 * 40 + 1)
    with pytest.raises(MeasurementError, match="never by 90 deg"):
        closed_loop_q(freq, 1000 / (1 + 1j * freq / 1e3))


def test_band_that_ends_before_the_pair_has_no_q():
    freq = np.logspace(0, 5, 5 * 40 + 1)
    with pytest.raises(MeasurementError):
        closed_loop_q(freq, second_order_loop(freq, 2.0))


# COMMAND LINE

def test_cli_prints_four_figures(tmp_path):
    freq = np.logspace(0, 9, 9 * 40 + 1)
    write_runs(tmp_path, freq, second_order_loop(freq, 2.0))
    done = cli(tmp_path)
    assert done.returncode == 0, done.stderr
    names = [line.split(" = ")[0] for line in done.stdout.splitlines()]
    assert names == ["pm_deg", "ugf_mhz", "dc_gain_db", "q"]
    figures = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in done.stdout.splitlines()}
    assert figures["q"] == pytest.approx(2.0, rel=0.005)
    assert figures["dc_gain_db"] == pytest.approx(60, abs=0.01)


def test_cli_fails_on_a_loop_without_pair(tmp_path):
    freq = np.logspace(0, 9, 9 * 40 + 1)
    write_runs(tmp_path, freq, 1000 / (1 + 1j * freq / 1e3))
    done = cli(tmp_path)
    assert_refused(done)


# BROKEN INPUTS

def break_missing_current_run(folder):
    (folder / CURRENT_RUN).unlink()


def break_missing_voltage_run(folder):
    (folder / VOLTAGE_RUN).unlink()


def edit_line(path, row, change):
    lines = path.read_text().splitlines()
    lines[row] = change(lines[row])
    path.write_text("\n".join(lines) + "\n")


def break_garbled_line(folder):
    edit_line(folder / VOLTAGE_RUN, 10, lambda line: line.replace("e", "x", 1))


def break_short_line(folder):
    edit_line(folder / CURRENT_RUN, 5, lambda line: " ".join(line.split()[:5]))


def break_nan(folder):
    edit_line(folder / CURRENT_RUN, 20, lambda line: line.replace(line.split()[4], "nan"))


def break_sweep(folder):
    freq = np.logspace(0, 9, 9 * 40 + 1) * 1.01
    voltage_run, _ = probe_runs(*[np.ones_like(freq)] * 4)
    write_wrdata(folder / VOLTAGE_RUN, freq, voltage_run)


def break_empty(folder):
    (folder / VOLTAGE_RUN).write_text("")


def break_sign(folder):
    freq = np.logspace(0, 9, 9 * 40 + 1)
    write_runs(folder, freq, -1000 / (1 + 1j * freq / 1e3))


def break_no_crossing(folder):
    freq = np.logspace(0, 9, 9 * 40 + 1)
    write_runs(folder, freq, 0.5 / (1 + 1j * freq / 1e3))


def break_band_too_narrow(folder):
    freq = np.logspace(0, 5, 5 * 40 + 1)
    write_runs(folder, freq, 1000 / (1 + 1j * freq / 1e3))


BROKEN = [break_missing_current_run, break_missing_voltage_run, break_garbled_line,
          break_short_line, break_nan, break_sweep, break_empty, break_sign,
          break_no_crossing, break_band_too_narrow]


def test_nan_is_named_where_it_is_read(tmp_path):
    freq = np.logspace(0, 9, 9 * 40 + 1)
    write_runs(tmp_path, freq, 1000 / (1 + 1j * freq / 1e3))
    break_nan(tmp_path)
    with pytest.raises(MeasurementError, match=f"{CURRENT_RUN}:21: NaN"):
        measure(tmp_path)


@pytest.mark.parametrize("damage", BROKEN, ids=lambda damage: damage.__name__)
def test_broken_input_fails(tmp_path, damage):
    freq = np.logspace(0, 9, 9 * 40 + 1)
    write_runs(tmp_path, freq, 1000 / (1 + 1j * freq / 1e3))
    damage(tmp_path)
    with pytest.raises(MeasurementError):
        measure(tmp_path)
    done = cli(tmp_path)
    assert_refused(done)
