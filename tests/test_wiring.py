import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "wiring"
sys.path.insert(0, str(ROOT / "layout"))

import wiring  # noqa: E402


def run(*args):
    return subprocess.run([sys.executable, str(ROOT / "layout/wiring.py"), *map(str, args)],
                          capture_output=True, text=True)


# KNOWN ANSWERS
def test_total_leaves_out_the_mim_and_self_capacitance():
    netlist = wiring.read(CASES / "core.spice")
    found = wiring.load(netlist, "n1", ["ncg", "en"])
    assert found.total == pytest.approx(25e-15, rel=1e-6)


def test_coupling_is_counted_from_either_terminal():
    netlist = wiring.read(CASES / "core.spice")
    found = wiring.load(netlist, "n1", ["ncg", "en"])
    assert found.coupling["ncg"] == pytest.approx(4.5e-15, rel=1e-6)
    assert found.coupling["en"] == 0.0


@pytest.mark.parametrize("quiet, noisy, coupling", [("vfb", "vref", 12e-15), ("vref", "vfb", 12e-15),
                                                    ("vfb", "vss", 2.5e-15), ("vss", "vfb", 2.5e-15)])
def test_either_order_of_the_pair(quiet, noisy, coupling):
    found = wiring.load(wiring.read(CASES / "core.spice"), quiet, [noisy])
    assert found.coupling[noisy] == pytest.approx(coupling, rel=1e-6)


def test_printed_table():
    result = run(CASES / "core.spice", "--nets", "n1", "vfb", "--to", "ncg", "vref")
    assert result.returncode == 0
    rows = {line.split()[0]: line.split()[1:] for line in result.stdout.splitlines()}
    assert rows["net"] == ["total", "ncg", "vref", "sum"]
    assert rows["n1"] == ["25.00", "4.50", "0.00", "4.50"]
    assert rows["vfb"] == ["14.50", "0.00", "12.00", "12.00"]


# BROKEN INPUT
def test_missing_file_fails(tmp_path):
    result = run(tmp_path / "absent.spice")
    assert result.returncode == 2
    assert "no such file" in result.stderr


@pytest.mark.parametrize("args", [["--nets", "xea_d9"], ["--nets", "n1", "--to", "ncg", "xea_vcnx"]])
def test_missing_net_fails(args):
    result = run(CASES / "core.spice", *args)
    assert result.returncode == 2
    assert "no net" in result.stderr


def test_net_without_wiring_fails():
    with pytest.raises(wiring.WiringError, match="no wiring capacitance"):
        wiring.load(wiring.read(CASES / "core.spice"), "vout", [])


@pytest.mark.parametrize("case, message", [("garbled_value", "unreadable capacitance"),
                                           ("short_line", "without two nets"),
                                           ("stray_line", "unexpected line")])
def test_garbled_line_fails(case, message):
    result = run(CASES / f"{case}.spice", "--nets", "n1", "vfb", "--to", "ncg")
    assert result.returncode == 2
    assert message in result.stderr
