"""Small-signal model of the regulator's loop, DC error, output noise and supply rejection."""

import argparse
import json
import math
import sys
from dataclasses import dataclass, field, fields
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from ldo_meas import MeasurementError, tian  # noqa: E402

BOLTZMANN = 1.380649e-23
LOOP_SWEEP_HZ = (10.0, 1e9)
CORNERS = ("tt", "ss_cold", "ff_hot")
NOISE_BAND_HZ = (10.0, 1e6)


# PARAMETERS
# SI units throughout. A block's lag is a list of real zeros and poles in Hz, as in
# y0 (1 + s/wz1) ... / ((1 + s/wp1) ...); a negative zero lies in the right half-plane.

@dataclass
class Parameters:
    corner: str
    vdd: float
    temp_c: float
    iload: float

    # STAGE 1
    gm1: float  # folded-cascode pair, VFB to n1
    stage1_zeros_hz: list
    stage1_poles_hz: list
    g1: float
    c_n1: float
    c_fb: float  # EA input and the tap's wire
    offset_v: float  # input offset with n1 where the loop holds it
    vref: float

    # STAGE 2 AND THE GATE
    gm2: float  # n1 to the pass gate
    stage2_zeros_hz: list
    stage2_poles_hz: list
    g_gate: float
    c_gate: float  # every gate load to AC ground except Cgd and CN, the NCC input included

    # PASS DEVICE
    gm_pass: float
    g_pass: float
    c_gd: float
    c_drain: float

    # NCC
    ncc_gm: float  # short-circuit, gate to the NCC output
    ncc_zeros_hz: list
    ncc_poles_hz: list
    ncc_r_out: float
    ncc_c_out: float
    ncc_k: float  # open-circuit gain at 1 MHz, from the NCC's own .ac

    # CAPACITORS AND LOAD
    cm: float
    cn: float
    c_load: float

    # DIVIDER
    r_top: float
    r_bottom: float
    c_ff: float
    c_tap: float
    c_div_out: float

    # SUPPLY
    vin_n1_g: float  # short-circuit current into n1 per volt of VIN is g + s c
    vin_n1_c: float
    vin_gate_g: float
    vin_gate_c: float
    vin_out_g: float
    vin_out_c: float

    # NOISE
    noise_hz: list
    ea_noise_v2: list  # EA input-referred, V^2/Hz
    gate_noise_a2: list  # stage 2's current into the held gate, A^2/Hz

    # WIRING
    wiring: list = field(default_factory=list)  # extracted, [node, node or "ground", farad]


LAGS = ("stage1", "stage2", "ncc")
TEXT = {"corner"}
LISTS = {"noise_hz", "ea_noise_v2", "gate_noise_a2", "wiring"}
LISTS |= {f"{lag}_{kind}_hz" for lag in LAGS for kind in ("zeros", "poles")}
NODES = ("n1", "gate", "drain", "vout", "vfb", "nout")


