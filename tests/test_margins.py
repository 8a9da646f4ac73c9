import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from ldo_meas import MeasurementError, write_wrdata
from ldo_meas.margins import LOOP_RUN, measure
from ldo_meas.ncc_gain import GAIN_RUN
from ldo_meas.ncc_gain import measure as measure_ncc
from ldo_meas.tian import VOLTAGE_RUN
from test_tian import write_runs
from refusal import assert_refused

ROOT = Path(__file__).resolve().parents[1]
FREQ = np.logspace(0, 10, 10 * 40 + 1)


# HELPERS

def write_loop(folder, freq, loop):
    # The series source holds v(ncc_in) - v(ncc_ret) at 1.
    injected = 1 / (1 - loop)
    write_wrdata(folder / LOOP_RUN, freq, [injected, loop * injected])


def one_pole(gain, pole=1e6, freq=FREQ):
    return gain / (1 + 1j * freq / pole)


def band_pass(peak, centre, quality=2.0, freq=FREQ):
    ratio = 1j * freq / centre
    return peak * (ratio / quality) / (ratio**2 + ratio / quality + 1)


def piecewise(freq, knots):
    decades, values = zip(*knots)
    return np.interp(np.log10(freq), decades, values)


def cli(folder):
    return subprocess.run([sys.executable, "-m", "ldo_meas.margins", str(folder)],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)


# KNOWN LOOPS

def test_one_pole_loop_margin_is_its_dc_gain(tmp_path):
    write_loop(tmp_path, FREQ, one_pole(0.5))
    result = measure(tmp_path)
    assert result.gain_margin_db == pytest.approx(20 * math.log10(2), abs=0.01)
    assert result.l_peak == pytest.approx(0.5, rel=1e-6)
    assert [f for f, _ in result.crossings] == [1.0]


def test_band_pass_loop_crosses_at_its_centre(tmp_path):
    write_loop(tmp_path, FREQ, band_pass(0.25, 1e7))
    result = measure(tmp_path)
    assert len(result.crossings) == 1
    assert result.crossings[0][0] == pytest.approx(1e7, rel=1e-3)
    assert result.gain_margin_db == pytest.approx(20 * math.log10(4), abs=0.01)
    assert result.l_peak == pytest.approx(0.25, rel=1e-3)


def test_loop_above_unity_gives_negative_margin(tmp_path):
    write_loop(tmp_path, FREQ, band_pass(2.0, 1e7))
    assert measure(tmp_path).gain_margin_db == pytest.approx(-20 * math.log10(2), abs=0.01)


@pytest.mark.parametrize("peaks", [(0.5, 0.25), (0.25, 0.5)])
def test_worst_of_two_crossings(tmp_path, peaks):
    freq = np.logspace(0, 9, 9 * 20 + 1)
    magnitude = piecewise(freq, [(0, -40), (3, 20 * math.log10(peaks[0])), (4.5, -30),
                                 (6, 20 * math.log10(peaks[1])), (9, -60)])
    phase = piecewise(freq, [(0, 90), (3, 0), (4.5, -60), (6, 0), (9, 80)])
    write_loop(tmp_path, freq, 10 ** (magnitude / 20) * np.exp(1j * np.radians(phase)))
    result = measure(tmp_path)
    assert [round(f) for f, _ in result.crossings] == [1000, 1000000]
    assert [margin for _, margin in result.crossings] == pytest.approx(
        [-20 * math.log10(peak) for peak in peaks], abs=0.01)
    assert result.gain_margin_db == pytest.approx(20 * math.log10(2), abs=0.01)
    assert result.l_peak == pytest.approx(0.5, rel=1e-4)


def test_wrap_at_180_is_not_a_crossing(tmp_path):
    freq = np.logspace(0, 9, 9 * 20 + 1)
    phase = piecewise(freq, [(0, -0.5), (2, -60), (5, -270)])
    write_loop(tmp_path, freq, 0.8 * np.exp(1j * np.radians(phase)))
    result = measure(tmp_path)
    assert [f for f, _ in result.crossings] == [1.0]
    assert result.gain_margin_db == pytest.approx(-20 * math.log10(0.8), abs=0.01)


def test_cli_prints_two_figures(tmp_path):
    write_loop(tmp_path, FREQ, one_pole(0.5))
    done = cli(tmp_path)
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    assert [line.split(" = ")[0] for line in lines] == ["gain_margin_db", "l_peak"]
    assert float(lines[0].split(" = ")[1]) == pytest.approx(6.0206, abs=0.001)
    assert float(lines[1].split(" = ")[1]) == pytest.approx(0.5, rel=1e-5)


# BROKEN INPUTS

def break_missing(folder):
    (folder / LOOP_RUN).unlink()


def edit_line(path, row, change):
    lines = path.read_text().splitlines()
    lines[row] = change(lines[row])
    path.write_text("\n".join(lines) + "\n")


