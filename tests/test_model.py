import json
import math
import shutil
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from ldo_meas import MeasurementError, read_wrdata, tian  # noqa: E402
from model import bench, ldo_model, record, sweeps  # noqa: E402

CASES = ROOT / "tests" / "cases" / "model"
PARAMS = CASES / "params_tt_0.5ma.json"


# ONE POLE
# gm drives R || C at y, and the wire from y back to x closes the loop: T = gm R / (1 + s R C).
# The load on x also loads y through the wire, so it is kept a thousand times below 1 / R.
LOAD_X = 1e-8


def one_pole(gm=1e-3, resistance=1e5, capacitance=1e-9):
    net = ldo_model.Network(["x", "y"])
    net.conductance("x", "ground", LOAD_X)
    net.transadmittance("y", "x", gm)
    net.conductance("y", "ground", 1 / resistance)
    net.capacitance("y", "ground", capacitance)
    return net


def test_one_pole_ugf_and_margin():
    conductance = 1e-5 + LOAD_X
    gain, pole = 1e-3 / conductance, conductance / (2 * math.pi * 1e-9)
    freq = ldo_model.sweep(200, 1, 1e8)
    result = tian.analyse(freq, one_pole().tian(freq, "x", "y"))
    assert result.dc_gain_db == pytest.approx(20 * math.log10(gain), abs=0.01)
    assert gain == pytest.approx(100, rel=2e-3)
    assert result.ugf == pytest.approx(pole * math.sqrt(gain**2 - 1), rel=1e-3)
    assert result.pm_deg == pytest.approx(180 - math.degrees(math.atan(math.sqrt(gain**2 - 1))), abs=0.05)


def test_one_pole_with_a_swapped_sign_is_refused():
    net = ldo_model.Network(["x", "y"])
    net.conductance("x", "ground", 1e-6)
    net.transadmittance("y", "x", -1e-3)
    net.conductance("y", "ground", 1e-5)
    net.capacitance("y", "ground", 1e-9)
    with pytest.raises(MeasurementError):
        tian.analyse(ldo_model.sweep(), net.tian(ldo_model.sweep(), "x", "y"))


# MILLER PAIR
GM1, GM2, R1, R2, C1, C2, CC = 10e-6, 1e-3, 1e7, 1e7, 0.1e-12, 10e-12, 1e-12


def miller_pair():
    net = ldo_model.Network(["x", "a", "y"])
    net.conductance("x", "ground", LOAD_X)
    net.transadmittance("a", "x", -GM1)
    net.conductance("a", "ground", 1 / R1)
    net.capacitance("a", "ground", C1)
    net.capacitance("a", "y", CC)
    net.transadmittance("y", "a", GM2)
    net.conductance("y", "ground", 1 / R2)
    net.capacitance("y", "ground", C2)
    return net


def miller_exact(freq):
    s = 2j * np.pi * freq
    denominator = (1 / R1 + s * (C1 + CC)) * (1 / R2 + LOAD_X + s * (C2 + CC)) - s * CC * (s * CC - GM2)
    return GM1 * (GM2 - s * CC) / denominator


def test_miller_pair_matches_its_transfer_function():
    freq = ldo_model.sweep(20, 1, 1e9)
    assert np.allclose(miller_pair().tian(freq, "x", "y"), miller_exact(freq), rtol=1e-6)


def test_miller_pair_ugf_and_margin_by_pole_splitting():
    unsplit = GM1 / (2 * math.pi * CC)
    second = GM2 * CC / (2 * math.pi * (C1 * C2 + CC * (C1 + C2)))
    zero = GM2 / (2 * math.pi * CC)
    ugf = math.sqrt(second**2 / 2 * (math.sqrt(1 + 4 * unsplit**2 / second**2) - 1))
    margin = 90 - math.degrees(math.atan(ugf / second) + math.atan(ugf / zero))
    freq = ldo_model.sweep(200, 1e3, 1e9)
    result = tian.analyse(freq, miller_pair().tian(freq, "x", "y"))
    assert result.ugf == pytest.approx(ugf, rel=0.01)
    assert result.pm_deg == pytest.approx(margin, abs=0.5)