def check(params):
    for item in fields(Parameters):
        value = getattr(params, item.name)
        if item.name in TEXT:
            if not isinstance(value, str) or not value:
                raise MeasurementError(f"parameter {item.name} is not a name: {value!r}")
        elif item.name in LISTS:
            if not isinstance(value, list):
                raise MeasurementError(f"parameter {item.name} is not a list")
        elif isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MeasurementError(f"parameter {item.name} is not a finite number: {value!r}")
    for name in ("gm1", "gm2", "gm_pass", "r_top", "r_bottom", "c_load", "cm"):
        if getattr(params, name) <= 0:
            raise MeasurementError(f"parameter {name} must be positive, got {getattr(params, name)}")
    for lag in LAGS:
        zeros, poles = getattr(params, f"{lag}_zeros_hz"), getattr(params, f"{lag}_poles_hz")
        if not all(isinstance(value, (int, float)) and math.isfinite(value) and value != 0 for value in zeros):
            raise MeasurementError(f"{lag} zeros must be finite and non-zero, got {zeros!r}")
        if not all(isinstance(value, (int, float)) and math.isfinite(value) and value > 0 for value in poles):
            raise MeasurementError(f"{lag} poles must be positive (left half-plane), got {poles!r}")
        if len(zeros) > len(poles) + 1:
            raise MeasurementError(f"{lag} has {len(zeros)} zeros and only {len(poles)} poles")
    lengths = {len(params.noise_hz), len(params.ea_noise_v2), len(params.gate_noise_a2)}
    if len(lengths) != 1 or len(params.noise_hz) < 2:
        raise MeasurementError("the noise needs three lists of equal length, two points at least")
    try:
        noise = np.array(params.noise_hz + params.ea_noise_v2 + params.gate_noise_a2, dtype=float)
    except (TypeError, ValueError):
        raise MeasurementError("the noise lists hold something that is not a number") from None
    if not np.all(np.isfinite(noise)) or np.any(noise <= 0) or np.any(np.diff(params.noise_hz) <= 0):
        raise MeasurementError("the noise lists need positive numbers and rising frequencies")
    for entry in params.wiring:
        if (not isinstance(entry, list) or len(entry) != 3 or entry[0] not in NODES
                or entry[1] not in NODES + ("ground",) or not isinstance(entry[2], (int, float))
                or not entry[2] >= 0):
            raise MeasurementError(f"wiring entry {entry!r} is not [node, node or ground, farad]")
    return params


def load(path):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: parameter file missing")
    try:
        data = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise MeasurementError(f"{path}: unreadable ({error})") from None
    if not isinstance(data, dict):
        raise MeasurementError(f"{path}: not a table of parameters")
    names = {item.name for item in fields(Parameters)}
    missing = sorted(names - set(data) - {"wiring"})
    unknown = sorted(set(data) - names)
    if missing or unknown:
        raise MeasurementError(f"{path}: missing {missing}, unknown {unknown}")
    return check(Parameters(**data))


def save(params, path):
    check(params)
    Path(path).write_text(json.dumps(params.__dict__, indent=1) + "\n")


# NODAL MATRIX

class Network:
    """G + sC over named nodes; row i holds the currents that leave node i."""

    def __init__(self, nodes):
        self.index = {}
        for name in nodes:
            self.add_node(name)
        self.g = np.zeros((len(self.index),) * 2)
        self.c = np.zeros((len(self.index),) * 2)

    def add_node(self, name):
        self.index[name] = len(self.index)
        if hasattr(self, "g"):
            self.g = np.pad(self.g, ((0, 1), (0, 1)))
            self.c = np.pad(self.c, ((0, 1), (0, 1)))
        return self.index[name]

    def _stamp(self, matrix, a, b, value):
        for node, other in ((a, b), (b, a)):
            if node != "ground":
                matrix[self.index[node], self.index[node]] += value
                if other != "ground":
                    matrix[self.index[node], self.index[other]] -= value

    def conductance(self, a, b, value):
        self._stamp(self.g, a, b, value)

    def capacitance(self, a, b, value):
        self._stamp(self.c, a, b, value)

    def transadmittance(self, out, control, y0, zeros_hz=(), poles_hz=()):
        """Current y(s) v(control) leaving node out; each pole, with a zero beside it where there is
        one, is a node of its own driven by the one before."""
        column = self.index[control]
        zeros = list(zeros_hz)
        for number, pole in enumerate(poles_hz):
            section = self.add_node(f"lag_{out}_{control}_{number}")
            self.g[section, section] = 1
            self.c[section, section] = 1 / (2 * np.pi * pole)
            self.g[section, column] = -1
            if zeros:
                self.c[section, column] = -1 / (2 * np.pi * zeros.pop(0))
            column = section
        row = self.index[out]
        self.g[row, column] += y0
        if zeros:
            self.c[row, column] += y0 / (2 * np.pi * zeros.pop(0))

    def admittance(self, freq):
        return self.g + 2j * np.pi * freq * self.c

    def solve(self, freq, injected):
        """Node voltages for currents injected into nodes ({node: complex per Hz array or value})."""
        voltages = np.empty((len(freq), len(self.index)), complex)
        for point, f in enumerate(freq):
            rhs = np.zeros(len(self.index), complex)
            for node, current in injected.items():
                rhs[self.index[node]] += np.broadcast_to(current, freq.shape)[point]
            voltages[point] = np.linalg.solve(self.admittance(f), rhs)
        return voltages

    def tian(self, freq, x, y):
        """Return ratio across the wire from x to y, as ngspice's two probe runs would find it."""
        size = len(self.index)
        voltage_run = (np.empty(len(freq), complex), np.empty(len(freq), complex))
        current_run = (np.empty(len(freq), complex), np.empty(len(freq), complex))
        for point, f in enumerate(freq):
            matrix = np.zeros((size + 1, size + 1), complex)
            matrix[:size, :size] = self.admittance(f)
            matrix[self.index[x], size] += 1
            matrix[self.index[y], size] -= 1
            matrix[size, self.index[x]] = 1
            matrix[size, self.index[y]] = -1
            for run, rhs_index in ((voltage_run, size), (current_run, self.index[x])):
                rhs = np.zeros(size + 1, complex)
                rhs[rhs_index] = 1
                solution = np.linalg.solve(matrix, rhs)
                run[0][point] = solution[self.index[x]]
                run[1][point] = solution[size]
        return tian.return_ratio(voltage_run, current_run)


