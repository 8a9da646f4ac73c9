import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def instances(path, subckt):
    """Instance lines of one subcircuit, comments stripped, keyed by instance name."""
    text = (ROOT / path).read_text()
    body = re.search(rf"^\.subckt {subckt}\b.*?$(.*?)^\.ends", text, re.M | re.S | re.I)
    assert body, f"{path} has no subcircuit {subckt}"
    lines = [line.split("$")[0].split() for line in body.group(1).splitlines()]
    return {fields[0]: fields for fields in lines if fields and not fields[0].startswith("*")}


# The headroom bench and the comparison core of ncg_gain keep their own copies of ldo_core,
# because the benches simulate ldo_core from its extraction. The copies must not drift.

def test_headroom_core_is_ldo_core():
    assert instances("benches/headroom.sp", "ldo_core_schematic") == instances("cells/ldo_core.spice", "ldo_core")


def test_comparison_core_is_ldo_core_without_cn():
    design = instances("cells/ldo_core.spice", "ldo_core")
    comparison = instances("benches/ldo_core_nocn.spice", "ldo_core")
    assert "XCN" not in comparison
    assert comparison["XCM"][:4] == design["XCM"][:4]
    assert {name: fields for name, fields in comparison.items() if name != "XCM"} == \
        {name: fields for name, fields in design.items() if name not in ("XCM", "XCN")}
