import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import sizing  # noqa: E402

CASES = ROOT / "tests" / "cases" / "gmid"


# INVERSE LOOKUP ON THE TINY TABLE
def test_gm_at_a_table_point():
    gm, gds = sizing.gm_at("sg13_hv_nmos", 10, 1, 10, "tt", table_dir=CASES)
    assert gm == pytest.approx(100e-6)
    assert gds == pytest.approx(2e-6)


def test_gm_at_between_points_is_logarithmic_in_density():
    gm, _ = sizing.gm_at("sg13_hv_nmos", 10, 1, 10 * np.sqrt(0.1), "tt", table_dir=CASES)
    assert gm / (10 * np.sqrt(0.1) * 1e-6) == pytest.approx(15)


@pytest.mark.parametrize("current_ua", [1e-4, 1e4])
def test_gm_at_outside_the_table_fails(current_ua):
    with pytest.raises(ValueError):
        sizing.gm_at("sg13_hv_nmos", 10, 1, current_ua, "tt", table_dir=CASES)


def test_gm_at_missing_table_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        sizing.gm_at("sg13_hv_nmos", 10, 1, 10, "tt", table_dir=tmp_path)


# LOOP GAIN OF THE NODAL MODEL
VALUES = {"gm1": 20e-6, "g1": 40e-9, "gm2": 40e-6, "g_gate": 20e-6, "gm_pass": 5e-3,
          "g_out": 2e-6, "gm_ncc": 50e-6, "r_ncc": 80e3}


def dc_loop_gain(design, values):
    beta = design.r_bottom / (design.r_top + design.r_bottom)
    g_out = values["g_out"] + 1 / (design.r_top + design.r_bottom)
    return values["gm1"] / values["g1"] * values["gm2"] / values["g_gate"] * values["gm_pass"] / g_out * beta


@pytest.mark.parametrize("ncc", ["on", "held", "none"])
def test_dc_loop_gain_is_the_product_of_the_stages(ncc):
    design = sizing.Design()
    loop = sizing.loop_gain(design, VALUES, np.array([1e-3]), ncc)[0]
    assert loop.real > 0
    assert abs(loop) == pytest.approx(dc_loop_gain(design, VALUES), rel=0.01)


# BOUND OF THE UGF RATIO
@pytest.mark.parametrize("pm_deg, bound", [(45, 2.0), (55, 1.490), (63.435, 1.25), (90, 1.0)])
def test_ratio_bound_at_known_margins(pm_deg, bound):
    assert sizing.ratio_bound(pm_deg) == pytest.approx(bound, rel=1e-3)


def test_ratio_bound_falls_as_the_margin_grows():
    bounds = [sizing.ratio_bound(pm) for pm in (40, 50, 60, 70, 80)]
    assert bounds == sorted(bounds, reverse=True)


@pytest.mark.parametrize("pm_deg", [0, -10, 95, float("nan")])
def test_ratio_bound_outside_its_range_fails(pm_deg):
    with pytest.raises(ValueError):
        sizing.ratio_bound(pm_deg)