def test_lag_sections_follow_their_zeros_and_poles():
    net = ldo_model.Network(["x", "y"])
    net.transadmittance("y", "x", -1.0, [3e6], [1e6, 2e6])
    net.conductance("x", "ground", 1.0)
    net.conductance("y", "ground", 1.0)
    freq = np.array([1e5, 1.5e6, 2e7])
    s = 2j * np.pi * freq
    response = net.solve(freq, {"x": 1.0})[:, net.index["y"]]
    expected = (1 + s / (2 * np.pi * 3e6)) / ((1 + s / (2 * np.pi * 1e6)) * (1 + s / (2 * np.pi * 2e6)))
    assert response == pytest.approx(expected, rel=1e-9)


# THE REGULATOR
def test_dc_loop_gain_is_the_product_of_the_stages():
    p = ldo_model.load(PARAMS)
    beta = p.r_bottom / (p.r_top + p.r_bottom)
    output = p.g_pass + 1 / (p.r_top + p.r_bottom)
    expected = p.gm1 / p.g1 * p.gm2 / p.g_gate * p.gm_pass / output * beta
    loop = ldo_model.loop_gain(p, np.array([1e-3]))[0]
    assert loop.real > 0
    assert abs(loop) == pytest.approx(expected, rel=0.02)


def test_loop_with_stage_2_inverted_is_refused():
    p = ldo_model.load(PARAMS)
    with pytest.raises(MeasurementError):
        ldo_model.margin(replace(p, gm2=-p.gm2))


def test_crossing_sits_near_the_output_pole():
    p = ldo_model.load(PARAMS)
    result = ldo_model.margin(p)
    assert result.ugf == pytest.approx(ldo_model.pole_table(p)["output_pole_hz"], rel=0.3)
    assert 0 < result.pm_deg < 90


def test_dc_error_from_offset_and_divider():
    p = replace(ldo_model.load(PARAMS), offset_v=1e-3, r_top=350e3, r_bottom=250e3, vref=0.5)
    assert ldo_model.dc_error(p)["vout_v"] == pytest.approx(0.501 * 2.4, rel=1e-9)


def quiet(params):
    return replace(params, ea_noise_v2=[1e-40] * len(params.noise_hz), gate_noise_a2=[1e-60] * len(params.noise_hz))


def test_divider_noise_at_low_frequency():
    p = quiet(ldo_model.load(PARAMS))
    thermal = 4 * ldo_model.BOLTZMANN * (p.temp_c + 273.15) * p.r_top * p.r_bottom / (p.r_top + p.r_bottom)
    expected = math.sqrt(thermal) * (p.r_top + p.r_bottom) / p.r_bottom
    assert ldo_model.output_noise(p, np.array([100.0]))[0] == pytest.approx(expected, rel=0.02)


def test_ea_noise_is_gained_by_the_inverse_divider_ratio():
    p = quiet(ldo_model.load(PARAMS))
    p = replace(p, ea_noise_v2=[1e-14] * len(p.noise_hz), r_top=1.0, r_bottom=1e12)
    expected = 1e-7 * (1 + p.r_top / p.r_bottom)
    assert ldo_model.output_noise(p, np.array([100.0]))[0] == pytest.approx(expected, rel=0.02)


def test_psrr_at_low_frequency_is_the_loop_gain_over_the_output_path():
    p = replace(ldo_model.load(PARAMS), vin_n1_g=0, vin_n1_c=0, vin_gate_g=0, vin_gate_c=0, vin_out_c=0)
    loop = abs(ldo_model.loop_gain(p, np.array([10.0]))[0])
    output = p.g_pass + 1 / (p.r_top + p.r_bottom)
    expected = 20 * math.log10(output * (1 + loop) / abs(p.vin_out_g))
    assert ldo_model.psrr_db(p, np.array([10.0]))[0] == pytest.approx(expected, abs=0.2)


@pytest.mark.parametrize("pm_deg, bound", [(45, 2.0), (55, 1.490), (63.435, 1.25), (90, 1.0)])
def test_ratio_bound_at_known_margins(pm_deg, bound):
    assert ldo_model.ratio_bound(pm_deg) == pytest.approx(bound, rel=1e-3)


@pytest.mark.parametrize("pm_deg", [0, -10, 95, float("nan")])
def test_ratio_bound_outside_its_range_fails(pm_deg):
    with pytest.raises(ValueError):
        ldo_model.ratio_bound(pm_deg)


def test_comparison_cm_gives_the_margin_asked():
    p = ldo_model.load(PARAMS)
    target = ldo_model.margin(p).pm_deg
    cm = ldo_model.reference_cm(p, target)
    assert ldo_model.margin(p, "none", cm).pm_deg == pytest.approx(target, abs=0.05)


