"""Block simulations for the loop model, the model itself, and the transistor loop it is held to."""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from ldo_meas import MeasurementError, read_wrdata, tian  # noqa: E402
from ldo_meas.search import run_ngspice  # noqa: E402
from model import ldo_model  # noqa: E402

LOOP_DECK = ROOT / "benches/loop.sp"
PROBED = ROOT / "benches/ldo_probed.spice"
C_LOAD = 1e-9  # the benches' domain capacitance
PARAMS_FILE = "model_params.json"
BIAS_TOLERANCE_V = 0.01  # ldo_bias in the block deck against the loop's

# READ AT
LOW_HZ = 100.0  # conductances and transconductances
CAP_HZ = 1e6  # capacitances, near the crossing, where the NCC input's coupling has settled
NCC_HZ = 1e6  # NCC output admittance and K
PSRR_READ_HZ = (1e3, 1e6)
PSRR_NAMES = ("1khz", "1mhz")
LAGS = {  # band, poles, zeros
    "stage1": ((100e3, 10e6), 2, 1),  # cascode and mirror poles
    "stage2": ((100e3, 30e6), 1, 1),
    "ncc": ((500e3, 10e6), 1, 1),  # above the input coupling's high-pass
}

# NETS OF THE CORE
# Nets that the model holds as nodes, and nets that are AC ground in the loop (with the node
# that stands for them in the block deck). Every other net of the extraction is inside ldo_ea
# (xea_), ldo_ncc (xncc_) or ldo_assist (xas_).
MODEL_NETS = {"n1": "n1", "gate": "gate", "nccin": "gate", "vout": "vout", "vfb": "vfb", "ncout": "nout"}
GROUND_NETS = {"vin": "vin", "vss": "0", "vbp": "vbp", "vbn": "vbn", "vref": "vref", "vramp": "vramp",
               "en": "vin", "enb": "0", "ncg": "vin", "ncgb": "0"}
DECK_NODES = {"n1": "n1", "gate": "gate", "nout": "ncout", "vout": "vout", "vfb": "vfb"}
BLOCK_PREFIXES = {"xea_": "xea.", "xncc_": "xncc.", "xas_": "xas."}

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*$", re.IGNORECASE)


# NETLIST OF THE CORE

def spice_number(text):
    found = NUMBER.match(text.strip())
    if not found:
        raise MeasurementError(f"not a SPICE number: {text!r}")
    scale = SUFFIX[found.group(2).lower()] if found.group(2) else 1.0
    return float(found.group(1)) * scale


def core_body(netlist_text):
    """Lines of the ldo_core subcircuit, continuations joined."""
    lines = []
    for raw in netlist_text.splitlines():
        line = raw.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line.strip():
            lines.append(line.strip())
    start = [index for index, line in enumerate(lines) if re.match(r"\.subckt\s+ldo_core\s", line, re.I)]
    if len(start) != 1:
        raise MeasurementError(f"expected one ldo_core subcircuit in the netlist, found {len(start)}")
    body = []
    for line in lines[start[0] + 1:]:
        if re.match(r"\.ends\b", line, re.I):
            return body
        body.append(line)
    raise MeasurementError("ldo_core has no .ends")


def core_capacitors(netlist_text):
    """Wiring capacitors (net, net, farad) and MIM capacitors (net, net, w um, l um) of ldo_core."""
    wiring, mims = [], []
    for line in core_body(netlist_text):
        words = line.split()
        if line.startswith("*"):
            continue
        if words[0][0] in "cC":
            if len(words) < 4:
                raise MeasurementError(f"capacitor line too short: {line}")
            wiring.append((words[1], words[2], spice_number(words[3])))
        elif len(words) >= 4 and words[3].lower() == "cap_cmim":
            sizes = dict(word.lower().split("=", 1) for word in words[4:] if "=" in word)
            if "w" not in sizes or "l" not in sizes:
                raise MeasurementError(f"MIM without w and l: {line}")
            mims.append((words[1], words[2], spice_number(sizes["w"]) * 1e6, spice_number(sizes["l"]) * 1e6))
    return wiring, mims


def extracted(netlist_text):
    """True when ldo_core is flat (its extraction), False when it instantiates ldo_ea (schematic)."""
    return not any(re.match(r"x\S*\s.*\bldo_ea\s*$", line, re.I) for line in core_body(netlist_text))