def network(params, ncc="on", cm=None, cut=True):
    """The loop. ncc: "on", or "none" for CN left out. cut keeps the pass drain apart from VOUT."""
    p = params
    net = Network(NODES if cut else [node for node in NODES if node != "drain"])
    drain = "drain" if cut else "vout"

    # STAGE 1
    net.transadmittance("n1", "vfb", -p.gm1, p.stage1_zeros_hz, p.stage1_poles_hz)
    net.conductance("n1", "ground", p.g1)
    net.capacitance("n1", "ground", p.c_n1)
    net.capacitance("vfb", "ground", p.c_fb)

    # MILLER CAPACITOR
    net.capacitance("n1", "vout", p.cm if cm is None else cm)

    # STAGE 2 AND THE GATE
    net.transadmittance("gate", "n1", -p.gm2, p.stage2_zeros_hz, p.stage2_poles_hz)
    net.conductance("gate", "ground", p.g_gate)
    net.capacitance("gate", "ground", p.c_gate)

    # NCC AND CN
    net.transadmittance("nout", "gate", -p.ncc_gm, p.ncc_zeros_hz, p.ncc_poles_hz)
    net.conductance("nout", "ground", 1 / p.ncc_r_out)
    net.capacitance("nout", "ground", p.ncc_c_out)
    if ncc == "on":
        net.capacitance("nout", "gate", p.cn)
    elif ncc != "none":
        raise ValueError(f"ncc must be on or none, got {ncc!r}")

    # PASS DEVICE
    net.transadmittance(drain, "gate", p.gm_pass)
    net.conductance(drain, "ground", p.g_pass)
    net.capacitance("gate", drain, p.c_gd)
    net.capacitance(drain, "ground", p.c_drain)

    # OUTPUT AND DIVIDER
    net.capacitance("vout", "ground", p.c_load + p.c_div_out)
    net.conductance("vout", "vfb", 1 / p.r_top)
    net.capacitance("vout", "vfb", p.c_ff)
    net.conductance("vfb", "ground", 1 / p.r_bottom)
    net.capacitance("vfb", "ground", p.c_tap)

    # WIRING
    for a, b, farad in p.wiring:
        a, b = (drain if node == "drain" else node for node in (a, b))
        net.capacitance(a, b, farad)
    return net


# LOOP

def sweep(points_per_decade=80, start=LOOP_SWEEP_HZ[0], stop=LOOP_SWEEP_HZ[1]):
    return np.logspace(np.log10(start), np.log10(stop), int(points_per_decade * np.log10(stop / start)) + 1)