# PARAMETER FILES
def test_parameters_round_trip(tmp_path):
    p = ldo_model.load(PARAMS)
    ldo_model.save(p, tmp_path / "copy.json")
    assert ldo_model.load(tmp_path / "copy.json") == p


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(MeasurementError):
        ldo_model.load(tmp_path / "none.json")


@pytest.mark.parametrize("edit", [
    lambda data: data.pop("gm1"),
    lambda data: data.update(gm2="fast"),
    lambda data: data.update(cm=float("nan")),
    lambda data: data.update(c_load=-1e-9),
    lambda data: data.update(stage1_poles_hz=[-1e6]),
    lambda data: data.update(ea_noise_v2=[1e-15]),
    lambda data: data.update(wiring=[["n1", "vss", 1e-15]]),
    lambda data: data.update(spare=1.0),
])
def test_garbled_parameter_file_fails(tmp_path, edit):
    data = json.loads(PARAMS.read_text())
    edit(data)
    path = tmp_path / "garbled.json"
    path.write_text(json.dumps(data))
    with pytest.raises(MeasurementError):
        ldo_model.load(path)


def test_truncated_parameter_file_fails(tmp_path):
    path = tmp_path / "truncated.json"
    path.write_text(PARAMS.read_text()[:200])
    with pytest.raises(MeasurementError):
        ldo_model.load(path)


# NETLIST OF THE CORE
def test_capacitors_of_the_extraction():
    wiring, mims = bench.core_capacitors((CASES / "core_extracted.spice").read_text())
    assert ("xea_fl", "vss", pytest.approx(74.5e-15)) in wiring
    assert len(wiring) == 8
    assert ("xas_fs", "vout", 36.0, 36.0) in mims  # the assist's sense MIM is neither Cm nor CN
    assert bench.compensation(mims) == {"cm": (56.0, 56.0), "cn": (8.0, 8.0)}
    model, deck = bench.split_wiring(wiring)
    assert ["n1", "vout", pytest.approx(5.07821e-15)] in model
    assert ["gate", "ground", pytest.approx(1.2e-14)] in model
    assert ["gate", "nout", pytest.approx(1.5e-15)] in model
    assert ("xea.fl", "0", pytest.approx(74.5e-15)) in deck
    assert ("xea.d1", "n1", pytest.approx(2e-15)) in deck
    assert ("xncc.ni", "xea.fr", pytest.approx(0.3e-15)) in deck
    assert ("xas.fg", "n1", pytest.approx(1.1e-15)) in deck
    assert len(model) + len(deck) == 7  # en to enb is AC ground on both sides
    assert bench.extracted((CASES / "core_extracted.spice").read_text())


def test_schematic_core_has_its_mims_and_no_wiring():
    text = (CASES / "core_schematic.spice").read_text()
    wiring, mims = bench.core_capacitors(text)
    assert wiring == []
    assert bench.compensation(mims) == {"cm": (56.0, 56.0), "cn": (8.0, 8.0)}
    assert not bench.extracted(text)


@pytest.mark.parametrize("name", ["core_unknown_net.spice", "core_bad_value.spice", "core_without_cn.spice"])
def test_garbled_core_fails(name):
    with pytest.raises(MeasurementError):
        wiring, mims = bench.core_capacitors((CASES / name).read_text())
        bench.split_wiring(wiring)
        bench.compensation(mims)


def test_netlist_without_the_core_fails():
    with pytest.raises(MeasurementError):
        bench.core_capacitors(".subckt ldo_ea a b\n.ends\n")


@pytest.mark.parametrize("text, value", [("56u", 56e-6), ("4.7p", 4.7e-12), ("1meg", 1e6), ("2.5e-15", 2.5e-15),
                                         ("8F", 8e-15), ("5pF", 5e-12)])
def test_spice_numbers(text, value):
    assert bench.spice_number(text) == pytest.approx(value)


# NGSPICE OUTPUT
def test_echoed_figures():
    values = bench.echoed((CASES / "loop_stdout.txt").read_text(), ["vout_mv", "op_gate", "noise_uvrms"])
    assert values == {"vout_mv": 1199.99, "op_gate": 1.04072, "noise_uvrms": 136.046}


def test_echoed_figure_left_empty_fails():
    with pytest.raises(MeasurementError):
        bench.echoed((CASES / "loop_stdout_noise_failed.txt").read_text(), ["vout_mv", "noise_uvrms"])


def test_echoed_figure_printed_twice_fails():
    with pytest.raises(MeasurementError):
        bench.echoed("a = 1\na = 2\n", ["a"])


