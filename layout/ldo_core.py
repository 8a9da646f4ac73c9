import json
import os
import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import gdstk

import kit

ROOT = Path(__file__).resolve().parent.parent
CELLS = [ROOT / "cells" / f"{name}.spice" for name in ("ldo_core", "ldo_ea", "ldo_ncc", "ldo_assist")]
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
TOPMETAL1, TOPVIA2 = LAYER["TopMetal1.drawing"], LAYER["TopVia2.drawing"]
TOPMETAL2 = LAYER["TopMetal2.drawing"]
MIM = LAYER["MIM.drawing"]
PIN3 = LAYER["Metal3.pin"]

# WIRING
WIRE = 0.3             # Metal2 tracks, Metal3 trunks and jumpers
SUPPLY_WIRE = 0.5      # vin and vss tracks
SUPPLY_TRUNK = 2.0     # vin trunk and the spine's two outer vss trunks
GAP = 0.3              # between tracks or trunks
WIDE_GAP = 0.4         # beside a line wider than 0.39 um, 0.16 um above the wide-line rule
STUB = 0.16            # Metal1 drop from a stripe or a gate contact
VIA = 0.19             # Via1 to Via4
VIA_SPACE = 0.22
PAD = 0.29             # Metal1 landing under a Via1
UNIT_GAP = 0.6         # Activ to Activ between units of a row
WELL_GAP = 5.2         # Activ to Activ between wells of a row, 2 um of PWell between them (NW.b1)
ROW_GAP = 1.6          # last track of a row to the next row's tie strip
RING_GAP = 0.4         # Activ gap at the corners of the tie ring
RING_MARGIN = 3.5      # drawn core to the tie ring

# High-impedance nets, the assist's sense nodes among them, and the nets that switch at the end of
# the boost or carry references. No track or trunk of the one kind lies next to one of the other:
# a vss shield goes between.
QUIET = {"n1", "xea_d1", "vfb", "xncc_ni", "xas_fs", "xas_rs", "xas_k"}
NOISY = {"ncg", "ncgb", "xea_pb", "xea_vcnb", "en", "enb", "vref", "vramp"}
SUPPLIES = {"vin", "vss"}


# DEVICE ROWS
# Rows are listed from the bottom up. In a pattern, a letter is one finger of the device that the
# row's letters name, D is a dummy finger of the nearest lettered finger's size (of the nearest
# device's finger where the well has no letters), a group in brackets repeats until every finger
# of its letters is placed, and a device named in full is drawn whole, fingers side by side. Well
# is the NWell net of a PMOS row, None for NMOS; dummies are tied to it or to vss. A bar splits a
# PMOS row into wells of their own, each with its own tie, and the well names one net for each
# part. Rows with share = N each hold 1/N of their letters' fingers.
# Gate and drain list the Metal2 tracks of the channels below and above the devices, bottom up;
# vss may stand more than once, as a shield. A jumper joins a net's two tracks in Metal3 in the
# well gap before the part it names, or past the row's last device where it names the number of
# parts, so that the net needs no trunk, or so that only its source-drain track runs to the spine.
@dataclass
class Row:
    block: str
    name: str
    well: str | None
    pattern: str
    gate: str
    drain: str
    letters: dict = field(default_factory=dict)
    share: int = 1
    jumpers: dict = field(default_factory=dict)

    @property
    def rails(self):
        rails = self.well.split("|") if self.well else ["vss"]
        if len(rails) != self.pattern.count("|") + 1:
            raise SystemExit(f"row {self.name}: {len(rails)} wells for {self.pattern.count('|') + 1} parts")
        return [rail.strip() for rail in rails]


