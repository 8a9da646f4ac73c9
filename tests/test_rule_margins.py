import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import kit  # noqa: E402
import rule_margins  # noqa: E402

LAYERS = kit.layers()


def draw(path, shapes):
    """shapes: (layer name, x0, y0, x1, y1) in um, all in one top cell."""
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell("top")
    for name, x0, y0, x1, y1 in shapes:
        layer, datatype = LAYERS[name]
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=datatype))
    library.write_gds(str(path))
    return path


def run(path):
    return subprocess.run([sys.executable, str(ROOT / "layout/rule_margins.py"), str(path)],
                          capture_output=True, text=True)


def n_plus_and_tie(gap):
    """A 0.3 um N+ strip and a substrate tie, gap um apart; the strip's far edge is gap + 0.3 away."""
    return [("Activ.drawing", 0, 0, 0.3, 5), ("Activ.drawing", 0.3 + gap, 0, 1.3 + gap, 5),
            ("pSD.drawing", 0.1 + gap, -0.2, 1.5 + gap, 5.2)]


# LU.b
@pytest.mark.parametrize("gap, returncode, margin", [(19.0, 0, "margin 0.7"), (21.0, 1, "margin -1.3")])
def test_tie_within_20_um(tmp_path, gap, returncode, margin):
    cell = rule_margins.load(draw(tmp_path / "tie.gds", n_plus_and_tie(gap)))
    assert rule_margins.latch_up_distance(cell, LAYERS) == pytest.approx(gap + 0.3, abs=0.02)
    result = run(tmp_path / "tie.gds")
    assert result.returncode == returncode
    assert margin in result.stdout


@pytest.mark.parametrize("left, right", [(5.0, 15.0), (15.0, 5.0)])
def test_farthest_n_plus_area_sets_the_distance(tmp_path, left, right):
    tie = [("Activ.drawing", 0, 0, 1, 5), ("pSD.drawing", -0.2, -0.2, 1.2, 5.2)]
    areas = [("Activ.drawing", -left - 0.3, 0, -left, 5), ("Activ.drawing", 1 + right, 0, 1.3 + right, 5)]
    cell = rule_margins.load(draw(tmp_path / "two.gds", tie + areas))
    assert rule_margins.latch_up_distance(cell, LAYERS) == pytest.approx(15.3, abs=0.02)


def test_n_plus_inside_nwell_needs_no_tie(tmp_path):
    shapes = [("Activ.drawing", 0, 0, 0.3, 5), ("NWell.drawing", -1, -1, 1.3, 6)]
    cell = rule_margins.load(draw(tmp_path / "well.gds", shapes))
    assert rule_margins.latch_up_distance(cell, LAYERS) is None


def test_n_plus_with_no_tie_fails(tmp_path):
    result = run(draw(tmp_path / "bare.gds", [("Activ.drawing", 0, 0, 0.3, 5)]))
    assert result.returncode == 1
    assert "no substrate tie" in result.stdout


# WIDE-LINE SPACING
def wide_and_neighbour(layer, gap, width=1.0, length=5.0):
    return [(layer, 0, 0, length, width), (layer, 0, width + gap, length, width + gap + 0.2)]


@pytest.mark.parametrize("layer, gap, margin", [
    ("Metal1", 0.21, -0.01), ("Metal1", 0.23, 0.01),
    ("Metal2", 0.23, -0.01), ("Metal2", 0.25, 0.01),
])
def test_space_beside_a_wide_line(tmp_path, layer, gap, margin):
    path = draw(tmp_path / "wide.gds", wide_and_neighbour(f"{layer}.drawing", gap))
    metal = rule_margins.shapes(rule_margins.load(path), LAYERS[f"{layer}.drawing"])
    rules = rule_margins.WIDE_RULES[layer]
    found = min(filter(None, (rule_margins.wide_line_margin(metal, rule) for rule in rules)),
                key=lambda f: f.margin)
    assert found.margin == pytest.approx(margin, abs=1e-3)
    assert found.gap == pytest.approx(gap, abs=1e-3)
    assert run(path).returncode == (1 if margin < 0 else 0)


@pytest.mark.parametrize("below, above", [(0.3, 0.5), (0.5, 0.3)])
def test_nearest_neighbour_sets_the_margin(tmp_path, below, above):
    shapes = [("Metal4.drawing", 0, 0, 5, 1), ("Metal4.drawing", 0, 1 + above, 5, 1.3 + above),
              ("Metal4.drawing", 0, -0.3 - below, 5, -below)]
    path = draw(tmp_path / "both.gds", shapes)
    metal = rule_margins.shapes(rule_margins.load(path), LAYERS["Metal4.drawing"])
    found = rule_margins.wide_line_margin(metal, rule_margins.WIDE_RULES["Metal4"][0])
    assert found.margin == pytest.approx(0.06, abs=1e-3)


def test_lines_over_10_um_need_0_6_um(tmp_path):
    shapes = [("Metal3.drawing", 0, 0, 20, 12), ("Metal3.drawing", 0, 12.5, 15, 13)]
    path = draw(tmp_path / "ten.gds", shapes)
    metal = rule_margins.shapes(rule_margins.load(path), LAYERS["Metal3.drawing"])
    found = rule_margins.wide_line_margin(metal, rule_margins.WIDE_RULES["Metal3"][1])
    assert found.margin == pytest.approx(-0.1, abs=1e-3)
    result = run(path)
    assert result.returncode == 1
    assert "smallest margin -0.100" in result.stdout


def test_short_run_and_narrow_lines_are_not_wide_cases(tmp_path):
    shapes = [("Metal2.drawing", 0, 0, 5, 1), ("Metal2.drawing", 0, 1.1, 0.8, 1.3),   # run 0.8 um
              ("Metal2.drawing", 10, 0, 15, 0.3), ("Metal2.drawing", 10, 0.5, 15, 0.8)]  # 0.3 um wide
    result = run(draw(tmp_path / "narrow.gds", shapes))
    assert result.returncode == 0
    assert "Metal2: no line wider than 0.39 um faces metal" in result.stdout


# BROKEN INPUT
def test_missing_gds_fails(tmp_path):
    result = run(tmp_path / "absent.gds")
    assert result.returncode == 2
    assert "no such file" in result.stderr


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + bytes(range(256)) * 4)
    result = run(path)
    assert result.returncode == 2
    assert "error:" in result.stderr