def loop_gain(params, freq, ncc="on", cm=None):
    return network(params, ncc, cm).tian(freq, "vout", "drain")


def margin(params, ncc="on", cm=None, freq=None):
    freq = sweep() if freq is None else freq
    return tian.analyse(freq, loop_gain(params, freq, ncc, cm))


def pole_table(params):
    """Poles of the hand analysis, Hz: the output pole A2 gm_pass / C and the gate's own, with CN
    at its net value (1 - K) CN."""
    p = params
    a2 = p.gm2 / p.g_gate
    return {
        "a2": a2,
        "output_pole_hz": a2 * p.gm_pass / (2 * np.pi * p.c_load),
        "gate_pole_hz": p.g_gate / (2 * np.pi * (p.c_gate + p.c_gd + (1 - p.ncc_k) * p.cn)),
    }


# DC ERROR

def dc_error(params):
    """VOUT from the divider and the EA's input offset (which holds its finite gain)."""
    p = params
    ratio = 1 + p.r_top / p.r_bottom
    vout = (p.vref + p.offset_v) * ratio
    loop = loop_gain(p, np.array([0.1]))[0]
    return {"vout_v": vout, "divider_ratio": ratio, "offset_v": p.offset_v,
            "loop_gain_db": 20 * np.log10(abs(loop))}


# NOISE

def density(params, values, freq):
    """A noise list of the parameters at freq, linear in log-log between its points."""
    log_f = np.log(np.asarray(params.noise_hz, float))
    return np.exp(np.interp(np.log(freq), log_f, np.log(np.asarray(values, float))))


def output_noise(params, freq):
    """Output noise density, V/rtHz: the EA's input noise, stage 2's noise at the gate and the
    divider's resistors."""
    p = params
    net = network(p, cut=False)
    column = net.index["vout"]
    temperature = p.temp_c + 273.15

    # EA input noise enters n1 as the stage-1 current of a voltage at VFB
    ea = net.solve(freq, {"n1": 1.0})[:, column]
    total = np.abs(ea * stage1(p, freq)) ** 2 * density(p, p.ea_noise_v2, freq)
    gate = net.solve(freq, {"gate": 1.0})[:, column]
    total = total + np.abs(gate) ** 2 * density(p, p.gate_noise_a2, freq)

    for a, b, resistance in (("vout", "vfb", p.r_top), ("vfb", "ground", p.r_bottom)):
        injected = {a: 1.0} if b == "ground" else {a: 1.0, b: -1.0}
        gain = net.solve(freq, injected)[:, column]
        total = total + np.abs(gain) ** 2 * 4 * BOLTZMANN * temperature / resistance
    return np.sqrt(total)


def stage1(params, freq):
    s = 2j * np.pi * np.asarray(freq)
    y = params.gm1 * np.ones_like(s)
    for zero in params.stage1_zeros_hz:
        y = y * (1 + s / (2 * np.pi * zero))
    for pole in params.stage1_poles_hz:
        y = y / (1 + s / (2 * np.pi * pole))
    return y


def noise_rms(params, band=NOISE_BAND_HZ, points_per_decade=20):
    freq = sweep(points_per_decade, *band)
    return float(np.sqrt(np.trapezoid(output_noise(params, freq) ** 2, freq)))


# SUPPLY REJECTION

def psrr_db(params, freq):
    """20 log10 |VIN / VOUT| with the loop closed."""
    p = params
    s = 2j * np.pi * freq
    injected = {
        "n1": -(p.vin_n1_g + s * p.vin_n1_c),
        "gate": -(p.vin_gate_g + s * p.vin_gate_c),
        "vout": -(p.vin_out_g + s * p.vin_out_c),
    }
    vout = network(p, cut=False).solve(freq, injected)[:, network(p, cut=False).index["vout"]]
    return -20 * np.log10(np.abs(vout))


