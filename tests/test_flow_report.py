import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from ldo_meas import MeasurementError
from ldo_meas.flow_report import ROUTE_METRICS, ROUTE_REPORT, measure, read_route, read_timing
from refusal import assert_refused

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "seq_flow"


# HELPERS

def edited(tmp_path, name, old, new, count=1):
    text = (CASES / name).read_text()
    assert old in text
    path = tmp_path / name
    path.write_text(text.replace(old, new, count))
    return path


def paths_swapped(tmp_path, name):
    """The same report with its two path blocks in the other order."""
    text = (CASES / name).read_text()
    head, first, second = text.split("Startpoint:")
    second, tail = second.split("\n\nworst slack")
    path = tmp_path / name
    path.write_text(head + "Startpoint:" + second.rstrip("\n") + "\n\n\nStartpoint:"
                    + first.rstrip("\n") + "\n\nworst slack" + tail)
    return path


def flow_folder(tmp_path, route="route_clean"):
    for name in ("timing_slow.rpt", "timing_fast.rpt"):
        shutil.copy(CASES / name, tmp_path / name)
    for name, target in (("5_2_route.json", ROUTE_METRICS), ("5_route_drc.rpt", ROUTE_REPORT)):
        (tmp_path / target).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(CASES / route / name, tmp_path / target)
    return tmp_path


def cli(folder):
    return subprocess.run([sys.executable, "-m", "ldo_meas.flow_report", str(folder)],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)


# KNOWN REPORTS

def test_setup_slack_of_the_slow_corner():
    assert read_timing(CASES / "timing_slow.rpt", "slow") == pytest.approx(98.8667, abs=1e-6)


def test_hold_slack_of_the_fast_corner():
    assert read_timing(CASES / "timing_fast.rpt", "fast") == pytest.approx(0.1021, abs=1e-6)


def test_violated_report_gives_the_negative_worst():
    assert read_timing(CASES / "timing_slow_violated.rpt", "slow") == pytest.approx(-2.3684, abs=1e-6)


@pytest.mark.parametrize("name, corner, worst", [
    ("timing_slow_violated.rpt", "slow", -2.3684),
    ("timing_fast.rpt", "fast", 0.1021),
])
def test_worst_path_wins_in_either_order(tmp_path, name, corner, worst):
    assert read_timing(paths_swapped(tmp_path, name), corner) == pytest.approx(worst, abs=1e-6)


def test_clean_route_and_one_short():
    assert read_route(CASES / "route_clean/5_2_route.json", CASES / "route_clean/5_route_drc.rpt") == 0
    assert read_route(CASES / "route_one_short/5_2_route.json",
                      CASES / "route_one_short/5_route_drc.rpt") == 1


def test_whole_folder(tmp_path):
    result = measure(flow_folder(tmp_path))
    assert result.setup_slack_ns == pytest.approx(98.8667, abs=1e-6)
    assert result.hold_slack_ns == pytest.approx(0.1021, abs=1e-6)
    assert result.route_violations == 0


def test_cli_prints_three_figures(tmp_path):
    done = cli(flow_folder(tmp_path, "route_one_short"))
    assert done.returncode == 0
    assert done.stdout.splitlines() == ["setup_slack_ns = 98.8667", "hold_slack_ns = 0.1021",
                                        "route_violations = 1"]


# REFUSED REPORTS

def test_unconstrained_endpoints_fail():
    with pytest.raises(MeasurementError, match="unconstrained"):
        read_timing(CASES / "timing_fast_unconstrained.rpt", "fast")


def test_report_of_the_other_corner_fails():
    with pytest.raises(MeasurementError, match="slow corner"):
        read_timing(CASES / "timing_fast.rpt", "slow")


@pytest.mark.parametrize("name, old, new, reason", [
    ("timing_slow.rpt", "98.8667   slack (MET)", "97.8667   slack (MET)", "disagrees"),
    ("timing_slow.rpt", "98.8667   slack (MET)", "98.8667   slack (VIOLATED)", "marked"),
    ("timing_slow.rpt", "-25.8383   data arrival time\n---", "---", "without"),
    ("timing_slow.rpt", "worst slack max 98.8667", "worst slack max 98.9032", "not the worst"),
    ("timing_slow.rpt", "worst slack max 98.8667", "worst slack min 98.8667", "expected max"),
    ("timing_slow.rpt", "worst slack max 98.8667", "", "0 worst-slack lines"),
    ("timing_slow.rpt", " time 1ns", " time 1ps", "time unit"),
    ("timing_fast.rpt", "0.1021   slack (MET)", "-0.1021   slack (MET)", "disagrees"),
    ("timing_fast.rpt", "network delay (propagated)", "network delay (ideal)", "ideal clock"),
])
def test_garbled_timing_fails(tmp_path, name, old, new, reason):
    corner = name.split("_")[1].split(".")[0]
    with pytest.raises(MeasurementError, match=reason):
        read_timing(edited(tmp_path, name, old, new), corner)


def test_report_without_paths_fails(tmp_path):
    path = tmp_path / "timing_slow.rpt"
    path.write_text("corner slow x.lib\n time 1ns\nNo paths found.\nworst slack max 0.0000\n")
    with pytest.raises(MeasurementError, match="no timed path"):
        read_timing(path, "slow")


@pytest.mark.parametrize("content", [None, "", "\x00\xff garbage"])
def test_missing_or_empty_timing_fails(tmp_path, content):
    path = tmp_path / "timing_slow.rpt"
    if content is not None:
        path.write_text(content)
    with pytest.raises(MeasurementError):
        read_timing(path, "slow")


@pytest.mark.parametrize("metrics, reason", [
    (None, "file missing"),
    ("{", "not JSON"),
    ('{"detailedroute__route__wirelength": 1991}', "no violation count"),
    ('{"detailedroute__route__drc_errors": -1}', "no violation count"),
    ('{"detailedroute__route__drc_errors": 0.5}', "no violation count"),
    ('{"detailedroute__route__drc_errors": 1}', "0 violations listed"),
])
def test_bad_route_metrics_fail(tmp_path, metrics, reason):
    path = tmp_path / "5_2_route.json"
    if metrics is not None:
        path.write_text(metrics)
    with pytest.raises(MeasurementError, match=reason):
        read_route(path, CASES / "route_clean/5_route_drc.rpt")


def test_violation_list_must_agree_with_the_metrics(tmp_path):
    with pytest.raises(MeasurementError, match="1 violations listed, the metrics say 0"):
        read_route(CASES / "route_clean/5_2_route.json", CASES / "route_one_short/5_route_drc.rpt")
    with pytest.raises(MeasurementError, match="file missing"):
        read_route(CASES / "route_clean/5_2_route.json", tmp_path / "5_route_drc.rpt")
    garbled = tmp_path / "5_route_drc.rpt"
    garbled.write_text("Short on Metal2\n")
    with pytest.raises(MeasurementError, match="unexpected line"):
        read_route(CASES / "route_clean/5_2_route.json", garbled)


def test_cli_refuses_a_missing_report(tmp_path):
    folder = flow_folder(tmp_path)
    (folder / "timing_fast.rpt").unlink()
    assert_refused(cli(folder))
