import hashlib
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import datasheet  # noqa: E402
from refusal import assert_refused  # noqa: E402
from datasheet import (DatasheetError, Result, Row, bench_netlist, deck_netlist, number, place, read_pending,  # noqa: E402
                       read_spec_table, read_sweep, read_sweeps, read_values, results_of, unmet_rows, worst)

CASES = ROOT / "tests/cases/datasheet"
SPEC = CASES / "run/ldo/spec"
PSRR = ["freq_hz", "psrr_db"]


# TABLE AND VALUES

def test_worst_phase_margin_and_its_corner_in_both_orders(tmp_path):
    values = read_values(SPEC / "values.csv")["phase_margin"]
    assert worst(values, 50, None) == (56.6361, "ff_hot iload=0.0005 vdd=1.98")
    assert worst(values[::-1], 50, None) == (56.6361, "ff_hot iload=0.0005 vdd=1.98")


def test_worst_of_a_window_is_the_value_nearest_a_bound():
    values = [(-0.81, "ss_cold", "%"), (0.70, "tt", "%")]
    assert worst(values, -2, 2) == (-0.81, "ss_cold")
    assert worst(values[::-1], -2, 2) == (-0.81, "ss_cold")
    assert worst([(1.2, "tt", "%"), (-2.5, "ff_hot", "%")], -2, 2) == (-2.5, "ff_hot")


def test_an_upper_limit_picks_the_largest():
    values = [(38.4, "ss_cold vdd=1.98", "mV"), (40.8, "ff_hot vdd=1.62", "mV")]
    assert worst(values, None, 200)[0] == 40.8
    assert worst(values[::-1], None, 200)[0] == 40.8


def test_results_of_a_small_run(monkeypatch):
    monkeypatch.setitem(datasheet.CONFIGS, "ldo", CASES / "config.toml")
    results = {result.row.name: result for result in results_of("ldo", CASES / "run", "project")}
    assert results["phase_margin"].worst == (56.6361, "ff_hot iload=0.0005 vdd=1.98")
    assert results["phase_margin"].netlist == "extracted"
    assert results["phase_margin"].status == "met"
    assert results["model_ugf_error"].status == "not measured"
    assert results["model_ugf_error"].worst is None
    assert results["stage1_headroom"].netlist == "schematic"
    assert results["stage1_headroom"].row.kind == "project"
    assert results["sequencer_bench"].netlist == "logic"
    assert results["sequencer_bench"].worst == (0.0, "tt")


def test_missing_table_fails(tmp_path):
    with pytest.raises(DatasheetError, match="missing"):
        read_spec_table(tmp_path / "table.md")


def test_missing_values_fail(tmp_path):
    with pytest.raises(DatasheetError, match="missing"):
        read_values(tmp_path / "values.csv")


def test_garbled_value_fails(tmp_path):
    text = (SPEC / "values.csv").read_text().replace("56.6361", "56.6x")
    (tmp_path / "values.csv").write_text(text)
    with pytest.raises(DatasheetError, match="not a number"):
        read_values(tmp_path / "values.csv")


def test_short_value_line_fails(tmp_path):
    (tmp_path / "values.csv").write_text("row,where,value,unit,netlist\nphase_margin,tt,59.7\n")
    with pytest.raises(DatasheetError, match="3 fields"):
        read_values(tmp_path / "values.csv")


def test_unknown_status_fails(tmp_path):
    text = (SPEC / "table.md").read_text().replace("| met on the schematic |", "| passed |", 1)
    (tmp_path / "table.md").write_text(text)
    with pytest.raises(DatasheetError, match="unknown status"):
        read_spec_table(tmp_path / "table.md")


def test_a_row_with_values_but_not_measured_fails(tmp_path, monkeypatch):
    monkeypatch.setitem(datasheet.CONFIGS, "ldo", CASES / "config.toml")
    shutil.copytree(CASES / "run", tmp_path / "run")
    values = tmp_path / "run/ldo/spec/values.csv"
    values.write_text(values.read_text() + "model_ugf_error,tt iload=0.0005,4.2,%,schematic\n")
    with pytest.raises(DatasheetError, match="not measured"):
        results_of("ldo", tmp_path / "run", "project")