# FLOOR PLAN
# Two columns with the Metal3 spine between them. Each column's MIM capacitors sit right above its
# rows, so the NCC amplifier row meets CC and CN. The right column starts with the two input
# pairs, so that vfb, vref and vramp run short from the lower edge, and ends with the rows on n1
# and the assist's two rows on k, under Cm and XCK. Its rows start at the spine.
BOOST_SINKS = {"L": "XMSLB", "R": "XMSRB"}
NCC_TAIL = {"T": "XMTL", "N": "XMN2", "M": "XMN1"}
NCC_TRIODES = {"R": "XMR1", "S": "XMR2", "T": "XMR3", "L": "XML1", "M": "XML2", "N": "XML3"}
ASSIST_FALL = {"O": "XMFO", "G": "XMFG"}
ASSIST_RISE = {"O": "XMRO", "G": "XMRG", "M": "XMFM"}
LEFT_ROWS = [
    Row("xea", "ea_boost_sinks_1", None, "D [L R R L] D", "vss xea_vsb", "vss xea_flb xea_frb",
        BOOST_SINKS, share=4),
    Row("xea", "ea_boost_sinks_2", None, "D [R L L R] D", "vss xea_vsb", "vss xea_flb xea_frb",
        BOOST_SINKS, share=4),
    Row("xea", "ea_boost_sinks_3", None, "D R L XMSDB L R D", "vss xea_vsb", "vss xea_vsb xea_flb xea_frb",
        BOOST_SINKS, share=4),
    Row("xea", "ea_boost_sinks_4", None, "D [L R R L] D", "vss xea_vsb", "vss xea_flb xea_frb",
        BOOST_SINKS, share=4),
    Row("xea", "ea_sinks", None, "D L R XMSD R L D", "vss xea_vs", "vss xea_vs xea_fl xea_fr",
        {"L": "XMSL", "R": "XMSR"}),
    Row("xncc", "ncc_tail_1", None, "XMS1 XMS3 XMS4 XMD2 D [T N T T M T T M T T N T] D",
        "vss enb xncc_kick xncc_n2", "vss xncc_kick xncc_p1 xncc_n2 xncc_tail", NCC_TAIL, share=2),
    Row("xncc", "ncc_tail_2", None, "XMV1 D [T N T T M T T M T T N T] D",
        "vss xncc_vcm xncc_n2", "vss xncc_vcm xncc_p1 xncc_n2 xncc_tail", NCC_TAIL, share=2),
    Row("xncc", "ncc_bias", "vin | xncc_ps | vin | xncc_ps", "XMV0 XMKB XMD1 | P P | XMP1 | P P",
        "vin en xncc_ps xncc_p1", "vin xncc_vcm xncc_kg xncc_p1 xncc_ps xncc_n2", {"P": "XMP2"}),
    Row("xncc", "ncc_load", "vin", "XMS2 D R L M D S T N D XMD3 XMH2",
        "vin enb en ncg", "xncc_kick xncc_ps xncc_r1 xncc_r2 xncc_l1 xncc_l2 vin ncout xncc_vcm xncc_ni",
        NCC_TRIODES),
    Row("xncc", "ncc_pair", None, "XMKD XMK XMH1 D [A B B A] D",
        "vss ncgb vss xncc_kg xncc_vcm xncc_ni", "vss xncc_tail ncout vin xncc_kg xncc_vcm xncc_ni",
        {"A": "XMA1", "B": "XMA2"}),
]
RIGHT_ROWS = [
    Row("xea", "ea_pair", "xea_ts", "D [A B C C B A] D", "xea_ts vref vramp vss vfb", "xea_ts xea_fl xea_fr",
        {"A": "XM1", "B": "XM2", "C": "XM3"}),
    Row("xea", "ea_boost_pair", "xea_bs | vin | xea_pa", "D [A B C C B A] D | XMPA | XMPB",
        "xea_bs vin xea_pa xea_pb vref vramp vss vfb", "vss xea_bs xea_bx vin xea_pa xea_pb",
        {"A": "XMB1", "B": "XMB2", "C": "XMB3"}, jumpers={"xea_pa": 2}),
    Row("xea", "ea_boost_tail", "vin", "XMTB XMT XMBT XMBS", "vin vbp vss", "vin xea_tb xea_ts xea_bt xea_bs"),
    Row("xea", "ea_bias", "vin", "XMPU XMCB XMSB XMSBB", "vin vbp", "vin gate xea_vcn xea_vs xea_vsb"),
    Row("xea", "ea_pulldown", None, "D M M M XMBD M M M D XMPS2 XMPS1 XMPK XMBK",
        "vss vbn xea_bx ncgb", "n1 vss xea_bx xea_pcs xea_pks xea_pb", {"M": "XMBM"}),
    Row("xea", "ea_nmos", None, "D [S N S] D XMSLS XMSRS XMCLB XMCL XMCD XMCN XMCR XMCRB",
        "vss ncg ncgb xea_vcnb xea_d2 xea_vcn",
        "xea_vcnb vss xea_vcn xea_fl xea_flb xea_fr xea_frb xea_d2 gate vss xea_d1 vss n1",
        {"S": "XMNS", "N": "XMND"}),
    Row("xea", "ea_pmos", "vin | n1", "XMR XMTS D [A B B A] D XMOFF XMPBU XMPBO XMCP XMG | XMPC",
        "vin ncgb ncg en xea_pb vss gate xea_d1 n1",
        "n1 vss xea_d1 vss xea_d2 gate vin xea_tb xea_ts xea_vcn xea_pcs vss xea_pb xea_vcnb",
        {"A": "XMMD", "B": "XMMO"}, jumpers={"n1": 2}),
    Row("xas", "assist_nmos", None, "XMFB XMFX D O G XMFN G O D XMRM XMRD XMRT XMFQ XMFC XMKN XMKHN",
        "enb ncg vss ncgb vss xas_rd vbn xas_fg", "xas_k vss gate xas_fg xas_rg xas_rd xas_fd vss xas_fs", ASSIST_FALL),
    Row("xas", "assist_pmos", "vin", "XMRB XMRX D G O G XMRP G O G D M XMFD M XMFT XMRC XMRQ XMKP XMKHP",
        "vin en ncgb ncg vss vbp xas_fd xas_rg", "xas_k vss gate xas_fg vin xas_rg xas_fd xas_rd vss xas_rs", ASSIST_RISE),
]

