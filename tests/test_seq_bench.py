import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "seq"


# HELPERS

@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    binary = tmp_path_factory.mktemp("seq") / "ldo_seq_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "ldo_seq_tb", "-o", str(binary),
                    "rtl/ldo_seq.sv", "benches/ldo_seq_tb.sv"], cwd=ROOT, check=True)
    return binary


def run(bench, stimulus=CASES / "stimulus.txt", expected=CASES / "expected.txt"):
    done = subprocess.run(["vvp", "-n", str(bench), f"+stimulus={stimulus}", f"+expected={expected}"],
                          cwd=ROOT, capture_output=True, text=True, timeout=120)
    figures = dict(re.findall(r"^(failures|checks) = (\d+)$", done.stdout, re.M))
    return done, {name: int(value) for name, value in figures.items()}


def copy_with(tmp_path, name, edit):
    lines = (CASES / name).read_text().splitlines(keepends=True)
    path = tmp_path / name
    path.write_text("".join(edit(lines)))
    return path


# RUNS

def test_committed_cases_pass(bench):
    done, figures = run(bench)
    assert done.returncode == 0
    assert figures["failures"] == 0
    assert figures["checks"] > 60_000


def test_one_flipped_output_is_one_failure(tmp_path, bench):
    def flip_pg(lines):
        row = next(index for index, line in enumerate(lines) if line.endswith(" 1\n"))
        lines[row] = lines[row][:-2] + "0\n"
        return lines

    done, figures = run(bench, expected=copy_with(tmp_path, "expected.txt", flip_pg))
    assert done.returncode == 0
    assert figures["failures"] == 1
    assert "pg is 1, expected 0" in done.stdout


@pytest.mark.parametrize("name, edit", [
    ("expected.txt", lambda lines: lines[:-100]),
    ("stimulus.txt", lambda lines: lines[:-1]),
    ("stimulus.txt", lambda lines: lines[:5] + ["845934 1 x\n"] + lines[6:]),
    ("expected.txt", lambda lines: lines[:5] + ["62501 0 0 0 0 2 0 0\n"] + lines[6:]),
    ("stimulus.txt", lambda lines: lines[:2] + ["-5 0 0\n"] + lines[3:]),
])
def test_unreadable_input_fails(tmp_path, bench, name, edit):
    path = copy_with(tmp_path, name, edit)
    done, figures = run(bench, **{name.split(".")[0]: path})
    assert done.returncode != 0
    assert figures["failures"] > 0


def test_missing_input_fails(tmp_path, bench):
    done, figures = run(bench, stimulus=tmp_path / "none.txt")
    assert done.returncode != 0
    assert figures["failures"] > 0
