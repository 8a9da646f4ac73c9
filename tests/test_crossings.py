import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

from crossings import Result, TableError, read_table, run, write_report  # noqa: E402

CASE = ROOT / "tests/cases/crossings/table.md"


def test_reads_the_row_signoff_printed():
    rows = read_table(CASE)
    assert len(rows) == 1
    assert rows[0]["Worst"] == "0.62794"
    assert rows[0]["Where"] == "ss_hot vdd=1.98"
    assert rows[0]["Status"] == "met on the schematic"


def test_missing_table_fails(tmp_path):
    with pytest.raises(TableError, match="missing"):
        read_table(tmp_path / "table.md")


def test_short_row_fails(tmp_path):
    lines = CASE.read_text().splitlines()
    lines[2] = "| bias | at most 1 | 0.6 |"
    (tmp_path / "table.md").write_text("\n".join(lines))
    with pytest.raises(TableError, match="cells"):
        read_table(tmp_path / "table.md")


def test_other_header_fails(tmp_path):
    text = CASE.read_text().replace("| Worst |", "| Best |")
    (tmp_path / "table.md").write_text(text)
    with pytest.raises(TableError, match="header"):
        read_table(tmp_path / "table.md")


def test_table_without_rows_fails(tmp_path):
    (tmp_path / "table.md").write_text("\n".join(CASE.read_text().splitlines()[:2]))
    with pytest.raises(TableError, match="no rows"):
        read_table(tmp_path / "table.md")


def test_report_keeps_a_failed_run(tmp_path):
    results = [Result("bias", "bias_start", "ss_hot", read_table(CASE)),
               Result("loop", "loop", "ff_cold", [], "no figure (file missing)")]
    write_report(results, tmp_path / "crossings.rst")
    text = (tmp_path / "crossings.rst").read_text()
    assert "0.62794 us" in text
    assert "no figure (file missing)" in text
    assert text.count("   * - ") == 3


def test_an_earlier_run_is_read_back(tmp_path):
    (tmp_path / "bias_start.ss_hot/spec").mkdir(parents=True)
    (tmp_path / "bias_start.ss_hot/spec/table.md").write_text(CASE.read_text())
    (tmp_path / "bias_start.ss_hot.log").write_text("exit 1\nrow bias_startup, missed\n")
    result = run("bias", "bias_start", "ss_hot", 0, tmp_path, again=False)
    assert result.rows[0]["Worst"] == "0.62794"
    assert result.failure == "signoff sim ended with exit 1"


def test_a_run_that_never_happened_is_not_a_pass(tmp_path):
    result = run("bias", "bias_start", "ff_cold", 0, tmp_path, again=False)
    assert result.rows == []
    assert result.failure == "no figure (not run)"
