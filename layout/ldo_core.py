import json
import os
import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import gdstk

import kit

ROOT = Path(__file__).resolve().parent.parent
CELLS = [ROOT / "cells" / f"{name}.spice" for name in ("ldo_core", "ldo_ea", "ldo_ncc")]
BUILD = ROOT / "build" / "layout"
GRID = 0.005

# KIT LAYERS
LAYER = kit.layers()
ACTIV = LAYER["Activ.drawing"]
POLY = LAYER["GatPoly.drawing"]
CONT = LAYER["Cont.drawing"]
NWELL = LAYER["NWell.drawing"]
PSD = LAYER["pSD.drawing"]
THICK_OXIDE = LAYER["ThickGateOx.drawing"]
METAL1, VIA1 = LAYER["Metal1.drawing"], LAYER["Via1.drawing"]
METAL2, VIA2 = LAYER["Metal2.drawing"], LAYER["Via2.drawing"]
METAL3, VIA3 = LAYER["Metal3.drawing"], LAYER["Via3.drawing"]
METAL4, VIA4 = LAYER["Metal4.drawing"], LAYER["Via4.drawing"]
METAL5, TOPVIA1 = LAYER["Metal5.drawing"], LAYER["TopVia1.drawing"]
TOPMETAL1 = LAYER["TopMetal1.drawing"]
MIM = LAYER["MIM.drawing"]
PIN3 = LAYER["Metal3.pin"]

# WIRING PITCHES
TRACK = 0.6            # Metal2 tracks in a channel, Metal3 trunks in the spine
PLATE_TRACK = 1.6      # Metal4 tracks under the MIM capacitors, wide apart for the NCC input and output
WIRE = 0.3             # Metal2 and Metal3 wire width
STUB = 0.16            # Metal1 drop from a stripe or a gate contact
VIA = 0.19             # Via1 to Via4
PAD = 0.29             # Metal1 landing under a Via1
UNIT_GAP = 0.6         # Activ to Activ between units of a row
WELL_GAP = 5.2         # Activ to Activ between wells of a row, 2 um of PWell between them (NW.b1)
ROW_GAP = 1.6          # last track of a row to the next row's tie strip
RING_GAP = 0.4         # Activ gap at the corners of the tie ring


# DEVICE ROWS
# Rows are listed from the bottom up. In a pattern, a capital letter is one finger of the device that
# the row's letters name, D is a dummy finger of its neighbour's size, a group in brackets repeats until
# every finger of its letters is placed, and a device named in full is drawn whole, fingers side by side.
# Well is the NWell net of a PMOS row, None for NMOS; dummies are tied to it or to vss. A bar splits a
# PMOS row into wells of their own, each with its own tie, and the well names one net for each part.
# Rows with share = N each hold 1/N of their letters' fingers.
@dataclass
class Row:
    block: str
    name: str
    well: str | None
    pattern: str
    letters: dict = field(default_factory=dict)
    share: int = 1

    @property
    def rails(self):
        rails = self.well.split("|") if self.well else ["vss"]
        if len(rails) != self.pattern.count("|") + 1:
            raise SystemExit(f"row {self.name}: {len(rails)} wells for {self.pattern.count('|') + 1} parts")
        return [rail.strip() for rail in rails]


