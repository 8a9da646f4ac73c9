import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "seq"


# HELPERS

def compile_bench(binary, design="rtl/ldo_seq.sv"):
    subprocess.run(["iverilog", "-g2012", "-s", "ldo_seq_tb", "-o", str(binary),
                    str(design), "benches/ldo_seq_tb.sv"], cwd=ROOT, check=True)
    return binary


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    return compile_bench(tmp_path_factory.mktemp("seq") / "ldo_seq_tb.vvp")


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
    ("stimulus.txt", lambda lines: lines[:5] + ["845934 1 x 0\n"] + lines[6:]),
    ("expected.txt", lambda lines: lines[:5] + ["62501 0 0 0 0 2 0 0\n"] + lines[6:]),
    ("stimulus.txt", lambda lines: lines[:3] + ["-5 0 0 0\n"] + lines[4:]),
    ("stimulus.txt", lambda lines: lines[:3] + ["0 0 0\n"] + lines[4:]),
    ("stimulus.txt", lambda lines: lines[:3] + ["0 0 0 1\n"] + lines[4:]),
    ("stimulus.txt", lambda lines: lines[:3] + ["0 0 0 2\n"] + lines[4:]),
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


def test_unsynchronised_release_pulses_the_latch_resets(tmp_path):
    # Every flip-flop on RST_N again, so en_meta alone misses a late release.
    design = (ROOT / "rtl/ldo_seq.sv").read_text()
    design = design.replace("negedge rst_n_sync", "negedge RST_N").replace("!rst_n_sync", "!RST_N")
    (tmp_path / "ldo_seq.sv").write_text(design)
    done, figures = run(compile_bench(tmp_path / "tb.vvp", tmp_path / "ldo_seq.sv"))
    assert done.returncode == 0
    assert figures["failures"] > 0
    pulses = re.findall(r"^latch reset at (\d+) ps with EN high", done.stdout, re.M)
    late = [int(line.split()[0]) for line in (CASES / "stimulus.txt").read_text().splitlines()
            if line[0].isdigit() and line.split()[1:] == ["1", "1", "1"]]
    assert len(pulses) == len(late) >= 3