# RISERS
# The assist's inner nets stay off the spine. A riser is a Metal3 line over the named device of the
# named row, and it joins every track of its net in that column. These nodes swing on tens of
# nanoamps at the onset of an event, so their wiring adds directly to the assist's delay: each side's
# NMOS and PMOS devices stand one above the other, and the long bleeds stand at the spine's end of
# their rows with their drains toward the mirrors.
RISERS = [
    ("xas_rg", "assist_nmos", "XMRM"),
    ("xas_fg", "assist_nmos", "XMRD"),
    ("xas_rd", "assist_nmos", "XMRT"),
    ("xas_fd", "assist_pmos", "XMFT"),
]

# Trunks of the spine, left to right. The outer two carry the rows' vss. The NCC input stands next
# to the left one and the right column's quiet nets near the right one, so that their tracks
# cross few other trunks.
SPINE = ("vss xncc_ni xncc_vcm xncc_kg xncc_p1 xncc_n2 xncc_tail xncc_kick xncc_ps ncout nccin enb en ncgb ncg "
         "vbn vbp vin xea_vsb xea_vs xea_flb xea_frb xea_fl xea_fr xea_bs xea_bx xea_pcs xea_tb xea_ts xea_vcn "
         "xea_d2 gate vout xea_vcnb xea_pb vref vramp vss vfb xea_d1 vss xas_fs xas_rs vss "
         "n1 xas_k vss").split()

# Ports pinned on the upper edge, toward the pass device; the others leave at the lower edge, toward
# the bias, the divider and the enable latches.
TOP_PINS = {"vout", "gate", "nccin"}

# MIM capacitors in tiers above the columns' rows, each tier above a Metal4 channel of its own whose
# tracks are listed bottom up. A tier stands on its column's rows and on the shield frames of the
# tiers under it; its capacitors stand left to right from the column's left edge, and a higher tier
# of the left column may reach over the spine. The schematic's first terminal is the top plate; the
# bottom plates (CC on nccin, CN on the gate, Cm and the sense capacitors on VOUT, XCK on k) face the
# low-impedance sides.
MIM_TIERS = [
    ("left", ["xncc/XCC", "XCN"], "vss gate nccin ncout xncc_ni"),
    ("right", ["XCM", "xas/XCK"], "vss vout n1 xas_k"),
    ("left", ["xas/XCSF", "xas/XCSR"], "vss vout xas_fs xas_rs"),
]
MIM_GAP = 8.0          # between the plates of one tier, room for the shield frames
PLATE_TRACK = 1.6      # Metal4 tracks under the MIM capacitors


def snap(value):
    return round(value / GRID) * GRID


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=layer[0], datatype=layer[1]))


def via(cell, layer, x, y, size=VIA):
    box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def via_array(cell, layer, x0, y0, x1, y1, size=VIA, space=VIA_SPACE, inset=0.06):
    """As many vias as fit in the box, inset from its edges."""
    pitch = size + space
    columns = max(1, int((x1 - x0 - 2 * inset - size) / pitch + 1e-6) + 1)
    rows = max(1, int((y1 - y0 - 2 * inset - size) / pitch + 1e-6) + 1)
    x_start = (x0 + x1) / 2 - (columns - 1) * pitch / 2
    y_start = (y0 + y1) / 2 - (rows - 1) * pitch / 2
    for column in range(columns):
        for row in range(rows):
            via(cell, layer, x_start + column * pitch, y_start + row * pitch, size)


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
    units, sizes, lettered, parts = [], [], [], []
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
            lettered.append(False)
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
        finger = w / ng
        if token in row.letters:
            w, ng = finger, 1
        if abs(round(finger / 0.01) * 0.01 - finger) > 1e-6 or finger < 0.3:
            raise SystemExit(f"row {row.name}: finger width {finger} um of {name} draws a broken PCell")
        params = mos_params(round(w, 3), l, ng)
        pcell = pcell_name(kind, params)
        requests[pcell] = (kind, params)
        nets = [s if index % 2 == 0 else d for index in range(ng + 1)]
        units.append(Unit(key, pcell, nets, g, part))
        sizes.append(mos_params(round(finger, 3), l, 1))
        lettered.append(token in row.letters)
    for index, unit in enumerate(units):
        if unit is None:
            order = sorted((j for j in range(len(units)) if sizes[j] and parts[j] == parts[index]),
                           key=lambda j: (not lettered[j], abs(j - index), j < index))
            if not order:
                raise SystemExit(f"row {row.name}: a dummy with no device in its well")
            neighbour = sizes[order[0]]
            pcell = pcell_name(kind, neighbour)
            requests[pcell] = (kind, neighbour)
            rail = rails[parts[index]]
            units[index] = Unit("dummy", pcell, [rail] * 2, rail, parts[index])
    return units


def tie_params(length):
    return {"w": f"{length:g}u", "l": "1u"}


# CHANNELS
# Every row has a gate channel below it and a source-drain channel above it, with its tracks in the
# order that the floor plan gives. A Metal1 stub falls straight onto the nearest track of its net.
def track_width(net):
    return SUPPLY_WIRE if net in SUPPLIES else WIRE