def test_a_row_missing_from_the_table_fails(tmp_path, monkeypatch):
    monkeypatch.setitem(datasheet.CONFIGS, "ldo", CASES / "config.toml")
    shutil.copytree(CASES / "run", tmp_path / "run")
    table = tmp_path / "run/ldo/spec/table.md"
    table.write_text("\n".join(table.read_text().splitlines()[:-1]) + "\n")
    with pytest.raises(DatasheetError, match="stage1_headroom"):
        results_of("ldo", tmp_path / "run", "project")


# NETLIST OF A RUN

def test_a_flat_core_is_extracted():
    assert deck_netlist(CASES / "decks/flat/run.sp") == "extracted"


def test_a_core_of_blocks_is_schematic():
    assert deck_netlist(CASES / "decks/hierarchy/run.sp") == "schematic"


def test_a_deck_without_the_core_is_schematic():
    assert deck_netlist(CASES / "decks/nocore/run.sp") == "schematic"


def test_the_first_definition_of_the_core_counts():
    assert deck_netlist(CASES / "decks/comparison/run.sp") == "schematic"


def test_a_bench_of_both_kinds():
    assert bench_netlist(CASES / "decks") == "extracted and schematic"
    assert bench_netlist(SPEC / "loop") == "extracted"


def test_a_folder_without_a_deck_fails(tmp_path):
    with pytest.raises(DatasheetError, match="no deck"):
        bench_netlist(tmp_path)


def test_a_missing_include_fails(tmp_path):
    (tmp_path / "run.sp").write_text("* deck\n.include cells.spice\n.end\n")
    with pytest.raises(DatasheetError, match="not found"):
        deck_netlist(tmp_path / "run.sp")


# MODEL SWEEPS

def test_sweep_is_read():
    rows = read_sweep(CASES / "sweeps/psrr_tt_0.5ma.csv", PSRR)
    assert rows == [(10.0, 62.5), (100.0, 62.1), (1000.0, 48.0)]


def test_missing_sweep_fails(tmp_path):
    with pytest.raises(DatasheetError, match="file missing"):
        read_sweep(tmp_path / "psrr_tt_0.5ma.csv", PSRR)


def test_sweep_with_other_header_fails(tmp_path):
    (tmp_path / "psrr.csv").write_text("freq,psrr_db\n10,62\n100,61\n")
    with pytest.raises(DatasheetError, match="header"):
        read_sweep(tmp_path / "psrr.csv", PSRR)


def test_sweep_keeps_its_first_columns_and_leaves_out_the_rest(tmp_path):
    (tmp_path / "pm.csv").write_text("iload_ma,ugf_khz,pm_deg,pm_deg_transistors,status\n"
                                     "0.5,1133,60.9,61.7,ok\n5,3934,70.5,71.1,missed\n")
    assert read_sweep(tmp_path / "pm.csv", ["iload_ma", "ugf_khz", "pm_deg"]) == [(0.5, 1133.0, 60.9),
                                                                                (5.0, 3934.0, 70.5)]


def test_sweep_with_a_short_line_fails(tmp_path):
    (tmp_path / "pm.csv").write_text("iload_ma,ugf_khz,pm_deg,status\n0.5,1133,60.9,ok\n5,3934,70.5\n")
    with pytest.raises(DatasheetError, match="3 fields, expected 4"):
        read_sweep(tmp_path / "pm.csv", ["iload_ma", "ugf_khz", "pm_deg"])


def test_sweep_with_a_word_fails(tmp_path):
    (tmp_path / "psrr.csv").write_text("freq_hz,psrr_db\n10,62\n100,nan?\n")
    with pytest.raises(DatasheetError, match="not a number"):
        read_sweep(tmp_path / "psrr.csv", PSRR)


def test_sweep_with_falling_frequency_fails(tmp_path):
    (tmp_path / "psrr.csv").write_text("freq_hz,psrr_db\n100,62\n10,61\n")
    with pytest.raises(DatasheetError, match="rise"):
        read_sweep(tmp_path / "psrr.csv", PSRR)


def test_a_set_of_sweeps_with_files_absent_fails():
    with pytest.raises(DatasheetError, match="noise_tt_5ma.csv: file missing"):
        read_sweeps(CASES / "sweeps")


# TEXT