# FLOOR PLAN
# Two columns with the Metal3 spine between them. Each column's MIM capacitors sit right above its
# rows, so the NCC amplifier row meets CC and CN, and the stage-1 output row meets Cm. The rows of the
# right column start at the spine, so XMBM and XMPC stand first in theirs to keep n1 short.
BOOST_SINKS = {"L": "XMSLB", "R": "XMSRB"}
NCC_TAIL = {"T": "XMTL", "N": "XMN2", "M": "XMN1"}
LEFT_ROWS = [
    Row("xea", "ea_boost_sinks_1", None, "D [L R R L] D", BOOST_SINKS, share=4),
    Row("xea", "ea_boost_sinks_2", None, "D [R L L R] D", BOOST_SINKS, share=4),
    Row("xea", "ea_boost_sinks_3", None, "D R L XMSDB L R D", BOOST_SINKS, share=4),
    Row("xea", "ea_boost_sinks_4", None, "D [L R R L] D", BOOST_SINKS, share=4),
    Row("xea", "ea_sinks", None, "D L R XMSD R L D", {"L": "XMSL", "R": "XMSR"}),
    Row("xncc", "ncc_tail_1", None, "XMS1 XMS3 XMS4 XMD2 D [T N T T M T T M T T N T] D", NCC_TAIL, share=2),
    Row("xncc", "ncc_tail_2", None, "XMV1 D [T N T T M T T M T T N T] D", NCC_TAIL, share=2),
    Row("xncc", "ncc_bias", "vin | xncc_ps", "XMP1 XMV0 XMKB XMD1 | XMP2"),
    Row("xncc", "ncc_load", "vin", "XMS2 XMR1 XMR2 XMR3 XML1 XML2 XML3 XMD3 XMH2"),
    Row("xncc", "ncc_pair", None, "D [A B B A] D XMH1 XMKD XMK", {"A": "XMA1", "B": "XMA2"}),
]
RIGHT_ROWS = [
    Row("xea", "ea_boost_tail", "vin", "XMTB XMT XMBT XMBS"),
    Row("xea", "ea_bias", "vin", "XMPU XMCB XMSB XMSBB"),
    Row("xea", "ea_pulldown", None, "D M M M XMBD M M M D XMPS2 XMPS1 XMPK XMBK", {"M": "XMBM"}),
    Row("xea", "ea_boost_pair", "n1 | xea_pa | vin | xea_bs", "XMPC | XMPB | XMPA | D [A B C C B A] D",
        {"A": "XMB1", "B": "XMB2", "C": "XMB3"}),
    Row("xea", "ea_nmos", None, "D [S N S] D XMSLS XMSRS XMCLB XMCL XMCD XMCN XMCR XMCRB",
        {"S": "XMNS", "N": "XMND"}),
    Row("xea", "ea_pair", "xea_ts", "D [A B C C B A] D", {"A": "XM1", "B": "XM2", "C": "XM3"}),
    Row("xea", "ea_pmos", "vin", "XMG XMR XMTS D [A B] D XMOFF XMPBU XMPBO XMCP", {"A": "XMMD", "B": "XMMO"}),
]

# MIM capacitors above each column, left to right. The schematic's first terminal is the top plate;
# the bottom plates (CC on nccin, Cm on VOUT, CN on the gate) face the low-impedance sides.
LEFT_MIMS = ["xncc/XCC", "XCN"]
RIGHT_MIMS = ["XCM"]


def snap(value):
    return round(value / GRID) * GRID


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=layer[0], datatype=layer[1]))


def via(cell, layer, x, y, size=VIA):
    box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


# NETLIST
@dataclass
class Device:
    name: str
    model: str
    nets: list
    params: dict


def value_um(text):
    scale = {"u": 1.0, "n": 1e-3, "p": 1e-6, "m": 1e3}
    match = re.fullmatch(r"([0-9.eE+-]+)([unpm]?)", text)
    if not match:
        raise SystemExit(f"unreadable size {text}")
    return float(match.group(1)) * scale.get(match.group(2), 1e6)


def read_subcircuits(paths):
    subcircuits, current = {}, None
    for path in paths:
        text = re.sub(r"\n\+", " ", path.read_text())
        for raw in text.splitlines():
            line = raw.split("$")[0].strip()
            if not line or line.startswith("*"):
                continue
            words = line.split()
            if words[0].lower() == ".subckt":
                current = words[1]
                subcircuits[current] = (words[2:], [])
            elif words[0].lower() == ".ends":
                current = None
            elif current and words[0][0] in "Xx":
                params = dict(word.split("=", 1) for word in words if "=" in word)
                nodes = [word for word in words[1:] if "=" not in word]
                if "m" in params:
                    raise SystemExit(f"{path.name}: {words[0]} has m=, which the rows do not draw")
                subcircuits[current][1].append(Device(words[0], nodes[-1], nodes[:-1], params))
            elif current:
                raise SystemExit(f"{path.name}: unexpected line: {raw}")
    return subcircuits