def spacing(width_a, width_b):
    return WIDE_GAP if max(width_a, width_b) > 0.39 else GAP


@dataclass
class Channel:
    name: str
    order: list
    stubs: list = field(default_factory=list)   # (net, x0, x1, y_from)
    y: list = field(default_factory=list)

    def drop(self, net, x0, x1, y_from):
        if net not in self.order:
            raise SystemExit(f"channel {self.name}: no track for {net}")
        self.stubs.append((net, x0, x1, y_from))

    def place(self, y_first):
        """Track centres from the first one up; returns the top edge of the last track."""
        self.y, y = [], y_first
        for index, net in enumerate(self.order):
            if index:
                previous = track_width(self.order[index - 1])
                y += previous / 2 + spacing(previous, track_width(net)) + track_width(net) / 2
            self.y.append(y)
        return y + track_width(self.order[-1]) / 2

    def landing(self, net, y_from):
        choices = [index for index, name in enumerate(self.order) if name == net]
        return min(choices, key=lambda index: abs(self.y[index] - y_from))


def check_order(name, order):
    for lower, upper in zip(order, order[1:]):
        if {lower, upper} & QUIET and {lower, upper} & NOISY:
            raise SystemExit(f"{name}: {lower} lies next to {upper} with no shield between")


def check_channel(name, order, needed):
    """The channel lists every net that drops into it, no other but vss shields, and each net once."""
    listed = set(order)
    repeated = {net for net in order if net != "vss" and order.count(net) > 1}
    if not needed <= listed <= needed | {"vss"} or repeated:
        raise SystemExit(f"{name}: tracks {order}; missing {sorted(needed - listed)}, "
                         f"extra {sorted(listed - needed - {'vss'})}, repeated {sorted(repeated)}")
    check_order(name, order)


# DRAWING
@dataclass
class RowPlan:
    row: Row
    units: list
    placements: list = field(default_factory=list)   # (unit, pcell, x of the PCell origin in the row)
    width: float = 0.0
    parts: list = field(default_factory=list)        # (x0, x1) of each well's tie strip
    gaps: list = field(default_factory=list)         # x of the middle of each well gap, and the outer end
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
            plan.gaps.append(x - WELL_GAP / 2)
            starts.append(x - 1.0)
        plan.placements.append((unit, pcell, x - pcell.active[0]))
        x += pcell.active[2] - pcell.active[0] + UNIT_GAP
    plan.width = x - UNIT_GAP + 1.5
    plan.parts.append((starts[-1], plan.width - 0.5))
    plan.gaps.append(plan.width + 1.0)
    return plan


def channel_nets(plan):
    gate = set(plan.row.rails) | {unit.gate_net for unit in plan.units}
    drain = {net for unit in plan.units for net in unit.stripe_nets}
    return [gate, drain]


def draw_row(top, plan, pcells, x0, y):
    """Tie strip, gate channel, devices and source-drain channel of one row from (x0, y) up."""
    row = plan.row
    gate = Channel(f"{row.name}_gate", row.gate.split())
    drain = Channel(f"{row.name}_drain", row.drain.split())
    for rail, (part_x0, _) in zip(row.rails, plan.parts):
        gate.drop(rail, x0 + part_x0 + 0.42, x0 + part_x0 + 0.58, y + 0.5)
    device_y = gate.place(y + 1.75 + track_width(gate.order[0]) / 2) + 1.05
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
    drain_top = drain.place(device_top + 1.05 + track_width(drain.order[0]) / 2)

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
    return [gate, drain], drain_top + ROW_GAP + 0.85


def draw_stubs(top, channel):
    for net, x0, x1, y_from in channel.stubs:
        y = channel.y[channel.landing(net, y_from)]
        middle = (x0 + x1) / 2
        box(top, METAL1, x0, min(y, y_from), x1, max(y, y_from))
        box(top, METAL1, middle - PAD / 2, y - PAD / 2, middle + PAD / 2, y + PAD / 2)
        via(top, VIA1, middle, y)


# MIM CAPACITORS
@dataclass
class Mim:
    key: str
    pcell: Pcell
    x: float
    top_net: str
    bottom_net: str
    side: str            # column, 'left' or 'right'
    y: float = 0.0

    @property
    def width(self):
        return self.pcell.active_width

    @property
    def height(self):
        return self.pcell.active[3] - self.pcell.active[1]

    @property
    def top_tab(self):
        """x of the top plate's tab, at the end toward the spine."""
        return self.x + self.width - 2.0 if self.side == "left" else self.x + 2.0

    @property
    def bottom_tab(self):
        return self.x + 1.5 if self.side == "left" else self.x + self.width - 1.5

    @property
    def frame(self):
        return (self.x - FRAME, self.y - FRAME, self.x + self.width + FRAME, self.y + self.height + FRAME)


def mim_params(device):
    return {"w": f"{value_um(device.params['w']):g}u", "l": f"{value_um(device.params['l']):g}u"}


