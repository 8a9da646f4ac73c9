"""UGF ratio of the NCG loop over the comparison design with CN left out and Cm searched for equal margin."""

import os
import re
import sys
from pathlib import Path

from ldo_meas import MeasurementError, tian
from ldo_meas.search import match_margin, run_ngspice

ROOT = Path(__file__).resolve().parent.parent
LOOP_DECK = ROOT / "benches/loop.sp"
NCG_CORE = ROOT / "cells/ldo_core.spice"
REFERENCE_CORE = ROOT / "benches/ldo_core_nocn.spice"
# The bracket starts at 2.0 pF because below about 1 pF the assist's XCK, which stands across
# stage 2 under its corner, outweighs Cm, and the comparison core has a right-half-plane pole.
CM_SIDE_UM = (36.0, 120.0)  # search bracket of the comparison Cm, 2.0 to 21.6 pF

# KIT'S TYPICAL MIM
MIM_AREA_F_PER_UM2 = 1.5e-15
MIM_EDGE_F_PER_UM = 40e-18


def mim_farad(side_um):
    return MIM_AREA_F_PER_UM2 * side_um**2 + MIM_EDGE_F_PER_UM * 4 * side_um


def square_side(core_text):
    """Side in um of the square MIM XCM of a core netlist."""
    found = re.findall(r"^XCM\s+\S+\s+\S+\s+cap_cmim\s+w=([0-9.]+)u\s+l=([0-9.]+)u", core_text, re.M | re.I)
    if len(found) != 1:
        raise MeasurementError(f"expected one square MIM XCM with w and l in um, found {len(found)}")
    width, length = (float(value) for value in found[0])
    if width != length:
        raise MeasurementError(f"XCM is {width} by {length} um, not square")
    return width


def loop_body():
    """The loop deck without its title and includes, so that other cores can be put under it."""
    lines = LOOP_DECK.read_text().splitlines()[1:]
    return "\n".join(line for line in lines if not re.match(r"\s*\.include\b", line, re.I))


def deck(core=None, cm_side=None):
    """The loop deck on the netlist's ldo_core (the extraction once it is drawn), or on another core.
    ngspice keeps a subcircuit's first definition, so another core goes in ahead of the netlist."""
    parts = ["* ncg_gain run", f".include {os.environ['SIGNOFF_HEADER']}"]
    parts += [f".include {core}"] if core else []
    parts += [f".include {os.environ['SIGNOFF_NETLIST']}", f".include {ROOT / 'benches/ldo_probed.spice'}"]
    if cm_side is not None:
        parts.append(f".param cm_side={cm_side:.4f}")
    return "\n".join(parts + [loop_body(), ""])


def loop_gain(folder, core=None, cm_side=None):
    run_ngspice(deck(core, cm_side), folder, "loop.sp")
    return tian.measure(folder)


def main():
    work = Path(os.environ["SIGNOFF_DIR"])
    design_side = square_side(NCG_CORE.read_text())
    with_ncg = loop_gain(work / "ncg")

    results = {}

    def margin(side):
        results[side] = loop_gain(work / f"ref_{side:.3f}", REFERENCE_CORE, side)
        return results[side].pm_deg

    side = match_margin(margin, *CM_SIDE_UM, with_ncg.pm_deg).cm
    reference = results[side]
    equal_cm = loop_gain(work / "ref_equal_cm", REFERENCE_CORE, design_side)
    print(f"pm_deg = {with_ncg.pm_deg:.4g}")
    print(f"ugf_ncg_mhz = {with_ncg.ugf / 1e6:.5g}")
    print(f"ugf_ref_mhz = {reference.ugf / 1e6:.5g}")
    print(f"cm_ncg_pf = {mim_farad(design_side) * 1e12:.4g}")
    print(f"cm_ref_pf = {mim_farad(side) * 1e12:.4g}")
    print(f"cm_ref_side_um = {side:.4g}")
    print(f"ugf_ratio = {with_ncg.ugf / reference.ugf:.5g}")
    print(f"pm_ref_equal_cm_deg = {equal_cm.pm_deg:.4g}")
    print(f"ugf_ratio_equal_cm = {with_ncg.ugf / equal_cm.ugf:.5g}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