def flatten(subcircuits, top):
    """Devices of the top cell keyed by 'XNAME' or 'xblock/XNAME', nets named as in the extraction."""
    devices = {}
    ports, instances = subcircuits[top]
    for instance in instances:
        if instance.model in subcircuits:
            inner_ports, inner = subcircuits[instance.model]
            prefix = instance.name.lower()
            mapping = dict(zip(inner_ports, instance.nets))
            for device in inner:
                nets = [mapping.get(net, f"{prefix}_{net}") for net in device.nets]
                devices[f"{prefix}/{device.name}"] = Device(device.name, device.model, nets, device.params)
        else:
            devices[instance.name] = instance
    return ports, devices


# PCELLS
@dataclass
class Pcell:
    name: str
    cell: gdstk.Cell
    active: tuple        # x0, y0, x1, y1
    stripes: list        # Metal1 source and drain stripes, left to right, as (x0, x1, y_top)
    gates: list          # GatPoly fingers as (x0, x1, y_bottom)
    bbox: tuple

    @property
    def active_width(self):
        return self.active[2] - self.active[0]


def pcell_name(kind, params):
    text = "_".join(f"{key}{value}" for key, value in params.items())
    return f"{kind}_{text}".replace(".", "p")


def generate_pcells(requests):
    folder = BUILD / "pcells"
    folder.mkdir(parents=True, exist_ok=True)
    jobs = [{"name": name, "pcell": kind, "params": params, "out": str(folder / f"{name}.gds")}
            for name, (kind, params) in requests.items() if not (folder / f"{name}.gds").exists()]
    if jobs:
        job_file = folder / "jobs.json"
        job_file.write_text(json.dumps(jobs, indent=1))
        environment = dict(os.environ, KLAYOUT_PATH=str(kit.klayout_tech()))
        subprocess.run(["klayout", "-zz", "-r", str(Path(__file__).parent / "pcells.py"),
                        "-rd", f"jobs={job_file}"], check=True, env=environment)
    pcells = {}
    for name in requests:
        library = gdstk.read_gds(folder / f"{name}.gds")
        cell = next(cell for cell in library.cells if cell.name == name)
        pcells[name] = describe(name, cell)
    return pcells


def rects(cell, layer):
    return [polygon.bounding_box() for polygon in cell.polygons
            if (polygon.layer, polygon.datatype) == layer]


def describe(name, cell):
    active = rects(cell, ACTIV) or rects(cell, MIM)
    (bx0, by0), (bx1, by1) = cell.bounding_box()
    if not active:
        return Pcell(name, cell, None, [], [], (bx0, by0, bx1, by1))
    x0 = min(r[0][0] for r in active)
    y0 = min(r[0][1] for r in active)
    x1 = max(r[1][0] for r in active)
    y1 = max(r[1][1] for r in active)
    stripes = sorted((r[0][0], r[1][0], r[1][1]) for r in rects(cell, METAL1))
    gates = sorted((r[0][0], r[1][0], r[0][1]) for r in rects(cell, POLY))
    return Pcell(name, cell, (x0, y0, x1, y1), stripes, gates, (bx0, by0, bx1, by1))


# UNITS OF A ROW
@dataclass
class Unit:
    device: str          # key of the device, or 'dummy'
    pcell: str
    stripe_nets: list
    gate_net: str
    part: int = 0        # well of the row


def mos_kind(model):
    kinds = {"sg13_hv_nmos": "nmosHV", "sg13_hv_pmos": "pmosHV"}
    if model not in kinds:
        raise SystemExit(f"no PCell for model {model}")
    return kinds[model]


