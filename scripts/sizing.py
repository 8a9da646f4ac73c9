"""Loop poles of the regulator from the gm/ID tables, used to choose Cm, CN, the replica ratio and the pull-up."""

import argparse
import sys
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))

import gmid  # noqa: E402
from ldo_meas import MeasurementError, tian  # noqa: E402

PMOS, NMOS = "sg13_hv_pmos", "sg13_hv_nmos"

# UNIT BIAS CURRENT, uA, from the bias_start bench at 1.8 V
UNIT_UA = {"tt": 0.50, "ss_cold": 0.39, "ff_hot": 0.67}

# CAPACITANCES
# Gate capacitances from one ngspice operating point of each device at tt (cgg of PSP).
C_PASS_GATE = 0.59e-12  # 480/0.45 um at 0.5 mA
C_PAIR_GATE = 0.13e-12  # 10/4 um input device
C_GATE_WIRE = 0.06e-12  # replica, sink drain, pull-up drain, strap
C_N1 = 0.10e-12  # stage-2 PMOS gate and the mirror drains
C_GD_PASS = 0.10e-12  # overlap, an estimate
C_LOAD = 1e-9
C_FF = 0.22e-12
C_NI = 0.02e-12
C_NCC_OUT = 0.02e-12


@dataclass(frozen=True)
class Design:
    tail_units: int = 8
    replica_ratio: int = 240
    pullup_units: int = 8
    mirror_ratio: float = 2.0  # stage-2 NMOS sink over its diode
    stage2_width_um: float = 12.0
    cm: float = 4.71e-12
    cn: float = 0.097e-12
    cc: float = 1.0e-12
    ncc_gain: float = 2.0
    ncc_pair_ua: float = 1.2  # each side, at tt
    ncc_path_ohm: float = 2.3e6
    r_top: float = 350e3
    r_bottom: float = 250e3


def gm_at(device, width_um, length_um, current_ua, corner, table_dir=None):
    """gm and gds (S) of a device at a drain current, interpolated in log ID/W in the gm/ID table."""
    points = gmid.curve(device, length_um, corner, table_dir=table_dir)
    density = current_ua / width_um
    order = np.argsort(points[:, 1])
    log_density = np.log(points[order, 1])
    if not log_density[0] <= np.log(density) <= log_density[-1]:
        raise ValueError(f"{device} {width_um}/{length_um} um at {current_ua} uA lies outside the {corner} table")
    gm_id = float(np.interp(np.log(density), log_density, points[order, 2]))
    gds_id = float(np.interp(np.log(density), log_density, points[order, 3]))
    current = current_ua * 1e-6
    return gm_id * current, gds_id * current


def small_signal(design, corner, load_ma):
    unit = UNIT_UA[corner]
    pair_ua = design.tail_units * unit / 2
    gm1, _ = gm_at(PMOS, 10, 4, pair_ua, corner)
    branch_ua = (6 * unit) - pair_ua
    gm_mirror, gds_mirror = gm_at(PMOS, 2, 2, branch_ua, corner)
    replica_ua = load_ma * 1e3 / design.replica_ratio
    gm_replica, gds_replica = gm_at(PMOS, 2, 0.45, replica_ua, corner)
    sink_ua = replica_ua + design.pullup_units * unit
    gm_stage2, _ = gm_at(PMOS, design.stage2_width_um, 2, sink_ua / design.mirror_ratio, corner)
    gm_ncc, _ = gm_at(NMOS, 8, 1, design.ncc_pair_ua * unit / UNIT_UA["tt"], corner)
    return {
        "gm1": gm1, "g1": gds_mirror, "gm2": design.mirror_ratio * gm_stage2,
        "g_gate": gm_replica + gds_replica, "gm_pass": gm_replica * design.replica_ratio,
        "g_out": gds_replica * design.replica_ratio + 1 / (design.r_top + design.r_bottom),
        "gm_ncc": gm_ncc, "r_ncc": 2 * design.ncc_gain / gm_ncc,
    }


def loop_gain(design, values, freq, ncc="on"):
    """Return ratio of the loop broken at the pass device's transconductance. ncc: on, held or none."""
    n1, gate, out, fb, nout, ni = range(6)
    loop = np.empty(len(freq), complex)
    for index, f in enumerate(freq):
        s = 2j * np.pi * f
        y = np.zeros((6, 6), complex)

        def admittance(a, b, value):
            for node, other in ((a, b), (b, a)):
                if node is not None:
                    y[node, node] += value
                    if other is not None:
                        y[node, other] -= value

        admittance(n1, None, values["g1"] + s * C_N1)
        admittance(n1, out, s * design.cm)
        y[n1, fb] -= values["gm1"]  # VFB up pulls n1 up
        admittance(gate, None, values["g_gate"] + s * (C_PASS_GATE + C_GATE_WIRE))
        admittance(gate, out, s * C_GD_PASS)
        y[gate, n1] -= values["gm2"]  # n1 up lets the gate rise
        admittance(out, None, values["g_out"] + s * C_LOAD)
        admittance(out, fb, 1 / design.r_top + s * C_FF)
        admittance(fb, None, 1 / design.r_bottom + s * C_PAIR_GATE)
        if ncc != "none":
            admittance(gate, nout, s * design.cn)
        admittance(nout, None, 1 / values["r_ncc"] + s * C_NCC_OUT)
        admittance(ni, None, 1 / design.ncc_path_ohm + s * C_NI)
        if ncc == "on":
            admittance(gate, ni, s * design.cc)
            y[nout, ni] -= values["gm_ncc"] / 2
        drive = np.zeros(6, complex)
        drive[out] = -values["gm_pass"]  # pass current for a test gate voltage of 1 V
        loop[index] = -np.linalg.solve(y, drive)[gate]
    return loop


