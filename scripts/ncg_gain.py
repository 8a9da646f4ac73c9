"""UGF ratio of the NCG loop over the comparison design with CN left out and Cm searched for equal margin."""

import os
import re
import sys
from pathlib import Path

from ldo_meas import MeasurementError, tian
from ldo_meas.search import match_margin, run_ngspice

ROOT = Path(__file__).resolve().parent.parent
LOOP_DECK = ROOT / "benches/loop.sp"
CM_SIDE_UM = (24.0, 72.0)  # search bracket of the comparison Cm, 0.86 to 7.8 pF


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
    with_ncg = loop_gain(work / "ncg")

    results = {}

    def margin(side):
        results[side] = loop_gain(work / f"ref_{side:.3f}", ROOT / "benches/ldo_core_nocn.spice", side)
        return results[side].pm_deg

    side = match_margin(margin, *CM_SIDE_UM, with_ncg.pm_deg).cm
    reference = results[side]
    print(f"pm_deg = {with_ncg.pm_deg:.4g}")
    print(f"ugf_ncg_mhz = {with_ncg.ugf / 1e6:.5g}")
    print(f"ugf_ref_mhz = {reference.ugf / 1e6:.5g}")
    print(f"cm_ref_side_um = {side:.4g}")
    print(f"ugf_ratio = {with_ncg.ugf / reference.ugf:.5g}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