def break_garbled_line(folder):
    edit_line(folder / LOOP_RUN, 30, lambda line: line + " 1.0")


def break_word(folder):
    edit_line(folder / LOOP_RUN, 0, lambda line: "frequency v(ncc_in) v(ncc_ret)\n" + line)


def break_nan(folder):
    edit_line(folder / LOOP_RUN, 7, lambda line: line.replace(line.split()[1], "-nan"))


def break_sign(folder):
    write_loop(folder, FREQ, one_pole(-0.5))


def break_band_starts_high(folder):
    freq = np.logspace(6, 10, 4 * 40 + 1)
    write_loop(folder, freq, one_pole(0.5, freq=freq))


def break_zero_injection(folder):
    write_wrdata(folder / LOOP_RUN, FREQ, [np.zeros_like(FREQ, dtype=complex), one_pole(0.5)])


BROKEN = [break_missing, break_garbled_line, break_word, break_nan, break_sign,
          break_band_starts_high, break_zero_injection]


@pytest.mark.parametrize("damage", BROKEN, ids=lambda damage: damage.__name__)
def test_broken_input_fails(tmp_path, damage):
    write_loop(tmp_path, FREQ, one_pole(0.5))
    damage(tmp_path)
    with pytest.raises(MeasurementError):
        measure(tmp_path)
    done = cli(tmp_path)
    assert_refused(done)


# NCC GAIN AT THE MAIN LOOP'S CROSSING

def write_ncc_gain(folder, freq, gain, loop_ugf=1e6):
    write_runs(folder, freq, (loop_ugf / (1j * freq + 1e-3 * loop_ugf)) / (1 + 1j * freq / (100 * loop_ugf)))
    ncc_in = np.full(len(freq), 0.8 + 0.1j)
    write_wrdata(folder / GAIN_RUN, freq, [ncc_in, gain * ncc_in])


def ncc_cli(folder):
    return subprocess.run([sys.executable, "-m", "ldo_meas.ncc_gain", str(folder)],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)


@pytest.mark.parametrize("ugf", [1e6, 3e6])
def test_ncc_gain_and_lag_at_the_crossing(tmp_path, ugf):
    # K = 2 with one pole at 3 MHz: 1.79 and -18.4 deg at 1 MHz, 1.41 and -45 deg at 3 MHz
    write_ncc_gain(tmp_path, FREQ, one_pole(2.0, pole=3e6), loop_ugf=ugf)
    result = measure_ncc(tmp_path)
    assert result.ugf == pytest.approx(ugf, rel=0.01)
    expected = 2.0 / (1 + 1j * result.ugf / 3e6)
    assert result.gain == pytest.approx(abs(expected), rel=0.002)
    assert result.phase_deg == pytest.approx(math.degrees(np.angle(expected)), abs=0.1)
    assert result.phase_deg < 0


def test_ncc_lead_is_positive(tmp_path):
    write_ncc_gain(tmp_path, FREQ, 2.0 * (1 + 1j * FREQ / 1e6))
    result = measure_ncc(tmp_path)
    assert result.phase_deg == pytest.approx(45, abs=0.3)


def test_ncc_cli_prints_three_figures(tmp_path):
    write_ncc_gain(tmp_path, FREQ, one_pole(2.0, pole=3e6))
    done = ncc_cli(tmp_path)
    assert done.returncode == 0, done.stderr
    names = [line.split(" = ")[0] for line in done.stdout.splitlines()]
    assert names == ["loop_ugf_mhz", "ncc_gain_ugf", "ncc_phase_ugf_deg"]


def break_ncc_missing(folder):
    (folder / GAIN_RUN).unlink()


def break_ncc_tian_missing(folder):
    (folder / VOLTAGE_RUN).unlink()


def break_ncc_garbled(folder):
    edit_line(folder / GAIN_RUN, 12, lambda line: line.replace("e", "q", 1))


def break_ncc_sweep(folder):
    write_wrdata(folder / GAIN_RUN, FREQ * 1.01, [np.ones_like(FREQ, dtype=complex)] * 2)


def break_ncc_zero_input(folder):
    write_wrdata(folder / GAIN_RUN, FREQ, [np.zeros_like(FREQ, dtype=complex), np.ones_like(FREQ, dtype=complex)])


@pytest.mark.parametrize("damage", [break_ncc_missing, break_ncc_tian_missing, break_ncc_garbled,
                                    break_ncc_sweep, break_ncc_zero_input], ids=lambda damage: damage.__name__)
def test_ncc_broken_input_fails(tmp_path, damage):
    write_ncc_gain(tmp_path, FREQ, one_pole(2.0, pole=3e6))
    damage(tmp_path)
    with pytest.raises(MeasurementError):
        measure_ncc(tmp_path)
    done = ncc_cli(tmp_path)
    assert_refused(done)