def margin(design, corner, load_ma, ncc="on"):
    freq = np.logspace(1, 9, 641)
    result = tian.analyse(freq, loop_gain(design, small_signal(design, corner, load_ma), freq, ncc))
    return result.ugf, result.pm_deg


def ratio_bound(pm_deg):
    """Most that full cancellation of the gate capacitance can raise the UGF at equal margin.

    With Cm from VOUT to n1 the crossing sits near the lower root of the inner pair,
    which does not move with the gate capacitance, and the nodal study of the loop on
    the gm/ID tables bounds the ratio by about 1 / sin^2(PM).
    """
    if not 0 < pm_deg <= 90:
        raise ValueError(f"phase margin {pm_deg} deg lies outside 0 to 90 deg")
    return 1 / np.sin(np.radians(pm_deg)) ** 2


def reference_cm(design, corner, target_pm, low=0.5e-12, high=40e-12, evaluations=30):
    """Cm of the comparison design (CN left out) for equal phase margin, by bisection in log Cm."""
    def pm(cm):
        return margin(replace(design, cm=cm), corner, 0.5, "none")[1]

    if (pm(low) - target_pm) * (pm(high) - target_pm) > 0:
        raise MeasurementError(f"no Cm between {low:g} and {high:g} F gives {target_pm:.1f} deg")
    for _ in range(evaluations):
        middle = np.sqrt(low * high)
        if (pm(middle) - target_pm) * (pm(low) - target_pm) > 0:
            low = middle
        else:
            high = middle
    return np.sqrt(low * high)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cm", type=float, help="Miller capacitor, pF")
    parser.add_argument("--cn", type=float, help="NCG capacitor, pF")
    parser.add_argument("--pm", type=float, action="append", default=[],
                        help="also print the ratio bound at this phase margin, deg (repeatable)")
    args = parser.parse_args(argv)
    design = Design()
    if args.cm:
        design = replace(design, cm=args.cm * 1e-12)
    if args.cn:
        design = replace(design, cn=args.cn * 1e-12)

    print(f"Cm {design.cm * 1e12:.2f} pF, CN {design.cn * 1e12:.2f} pF, replica 1:{design.replica_ratio}, "
          f"pull-up {design.pullup_units} units")
    print("| corner | load, mA | A2 | output pole, MHz | gate pole, MHz | UGF, MHz | PM, deg | PM held, deg |")
    print("|---|---|---|---|---|---|---|---|")
    for corner in UNIT_UA:
        for load_ma in (0.5, 5.0):
            values = small_signal(design, corner, load_ma)
            a2 = values["gm2"] / values["g_gate"]
            output_pole = a2 * values["gm_pass"] / (2 * np.pi * C_LOAD) / 1e6
            gate_pole = values["g_gate"] / (2 * np.pi * (C_PASS_GATE + C_GATE_WIRE + design.cn)) / 1e6
            ugf, pm = margin(design, corner, load_ma)
            _, pm_held = margin(design, corner, load_ma, "held")
            print(f"| {corner} | {load_ma} | {a2:.2f} | {output_pole:.2f} | {gate_pole:.2f} | {ugf / 1e6:.2f} | "
                  f"{pm:.1f} | {pm_held:.1f} |")
    ugf, pm = margin(design, "tt", 0.5)
    cm_reference = reference_cm(design, "tt", pm)
    ugf_reference, _ = margin(replace(design, cm=cm_reference), "tt", 0.5, "none")
    print(f"UGF ratio at tt, 0.5 mA: {ugf / ugf_reference:.3f} (comparison Cm {cm_reference * 1e12:.2f} pF)")
    print(f"UGF ratio bound with full cancellation, 1/sin^2(PM): {ratio_bound(pm):.3f} at the model's "
          f"{pm:.1f} deg (tt, 0.5 mA)")
    for extra in args.pm:
        print(f"UGF ratio bound with full cancellation, 1/sin^2(PM): {ratio_bound(extra):.3f} at {extra:.1f} deg")


if __name__ == "__main__":
    sys.exit(main())