def mos_params(w, l, ng):
    return {"w": f"{w:g}u", "l": f"{l:g}u", "ng": str(ng)}


def expand(row, devices):
    """The row's pattern as a list of tokens with its groups repeated."""
    fingers = {}
    for letter, name in row.letters.items():
        count = int(devices[f"{row.block}/{name}"].params["ng"])
        if count % row.share:
            raise SystemExit(f"row {row.name}: {name} has {count} fingers, not a multiple of {row.share}")
        fingers[letter] = count // row.share
    tokens = []
    for group, plain in re.findall(r"\[([^\]]*)\]|(\S+)", row.pattern):
        if group:
            letters = group.split()
            repeats = {fingers[letter] // letters.count(letter) for letter in set(letters)}
            if len(repeats) != 1 or any(fingers[l] % letters.count(l) for l in set(letters)):
                raise SystemExit(f"row {row.name}: finger counts {fingers} do not fit the group [{group}]")
            tokens += letters * repeats.pop()
        else:
            tokens.append(plain)
    tokens = [token for word in tokens for token in re.split(r"(\|)", word) if token]
    for letter, count in fingers.items():
        if tokens.count(letter) != count:
            raise SystemExit(f"row {row.name}: {row.letters[letter]} has {count} fingers, the pattern "
                             f"{tokens.count(letter)}")
    return tokens


def row_units(row, devices, requests):
    tokens = expand(row, devices)
    units, sizes, parts = [], [], []
    kind = "pmosHV" if row.well else "nmosHV"
    rails = row.rails
    part = 0
    for token in tokens:
        if token == "|":
            part += 1
            continue
        rail = rails[part]
        parts.append(part)
        if token == "D":
            units.append(None)
            sizes.append(None)
            continue
        name = row.letters.get(token, token)
        key = f"{row.block}/{name}"
        if key not in devices:
            raise SystemExit(f"row {row.name}: no device {key}")
        device = devices[key]
        d, g, s, b = device.nets
        if mos_kind(device.model) != kind or b != rail:
            raise SystemExit(f"row {row.name}: {name} ({device.model}, bulk {b}) does not fit a "
                             f"{kind} row on {rail}")
        w, l, ng = value_um(device.params["w"]), value_um(device.params["l"]), int(device.params["ng"])
        if token in row.letters:
            w, ng = w / ng, 1
        if abs(round(w / 0.01) * 0.01 - w) > 1e-6 or w < 0.3:
            raise SystemExit(f"row {row.name}: finger width {w} um of {name} draws a broken PCell")
        params = mos_params(round(w, 3), l, ng)
        pcell = pcell_name(kind, params)
        requests[pcell] = (kind, params)
        nets = [s if index % 2 == 0 else d for index in range(ng + 1)]
        units.append(Unit(key, pcell, nets, g, part))
        sizes.append(params if token in row.letters else None)
    for index, unit in enumerate(units):
        if unit is None:
            order = list(range(index + 1, len(units))) + list(range(index - 1, -1, -1))
            neighbour = next(sizes[j] for j in order if sizes[j] and parts[j] == parts[index])
            pcell = pcell_name(kind, neighbour)
            requests[pcell] = (kind, neighbour)
            rail = rails[parts[index]]
            units[index] = Unit("dummy", pcell, [rail] * (int(neighbour["ng"]) + 1), rail, parts[index])
    return units


def tie_params(length):
    return {"w": f"{length:g}u", "l": "1u"}


# CHANNELS
# Every row has a gate channel below it and a source-drain channel above it. A channel holds one
# Metal2 track for each net that drops into it; Metal1 stubs fall straight onto their own track.
@dataclass
class Channel:
    name: str
    nets: list = field(default_factory=list)
    stubs: list = field(default_factory=list)   # (net, x0, x1, y_from)
    y: dict = field(default_factory=dict)

    def drop(self, net, x0, x1, y_from):
        if net not in self.nets:
            self.nets.append(net)
        self.stubs.append((net, x0, x1, y_from))


def draw_stubs(top, channel):
    for net, x0, x1, y_from in channel.stubs:
        y = channel.y[net]
        middle = (x0 + x1) / 2
        box(top, METAL1, x0, min(y, y_from), x1, max(y, y_from))
        box(top, METAL1, middle - PAD / 2, y - PAD / 2, middle + PAD / 2, y + PAD / 2)
        via(top, VIA1, middle, y)


# DRAWING
@dataclass
class RowPlan:
    row: Row
    units: list
    placements: list = field(default_factory=list)   # (unit, pcell, x of the PCell origin in the row)
    width: float = 0.0
    parts: list = field(default_factory=list)        # (x0, x1) of each well's tie strip
    ties: list = field(default_factory=list)         # tie PCell of each part


def plan_row(row, units, pcells):
    plan = RowPlan(row, units)
    x = 2.0
    starts = [0.0]
    for index, unit in enumerate(units):
        pcell = pcells[unit.pcell]
        if index and unit.part != units[index - 1].part:
            x += WELL_GAP - UNIT_GAP
            plan.parts.append((starts[-1], x - WELL_GAP + 1.0))
            starts.append(x - 1.0)
        plan.placements.append((unit, pcell, x - pcell.active[0]))
        x += pcell.active[2] - pcell.active[0] + UNIT_GAP
    plan.width = x - UNIT_GAP + 1.5
    plan.parts.append((starts[-1], plan.width - 0.5))
    return plan


def draw_row(top, plan, pcells, x0, y):
    """Tie strip, gate channel, devices and source-drain channel of one row from (x0, y) up."""
    row = plan.row
    gate, drain = Channel(f"{row.name}_gate"), Channel(f"{row.name}_drain")
    for rail, (part_x0, _) in zip(row.rails, plan.parts):
        gate.drop(rail, x0 + part_x0 + 0.42, x0 + part_x0 + 0.58, y + 0.5)
    gate_nets = list(dict.fromkeys(row.rails + [unit.gate_net for unit in plan.units]))
    device_y = y + 1.9 + TRACK * (len(gate_nets) - 1) + 1.2
    device_top = device_y
    for unit, pcell, offset in plan.placements:
        x_origin, y_origin = x0 + offset, device_y - pcell.active[1]
        device_top = max(device_top, y_origin + pcell.active[3])
        top.add(gdstk.Reference(pcell.cell, (snap(x_origin), snap(y_origin))))
        if len(pcell.stripes) != len(unit.stripe_nets) or len(pcell.gates) != len(unit.stripe_nets) - 1:
            raise SystemExit(f"{pcell.name}: {len(pcell.stripes)} stripes, {len(pcell.gates)} gates")
        for (x_left, x_right, y_top), net in zip(pcell.stripes, unit.stripe_nets):
            drain.drop(net, x_origin + x_left, x_origin + x_right, y_origin + y_top - 0.1)
        for x_left, x_right, _ in pcell.gates:
            middle = x_origin + (x_left + x_right) / 2
            box(top, POLY, x_origin + x_left, device_y - 0.6, x_origin + x_right, device_y - 0.1)
            via(top, CONT, middle, device_y - 0.45, 0.16)
            box(top, METAL1, middle - 0.13, device_y - 0.58, middle + 0.13, device_y - 0.32)
            gate.drop(unit.gate_net, middle - STUB / 2, middle + STUB / 2, device_y - 0.45)
    for index, net in enumerate(gate.nets):
        gate.y[net] = y + 1.9 + TRACK * index
    for index, net in enumerate(drain.nets):
        drain.y[net] = device_top + 1.2 + TRACK * index

    for tie, (part_x0, _) in zip(plan.ties, plan.parts):
        top.add(gdstk.Reference(pcells[tie].cell, (snap(x0 + part_x0), snap(y))))
    first = plan.placements[0]
    last = plan.placements[-1]
    left = x0 + first[2] + first[1].bbox[0]
    right = x0 + last[2] + last[1].bbox[2]
    box(top, THICK_OXIDE, left, device_y - 1.0, right, device_top + 0.62)
    if row.well:
        box(top, PSD, left + 0.44, device_y - 0.7, right - 0.44, device_top + 0.4)
        for index, (part_x0, part_x1) in enumerate(plan.parts):
            part_right = x0 + part_x1 + 0.7 if index < len(plan.parts) - 1 else max(x0 + plan.width, right) + 0.2
            box(top, NWELL, x0 + part_x0 - 0.5, y - 0.5, part_right, device_top + 0.62)
    return [gate, drain], drain.y[drain.nets[-1]] + ROW_GAP + 1.0


def channel_nets(plan):
    gate = set(plan.row.rails) | {unit.gate_net for unit in plan.units}
    drain = {net for unit in plan.units for net in unit.stripe_nets}
    return [gate, drain]


@dataclass
class Mim:
    key: str
    pcell: Pcell
    x: float
    width: float
    top_net: str
    bottom_net: str
    y: float = 0.0


def draw_mims(top, columns, devices, pcells, y):
    """MIM capacitors in a row from y up, each column's from its own x, above one Metal4 channel
    that has a track for each plate."""
    channel = Channel("mim")
    mims = []
    for keys, x0 in columns:
        x = x0 + 2.0
        for key in keys:
            device = devices[key]
            pcell = pcells[pcell_name("cmim", mim_params(device))]
            mims.append(Mim(key, pcell, x, pcell.active_width, device.nets[0], device.nets[1]))
            channel.nets += [device.nets[0], device.nets[1]]
            x += pcell.active_width + 6.0
    for index, net in enumerate(channel.nets):
        channel.y[net] = y + 2.0 + PLATE_TRACK * index
    mim_y = y + 2.0 + PLATE_TRACK * len(channel.nets) + 3.0
    for mim in mims:
        top.add(gdstk.Reference(mim.pcell.cell, (snap(mim.x), snap(mim_y))))
        mim.y = mim_y
    return channel, mims


def mim_params(device):
    return {"w": f"{value_um(device.params['w']):g}u", "l": f"{value_um(device.params['l']):g}u"}


def wire_mim(top, mim, channel, trunk_x):
    plate_bottom = mim.y - 0.6

    # bottom plate: a Metal5 tab down to its Metal4 track
    x = mim.x + 1.5
    track = channel.y[mim.bottom_net]
    box(top, METAL5, x - 0.5, track - 0.3, x + 0.5, plate_bottom + 0.1)
    via(top, VIA4, x, track)
    metal4_to_trunk(top, x, track, trunk_x[mim.bottom_net])

    # top plate: TopMetal1 out over the plate's edge, TopVia1 onto a Metal5 island, Metal5 down
    x = mim.x + mim.width - 2.0
    island = plate_bottom - 2.1
    box(top, TOPMETAL1, x - 1.0, island - 0.7, x + 1.0, mim.y + 2.0)
    via(top, TOPVIA1, x, island, 0.42)
    track = channel.y[mim.top_net]
    box(top, METAL5, x - 0.5, track - 0.3, x + 0.5, island + 0.5)
    via(top, VIA4, x, track)
    metal4_to_trunk(top, x, track, trunk_x[mim.top_net])


def metal4_to_trunk(top, x, y, trunk):
    box(top, METAL4, min(x, trunk) - 0.3, y - 0.25, max(x, trunk) + 0.3, y + 0.25)
    via(top, VIA3, trunk, y)


def draw_tracks(top, channel, trunk_x, climb_x=None):
    """Metal2 tracks to the trunks. Tracks from the right column climb to Metal4 at climb_x before
    they cross the spine, so they never meet the left column's Metal2 there."""
    draw_stubs(top, channel)
    for net in channel.nets:
        y = channel.y[net]
        xs = [x for stub_net, x0, x1, _ in channel.stubs if stub_net == net for x in (x0, x1)]
        if net in trunk_x and climb_x is None:
            xs.append(trunk_x[net])
            via(top, VIA2, trunk_x[net], y)
        elif net in trunk_x:
            xs.append(climb_x)
            via(top, VIA2, climb_x, y)
            box(top, METAL3, climb_x - 0.25, y - WIRE / 2, climb_x + 0.25, y + WIRE / 2)
            via(top, VIA3, climb_x, y)
            box(top, METAL4, trunk_x[net] - 0.15, y - WIRE / 2, climb_x + 0.15, y + WIRE / 2)
            via(top, VIA3, trunk_x[net], y)
        box(top, METAL2, min(xs) - 0.15, y - WIRE / 2, max(xs) + 0.15, y + WIRE / 2)


def build():
    subcircuits = read_subcircuits(CELLS)
    ports, devices = flatten(subcircuits, "ldo_core")

    # PCELLS
    requests = {}
    columns = {side: [(row, row_units(row, devices, requests)) for row in rows]
               for side, rows in (("left", LEFT_ROWS), ("right", RIGHT_ROWS))}
    placed = {}
    for unit in (unit for rows in columns.values() for _, units in rows for unit in units):
        placed[unit.device] = placed.get(unit.device, 0) + len(unit.stripe_nets) - 1
    for key, device in devices.items():
        if device.model.startswith("sg13_hv") and placed.get(key) != int(device.params["ng"]):
            raise SystemExit(f"{key} has {device.params['ng']} fingers, the rows {placed.get(key, 0)}")
    caps = {key for key, device in devices.items() if device.model == "cap_cmim"}
    if caps != set(LEFT_MIMS + RIGHT_MIMS):
        raise SystemExit(f"MIM capacitors {sorted(caps)} against the floor plan's {LEFT_MIMS + RIGHT_MIMS}")
    for key in caps:
        requests[pcell_name("cmim", mim_params(devices[key]))] = ("cmim", mim_params(devices[key]))
    pcells = generate_pcells(requests)
    plans = {side: [plan_row(row, units, pcells) for row, units in rows] for side, rows in columns.items()}
    for plan in (plan for side in plans.values() for plan in side):
        kind = "ntap1" if plan.row.well else "ptap1"
        for part_x0, part_x1 in plan.parts:
            params = tie_params(snap(part_x1 - part_x0))
            plan.ties.append(pcell_name(kind, params))
            requests[plan.ties[-1]] = (kind, params)
    pcells = generate_pcells(requests)

    # SPINE
    # One vertical Metal3 trunk for each port and each net that joins two channels.
    count = {}
    for side in plans.values():
        for plan in side:
            for nets in channel_nets(plan):
                for net in nets:
                    count[net] = count.get(net, 0) + 1
    for key in caps:
        for net in devices[key].nets:
            count[net] = count.get(net, 0) + 1
    used = {net for device in devices.values() for net in device.nets}
    idle = [net for net in ports if net not in used]
    missing = [net for net in ports if net in used and net not in count]
    if missing:
        raise SystemExit(f"ports with no wire: {missing}")
    trunk_nets = ports + sorted(net for net, seen in count.items() if seen > 1 and net not in ports)
    left_width = max(plan.width for plan in plans["left"])
    left_width = max(left_width, 2.0 + sum(pcells[pcell_name("cmim", mim_params(devices[key]))].active_width + 6.0
                                            for key in LEFT_MIMS))
    spine_x = left_width + 1.5
    trunk_x = {net: spine_x + TRACK * index for index, net in enumerate(trunk_nets)}
    right_x = spine_x + TRACK * len(trunk_nets) + 1.5

    library = gdstk.Library("ldo_core", unit=1e-6, precision=1e-9)
    for pcell in pcells.values():
        library.add(pcell.cell)
    top = library.new_cell("ldo_core")

    # ROWS AND CAPACITORS
    channels, tops = {"left": [], "right": []}, []
    for side, x0 in (("left", 0.0), ("right", right_x)):
        y = 0.0
        for plan in plans[side]:
            row_channels, y = draw_row(top, plan, pcells, x0, y)
            channels[side] += row_channels
        tops.append(y)
    mim_channel, mims = draw_mims(top, [(LEFT_MIMS, 0.0), (RIGHT_MIMS, right_x)], devices, pcells, max(tops))

    # WIRES
    reach = {}
    for channel in channels["left"] + channels["right"] + [mim_channel]:
        for net in channel.nets:
            reach.setdefault(net, []).append(channel.y[net])
    for channel in channels["left"]:
        draw_tracks(top, channel, trunk_x)
    for channel in channels["right"]:
        draw_tracks(top, channel, trunk_x, right_x - 0.8)
    for mim in mims:
        wire_mim(top, mim, mim_channel, trunk_x)

    # A port that no device of the schematic uses still gets its pin, on a short trunk of its own,
    # so that the extraction keeps the schematic's port list.
    for net in idle:
        reach[net] = [0.0]
    for net, x in trunk_x.items():
        box(top, METAL3, x - WIRE / 2, min(reach[net]) - 1.5, x + WIRE / 2, max(reach[net]) + 0.3)

    # TIE RING
    (x_min, y_min), (x_max, y_max) = top.bounding_box()
    ring = (snap(x_min - 3.5), snap(y_min - 3.5), snap(x_max + 3.5), snap(y_max + 3.5))
    draw_ring(library, top, ring)
    vss_x = trunk_x["vss"]
    box(top, METAL3, vss_x - WIRE / 2, ring[1] + 0.2, vss_x + WIRE / 2, min(reach["vss"]))
    box(top, METAL2, vss_x - 0.25, ring[1] + 0.25, vss_x + 0.25, ring[1] + 0.75)
    via(top, VIA2, vss_x, ring[1] + 0.5)
    via(top, VIA1, vss_x, ring[1] + 0.5)

    # LABELS
    for net in ports:
        x, y = trunk_x[net], min(reach[net]) - 1.0
        box(top, PIN3, x - WIRE / 2, y - 0.4, x + WIRE / 2, y + 0.4)
        top.add(gdstk.Label(net, (snap(x), snap(y)), layer=PIN3[0], texttype=PIN3[1]))

    return library


def draw_ring(library, top, ring):
    """Four ptap1 strips. The side strips stop short of the others, since the kit fills each strip
    with contacts to its edges; Metal1 joins them at the corners."""
    x0, y0, x1, y1 = ring
    side = y1 - y0 - 2 * (1.0 + RING_GAP)
    strips = [((x0, y0), {"w": f"{x1 - x0:g}u", "l": "1u"}), ((x0, y1 - 1.0), {"w": f"{x1 - x0:g}u", "l": "1u"}),
              ((x0, y0 + 1.0 + RING_GAP), {"w": "1u", "l": f"{side:g}u"}),
              ((x1 - 1.0, y0 + 1.0 + RING_GAP), {"w": "1u", "l": f"{side:g}u"})]
    requests = {pcell_name("ptap1", params): ("ptap1", params) for _, params in strips}
    pcells = generate_pcells(requests)
    for origin, params in strips:
        cell = pcells[pcell_name("ptap1", params)].cell
        if cell.name not in [known.name for known in library.cells]:
            library.add(cell)
        top.add(gdstk.Reference(cell, origin))
    for x in (x0, x1 - 1.0):
        box(top, METAL1, x + 0.08, y0 + 0.08, x + 0.92, y0 + 1.0 + RING_GAP + 0.5)
        box(top, METAL1, x + 0.08, y1 - 1.0 - RING_GAP - 0.5, x + 0.92, y1 - 0.08)


def main():
    library = build()
    BUILD.mkdir(parents=True, exist_ok=True)
    out = BUILD / "ldo_core.gds"
    library.write_gds(out)
    print(f"wrote {out}")


if __name__ == "__main__":
    main()