def place_mims(devices, pcells, rows_top, right_x):
    """Capacitors of every tier and the Metal4 channel under each tier."""
    tiers, below = [], []
    for side, keys, tracks in MIM_TIERS:
        mims = []
        x = (0.0 if side == "left" else right_x) + FRAME + 1.0
        for key in keys:
            device = devices[key]
            pcell = pcells[pcell_name("cmim", mim_params(device))]
            mims.append(Mim(key, pcell, x, device.nets[0], device.nets[1], side))
            x += pcell.active_width + MIM_GAP
        x0, x1 = min(mim.frame[0] for mim in mims), max(mim.frame[2] for mim in mims)
        base = max([rows_top[side]] + [mim.frame[3] for mim in below if mim.frame[0] < x1 and mim.frame[2] > x0])
        channel = Channel(f"mim tier {len(tiers) + 1}", tracks.split())
        check_channel(channel.name, channel.order, {"vss"} | {net for mim in mims
                                                             for net in (mim.top_net, mim.bottom_net)})
        channel.y = [base + 2.5 + PLATE_TRACK * index for index in range(len(channel.order))]
        for mim in mims:
            mim.y = base + 2.5 + PLATE_TRACK * len(channel.order) + 3.0
        tiers.append((channel, mims))
        below += mims
    for first in below:
        for second in below:
            if first is not second and min(first.frame[2], second.frame[2]) > max(first.frame[0], second.frame[0]) \
                    and min(first.frame[3], second.frame[3]) > max(first.frame[1], second.frame[1]):
                raise SystemExit(f"MIM capacitors {first.key} and {second.key} overlap")
    return tiers


def wire_mim(top, mim, channel, trunk_x, descend_x):
    plate_bottom = mim.y - 0.6
    track_y = dict(zip(channel.order, channel.y))

    # bottom plate: a Metal5 tab down to its Metal4 track
    x = mim.bottom_tab
    track = track_y[mim.bottom_net]
    box(top, METAL5, x - 0.5, track - 0.3, x + 0.5, plate_bottom + 0.1)
    via(top, VIA4, x, track)
    metal4_to_trunk(top, x, track, trunk_x[mim.bottom_net], descend_x)

    # top plate: TopMetal1 out over the plate's edge, TopVia1 onto a Metal5 island, Metal5 down
    x = mim.top_tab
    island = plate_bottom - 2.1
    box(top, TOPMETAL1, x - 1.0, island - 0.7, x + 1.0, mim.y + 2.0)
    via(top, TOPVIA1, x, island, 0.42)
    track = track_y[mim.top_net]
    box(top, METAL5, x - 0.5, track - 0.3, x + 0.5, island + 0.5)
    via(top, VIA4, x, track)
    metal4_to_trunk(top, x, track, trunk_x[mim.top_net], descend_x)


def metal4_to_trunk(top, x, y, trunk, descend_x=None):
    """A plate's Metal4 track to its trunk. A left tier's track drops to Metal2 at the spine's edge,
    since the right column's tracks cross the spine in Metal4 wherever that column stands higher."""
    if descend_x is None or x > descend_x:
        box(top, METAL4, min(x, trunk) - 0.3, y - 0.25, max(x, trunk) + 0.3, y + 0.25)
        via(top, VIA3, trunk, y)
        return
    box(top, METAL4, x - 0.3, y - 0.25, descend_x + 0.25, y + 0.25)
    via(top, VIA3, descend_x, y)
    box(top, METAL3, descend_x - 0.25, y - 0.25, descend_x + 0.25, y + 0.25)
    via(top, VIA2, descend_x, y)
    box(top, METAL2, descend_x - 0.25, y - WIRE / 2, trunk + 0.15, y + WIRE / 2)
    via(top, VIA2, trunk, y)


# PLATE SHIELDS
# A vss TopMetal1 frame stands 2 um off each plate on its two sides and above it, and under a
# plate too wide for one cover also below it, beside the top plate's tab. Its two sides run down to
# the vss track of the tier's channel, which joins the spine's vss trunks. TopMetal2 over the plates
# joins the frames through TopVia2. TopMetal2 wider than 30 um needs slits, which the kit forbids
# over MIM (Slt.c, Slt.e1), so a wide plate's cover is four tiles 2 um apart; every tile reaches a
# frame.
FRAME = 4.0            # plate edge to the frame's outer edge
FRAME_WIDTH = 2.0
TILE_GAP = 2.0
COVER = 1.5            # TopMetal2 beyond the plate
MAX_COVER = 29.0       # below the 30 um that needs slits
PLATE_SHIELD = 1.0     # vss track of a tier's channel


def frame_arms(mim, vss_y):
    x0, y0, x1, y1 = mim.x, mim.y, mim.x + mim.width, mim.y + mim.height
    inner = FRAME - FRAME_WIDTH
    arms = [(x0 - FRAME, vss_y - 0.7, x0 - inner, y1 + FRAME),
            (x1 + inner, vss_y - 0.7, x1 + FRAME, y1 + FRAME),
            (x0 - FRAME, y1 + inner, x1 + FRAME, y1 + FRAME)]
    if max(mim.width, mim.height) + 2 * COVER > MAX_COVER:
        tab_edge = mim.top_tab + 1.0 + 1.7 if mim.side == "right" else mim.top_tab - 1.0 - 1.7
        low = (tab_edge, x1 + FRAME) if mim.side == "right" else (x0 - FRAME, tab_edge)
        arms.append((low[0], y0 - FRAME, low[1], y0 - inner))
    return arms


