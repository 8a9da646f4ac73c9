import math
import os
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

from ldo_meas import MeasurementError
from ldo_meas.search import FAILURE, match_margin, run_ngspice

PICO = 1e-12
ROOT = Path(__file__).resolve().parents[1]


# SYNTHETIC MARGIN CURVES

class Counted:
    def __init__(self, curve):
        self.curve = curve
        self.calls = 0

    def __call__(self, cm):
        self.calls += 1
        return self.curve(cm)


def rising(cm):
    return 30 + 50 * cm / (cm + PICO)


def falling(cm):
    return 80 - 50 * cm / (cm + PICO)


@pytest.mark.parametrize("curve", [rising, falling])
def test_finds_known_capacitance(curve):
    pm = Counted(curve)
    result = match_margin(pm, 0.1 * PICO, 30 * PICO, target=55, evaluations=14)
    assert abs(result.pm - 55) <= 0.2
    assert result.cm == pytest.approx(PICO, rel=0.02)
    assert result.evaluations == pm.calls == len(result.history) <= 14
    assert result.history[-1] == (result.cm, result.pm)


@pytest.mark.parametrize("curve", [rising, falling])
@pytest.mark.parametrize("end", ["low", "high"])
def test_match_at_an_end_of_the_bracket_fails(curve, end):
    low, high = PICO, 10 * PICO
    target = curve(low if end == "low" else high) + 0.1
    pm = Counted(curve)
    with pytest.raises(MeasurementError, match="end of its bracket"):
        match_margin(pm, low, high, target=target)
    assert pm.calls == 2


def test_match_just_inside_the_bracket_is_found():
    # rising(cm) is 55 deg at 1 pF; the bracket's low end sits 0.5 deg below that.
    low = PICO * 0.98 / 1.02
    result = match_margin(rising, low, 10 * PICO, target=55)
    assert low < result.cm < 10 * PICO
    assert abs(result.pm - 55) <= 0.2


@pytest.mark.parametrize("target", [20, 85])
def test_bracket_that_does_not_hold_fails(target):
    pm = Counted(rising)
    with pytest.raises(MeasurementError, match="bracket does not hold"):
        match_margin(pm, 0.1 * PICO, 10 * PICO, target=target)
    assert pm.calls == 2


def test_evaluation_count_is_a_hard_limit():
    pm = Counted(rising)
    with pytest.raises(MeasurementError, match="after 5 evaluations"):
        match_margin(pm, 0.1 * PICO, 10 * PICO, target=56, tolerance=1e-6, evaluations=5)
    assert pm.calls == 5


def test_nan_margin_fails():
    with pytest.raises(MeasurementError):
        match_margin(lambda cm: math.nan, 0.1 * PICO, 10 * PICO, target=55)


@pytest.mark.parametrize("low, high", [(0.0, PICO), (PICO, PICO), (10 * PICO, PICO)])
def test_malformed_bracket_fails(low, high):
    with pytest.raises(MeasurementError):
        match_margin(rising, low, high, target=55)


# NGSPICE RUNS

GOOD_DECK = """search run check
R1 a 0 1k
I1 0 a dc 1m
.control
op
print v(a)
.endc
.end
"""


def test_good_deck_returns_stdout(tmp_path):
    stdout = run_ngspice(GOOD_DECK, tmp_path)
    assert "v(a) = 1.000000e+00" in stdout
    assert (tmp_path / "search.sp").read_text() == GOOD_DECK


@pytest.mark.parametrize("deck", [
    GOOD_DECK.replace("R1 a 0 1k", "R1 a 0 1k\nQX a b"),
    GOOD_DECK.replace(".control", ".include no_such_file.lib\n.control"),
    GOOD_DECK.replace("print v(a)", "wrdata out.txt v(nowhere)"),
    GOOD_DECK.replace("print v(a)", "echo Timestep too small"),
    GOOD_DECK.replace("print v(a)", "echo run simulation(s) aborted"),
], ids=["bad element", "missing include", "unknown vector", "timestep", "aborted"])
def test_failing_deck_raises(tmp_path, deck):
    with pytest.raises(MeasurementError):
        run_ngspice(deck, tmp_path)