def test_place_names_the_conditions():
    assert place("ss_cold iload=0.0005 vdd=1.98 sample 6") == "ss_cold, 0.5 mA, 1.98 V, sample 6"
    assert place("ff_hot iload=0.005 ncg=0") == "ff_hot, 5 mA, NCC input held"
    assert place("ss_cold iload=0.005 temp=85 vdd=1.62, 3sigma of 20 samples") == \
        "ss_cold, 5 mA, 85 C, 1.62 V, 3sigma of 20 samples"
    assert place("ss_cold iheavy=0.005 period=5e-07 vdd=1.98") == "ss_cold, 0.5 to 5 mA, 2 MHz, 1.98 V"
    assert place("tt iheavy=0.001 period=2e-06 vdd=1.62") == "tt, 0.5 to 1 mA, 0.5 MHz, 1.62 V"


def test_numbers_keep_three_figures():
    assert number(24.1867) == "24.2"
    assert number(0.96427) == "0.964"
    assert number(-0.81348) == "-0.813"
    assert number(1199.82) == "1199.8"
    assert number(63280.0) == "63280"
    assert number(0.0811) == "0.0811"


def test_pending_splits_rows_from_items():
    rows, items = read_pending(CASES / "pending")
    assert rows == {"model_ugf_error": "the Python loop model and its bench are not built yet"}
    assert [name for name, _, _ in items] == ["model", "transient_assist"]
    assert items[0][2] == "Parts of the specification not built yet"


# PRINTED FIGURES AND THE RUN

def test_printed_extremes_name_their_folder():
    assert datasheet.printed_extreme(SPEC / "loop", "q", min) == (0.787851, "tt_iload_0.0005_vdd_1.62")
    assert datasheet.printed_extreme(SPEC / "loop", "q", max) == (0.853491, "ff_hot_iload_0.0005_vdd_1.98")
    assert datasheet.printed_extreme(SPEC / "loop", "q", min, r"tt_.*_1\.98") == (0.80, "tt_iload_0.0005_vdd_1.98")


def test_loop_over_load_keeps_the_lower_margin_of_both_vin():
    text = datasheet.loop_section(SPEC, None)
    assert "| tt | 0.5 mA | 1.59 to 1.65 MHz | 55.0 deg |" in text
    assert "| ff_hot | 0.5 mA | 1.70 MHz | 56.6 deg |" in text


def test_a_folder_that_printed_nothing_fails():
    with pytest.raises(DatasheetError, match="no printed q"):
        datasheet.printed_extreme(SPEC / "headroom", "q", max)


def test_a_run_of_sources_in_no_commit_fails(tmp_path):
    (tmp_path / "report.json").write_text('{"inputs": {"cells/ldo_core.spice": "' + "0" * 64 + '"}}')
    with pytest.raises(DatasheetError, match="do not match"):
        datasheet.source_commit(tmp_path / "report.json", depth=3)


def test_a_report_without_inputs_fails(tmp_path):
    (tmp_path / "report.json").write_text('{"inputs": {}}')
    with pytest.raises(DatasheetError, match="no inputs"):
        datasheet.source_commit(tmp_path / "report.json")


def test_a_run_of_the_committed_sources_names_the_commit(tmp_path):
    text = subprocess.run(["git", "show", "HEAD:cells/ldo_core.spice"], cwd=ROOT, capture_output=True,
                          check=True).stdout
    digest = hashlib.sha256(text).hexdigest()
    (tmp_path / "report.json").write_text('{"inputs": {"cells/ldo_core.spice": "%s"}}' % digest)
    head = subprocess.run(["git", "rev-parse", "--short=7", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout
    assert datasheet.source_commit(tmp_path / "report.json")[0] == head.strip()


def test_the_command_refuses_a_run_that_is_not_there(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "scripts/datasheet.py"), "write", "--run", str(tmp_path),
                           "--no-model"], capture_output=True, text=True)
    assert_refused(done)
    assert "report.json" in done.stderr


# ROWS NOT MET

def result(name, status, stretch=False):
    return Result(Row(name, name, "bench.figure", stretch=stretch), "ldo", "at most 1", "", status)


def test_unmet_rows_need_pending_unless_stretch():
    results = [result("kept", "met"), result("goal", "missed (stretch)", stretch=True),
               result("ratio", "missed"), result("step", "missed"), result("noise", "met (stretch)")]
    listed, unexplained = unmet_rows(results, {"ratio": "out of reach"})
    assert listed == ["- ratio: out of reach"]
    assert unexplained == ["step"]
    listed, unexplained = unmet_rows(results[::-1], {"ratio": "out of reach", "step": "open"})
    assert listed == ["- step: open", "- ratio: out of reach"] and unexplained == []