def cover_tiles(mim):
    x0, y0, x1, y1 = mim.x, mim.y, mim.x + mim.width, mim.y + mim.height
    reach = FRAME - FRAME_WIDTH / 2 + 0.95      # over the middle of a frame arm, past its TopVia2
    if max(mim.width, mim.height) + 2 * COVER <= MAX_COVER:
        return [(x0 - COVER, y0 - COVER, x1 + COVER, y1 + reach)]
    middle_x, middle_y = (x0 + x1) / 2, (y0 + y1) / 2
    columns = [(x0 - COVER, middle_x - TILE_GAP / 2), (middle_x + TILE_GAP / 2, x1 + COVER)]
    rows = [(y0 - reach, middle_y - TILE_GAP / 2), (middle_y + TILE_GAP / 2, y1 + reach)]
    tiles = [(cx0, cy0, cx1, cy1) for cx0, cx1 in columns for cy0, cy1 in rows]
    for tile in tiles:
        if min(tile[2] - tile[0], tile[3] - tile[1]) > MAX_COVER:
            raise SystemExit(f"{mim.key}: TopMetal2 tile {tile} needs slits")
    return tiles


def draw_shields(top, channel, mims, vss_trunks):
    vss_y = channel.y[channel.order.index("vss")]
    arms = [arm for mim in mims for arm in frame_arms(mim, vss_y)]
    for arm in arms:
        box(top, TOPMETAL1, *arm)
    for arm in arms:
        if arm[1] < vss_y:
            x = (arm[0] + arm[2]) / 2
            via(top, TOPVIA1, x, vss_y, 0.42)
            box(top, METAL5, x - 0.5, vss_y - 0.5, x + 0.5, vss_y + 0.5)
            via_array(top, VIA4, x - 0.4, vss_y - 0.4, x + 0.4, vss_y + 0.4)
    for mim in mims:
        for tile in cover_tiles(mim):
            box(top, TOPMETAL2, *tile)
            for arm in arms:
                x0, y0 = max(tile[0], arm[0]) + 0.5, max(tile[1], arm[1]) + 0.5
                x1, y1 = min(tile[2], arm[2]) - 0.5, min(tile[3], arm[3]) - 0.5
                if x1 - x0 >= 0.9 and y1 - y0 >= 0.9:
                    via_array(top, TOPVIA2, x0, y0, x1, y1, size=0.9, space=1.1, inset=0.0)

    # the channel's vss track, out to the spine's outer vss trunk on each side that has plates
    xs = [arm[0] for arm in arms] + [arm[2] for arm in arms]
    xs += [vss_trunks[0][0] + vss_trunks[0][1]] if any(mim.side == "left" for mim in mims) else []
    xs += [vss_trunks[-1][0] - vss_trunks[-1][1]] if any(mim.side == "right" for mim in mims) else []
    box(top, METAL4, min(xs), vss_y - PLATE_SHIELD / 2, max(xs), vss_y + PLATE_SHIELD / 2)
    for x, half in vss_trunks:
        if min(xs) <= x - half and x + half <= max(xs):
            via_array(top, VIA3, x - half, vss_y - 0.4, x + half, vss_y + 0.4)


# SPINE
def trunk_width(net, index):
    if net == "vin" or (net == "vss" and index in (0, len(SPINE) - 1)):
        return SUPPLY_TRUNK
    return WIRE


def place_spine(x_start):
    """Centre of every trunk, left to right, and the spine's right edge."""
    centres, x = [], x_start
    for index, net in enumerate(SPINE):
        width = trunk_width(net, index)
        if index:
            previous = trunk_width(SPINE[index - 1], index - 1)
            x += previous / 2 + spacing(previous, width) + width / 2
        else:
            x += width / 2
        centres.append(x)
    return centres, x + trunk_width(SPINE[-1], len(SPINE) - 1) / 2