def split_wiring(wiring):
    """Model wiring [node, node or ground, farad] and block-deck capacitors (deck node, deck node, farad)."""
    model, deck = [], []
    for a, b, farad in wiring:
        ends = []
        for net in (a, b):
            net = net.lower()
            if net in MODEL_NETS:
                ends.append(("model", MODEL_NETS[net]))
            elif net in GROUND_NETS:
                ends.append(("ground", GROUND_NETS[net]))
            elif any(net.startswith(prefix) for prefix in BLOCK_PREFIXES):
                prefix = next(prefix for prefix in BLOCK_PREFIXES if net.startswith(prefix))
                ends.append(("block", BLOCK_PREFIXES[prefix] + net[len(prefix):]))
            else:
                raise MeasurementError(f"net {net} of the core is not one the model knows")
        kinds = {kind for kind, _ in ends}
        if "block" in kinds:
            deck.append(tuple(DECK_NODES.get(name, name) if kind == "model" else name for kind, name in ends)
                        + (farad,))
        elif kinds == {"model"}:
            if ends[0][1] != ends[1][1]:
                model.append([ends[0][1], ends[1][1], farad])
        elif kinds == {"model", "ground"}:
            model.append([next(name for kind, name in ends if kind == "model"), "ground", farad])
    return model, deck


def compensation(mims):
    """Cm (n1 to VOUT) and CN (NCC output to the gate) as (w, l) in um."""
    found = {}
    for top, bottom, width, length in mims:
        nets = {top.lower(), bottom.lower()}
        for name, pair in (("cm", {"n1", "vout"}), ("cn", {"ncout", "gate"})):
            if nets == pair:
                if name in found:
                    raise MeasurementError(f"two MIMs for {name}")
                found[name] = (width, length)
    missing = {"cm", "cn"} - set(found)
    if missing:
        raise MeasurementError(f"ldo_core has no MIM for {sorted(missing)}")
    return found


# NGSPICE OUTPUT