# COMPARISON DESIGN

def ratio_bound(pm_deg):
    """Most that full cancellation of the gate capacitance can raise the UGF at equal margin.

    With Cm from VOUT to n1 the crossing sits near the lower root of the inner pair,
    which does not move with the gate capacitance, and the nodal study of the loop on
    the gm/ID tables bounds the ratio by about 1 / sin^2(PM).
    """
    if not 0 < pm_deg <= 90:
        raise ValueError(f"phase margin {pm_deg} deg lies outside 0 to 90 deg")
    return 1 / np.sin(np.radians(pm_deg)) ** 2


def reference_cm(params, target_pm, low=0.5e-12, high=40e-12, evaluations=30):
    """Cm of the comparison design (CN left out) for equal phase margin, by bisection in log Cm."""
    def pm(cm):
        return margin(params, "none", cm).pm_deg

    if (pm(low) - target_pm) * (pm(high) - target_pm) > 0:
        raise MeasurementError(f"no Cm between {low:g} and {high:g} F gives {target_pm:.1f} deg")
    for _ in range(evaluations):
        middle = np.sqrt(low * high)
        if (pm(middle) - target_pm) * (pm(low) - target_pm) > 0:
            low = middle
        else:
            high = middle
    return np.sqrt(low * high)


# REPORT

def figures(params):
    result = margin(params)
    poles = pole_table(params)
    dc = dc_error(params)
    return {
        "ugf_mhz": result.ugf / 1e6,
        "pm_deg": result.pm_deg,
        "q": tian.closed_loop_q(result.freq, result.loop),
        "dc_gain_db": result.dc_gain_db,
        "output_pole_mhz": poles["output_pole_hz"] / 1e6,
        "gate_pole_mhz": poles["gate_pole_hz"] / 1e6,
        "a2": poles["a2"],
        "vout_mv": dc["vout_v"] * 1e3,
        "noise_uvrms": noise_rms(params) * 1e6,
        "ncc_k": params.ncc_k,
    }


def table(params_list):
    columns = (("corner", None), ("load, mA", None), ("A2", "a2"), ("output pole, MHz", "output_pole_mhz"),
               ("gate pole, MHz", "gate_pole_mhz"), ("UGF, MHz", "ugf_mhz"), ("PM, deg", "pm_deg"), ("Q", "q"),
               ("VOUT, mV", "vout_mv"),
               ("noise, uVrms", "noise_uvrms"))
    lines = ["| " + " | ".join(title for title, _ in columns) + " |", "|---" * len(columns) + "|"]
    for params in params_list:
        values = figures(params)
        cells = [params.corner, f"{params.iload * 1e3:g}"] + [f"{values[key]:.4g}" for _, key in columns[2:]]
        lines.append("| " + " | ".join(cells) + " |")
    return lines


def comparison(params):
    """UGF ratio over the comparison design (CN left out, Cm for equal margin), and its bound."""
    result = margin(params)
    cm = reference_cm(params, result.pm_deg)
    reference = margin(params, "none", cm)
    return [f"UGF ratio at {params.corner}, {params.iload * 1e3:g} mA: {result.ugf / reference.ugf:.3f} "
            f"(comparison Cm {cm * 1e12:.2f} pF against {params.cm * 1e12:.2f} pF)",
            f"UGF ratio bound with full cancellation, 1/sin^2(PM): {ratio_bound(result.pm_deg):.3f} at the model's "
            f"{result.pm_deg:.1f} deg"]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("params", nargs="+", help="parameter files written by the model bench")
    args = parser.parse_args(argv)
    try:
        order = {corner: index for index, corner in enumerate(CORNERS)}
        params_list = sorted((load(path) for path in args.params),
                             key=lambda p: (order.get(p.corner, len(order)), p.corner, p.iload))
        print("\n".join(table(params_list)))
        for params in params_list:
            if params.corner == "tt" and params.iload == min(p.iload for p in params_list):
                print("\n".join(comparison(params)))
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