def draw_tracks(top, channel, side, trunk_x, spine, jumper_x, ring):
    """Metal2 tracks to the trunks. A track of the right column climbs to Metal4 at the column's
    edge before it crosses the spine, so it never meets the left column's Metal2 there. Every vss
    track runs from the ring to the spine's outer vss trunk on its side. Of a jumpered net, only
    the source-drain track runs on to a trunk. Returns the (net, y) of every track that meets a
    trunk."""
    draw_stubs(top, channel)
    climb_x = spine["right_x"] - 0.8
    joined = []
    for index, net in enumerate(channel.order):
        y, width = channel.y[index], track_width(net)
        xs = [x for stub_net, x0, x1, y_from in channel.stubs
              if stub_net == net and channel.landing(net, y_from) == index for x in (x0, x1)]
        if net in jumper_x:
            xs.append(jumper_x[net])
            via(top, VIA2, jumper_x[net], y)
        if net == "vss":
            edge = spine["vss_left"] if side == "left" else spine["vss_right"]
            ring_x = ring[0] + 0.5 if side == "left" else ring[2] - 0.5
            xs += [edge - SUPPLY_TRUNK / 2 + 0.15, edge + SUPPLY_TRUNK / 2 - 0.15, ring_x]
            via_array(top, VIA2, edge - SUPPLY_TRUNK / 2, y - width / 2, edge + SUPPLY_TRUNK / 2, y + width / 2)
            via(top, VIA1, ring_x, y)
        elif net in trunk_x and not (net in jumper_x and channel.name.endswith("_gate")):
            joined.append((net, y))
            trunk = trunk_x[net]
            reach = trunk_width(net, SPINE.index(net)) / 2
            if side == "left":
                xs.append(trunk + reach - 0.15 if reach > WIRE / 2 else trunk)
                via_array(top, VIA2, trunk - reach, y - width / 2, trunk + reach, y + width / 2)
            else:
                xs.append(climb_x)
                box(top, METAL3, climb_x - 0.25, y - width / 2, climb_x + 0.25, y + width / 2)
                via_array(top, VIA2, climb_x - 0.25, y - width / 2, climb_x + 0.25, y + width / 2)
                via_array(top, VIA3, climb_x - 0.25, y - width / 2, climb_x + 0.25, y + width / 2)
                box(top, METAL4, trunk - reach, y - width / 2, climb_x + 0.25, y + width / 2)
                via_array(top, VIA3, trunk - reach, y - width / 2, trunk + reach, y + width / 2)
        if not xs:
            raise SystemExit(f"channel {channel.name}: track {net} joins nothing")
        box(top, METAL2, min(xs) - 0.15, y - width / 2, max(xs) + 0.15, y + width / 2)
    return joined


def draw_jumper(top, x, y0, y1):
    box(top, METAL3, x - WIRE / 2, min(y0, y1) - 0.15, x + WIRE / 2, max(y0, y1) + 0.15)
    via(top, VIA2, x, y0)
    via(top, VIA2, x, y1)