def test_missing_program_raises(tmp_path):
    with pytest.raises(MeasurementError, match="not found"):
        run_ngspice(GOOD_DECK, tmp_path, command="ngspice-not-installed")


def test_time_out_raises(tmp_path):
    deck = GOOD_DECK.replace("op\nprint v(a)", "shell sleep 5")
    with pytest.raises(MeasurementError, match="ran past"):
        run_ngspice(deck, tmp_path, timeout=1)


@pytest.mark.parametrize("line, fails", [
    ("Error: unknown subckt: x1", True),
    ("ERROR: no such vector", True),
    ("doAnalyses: TRAN:  Timestep too small; time = 1e-9", True),
    ("run simulation(s) aborted", True),
    ("Note: Simulation executed from .control section", False),
    ("max_error_count = 0", False),
])
def test_failure_lines(line, fails):
    assert bool(FAILURE.search(line)) == fails


# COMPARISON DESIGN OF THE UGF RATIO

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import ncg_gain  # noqa: E402


def test_mim_of_the_first_cut_is_3_5_pf():
    assert ncg_gain.mim_farad(48) == pytest.approx(3.464e-12, rel=1e-3)
    assert ncg_gain.mim_farad(96) / ncg_gain.mim_farad(48) == pytest.approx(4, rel=0.01)


def test_square_side_of_the_miller_capacitor():
    core = (ROOT / "cells" / "ldo_core.spice").read_text()
    side = ncg_gain.square_side(core)
    assert 10 < side < 200
    assert ncg_gain.square_side("XCM n1 vout cap_cmim w=72u l=72u   $ Cm\n") == 72


@pytest.mark.parametrize("text", ["", "XCM n1 vout cap_cmim w=72u l=60u\n",
                                  "XCM n1 vout cap_cmim w=72u l=72u\nXCM n1 vout cap_cmim w=8u l=8u\n"],
                         ids=["missing", "not square", "twice"])
def test_square_side_of_a_broken_core_fails(text):
    with pytest.raises(MeasurementError):
        ncg_gain.square_side(text)


def fake_loop(margins):
    """loop_gain stand-in: the NCG core's margin, and the comparison core's as a function of side."""
    def loop_gain(folder, core=None, cm_side=None):
        pm = margins["ncg"] if cm_side is None else margins["reference"](cm_side)
        return SimpleNamespace(pm_deg=pm, ugf=2e6 if cm_side is None else 1.6e6)
    return loop_gain


@pytest.mark.parametrize("end", [24.0, 120.0])
def test_ncg_gain_fails_when_the_match_is_at_a_bracket_end(tmp_path, monkeypatch, capsys, end):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(ncg_gain, "loop_gain", fake_loop({
        "ncg": 60.0, "reference": lambda side: 60.1 if side == end else (40.0 if side < 70 else 80.0)}))
    monkeypatch.setattr(ncg_gain, "CM_SIDE_UM", (24.0, 120.0))
    with pytest.raises(MeasurementError, match="end of its bracket"):
        ncg_gain.main()
    assert "ugf_ratio" not in capsys.readouterr().out


def test_ncg_gain_prints_the_ratio_at_equal_cm(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(ncg_gain, "loop_gain", fake_loop({"ncg": 60.0, "reference": lambda side: side - 10}))
    ncg_gain.main()
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["cm_ref_side_um"]) == pytest.approx(70, abs=0.3)
    assert float(figures["cm_ref_pf"]) == pytest.approx(7.36, rel=0.01)
    assert float(figures["ugf_ratio"]) == pytest.approx(1.25)
    assert float(figures["ugf_ratio_equal_cm"]) == pytest.approx(1.25)


def test_ncg_gain_command_fails_with_a_message(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "scripts" / "ncg_gain.py")], cwd=ROOT,
                          env={**os.environ, "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(tmp_path / "none"),
                               "SIGNOFF_NETLIST": str(tmp_path / "none"), "PYTHONPATH": str(ROOT)},
                          capture_output=True, text=True, timeout=120)
    assert done.returncode != 0
    assert done.stdout == ""
    assert done.stderr.startswith("error:")