def echoed(stdout, names):
    """Values of "name = number" lines; each name must appear exactly once, with a finite number."""
    values = {}
    for line in stdout.splitlines():
        found = re.match(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*(\S+)\s*$", line, re.I)
        if found and found.group(1) in names:
            if found.group(1) in values:
                raise MeasurementError(f"{found.group(1)} printed twice")
            try:
                value = float(found.group(2))
            except ValueError:
                raise MeasurementError(f"{found.group(1)} is not a number: {found.group(2)}") from None
            if not math.isfinite(value):
                raise MeasurementError(f"{found.group(1)} is {value}")
            values[found.group(1)] = value
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasurementError(f"ngspice printed no {', '.join(missing)}")
    return values


# TRANSISTOR LOOP
# loop.sp under the run's netlist, with the operating point's nodes echoed and a .noise added.

def probe_names():
    return {"n1": "xdut.xcore.n1", "gate": "gate", "vout": "vout", "vfb": "xdut.vfb", "vbp": "xdut.vbp",
            "vbn": "xdut.vbn", "vramp": "xdut.vramp", "vref": "vref"}


def loop_deck(header, netlist):
    lines = LOOP_DECK.read_text().splitlines()[1:]
    body = [line for line in lines
            if not re.match(r"\s*\.(include|param)\b", line, re.I) and not re.match(r"\s*\.end\s*$", line, re.I)]
    anchor = [index for index, line in enumerate(body) if line.strip().startswith('echo "vout_mv')]
    closing = [index for index, line in enumerate(body) if line.strip().lower() == ".endc"]
    if len(anchor) != 1 or len(closing) != 1:
        raise MeasurementError("benches/loop.sp no longer has one vout_mv echo and one .endc")
    operating = []
    for name, node in probe_names().items():
        operating += [f"let op_{name} = v({node})", f'echo "op_{name} = $&op_{name}"']
    # .noise stops without converging unless its input source has an AC magnitude
    noise = ["reset", "alter itian acmag=0", "alter vrefs acmag=1", "noise v(vout) vrefs dec 20 10 1meg",
             "let noise_uvrms = onoise_total * 1e6", 'echo "noise_uvrms = $&noise_uvrms"']
    supply = ["reset", "alter itian acmag=0", "alter vrefs acmag=0", "alter vin acmag=1",
              f"ac dec 10 {PSRR_READ_HZ[0]:g} {PSRR_READ_HZ[-1]:g}", "wrdata psrr.txt v(vout)"]
    body = body[:anchor[0] + 1] + operating + body[anchor[0] + 1:closing[0]] + noise + supply + body[closing[0]:]
    head = ["* model bench: transistor loop", f".include {header}", f".include {netlist}",
            f".include {PROBED}", ".param ncg=1"]
    return "\n".join(head + body + [".end", ""])


def transistor_loop(folder, header, netlist):
    stdout = run_ngspice(loop_deck(header, netlist), folder, "loop.sp")
    names = ["vout_mv", "noise_uvrms"] + [f"op_{name}" for name in probe_names()]
    values = echoed(stdout, names)
    result = tian.measure(folder)
    freq, (vout,) = read_wrdata(Path(folder) / "psrr.txt", 1)
    values.update({f"psrr_{name}_db": -20 * np.log10(abs(at(freq, vout, target)))
                   for name, target in zip(PSRR_NAMES, PSRR_READ_HZ)})
    return values, result


# BLOCK SIMULATIONS
# ldo_ea, ldo_ncc, ldo_assist and ldo_pass as schematic, with the extraction's wiring on their
# inner nets, every loop node held by a source at the transistor loop's operating point, and one
# node driven at a time. Cm and CN are measured apart, the divider on nodes of its own. The
# assist is enabled and idle, so it adds only its loading of n1, the gate and VOUT.

VECTORS = ("i(vfb)", "i(vn1)", "i(vgate)", "i(vout)", "v(ncout)", "i(vtap)", "i(vdiv)", "i(vcm)", "i(vcn)")
RUNS = {
    "vfb": ["vfb", "vtap"],
    "n1": ["vn1"],
    "gate": ["vgate"],
    "vout": ["vout", "vdiv"],
    "ncc": ["incc"],
    "vin": ["vin"],
}


def block_deck(header, netlist, vdd, op, mims, capacitors):
    def volts(value):
        return f"{value:.9g}"

    lines = [
        "* model bench: blocks around the loop's operating point",
        f".include {header}",
        f".include {netlist}",
        "",
        "* SUPPLY AND BIAS",
        f"VIN vin 0 dc {volts(vdd)} ac 0",
        "XBIAS vin 0 vin 0 vbp vbn ldo_bias",
        f".nodeset v(vbp)={volts(op['vbp'])} v(vbn)={volts(op['vbn'])}",
        f"VRAMP vin vramp dc {volts(vdd - op['vramp'])}",
        f"VREF vref 0 dc {volts(op['vref'])}",
        "",
        "* HELD NODES",
        f"VFB vfb 0 dc {volts(op['vfb'])} ac 0",
        f"VN1 n1 0 dc {volts(op['n1'])} ac 0",
        f"VGATE gate 0 dc {volts(op['gate'])} ac 0",
        f"VOUT vout 0 dc {volts(op['vout'])} ac 0",
        "INCC 0 ncout dc 0 ac 0",
        "",
        "* BLOCKS",
        "XEA vin 0 vbp vbn vin 0 vin vref vfb vramp n1 gate ldo_ea",
        "XNCC vin 0 vin 0 vin 0 gate ncout ldo_ncc",
        "XAS vin 0 vbp vbn vin 0 vin 0 vout n1 gate ldo_assist",
        "XPASS vin gate vout vin ldo_pass",
        "XCW1 vfb 0 cparasitic c=6.4f",
        "",
        "* DIVIDER",
        f"VDIV vdiv 0 dc {volts(op['vout'])} ac 0",
        f"VTAP tap 0 dc {volts(op['vfb'])} ac 0",
        "XDIV vdiv tap 0 ldo_div",
        "",
        "* CM AND CN",
        "VCM cm 0 dc 0 ac 1",
        f"XCM cm 0 cap_cmim w={mims['cm'][0]:.4g}u l={mims['cm'][1]:.4g}u",
        "VCN cn 0 dc 0 ac 1",
        f"XCN cn 0 cap_cmim w={mims['cn'][0]:.4g}u l={mims['cn'][1]:.4g}u",
        "",
        "* NOISE",
        "* The currents into the held n1 and gate, as voltages, so that .noise can read them.",
        "HN1 n1_noise 0 VN1 1",
        "HGATE gate_noise 0 VGATE 1",
        "",
        "* WIRING OF THE DRAWN CORE",
    ]
    lines += [f"CW{index} {a} {b} {farad:.6g}" for index, (a, b, farad) in enumerate(capacitors)]
    lines += ["", ".control", "op",
              "let vbp_v = v(vbp)", 'echo "vbp_v = $&vbp_v"', "let vbn_v = v(vbn)", 'echo "vbn_v = $&vbn_v"',
              f"alter vfb dc = {volts(op['vref'])}", "op",
              "let i_n1_ref = i(vn1)", 'echo "i_n1_ref = $&i_n1_ref"',
              f"alter vfb dc = {volts(op['vfb'])}"]
    for run, sources in RUNS.items():
        lines += [f"alter {source} acmag=1" for source in sources]
        lines += ["ac dec 20 100 100meg", f"wrdata ac_{run}.txt {' '.join(VECTORS)}"]
        lines += [f"alter {source} acmag=0" for source in sources]
    lines += ["alter vfb acmag=1", "noise v(n1_noise) vfb dec 10 10 1meg", "setplot previous",
              "wrdata noise_ea.txt inoise_spectrum", "alter vfb acmag=0",
              "alter vgate acmag=1", "noise v(gate_noise) vgate dec 10 10 1meg", "setplot previous",
              "wrdata noise_gate.txt onoise_spectrum", ".endc", ".end", ""]
    return "\n".join(lines)


def admittances(folder):
    """Y[node][driven] = -i(V node) / v(driven), and the NCC's open-circuit outputs, over frequency."""
    columns = {}
    freq = None
    for run in RUNS:
        run_freq, vectors = read_wrdata(Path(folder) / f"ac_{run}.txt", len(VECTORS))
        if freq is None:
            freq = run_freq
        elif len(run_freq) != len(freq) or not np.allclose(run_freq, freq, rtol=1e-9):
            raise MeasurementError(f"ac_{run}.txt has another frequency sweep")
        columns[run] = dict(zip(VECTORS, vectors))
    return freq, columns


def at(freq, values, target):
    """Value at target Hz, linear in log f between the two nearest points."""
    if not freq[0] <= target <= freq[-1]:
        raise MeasurementError(f"{target:g} Hz lies outside the sweep {freq[0]:g} to {freq[-1]:g} Hz")
    log_f = np.log(freq)
    return complex(np.interp(np.log(target), log_f, values.real) + 1j * np.interp(np.log(target), log_f, values.imag))


def capacitance(freq, y, target=CAP_HZ):
    return at(freq, y, target).imag / (2 * np.pi * target)


def fit_lag(freq, y, band, poles, zeros, y0=None, iterations=6):
    """y0, zeros and poles (Hz) of y0 (1 + s/wz1) ... / ((1 + s/wp1) ...) fitted to y in band.

    Levy's linear fit, reweighted by the last denominator (Sanathanan and Koerner). y0 is
    fitted too unless it is given. A zero or pole more than ten times above the band is left
    out, since the data cannot place it (it moves the phase in the band by under 6 deg).
    Complex zeros and complex or right half-plane poles inside that range fail.
    """
    pick = (freq >= band[0]) & (freq <= band[1])
    if pick.sum() < 2 * (poles + zeros + 1):
        raise MeasurementError(f"too few points between {band[0]:g} and {band[1]:g} Hz for the fit")
    s = 2j * np.pi * freq[pick]
    data = y[pick]
    denominator = np.ones_like(s)
    for _ in range(iterations):
        weight = 1 / np.abs(data * denominator)
        columns = [np.ones_like(s)] if y0 is None else []
        columns += [s ** power * (1 if y0 is None else y0) for power in range(1, zeros + 1)]
        columns += [-data * s ** power for power in range(1, poles + 1)]
        matrix = np.stack(columns, axis=1) * weight[:, None]
        target = (data - (0 if y0 is None else y0)) * weight
        solution, *_ = np.linalg.lstsq(np.concatenate([matrix.real, matrix.imag]),
                                       np.concatenate([target.real, target.imag]), rcond=None)
        gain = solution[0] if y0 is None else y0
        scale = 1 if y0 is not None else gain
        numerator = np.r_[1, solution[len(solution) - poles - zeros:len(solution) - poles] / scale]
        denominator_coefficients = np.r_[1, solution[len(solution) - poles:]]
        denominator = np.polyval(denominator_coefficients[::-1], s)

    def real_roots(coefficients, kind):
        roots = np.roots(coefficients[::-1]) if len(coefficients) > 1 else np.array([])
        roots = roots[np.abs(roots) <= 2 * np.pi * 10 * band[1]]
        if np.any(np.abs(roots.imag) > 1e-6 * np.abs(roots)):
            raise MeasurementError(f"the {kind} of the lag fit are complex: {roots / (2 * np.pi)} Hz")
        return sorted(float(-root.real / (2 * np.pi)) for root in roots)

    pole_list = real_roots(denominator_coefficients, "poles")
    if any(pole <= 0 for pole in pole_list):
        raise MeasurementError(f"the lag fit put a pole in the right half-plane: {pole_list} Hz")
    return float(gain), real_roots(numerator, "zeros"), pole_list


def parameters(folder, op, currents, wiring, env):
    freq, runs = admittances(folder)

    def y(node_vector, run):
        return -runs[run][node_vector]

    def low(values):
        return at(freq, values, LOW_HZ).real

    stage1 = y("i(vn1)", "vfb")
    stage2 = y("i(vgate)", "n1")
    gm1 = -low(stage1)
    _, stage1_zeros, stage1_poles = fit_lag(freq, stage1, *LAGS["stage1"], y0=-gm1)
    _, stage2_zeros, stage2_poles = fit_lag(freq, stage2, *LAGS["stage2"], y0=low(stage2))

    c_gd = -capacitance(freq, y("i(vgate)", "vout"))
    open_gain = runs["gate"]["v(ncout)"]
    output_impedance = runs["ncc"]["v(ncout)"]
    ncc_transadmittance = open_gain / output_impedance
    ncc_gm, ncc_zeros, ncc_poles = fit_lag(freq, ncc_transadmittance, *LAGS["ncc"])
    output_admittance = at(freq, 1 / output_impedance, NCC_HZ)

    divider_out = y("i(vtap)", "vout")
    divider_tap = y("i(vtap)", "vfb")
    r_top = -1 / low(divider_out)
    c_ff = -capacitance(freq, divider_out)

    noise_freq, (ea_density,) = read_wrdata(Path(folder) / "noise_ea.txt", 1, real=True)
    gate_freq, (gate_density,) = read_wrdata(Path(folder) / "noise_gate.txt", 1, real=True)
    if len(gate_freq) != len(noise_freq) or not np.allclose(gate_freq, noise_freq, rtol=1e-9):
        raise MeasurementError("the two noise runs have different sweeps")

    return ldo_model.Parameters(
        corner=env["corner"], vdd=env["vdd"], temp_c=env["temp"], iload=env["iload"],
        gm1=gm1, stage1_zeros_hz=stage1_zeros, stage1_poles_hz=stage1_poles,
        g1=low(y("i(vn1)", "n1")), c_n1=capacitance(freq, y("i(vn1)", "n1")),
        c_fb=capacitance(freq, y("i(vfb)", "vfb")),
        offset_v=-currents["i_n1_ref"] / gm1, vref=op["vref"],
        gm2=-low(stage2), stage2_zeros_hz=stage2_zeros, stage2_poles_hz=stage2_poles,
        g_gate=low(y("i(vgate)", "gate")), c_gate=capacitance(freq, y("i(vgate)", "gate")) - c_gd,
        gm_pass=low(y("i(vout)", "gate")), g_pass=low(y("i(vout)", "vout")), c_gd=c_gd,
        c_drain=capacitance(freq, y("i(vout)", "vout")) - c_gd,
        ncc_gm=ncc_gm, ncc_zeros_hz=ncc_zeros, ncc_poles_hz=ncc_poles,
        ncc_r_out=1 / output_admittance.real, ncc_c_out=output_admittance.imag / (2 * np.pi * NCC_HZ),
        ncc_k=abs(at(freq, open_gain, NCC_HZ)),
        cm=capacitance(freq, y("i(vcm)", "vin")), cn=capacitance(freq, y("i(vcn)", "vin")), c_load=C_LOAD,
        r_top=r_top, r_bottom=1 / (low(divider_tap) - 1 / r_top), c_ff=c_ff,
        c_tap=capacitance(freq, divider_tap) - c_ff,
        c_div_out=capacitance(freq, y("i(vdiv)", "vout")) - c_ff,
        vin_n1_g=low(y("i(vn1)", "vin")), vin_n1_c=capacitance(freq, y("i(vn1)", "vin")),
        vin_gate_g=low(y("i(vgate)", "vin")), vin_gate_c=capacitance(freq, y("i(vgate)", "vin")),
        vin_out_g=low(y("i(vout)", "vin")), vin_out_c=capacitance(freq, y("i(vout)", "vin")),
        noise_hz=[float(value) for value in noise_freq],
        ea_noise_v2=[float(value) ** 2 for value in ea_density],
        gate_noise_a2=[float(value) ** 2 for value in gate_density],
        wiring=wiring,
    )


# BENCH

def environment():
    env = {}
    for key, name, kind in (("corner", "SIGNOFF_CORNER", str), ("vdd", "SIGNOFF_VDD", float),
                            ("temp", "SIGNOFF_TEMP", float), ("iload", "SIGNOFF_ILOAD", float),
                            ("dir", "SIGNOFF_DIR", Path), ("header", "SIGNOFF_HEADER", Path),
                            ("netlist", "SIGNOFF_NETLIST", Path)):
        text = os.environ.get(name)
        if not text:
            raise MeasurementError(f"{name} is not set")
        try:
            env[key] = kind(text)
        except ValueError:
            raise MeasurementError(f"{name} is not a {kind.__name__}: {text}") from None
    return env


def run(env):
    work = env["dir"]
    netlist_text = env["netlist"].read_text()
    wiring, mims = core_capacitors(netlist_text)
    model_wiring, deck_capacitors = split_wiring(wiring)

    loop_values, measured = transistor_loop(work / "loop", env["header"], env["netlist"])
    op = {name: loop_values[f"op_{name}"] for name in probe_names()}

    deck = block_deck(env["header"], env["netlist"], env["vdd"], op, compensation(mims), deck_capacitors)
    stdout = run_ngspice(deck, work / "blocks", "blocks.sp")
    currents = echoed(stdout, ["vbp_v", "vbn_v", "i_n1_ref"])
    for name in ("vbp", "vbn"):
        if abs(currents[f"{name}_v"] - op[name]) > BIAS_TOLERANCE_V:
            raise MeasurementError(f"ldo_bias settled at {name} = {currents[f'{name}_v']:.4f} V in the block deck, "
                                   f"against {op[name]:.4f} V in the loop")
    params = parameters(work / "blocks", op, currents, model_wiring, env)
    ldo_model.save(params, work / PARAMS_FILE)

    predicted = ldo_model.figures(ldo_model.load(work / PARAMS_FILE))
    transistors = {
        "ugf_mhz": measured.ugf / 1e6,
        "pm_deg": measured.pm_deg,
        "q": tian.closed_loop_q(measured.freq, measured.loop),
        "dc_gain_db": measured.dc_gain_db,
        "vout_mv": loop_values["vout_mv"],
        "noise_uvrms": loop_values["noise_uvrms"],
    }
    lines = [("ugf_err_pct", abs(predicted["ugf_mhz"] / transistors["ugf_mhz"] - 1) * 100)]
    for name, value in transistors.items():
        lines += [(f"{name}_model", predicted[name]), (name, value)]
    psrr = ldo_model.psrr_db(params, np.array(PSRR_READ_HZ))
    for name, model_db in zip(PSRR_NAMES, psrr):
        lines += [(f"psrr_{name}_db_model", model_db), (f"psrr_{name}_db", loop_values[f"psrr_{name}_db"])]
    lines += [(f"{name}_model", predicted[name]) for name in ("output_pole_mhz", "gate_pole_mhz", "a2")]
    lines += [("ncc_k", params.ncc_k), ("extracted", float(extracted(netlist_text)))]
    return lines


def main():
    try:
        lines = run(environment())
    except (MeasurementError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in lines:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