def build():
    subcircuits = read_subcircuits(CELLS)
    ports, devices = flatten(subcircuits, "ldo_core")
    foreign = sorted(f"{key} ({device.model})" for key, device in devices.items()
                     if not device.model.startswith("sg13_hv") and device.model != "cap_cmim")
    if foreign:
        raise SystemExit(f"no row or place for {foreign}; is every cell of ldo_core read?")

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
    planned = [key for _, keys, _ in MIM_TIERS for key in keys]
    if caps != set(planned) or len(planned) != len(caps):
        raise SystemExit(f"MIM capacitors {sorted(caps)} against the floor plan's {planned}")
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

    # FLOOR PLAN CHECKS
    # Every channel lists exactly the nets that drop into it, and the spine every port and every
    # net that two channels share.
    shared = {}
    for side in plans.values():
        for plan in side:
            gate_nets, drain_nets = channel_nets(plan)
            check_channel(f"row {plan.row.name} gate", plan.row.gate.split(), gate_nets)
            check_channel(f"row {plan.row.name} drain", plan.row.drain.split(), drain_nets)
            for net, part in plan.row.jumpers.items():
                if net not in gate_nets or net not in drain_nets or not 0 < part <= len(plan.parts):
                    raise SystemExit(f"row {plan.row.name}: jumper {net} at part {part} joins nothing")
            for nets in (gate_nets, drain_nets):
                for net in nets:
                    shared[net] = shared.get(net, 0) + 1
            for net in plan.row.jumpers:
                shared[net] -= 1
    for net, row_name, device in RISERS:
        side, plan = next(((side, plan) for side, rows in plans.items() for plan in rows
                           if plan.row.name == row_name), (None, None))
        if plan is None or not any(unit.device == f"{plan.row.block}/{device}" for unit in plan.units):
            raise SystemExit(f"riser {net}: no device {device} in row {row_name}")
        joined = sum(net in nets for other in plans[side] for nets in channel_nets(other))
        if joined < 2:
            raise SystemExit(f"riser {net} joins nothing")
        shared[net] -= joined - 1
    for key in caps:
        for net in devices[key].nets:
            shared[net] = shared.get(net, 0) + 1
    used = {net for device in devices.values() for net in device.nets}
    missing = [net for net in ports if net in used and net not in shared]
    if missing:
        raise SystemExit(f"ports with no wire: {missing}")
    trunk_nets = set(ports) | {net for net, seen in shared.items() if seen > 1}
    spine_nets = [net for net in SPINE if net != "vss"]
    if set(SPINE) != trunk_nets or len(spine_nets) != len(set(spine_nets)) or SPINE[0] != "vss" \
            or SPINE[-1] != "vss":
        raise SystemExit(f"spine: missing {sorted(trunk_nets - set(SPINE))}, extra "
                         f"{sorted(set(SPINE) - trunk_nets)}; the outer trunks must be vss")
    check_order("spine", SPINE)
    unused = [net for net in ports if net not in used]
    if unused:
        raise SystemExit(f"ports that no device uses: {unused}")

    # The first tier's left capacitors stand inside the left column; higher tiers may reach over the spine.
    left_width = max(plan.width for plan in plans["left"])
    first_left = next(keys for side, keys, _ in MIM_TIERS if side == "left")
    left_width = max(left_width, FRAME + 1.0 + sum(pcells[pcell_name("cmim", mim_params(devices[key]))].active_width
                                                   + MIM_GAP for key in first_left) - MIM_GAP + FRAME)
    centres, spine_right = place_spine(left_width + 1.5)
    trunk_x = dict(zip(SPINE, centres))
    spine = {"vss_left": centres[0], "vss_right": centres[-1], "right_x": spine_right + 1.5}
    right_x = spine["right_x"]

    library = gdstk.Library("ldo_core", unit=1e-6, precision=1e-9)
    for pcell in pcells.values():
        library.add(pcell.cell)
    top = library.new_cell("ldo_core")

    # ROWS AND CAPACITORS
    channels, tops, jumpers = {"left": [], "right": []}, {}, []
    for side, x0 in (("left", 0.0), ("right", right_x)):
        y = 0.0
        for plan in plans[side]:
            row_channels, y = draw_row(top, plan, pcells, x0, y)
            jumper_x = {net: x0 + plan.gaps[part - 1] for net, part in plan.row.jumpers.items()}
            channels[side].append((row_channels, jumper_x))
            jumpers += [(x, *(channel.y[channel.order.index(net)] for channel in row_channels))
                        for net, x in jumper_x.items()]
        tops[side] = y
    risers = []
    for net, row_name, device in RISERS:
        side = next(side for side, rows in plans.items() if any(plan.row.name == row_name for plan in rows))
        plan = next(plan for plan in plans[side] if plan.row.name == row_name)
        unit, pcell, offset = next(placement for placement in plan.placements
                                   if placement[0].device == f"{plan.row.block}/{device}")
        x = (0.0 if side == "left" else right_x) + offset + (pcell.active[0] + pcell.active[2]) / 2
        ys = []
        for row_channels, jumper_x in channels[side]:
            for channel in row_channels:
                if net in channel.order:
                    jumper_x[net] = x
                    ys.append(channel.y[channel.order.index(net)])
        risers.append((x, min(ys), max(ys)))
    tiers = place_mims(devices, pcells, tops, right_x)
    vss_trunks = [(x, trunk_width(net, index) / 2) for index, (net, x) in enumerate(zip(SPINE, centres))
                  if net == "vss"]
    for channel, mims in tiers:
        for mim in mims:
            top.add(gdstk.Reference(mim.pcell.cell, (snap(mim.x), snap(mim.y))))
        draw_shields(top, channel, mims, vss_trunks)

    # TIE RING
    (x_min, y_min), (x_max, y_max) = top.bounding_box()
    x_max = max(x_max, spine_right)
    ring = (snap(x_min - RING_MARGIN), snap(y_min - RING_MARGIN), snap(x_max + RING_MARGIN),
            snap(y_max + RING_MARGIN))
    draw_ring(library, top, ring)

    # WIRES
    reach = {}
    for channel, _ in tiers:
        for net, y in zip(channel.order, channel.y):
            if net != "vss":
                reach.setdefault(net, []).append(y)
    for side in channels:
        for row_channels, jumper_x in channels[side]:
            for channel in row_channels:
                for net, y in draw_tracks(top, channel, side, trunk_x, spine, jumper_x, ring):
                    reach.setdefault(net, []).append(y)
    for x, y0, y1 in jumpers + risers:
        draw_jumper(top, x, y0, y1)
    for channel, mims in tiers:
        for mim in mims:
            wire_mim(top, mim, channel, trunk_x, left_width + 0.7 if mim.side == "left" else None)

    # TRUNKS
    # Port trunks run on to their pins at the core's edge; vss trunks join the ring at both ends.
    for index, (net, x) in enumerate(zip(SPINE, centres)):
        half = trunk_width(net, index) / 2
        if net == "vss":
            low, high = ring[1] + 0.1, ring[3] - 0.1
        elif net in TOP_PINS:
            low, high = min(reach[net]) - 0.3, ring[3]
        elif net in ports:
            low, high = ring[1], max(reach[net]) + 0.3
        else:
            low, high = min(reach[net]) - 0.3, max(reach[net]) + 0.3
        box(top, METAL3, x - half, low, x + half, high)
        if net == "vss":
            for y in (ring[1] + 0.5, ring[3] - 0.5):
                box(top, METAL2, x - half, y - 0.4, x + half, y + 0.4)
                via_array(top, VIA2, x - half, y - 0.4, x + half, y + 0.4)
                via_array(top, VIA1, x - half, y - 0.4, x + half, y + 0.4)

    # LABELS
    for net in ports:
        x = trunk_x[net]
        y = ring[3] - 0.5 if net in TOP_PINS else ring[1] + 0.5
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