def test_real_vector():
    freq, (values,) = read_wrdata(CASES / "noise_ea.txt", 1, real=True)
    assert freq[0] == 10 and values[-1] == pytest.approx(1.0782308861e-06)


def test_real_vector_read_as_complex_fails():
    with pytest.raises(MeasurementError):
        read_wrdata(CASES / "noise_ea.txt", 1)


def test_garbled_real_vector_fails():
    with pytest.raises(MeasurementError):
        read_wrdata(CASES / "noise_ea_garbled.txt", 1, real=True)


def test_missing_real_vector_fails(tmp_path):
    with pytest.raises(MeasurementError):
        read_wrdata(tmp_path / "noise_ea.txt", 1, real=True)


# FITS
def test_lag_fit_recovers_known_poles_and_zero():
    freq = np.logspace(4, 8, 81)
    s = 2j * np.pi * freq
    response = -2e-5 * (1 - s / (2 * np.pi * 40e6)) / ((1 + s / (2 * np.pi * 3e6)) * (1 + s / (2 * np.pi * 12e6)))
    gain, zeros, poles = bench.fit_lag(freq, response, (1e5, 3e7), 2, 1, y0=-2e-5)
    assert gain == -2e-5
    assert zeros == pytest.approx([-40e6], rel=1e-6)
    assert poles == pytest.approx([3e6, 12e6], rel=1e-6)


def test_lag_fit_of_free_gain():
    freq = np.logspace(4, 8, 81)
    s = 2j * np.pi * freq
    gain, zeros, poles = bench.fit_lag(freq, 1.2e-5 * (1 + s / (2 * np.pi * 5e6)) / (1 + s / (2 * np.pi * 3e6)),
                                       (5e5, 1e7), 1, 1)
    assert gain == pytest.approx(1.2e-5, rel=1e-6)
    assert zeros == pytest.approx([5e6], rel=1e-6) and poles == pytest.approx([3e6], rel=1e-6)


def test_lag_fit_of_a_resonance_fails():
    freq = np.logspace(4, 8, 81)
    s = 2j * np.pi * freq / (2 * np.pi * 2e6)
    with pytest.raises(MeasurementError):
        bench.fit_lag(freq, 1 / (1 + s / 4 + s**2), (1e5, 3e7), 2, 0, y0=1.0)


def test_value_between_points_and_outside_the_sweep():
    freq = np.array([1e3, 1e4, 1e5])
    values = np.array([1 + 0j, 2 + 2j, 3 + 0j])
    assert bench.at(freq, values, 10**3.5) == pytest.approx(1.5 + 1j)
    with pytest.raises(MeasurementError):
        bench.at(freq, values, 1e6)


# BENCH ENVIRONMENT
def test_missing_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_ILOAD", raising=False)
    for name in ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.setenv(name, "1")
    with pytest.raises(MeasurementError):
        bench.environment()


def test_loop_deck_keeps_the_bench_and_adds_the_probes():
    deck = bench.loop_deck("header.spice", "cells.spice")
    assert deck.count(".param") == 1 and "ncg=1" in deck
    assert "let op_n1 = v(xdut.xcore.n1)" in deck
    assert deck.index("op_n1") < deck.index("ac dec") < deck.index("noise v(vout)") < deck.index(".endc")


def test_block_deck_holds_the_assist_with_its_wiring():
    op = {"vbp": 1.0, "vbn": 0.75, "vramp": 1.8, "vref": 0.5, "vfb": 0.5, "n1": 0.9, "gate": 0.87, "vout": 1.2}
    wiring, mims = bench.core_capacitors((CASES / "core_extracted.spice").read_text())
    _, capacitors = bench.split_wiring(wiring)
    deck = bench.block_deck("header.spice", "cells.spice", 1.8, op, bench.compensation(mims), capacitors)
    assert "XAS vin 0 vbp vbn vin 0 vin 0 vout n1 gate ldo_assist" in deck.splitlines()
    assert any(line.startswith("CW") and line.split()[1:3] == ["xas.fg", "n1"] for line in deck.splitlines())


def test_ncc_norton_form_gives_back_its_gain():
    p = ldo_model.load(PARAMS)
    s = 2j * np.pi * 1e6
    transadmittance = p.ncc_gm * np.prod([1 + s / (2 * np.pi * zero) for zero in p.ncc_zeros_hz])
    transadmittance /= np.prod([1 + s / (2 * np.pi * pole) for pole in p.ncc_poles_hz])
    gain = transadmittance / (1 / p.ncc_r_out + s * p.ncc_c_out)
    assert gain.real > 0
    assert abs(gain) == pytest.approx(p.ncc_k, rel=0.05)


# SWEEPS AND THEIR RECORD
def fake_sweep(folder, pm_at_5ma=71.0):
    header = ",".join(sweeps.COLUMNS)
    for corner in sweeps.CORNERS:
        lines = [header]
        for load_ma in sweeps.LOADS_MA:
            pm = pm_at_5ma if load_ma == 5.0 else 60.0
            cells = [f"{load_ma:g}", "1600", f"{pm}", "1590", f"{pm}", "0.63", "1200", "1200", "136", "136",
                     "46", "46", "-1.5", "-1.2", "ok"]
            lines.append(",".join(cells))
        (folder / f"pm_over_load_{corner}.csv").write_text("\n".join(lines) + "\n")
        for load_ma in sweeps.SPECTRUM_LOADS_MA:
            freq = np.logspace(1, 6, 101)
            (folder / f"noise_{corner}_{load_ma:g}ma.csv").write_text(
                "freq_hz,vn_nv_per_rthz\n" + "".join(f"{f:.6g},100\n" for f in freq))
            (folder / f"psrr_{corner}_{load_ma:g}ma.csv").write_text(
                "freq_hz,psrr_db\n" + "".join(f"{f:.6g},{100 - 20 * np.log10(f):.4f}\n" for f in np.logspace(1, 8, 141)))


def test_record_integrates_noise_and_reads_psrr(tmp_path):
    fake_sweep(tmp_path)
    text = record.record(tmp_path)
    assert "     - 100.0\n     - 136" in text  # 100 nV/rtHz over 10 Hz to 1 MHz
    assert "     - 60.0\n     - 20.0\n" in text  # 100 - 20 log10(f) at 100 Hz and 10 kHz
    assert "No point misses a limit." in text


def test_record_lists_a_low_margin_and_a_failed_point(tmp_path):
    fake_sweep(tmp_path, pm_at_5ma=49.0)
    path = tmp_path / "pm_over_load_ss_cold.csv"
    lines = path.read_text().splitlines()
    lines[2] = "1" + "," * (len(sweeps.COLUMNS) - 2) + ",failed: error: ngspice stopped"
    path.write_text("\n".join(lines) + "\n")
    text = record.record(tmp_path)
    misses = text[text.index("Misses"):]
    assert "- tt, 5 mA: PM under 50 deg" in misses
    assert "- ss_cold, 1 mA: failed: error: ngspice stopped" in misses
    assert misses.count("\n- ") == 4  # 5 mA at each corner, and the failed point


def test_record_without_a_sweep_fails(tmp_path):
    with pytest.raises(MeasurementError):
        record.record(tmp_path)


def test_sweep_points_read_runs_and_failures(tmp_path):
    runs = tmp_path / "spec" / "model"
    good = runs / "tt_iload_0.0005"
    good.mkdir(parents=True)
    shutil.copy(PARAMS, good / bench.PARAMS_FILE)
    (good / "command.log").write_text(
        "ugf_mhz = 1.63\npm_deg = 59.6\nvout_mv = 1200\nnoise_uvrms = 136\npsrr_1khz_db = 46.2\npsrr_1mhz_db = -1.2\n")
    bad = runs / "tt_iload_0.001"
    bad.mkdir()
    (bad / "command.log").write_text("error: ngspice -b loop.sp: timestep too small\n")
    found = {load_ma: (params, figures, status) for load_ma, params, figures, status in sweeps.points("tt", tmp_path)}
    assert found[0.5][1]["pm_deg"] == 59.6 and found[0.5][2] == "ok"
    assert found[1.0][0] is None and found[1.0][2] == "failed: error: ngspice -b loop.sp: timestep too small"
    assert found[5.0][2] == "failed: no run folder"


def test_lag_fit_leaves_out_a_pole_far_above_its_band():
    freq = np.logspace(4, 8, 81)
    s = 2j * np.pi * freq
    response = 2.0 * (1 + s / (2 * np.pi * 2e9)) / (1 + s / (2 * np.pi * 1e9))
    gain, zeros, poles = bench.fit_lag(freq, response, (5e5, 1e7), 1, 1)
    assert gain == pytest.approx(2.0, rel=1e-6)
    assert zeros == [] and poles == []
