"""Write doc/datasheet.md and the README's results from the last signoff run, and draw its curves."""

import argparse
import csv
import hashlib
import json
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT))

from crossings import TableError, read_table  # noqa: E402

RUN = ROOT / "build/signoff"
SWEEPS = ROOT / "build/model/sweeps"
PLOTS = ROOT / "doc/plots"
RERUNS = ROOT / "build/plots"
DATASHEET = ROOT / "doc/datasheet.md"
README = ROOT / "README.md"
PENDING = ROOT / "signoff/pending"
ATTEMPTS = ROOT / "doc/attempts"
SEQUENCER = ROOT / "rtl/ldo_seq.sv"

CONFIGS = {"ldo": ROOT / "signoff/ldo.toml", "ldo_core": ROOT / "signoff/ldo_core.toml"}
MODEL_BENCH = "model"
DRAWN_CELL = "ldo_core"
MODEL_CORNERS = ["tt", "ss_cold", "ff_hot"]
MODEL_LOADS = ["0.5", "5"]
SWEEP_COLUMNS = {
    "pm_over_load": ["iload_ma", "ugf_khz", "pm_deg"],
    "noise": ["freq_hz", "vn_nv_per_rthz"],
    "psrr": ["freq_hz", "psrr_db"],
    "loop": ["freq_hz", "gain_db", "phase_deg"],
}
STATUS = re.compile(r"(not measured|measured|met|missed)( on the schematic)?( \(stretch\))?")
README_BEGIN = "<!-- results: written by scripts/datasheet.py -->"
README_END = "<!-- end of results -->"


class DatasheetError(Exception):
    pass


# RUN TABLES

def read_spec_table(path):
    try:
        rows = read_table(path)
    except TableError as error:
        raise DatasheetError(str(error)) from None
    for row in rows:
        if not STATUS.fullmatch(row["Status"]):
            raise DatasheetError(f"{path}: unknown status '{row['Status']}' of row '{row['Row']}'")
    return rows


def read_values(path):
    """values.csv as {row: [(value, where, unit)]}, in the order of the file."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: file missing")
    with open(path, newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or lines[0] != ["row", "where", "value", "unit", "netlist"]:
        raise DatasheetError(f"{path}: unexpected header {lines[0] if lines else 'none'}")
    values = {}
    for line_number, cells in enumerate(lines[1:], 2):
        if len(cells) != 5:
            raise DatasheetError(f"{path}:{line_number}: {len(cells)} fields, expected 5")
        name, where, text, unit, _ = cells
        try:
            value = float(text)
        except ValueError:
            raise DatasheetError(f"{path}:{line_number}: value '{text}' is not a number") from None
        if not math.isfinite(value) or not name or not where:
            raise DatasheetError(f"{path}:{line_number}: incomplete line")
        values.setdefault(name, []).append((value, where, unit))
    return values


def margin(value, low, high):
    return min([sign * (value - bar) for sign, bar in ((1, low), (-1, high)) if bar is not None], default=0)


def worst(values, low, high):
    """The (value, where) closest to or furthest beyond a limit; the first of equals."""
    if not values:
        raise DatasheetError("no values")
    return min(values, key=lambda item: margin(item[0], low, high))[:2]


# ROWS OF THE CONFIGURATIONS

@dataclass
class Row:
    name: str
    about: str
    figure: str
    low: float = None
    high: float = None
    stretch: bool = False
    kind: str = "specification"
    out_of_reach: list = field(default_factory=list)

    @property
    def bench(self):
        return self.figure.split(".")[0]


def read_rows(config, kind_of_own):
    """The [[spec]] rows of a configuration and of the file that it includes, in signoff's order."""
    config = Path(config)
    own = tomllib.loads(config.read_text())
    entries = []
    if "include" in own:
        included = tomllib.loads((ROOT / own["include"]).read_text())
        entries += [(spec, "specification") for spec in included.get("spec", [])]
    entries += [(spec, kind_of_own) for spec in own.get("spec", [])]
    rows = []
    for spec, kind in entries:
        stretch = bool(spec.get("stretch"))
        rows.append(Row(spec["name"], spec.get("about", spec["name"]), spec["figure"], spec.get("min"),
                        spec.get("max"), stretch, "stretch" if stretch else kind, spec.get("out_of_reach", [])))
    return rows


def corners_of(config):
    own = tomllib.loads(Path(config).read_text())
    if "corner" not in own and "include" in own:
        own = tomllib.loads((ROOT / own["include"]).read_text())
    return own.get("corner", [])


# NETLIST OF A RUN

def deck_text(deck, seen=None):
    """A deck with its project includes written in; kit libraries are left out."""
    deck = Path(deck)
    seen = set() if seen is None else seen
    lines = []
    for line in deck.read_text(errors="replace").splitlines():
        words = line.split()
        if words and words[0].lower() in (".include", ".inc"):
            target = find_include(words[1].strip("'\""), deck.parent)
            if target is None:
                raise DatasheetError(f"{deck}: included file {words[1]} not found")
            if str(target).startswith(os.environ.get("PDK_ROOT", "/opt/pdk")) or target in seen:
                continue
            seen.add(target)
            lines += deck_text(target, seen)
        else:
            lines.append(line)
    return lines


def find_include(name, folder):
    """A relative include, or an absolute one from another checkout mapped onto this one."""
    path = Path(name)
    if not path.is_absolute():
        path = folder / path
    if path.is_file():
        return path.resolve()
    parts = path.parts
    for start in range(1, len(parts)):
        candidate = ROOT.joinpath(*parts[start:])
        if candidate.is_file():
            return candidate.resolve()
    return None


def subcircuits(lines):
    """{name: body lines}; ngspice keeps the first of two definitions."""
    found, name, body = {}, None, []
    for line in lines:
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            name, body = words[1].lower(), []
        elif words[0].lower() == ".ends" and name:
            found.setdefault(name, body)
            name = None
        elif name:
            body.append(line)
    return found


def instance_of(line):
    words = line.split()
    if not words or words[0][0] not in "xX":
        return None
    names = [word for word in words[1:] if "=" not in word]
    return names[-1].lower() if names else None


def deck_netlist(deck, cell=DRAWN_CELL):
    """'extracted' when the deck instantiates a flat definition of the drawn cell, else 'schematic'."""
    lines = deck_text(deck)
    defined = subcircuits(lines)
    calls = {instance_of(line) for line in lines} - {None}
    if cell not in calls or cell not in defined:
        return "schematic"
    inner = {instance_of(line) for line in defined[cell]} - {None}
    return "schematic" if inner & set(defined) else "extracted"


def bench_netlist(folder):
    """The netlist of every deck that a bench's run folder holds, as one word or 'extracted and schematic'."""
    folder = Path(folder)
    decks = sorted(folder.rglob("*.sp"))
    if not decks:
        raise DatasheetError(f"{folder}: no deck in the run folder")
    kinds = {deck_netlist(deck) for deck in decks}
    return kinds.pop() if len(kinds) == 1 else "extracted and schematic"


# RUN IDENTITY

def source_commit(report_path, depth=300, only=None):
    """The newest commit (or only the one given) whose files are exactly the sources that the run's report lists."""
    report = json.loads(Path(report_path).read_text())
    sources = {os.path.normpath(path): digest for path, digest in report.get("inputs", {}).items()
               if not os.path.normpath(path).startswith("build" + os.sep)}
    if not sources:
        raise DatasheetError(f"{report_path}: the report lists no inputs")
    commits = [only] if only else git("rev-list", f"--max-count={depth}", "HEAD").split()
    digests = {}
    for commit in commits:
        tree = {}
        for line in git("ls-tree", "-r", commit).splitlines():
            meta, path = line.split("\t", 1)
            tree[path] = meta.split()[2]
        if all(path in tree and blob_digest(tree[path], digests) == digest for path, digest in sources.items()):
            return commit[:7], report.get("version", "?"), report.get("verdict", "?")
    searched = f"commit {only}" if only else f"any of the last {depth} commits"
    raise DatasheetError(f"{report_path}: the run's sources do not match {searched}; commit them and run signoff again")


def blob_digest(blob, cache):
    if blob not in cache:
        data = subprocess.run(["git", "cat-file", "blob", blob], cwd=ROOT, capture_output=True, check=True).stdout
        cache[blob] = hashlib.sha256(data).hexdigest()
    return cache[blob]


def git(*arguments):
    return subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True, check=True).stdout


# PRINTED FIGURES

FIGURE_LINE = re.compile(r"^([A-Za-z_]\w*) = (-?[0-9.]+(?:[eE][-+]?\d+)?)\s*$")


def printed(folder):
    """The 'name = value' lines of a run folder's logs."""
    figures = {}
    for log in sorted(Path(folder).glob("*.log")):
        figures.update(printed_log(log, required=False))
    return figures


def printed_extreme(bench_folder, name, pick, folders=".*"):
    """The lowest (pick=min) or highest printed figure over a bench's run folders that match, with its folder."""
    found = []
    for folder in sorted(Path(bench_folder).iterdir()):
        if folder.is_dir() and re.fullmatch(folders, folder.name):
            figures = printed(folder)
            if name not in figures:
                raise DatasheetError(f"{folder}: no printed {name}")
            found.append((figures[name], folder.name))
    if not found:
        raise DatasheetError(f"{bench_folder}: no run folder named {folders}")
    return pick(found, key=lambda item: item[0])


# MODEL SWEEPS

def read_sweep(path, columns):
    """The given columns of a model sweep as a list of float tuples. The header must begin with
    them; later columns (the transistors' figures of the same sweep) are left out."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: file missing (the model's sweeps are built by their make target)")
    with open(path, newline="") as stream:
        lines = [line for line in csv.reader(stream) if line]
    header = [cell.strip() for cell in lines[0]] if lines else []
    if header[:len(columns)] != columns:
        raise DatasheetError(f"{path}: header {lines[0] if lines else 'none'}, expected {columns} first")
    rows = []
    for line_number, cells in enumerate(lines[1:], 2):
        if len(cells) != len(header):
            raise DatasheetError(f"{path}:{line_number}: {len(cells)} fields, expected {len(header)}")
        try:
            numbers = tuple(float(cell) for cell in cells[:len(columns)])
        except ValueError:
            raise DatasheetError(f"{path}:{line_number}: not a number in {cells}") from None
        if not all(math.isfinite(value) for value in numbers):
            raise DatasheetError(f"{path}:{line_number}: a field is not finite in {cells}")
        rows.append(numbers)
    if len(rows) < 2:
        raise DatasheetError(f"{path}: fewer than two lines of data")
    if columns[0] == "freq_hz" and any(b[0] <= a[0] for a, b in zip(rows, rows[1:])):
        raise DatasheetError(f"{path}: frequencies do not rise")
    return rows


def sweep_path(folder, kind, corner, load=None):
    return Path(folder) / (f"{kind}_{corner}.csv" if load is None else f"{kind}_{corner}_{load}ma.csv")


def read_sweeps(folder):
    """Every model sweep of the interface: {(kind, corner, load): rows}."""
    sweeps = {}
    for corner in MODEL_CORNERS:
        sweeps[("pm_over_load", corner, None)] = read_sweep(sweep_path(folder, "pm_over_load", corner),
                                                           SWEEP_COLUMNS["pm_over_load"])
        for kind in ("noise", "psrr", "loop"):
            for load in MODEL_LOADS:
                sweeps[(kind, corner, load)] = read_sweep(sweep_path(folder, kind, corner, load), SWEEP_COLUMNS[kind])
    return sweeps


# FORMATTING

def number(value):
    if value == 0:
        return "0"
    if abs(value) >= 100 and value == round(value):
        return f"{value:.0f}"
    decimals = max(1, 2 - int(math.floor(math.log10(abs(value)))))
    text = f"{value:.{decimals}f}"
    return text.rstrip("0").rstrip(".") if "." in text and abs(value) < 100 else text


SETTINGS = {
    "iload": lambda value: f"{float(value) * 1000:g} mA",
    "vdd": lambda value: f"{value} V",
    "temp": lambda value: f"{value} C",
    "ncg": lambda value: "NCC input held" if value == "0" else "NCC input released",
    "iheavy": lambda value: f"0.5 to {float(value) * 1000:g} mA",
    "period": lambda value: f"{1e-6 / float(value):g} MHz",
}


def place(where):
    """'ff_hot iload=0.0005 vdd=1.98' as 'ff_hot, 0.5 mA, 1.98 V'."""
    head, _, tail = where.partition(", ")
    words = []
    for word in head.split():
        name, equals, value = word.partition("=")
        if words and words[-1] == "sample":
            words[-1] = f"sample {word}"
        else:
            words.append(SETTINGS[name](value) if equals and name in SETTINGS else word)
    return ", ".join(words + ([tail] if tail else []))


def folder_place(name):
    """A run folder's name ('tt_iload_0.0005_vdd_1.62') as a place ('tt, 0.5 mA, 1.62 V')."""
    names = "|".join(SETTINGS)
    return place(re.sub(rf"_({names})_", r" \1=", re.sub(r"_sample_(\d+)", r" sample \1", name)))


def limit_text(row_limit, unit):
    parts = [part.strip() for part in row_limit.split(",")]
    return ", ".join(f"{part} {unit}".strip() for part in parts)


# RESULTS

@dataclass
class Result:
    row: Row
    config: str
    limit: str
    unit: str
    status: str
    worst: tuple = None
    count: int = 0
    netlist: str = "none"
    pending: str = ""


def results_of(config_name, run, kind_of_own):
    spec = Path(run) / config_name / "spec"
    table = read_spec_table(spec / "table.md")
    values = read_values(spec / "values.csv")
    rows = read_rows(CONFIGS[config_name], kind_of_own)
    benches = {bench["name"]: bench for bench in tomllib.loads(CONFIGS[config_name].read_text()).get("bench", [])}
    by_about = {row.about.replace("|", r"\|"): row for row in rows}
    if len(by_about) != len(rows):
        raise DatasheetError(f"{CONFIGS[config_name]}: two rows share one description")
    results, netlists = [], {}
    for line in table:
        row = by_about.pop(line["Row"], None)
        if row is None:
            raise DatasheetError(f"{spec / 'table.md'}: row '{line['Row']}' is in no configuration")
        status = STATUS.fullmatch(line["Status"])
        result = Result(row, config_name, line["Limit"], line["Unit"], status[1] + " (stretch)" * bool(status[3]))
        found = values.pop(row.name, [])
        if (status[1] == "not measured") != (not found):
            raise DatasheetError(f"{spec}: row {row.name} is '{status[1]}' with {len(found)} values")
        if found:
            result.worst, result.count = worst(found, row.low, row.high), len(found)
            if row.bench == MODEL_BENCH:
                result.netlist = "model"
            elif benches.get(row.bench, {}).get("no_corners"):
                result.netlist = "logic"
            else:
                if row.bench not in netlists:
                    folder = spec / row.bench
                    if not folder.is_dir():
                        raise DatasheetError(f"{folder}: run folder missing")
                    netlists[row.bench] = bench_netlist(folder)
                result.netlist = netlists[row.bench]
        results.append(result)
    if by_about:
        raise DatasheetError(f"{spec / 'table.md'}: no line for rows {sorted(row.name for row in by_about.values())}")
    if values:
        raise DatasheetError(f"{spec / 'values.csv'}: values of rows that no table line holds: {sorted(values)}")
    return results


def read_pending(path=PENDING):
    """Open rows {name: reason} and the other items [(name, reason, section)] of signoff/pending."""
    rows, items, section = {}, [], ""
    for line in Path(path).read_text().splitlines():
        if line.startswith("#"):
            section = line.lstrip("# ").strip()
            continue
        if not line.strip():
            continue
        name, _, reason = line.strip().partition(" ")
        if not reason.strip():
            raise DatasheetError(f"{path}: item {name} has no reason")
        if ":" in name:
            rows[name.split(":")[-1]] = reason.strip()
        else:
            items.append((name, reason.strip(), section))
    return rows, items


def attempts_of(folder=ATTEMPTS):
    """(title, first sentence of the Figure section) of each recorded attempt."""
    found = []
    for path in sorted(Path(folder).glob("*.rst")):
        text = path.read_text()
        title = text.splitlines()[0].strip()
        figure = re.search(r"^Figure\n-+\n\n(.+?\.)(?:\s|$)", text, re.M | re.S)
        if not figure:
            raise DatasheetError(f"{path}: no Figure section")
        found.append((path.name, title, " ".join(figure[1].split())))
    if not found:
        raise DatasheetError(f"{folder}: no recorded attempt")
    return found


def pg_edge(path=SEQUENCER):
    match = re.search(r"PG_EDGE\s*=\s*\d+'d(\d+)", Path(path).read_text())
    if not match:
        raise DatasheetError(f"{path}: no PG_EDGE")
    return int(match[1])


def readme_section(heading, text):
    """The body of one '## heading' section of the README."""
    match = re.search(rf"^## {heading}\n(.*?)(?=^## |\Z)", text, re.M | re.S)
    if not match:
        raise DatasheetError(f"README.md: no section '{heading}'")
    return match[1].strip()


# CURVES

@dataclass
class Plot:
    file: str
    bench: str
    points: list
    caption: str
    extra: str = ""  # control lines added before .endc of a rerun deck; empty means no rerun
    guard: tuple = ()  # (figure, lowest, highest) that the rerun must print


PLOT_SPECS = [
    Plot("loop_tt.png", "loop", ["tt_iload_0.0005_vdd_1.62", "tt_iload_0.005_vdd_1.62"],
         "Loop gain and phase by Tian's method at VOUT, at 0.5 and 5 mA"),
    Plot("load_step.png", "load_step", ["tt_vdd_1.62", "ff_hot_vdd_1.62"],
         "VOUT on load steps into 1 nF with 50 ns edges, with 1176 and 1224 mV (2 %) in grey and the "
         "1.2 V domain's window of 1080 to 1320 mV dashed, and the pass gate on the full steps",
         "wrdata load_step.txt v(vout) v(prog) v(xdut.gate)"),
    Plot("wake.png", "wake", ["ss_cold"], "EN, VOUT and PG of a wake at 5 mA under the sequencer",
         "wrdata wake.txt v(vout) v(en) v(pg)"),
    # The supply run needs its own operating point, so it follows a reset, as in the loop bench.
    Plot("noise_psrr.png", "noise", ["tt"],
         "Output noise density by .noise at 0.5 mA, and supply rejection by .ac from VIN in the same deck", "\n".join([
        "setplot noise1", "wrdata noise.txt onoise_spectrum", "reset", "alter vrefs acmag=0",
        "alter vin acmag=1", "op", "let supply_run_vout_mv = v(vout) * 1000",
        'echo "supply_run_vout_mv = $&supply_run_vout_mv"', "ac dec 20 10 100meg", "wrdata psrr.txt v(vout)"]),
         ("supply_run_vout_mv", 1176, 1224)),
]
LAYOUT_PLOT = "ldo_core_layout.png"
MADE = RERUNS / "made.json"


def rerun(source, target, extra, guard, spiceinit):
    """Copy a run folder, add the lines that write its waveforms, and run its deck again."""
    if target.exists():
        shutil.rmtree(target)
    shutil.copytree(source, target, symlinks=True)
    for link in target.iterdir():
        if link.is_symlink() and not link.exists():
            mapped = find_include(os.readlink(link), target)
            if mapped is None:
                raise DatasheetError(f"{source / link.name}: links to {os.readlink(link)}, which is not built here")
            link.unlink()
            link.symlink_to(mapped)
    deck = target / "run.sp"
    text = deck.read_text()
    if text.count("\n.endc") != 1:
        raise DatasheetError(f"{source / 'run.sp'}: expected one .endc")
    deck.write_text(text.replace("\n.endc", f"\n{extra}\n.endc"))
    (target / ".spiceinit").write_text(spiceinit)
    log = target / "rerun.log"
    with open(log, "w") as stream:
        done = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", str(deck)], cwd=target, stdout=stream,
                              stderr=subprocess.STDOUT, env={**os.environ, "SPICE_USERINIT_DIR": str(target)})
    if done.returncode != 0:
        raise DatasheetError(f"{log}: ngspice ended with exit {done.returncode}")
    before, after = printed_log(source / "run.log"), printed_log(log)
    for name in before:
        if name not in after or not math.isclose(before[name], after[name], rel_tol=1e-4, abs_tol=1e-9):
            raise DatasheetError(f"{log}: {name} is {after.get(name)} against {before[name]} in the run")
    if guard and not guard[1] <= after.get(guard[0], math.nan) <= guard[2]:
        raise DatasheetError(f"{log}: {guard[0]} is {after.get(guard[0])}, outside {guard[1]} to {guard[2]}")
    return target


def printed_log(path, required=True):
    figures = {}
    for line in Path(path).read_text(errors="replace").splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            figures[match[1]] = float(match[2])
    if required and not figures:
        raise DatasheetError(f"{path}: no printed figure")
    return figures


def read_columns(path, columns):
    import numpy as np

    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: file missing")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != columns or len(data) < 2:
        raise DatasheetError(f"{path}: {data.shape[1]} columns, expected {columns}")
    return data


def draw(plot, folders, title, sweeps, out):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import numpy as np

    from ldo_meas import read_wrdata

    if plot.bench == "loop":
        from plot_loop import draw as draw_loop

        figure, (gain, phase) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.4))
        draw_loop(gain, phase, [(folder_place(folder.name), folder) for folder in folders])
        for load in MODEL_LOADS if sweeps else []:
            model = np.array(sweeps[("loop", "tt", load)])
            gain.semilogx(model[:, 0], model[:, 1], "--", linewidth=0.8, label=f"model, tt, {load} mA")
            phase.semilogx(model[:, 0], model[:, 2], "--", linewidth=0.8)
        gain.legend(fontsize=7)
    elif plot.bench == "load_step":
        figure, (small, full, gate) = plt.subplots(1, 3, figsize=(9.6, 3.4))
        for folder in folders:
            data = read_columns(folder / "load_step.txt", 6)
            label = folder_place(folder.name.split(".", 1)[-1])
            for axis, column, (start, stop) in ((small, 1, (29.5e-6, 34e-6)), (full, 1, (49e-6, 76e-6)),
                                                (gate, 5, (49.8e-6, 50.6e-6))):
                window = (data[:, 0] >= start) & (data[:, 0] <= stop)
                axis.plot(data[window, 0] * 1e6, data[window, column] * 1e3, linewidth=0.8, label=label)
            window = (data[:, 0] >= 69.8e-6) & (data[:, 0] <= 70.6e-6)
            gate.plot((data[window, 0] - 20e-6) * 1e6, data[window, 5] * 1e3, linewidth=0.8, linestyle="--")
        small.set_title("0.5 to 1 mA in 50 ns", fontsize=8)
        full.set_title("0.5 to 5 mA at 50 us, back at 70 us", fontsize=8)
        gate.set_title("gate, step at 50 us (solid), release (dashed, shifted by 20 us)", fontsize=7)
        for axis in (small, full, gate):
            axis.set_xlabel("time (us)")
        for axis in (small, full):
            axis.axhline(1176, color="grey", linewidth=0.5)
            axis.axhline(1224, color="grey", linewidth=0.5)
        full.axhline(1080, color="grey", linewidth=0.5, linestyle="--")
        full.axhline(1320, color="grey", linewidth=0.5, linestyle="--")
        small.set_ylabel("VOUT (mV)")
        gate.set_ylabel("gate (mV)")
        small.legend(fontsize=7)
    elif plot.bench == "wake":
        figure, axis = plt.subplots(figsize=(6, 3.4))
        data = read_columns(folders[0] / "wake.txt", 6)
        axis.plot(data[:, 0] * 1e6, data[:, 1], linewidth=0.9, label="VOUT")
        axis.plot(data[:, 0] * 1e6, data[:, 3], linewidth=0.7, label="EN")
        axis.plot(data[:, 0] * 1e6, data[:, 5], linewidth=0.7, label="PG")
        axis.set_xlabel("time (us)")
        axis.set_ylabel("V")
        axis.legend(fontsize=7)
    else:
        figure, (noise, supply) = plt.subplots(1, 2, figsize=(7.4, 3.4))
        data = read_columns(folders[0] / "noise.txt", 2)
        noise.loglog(data[:, 0], data[:, 1] * 1e9, label="transistors, tt, 0.5 mA")
        freq, (vout,) = read_wrdata(folders[0] / "psrr.txt", 1)
        supply.semilogx(freq, -20 * np.log10(np.abs(vout)), label="transistors, tt, 0.5 mA")
        for corner in MODEL_CORNERS if sweeps else []:
            for load in MODEL_LOADS:
                style = dict(linestyle="--", linewidth=0.7, label=f"model, {corner}, {load} mA")
                model = np.array(sweeps[("noise", corner, load)])
                noise.loglog(model[:, 0], model[:, 1], **style)
                model = np.array(sweeps[("psrr", corner, load)])
                supply.semilogx(model[:, 0], model[:, 1], **style)
        noise.set_xlabel("frequency (Hz)")
        noise.set_ylabel("output noise (nV/rtHz)")
        supply.set_xlabel("frequency (Hz)")
        supply.set_ylabel("supply rejection (dB)")
        noise.legend(fontsize=6)
    figure.suptitle(title, fontsize=8)
    figure.tight_layout()
    figure.savefig(out, dpi=80)
    plt.close(figure)


def plot_title(plot, commit, netlist, sweeps):
    points = " and ".join(folder_place(point) for point in plot.points)
    model = "; dashed: model sweeps" if sweeps and plot.bench in ("loop", "noise") else ""
    return f"{plot.bench} bench, {points}, {netlist}, signoff run of {commit}{model}"


def make_plots(run, sweeps_folder, jobs):
    commit, _, _ = source_commit(Path(run) / "ldo/report.json")
    sweeps = read_sweeps(sweeps_folder) if sweeps_folder else None
    spiceinit = Path(run) / "ldo/spice/.spiceinit"
    if not spiceinit.is_file():
        raise DatasheetError(f"{spiceinit}: file missing")
    init = re.sub(r"setcs sourcepath = .*", f"setcs sourcepath = ( $sourcepath '{ROOT}' )", spiceinit.read_text())
    spec = Path(run) / "ldo/spec"
    reruns = []
    for plot in PLOT_SPECS:
        for point in plot.points:
            source = spec / plot.bench / point
            if not source.is_dir():
                raise DatasheetError(f"{source}: run folder missing")
            if plot.extra:
                reruns.append((source, RERUNS / f"{plot.bench}.{point}", plot.extra, plot.guard))
    with ThreadPoolExecutor(jobs) as pool:
        list(pool.map(lambda job: rerun(*job, init), reruns))
    made = {}
    for plot in PLOT_SPECS:
        base = RERUNS if plot.extra else spec / plot.bench
        folders = [base / (f"{plot.bench}.{point}" if plot.extra else point) for point in plot.points]
        kinds = {bench_netlist(spec / plot.bench / point) for point in plot.points}
        netlist = kinds.pop() if len(kinds) == 1 else "extracted and schematic"
        draw(plot, folders, plot_title(plot, commit, netlist, sweeps), sweeps, PLOTS / plot.file)
        made[plot.file] = {"commit": commit, "netlist": netlist, "model": bool(sweeps)}
    RERUNS.mkdir(parents=True, exist_ok=True)
    MADE.write_text(json.dumps(made, indent=1))


# DATASHEET

CONDITIONS = [
    ("VIN", "1.62 to 1.98 V"),
    ("VOUT", "1.2 V"),
    ("load", "0.5 to 5 mA"),
    ("output capacitance", "1 nF, outside the macro"),
    ("temperature", "-20 to 85 C"),
    ("VREF", "0.5 V, from outside the macro"),
    ("VCORE", "1.08 to 1.32 V"),
    ("CLK", "8 MHz"),
]
KIND_WORD = {"specification": "spec", "stretch": "stretch", "project": "project", "core": "core"}


def table(header, lines):
    text = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    return "\n".join(text + ["| " + " | ".join(str(cell) for cell in line) + " |" for line in lines])


def result_lines(results):
    lines = []
    for result in results:
        figure = f"{number(result.worst[0])} {result.unit}".strip() if result.worst else "not measured"
        where = place(result.worst[1]) if result.worst else ""
        status = result.status
        if result.row.out_of_reach and status == "missed":
            status = "out of reach"
        lines.append([result.row.about.replace("|", r"\|"), KIND_WORD[result.row.kind],
                      limit_text(result.limit, result.unit), figure, where, result.netlist, status])
    return lines


def run_sentence(commit, version, verdicts):
    return (f"`signoff run signoff/ldo.toml` (SIGNOFF {verdicts[0]}) and `signoff run signoff/ldo_core.toml` "
            f"(SIGNOFF {verdicts[1]}), signoff {version}, on the sources of commit {commit}")


def printed_figures(spec):
    """Figures that the benches print and no row holds, each with its extreme over the run."""
    released, held = r".*_iload_[0-9.]+_vdd_.*", r".*_ncg_0"
    flat = [printed_extreme(spec / "loop", "q", pick, r"tt_iload_0\.0005_vdd_.*") for pick in (min, max)]
    highest = printed_extreme(spec / "loop", "q", max, released)
    highest_held = printed_extreme(spec / "loop", "q", max, held)
    step = printed_extreme(spec / "load_step", "step_vout_min_mv", min)
    release = printed_extreme(spec / "load_step", "release_vout_max_mv", max)
    step_tail = printed_extreme(spec / "load_step", "step_tail_min_mv", min)
    release_tail = printed_extreme(spec / "load_step", "release_tail_max_mv", max)
    start = [printed_extreme(spec / "load_train", "train_vout_mean_start_mv", pick) for pick in (min, max)]
    lines = [
        ["Q of the dominant closed-loop pair at tt, 0.5 mA (flat is 0.71)", f"{flat[0][0]:.2f} to {flat[1][0]:.2f}",
         "tt, 0.5 mA, both VIN", "loop"],
        ["highest Q, 0.5 to 5 mA", f"{highest[0]:.2f}", folder_place(highest[1]), "loop"],
        ["highest Q with the NCC input held", f"{highest_held[0]:.2f}", folder_place(highest_held[1]), "loop"],
        ["lowest VOUT on the 0.5 to 5 mA step in 50 ns", f"{step[0]:.0f} mV", folder_place(step[1]), "load_step"],
        ["highest VOUT on the release, 5 to 0.5 mA in 50 ns", f"{release[0]:.0f} mV", folder_place(release[1]),
         "load_step"],
        ["lowest VOUT from 0.5 to 5 us after the 0.5 to 5 mA step", f"{step_tail[0]:.0f} mV",
         folder_place(step_tail[1]), "load_step"],
        ["highest VOUT from 0.5 to 5 us after the release", f"{release_tail[0]:.0f} mV",
         folder_place(release_tail[1]), "load_step"],
        ["mean VOUT over the first 4 us of a load train (the row holds its last 10 us)",
         f"{start[0][0]:.0f} to {start[1][0]:.0f} mV", f"{folder_place(start[0][1])}; {folder_place(start[1][1])}",
         "load_train"],
    ]
    for line in lines:
        line.append(bench_netlist(spec / line[3]))
    return lines, step, release


def loop_section(spec, sweeps):
    """UGF and phase margin over load on the transistors, both VIN, beside the model's where it is given."""
    folders = {}
    for folder in sorted((spec / "loop").iterdir()):
        match = re.fullmatch(r"(\w+?)_iload_([0-9.]+)_vdd_([0-9.]+)", folder.name)
        if match:
            figures = printed(folder)
            if "ugf_mhz" not in figures or "pm_deg" not in figures:
                raise DatasheetError(f"{folder}: no printed ugf_mhz or pm_deg")
            folders.setdefault((match[1], float(match[2]) * 1000), []).append(figures)
    if not folders:
        raise DatasheetError(f"{spec / 'loop'}: no run folder at a load and VIN")
    lines = []
    for corner in MODEL_CORNERS:
        for load in sorted(load for name, load in folders if name == corner):
            runs = folders[(corner, load)]
            ugf = [figures["ugf_mhz"] for figures in runs]
            spread = f"{min(ugf):.2f} to {max(ugf):.2f}" if f"{min(ugf):.2f}" != f"{max(ugf):.2f}" else f"{ugf[0]:.2f}"
            line = [corner, f"{load:g} mA", f"{spread} MHz",
                    f"{min(figures['pm_deg'] for figures in runs):.1f} deg"]
            lines.append(line)
    netlist = bench_netlist(spec / "loop")
    text = (f"The loop bench's UGF and phase margin over load by Tian's method at VOUT ({netlist}), "
            "at both ends of VIN, with the NCC input released.")
    text += "\n\n" + table(["Corner", "Load", "UGF, both VIN", "Lower phase margin"], lines) + "\n\n"
    if sweeps is None:
        return text + "The model's sweeps were left out of this edition (`--no-model`)."
    model = [[corner, f"{load_ma:g} mA", f"{ugf_khz / 1000:.2f} MHz", f"{pm_deg:.1f} deg"]
             for corner in MODEL_CORNERS for load_ma, ugf_khz, pm_deg in sweeps[("pm_over_load", corner, None)]]
    header = ["Corner", "Load", "UGF", "Phase margin"]
    return text + "The model's sweep of the same over load (model):\n\n" + table(header, model)


def ugf_ratio_section(results, spec):
    result = next((result for result in results if result.row.name == "ncg_ugf_ratio"), None)
    if result is None or result.worst is None:
        raise DatasheetError("the run has no figure of ncg_ugf_ratio")
    if not result.row.out_of_reach or result.status != "missed":
        return []
    figures = printed(spec / "ncg_gain" / result.worst[1].split()[0])
    needed = ["ugf_ncg_mhz", "ugf_ref_mhz", "cm_ncg_pf", "cm_ref_pf", "pm_deg", "ugf_ratio_equal_cm"]
    missing = [name for name in needed if name not in figures]
    if missing:
        raise DatasheetError(f"{spec / 'ncg_gain'}: no printed {missing}")
    bound = 1 / math.sin(math.radians(figures["pm_deg"])) ** 2
    text = [
        f"The UGF at 0.5 mA with CN ({figures['ugf_ncg_mhz']:.2f} MHz, Cm {figures['cm_ncg_pf']:.2f} pF) is "
        f"{number(result.worst[0])} times that of the comparison design without CN, whose Cm was searched to "
        f"{figures['cm_ref_pf']:.2f} pF for the same {figures['pm_deg']:.1f} deg of phase margin "
        f"({figures['ugf_ref_mhz']:.2f} MHz). The specification asks for {limit_text(result.limit, '')}. "
        f"At equal Cm the ratio is {figures['ugf_ratio_equal_cm']:.2f}. Netlist: {result.netlist}"
        + (" (the NCG side simulates the extracted core, the comparison core stays schematic)."
           if result.netlist == "extracted and schematic" else "."),
        "",
        "With Cm from VOUT to n1 the loop crosses at the lower root of the inner pair, "
        "gm2 gm_pass / (C G_gate), which does not depend on the gate capacitance. NCG can only remove "
        "the gate pole's lag at the crossing, which the comparison design buys back with more Cm, so even "
        f"full cancellation bounds the ratio by about 1/sin^2(PM), {bound:.2f} at this run's "
        f"{figures['pm_deg']:.1f} deg. The NCC's own lag at the crossing uses up most of that room.",
    ]
    attempts = attempts_of()
    text += ["", "Recorded attempts (doc/attempts):", "",
             table(["Record", "Attempt", "Figure"], [[name, title, figure] for name, title, figure in attempts])]
    return ["## UGF ratio, out of reach", "\n".join(text)]


def limits_section(step, release, pending_items, edge, results):
    names = {name for name, _, _ in pending_items}
    pg_late = any(result.row.name == "pg_after_regulation" and result.status == "met" for result in results)
    inside = 1080 <= step[0] and release[0] <= 1320
    text = [
        f"- On the full load range in 50 ns VOUT falls to {step[0]:.0f} mV on the 0.5 to 5 mA step "
        f"({folder_place(step[1])}) and rises to {release[0]:.0f} mV on the release ({folder_place(release[1])}), "
        + ("inside" if inside else "outside") + " the 1.2 V domain's window of 1.08 to 1.32 V. Steps of 0.5 to 1 mA "
        "are held by the undershoot rows above."
        + (" A transient assist is not built yet." * ("transient_assist" in names)),
    ]
    if "pg_vout_qualified" in names:
        text.append(
            f"- PG is a timer. It rises at count {edge} of CLK after EN (about {edge * 0.125:.1f} us at 8 MHz), "
            "whatever VOUT does, also with VIN absent."
            + (" The wake rows find VOUT within 2 % before that edge at every corner." * pg_late)
            + " PG qualified by VOUT is not built yet.")
        text.append(
            "- EN must rise only once VIN is within 1.62 to 1.98 V. The regulator has no VIN lock-out, so a wake "
            "that runs while VIN is still rising leaves VOUT far above 1.2 V as VIN arrives, and PG does not show it.")
    covered = ("transient_assist", "pg_vout_qualified")
    rest = [[name, reason] for name, reason, _ in pending_items if name not in covered]
    if rest:
        text += ["", "The other open items of the project, as signoff/pending holds them:", "",
                 table(["Item", "State"], rest)]
    return "\n".join(text)


def unmet_rows(results, pending_rows):
    """Lines for the rows that are not met and stand in signoff/pending, and the names of those that
    are not met and do not. A stretch row gates nothing, and signoff refuses a pending row for it,
    so a missed stretch row shows in the results table alone."""
    unmet = [result for result in results if result.status not in ("met", "met (stretch)")]
    listed = [f"- {result.row.name}: {pending_rows[result.row.name]}" for result in unmet
              if result.row.name in pending_rows]
    unexplained = [result.row.name for result in unmet
                   if result.row.name not in pending_rows and not result.row.stretch]
    return listed, unexplained


def plots_section(run_commit, sweeps):
    made = json.loads(MADE.read_text()) if MADE.is_file() else {}
    text = []
    for plot in PLOT_SPECS:
        stamp = made.get(plot.file)
        if not stamp or stamp["commit"] != run_commit or stamp["model"] != bool(sweeps):
            raise DatasheetError(f"doc/plots/{plot.file} is not from this run; run scripts/datasheet.py plots first")
        if not (PLOTS / plot.file).is_file():
            raise DatasheetError(f"doc/plots/{plot.file}: file missing")
        run_line = plot_title(plot, run_commit, stamp["netlist"], sweeps)
        text += [f"![{plot.bench}](plots/{plot.file})", "", f"{plot.caption}. Run: {run_line}.", ""]
    return "\n".join(text).rstrip()


def layout_section():
    if not (PLOTS / LAYOUT_PLOT).is_file():
        raise DatasheetError(f"doc/plots/{LAYOUT_PLOT}: file missing")
    return (f"![ldo_core layout](plots/{LAYOUT_PLOT})\n\nldo_core as drawn by layout/ldo_core.py and plotted by "
            "`make layout-plot`. Its area, wiring capacitance and rule margins are in the README's Layout section.")


def write(run, sweeps_folder):
    run = Path(run)
    commit, version, verdict = source_commit(run / "ldo/report.json")
    _, _, core_verdict = source_commit(run / "ldo_core/report.json", only=commit)
    sweeps = read_sweeps(sweeps_folder) if sweeps_folder else None
    results = results_of("ldo", run, "project") + results_of("ldo_core", run, "core")
    pending_rows, pending_items = read_pending()
    spec = run / "ldo/spec"
    figures, step, release = printed_figures(spec)
    readme = README.read_text()
    intro = re.search(r"^# .*?\n(.*?)(?=^## )", readme, re.M | re.S)
    if not intro:
        raise DatasheetError("README.md: no text before its first section")
    intro = "\n\n".join(part.strip() for part in intro[1].split("\n\n")
                          if part.strip() and "doc/datasheet.md" not in part)
    corners = [[corner["name"], corner["process"], corner.get("res", "typ"), corner.get("cap", "typ"),
                f"{corner['vdd']} V", f"{corner['temp']} C", f"{corner['params']['vcore']} V"]
               for corner in corners_of(CONFIGS["ldo"])]
    source = run_sentence(commit, version, (verdict, core_verdict))
    open_rows, unexplained = unmet_rows(results, pending_rows)
    if unexplained:
        raise DatasheetError(f"rows not met and not in signoff/pending: {unexplained}")
    sections = [
        "# Retention LDO on IHP SG13G2: datasheet",
        f"Generated by `make datasheet` (scripts/datasheet.py) from the spec tables and run folders of the {source}. "
        "Edit the script or the README, not this file.",
        intro,
        "## Block diagram", readme_section("Block diagram", readme),
        "## Ports", readme_section("Ports", readme),
        "## Operating conditions", table(["Quantity", "Range"], CONDITIONS),
        "Each row is simulated at those of the corners below that it names, and over its own VIN, load and "
        "temperature where it gives them.",
        table(["Corner", "MOS", "Resistors", "Capacitors", "VIN", "Temperature", "VCORE"], corners),
        "## Results", results_paragraph(),
        table(["Row", "Kind", "Limit", "Worst", "Where", "Netlist", "Status"], result_lines(results)),
        *(["Rows that are not met, as signoff/pending holds them:", "\n".join(open_rows)] if open_rows else []),
        "Figures that the benches print and no row holds, from the same run:",
        table(["Figure", "Value", "Where", "Bench", "Netlist"], figures),
        "## Loop over load", loop_section(spec, sweeps),
        "## Curves", plots_section(commit, sweeps),
        *ugf_ratio_section(results, spec),
        "## Limits known today", limits_section(step, release, pending_items, pg_edge(), results),
        "## Layout", layout_section(),
    ]
    readme = readme_with_results(readme, results, figures, source)
    DATASHEET.write_text("\n\n".join(sections) + "\n")
    README.write_text(readme)


def results_paragraph():
    return ("Each figure is the worst over the row's conditions. The netlist column is read from the decks that "
            "the run left: extracted means that the bench simulates ldo_core from its layout's extraction, with "
            "the other blocks as schematic, schematic means that it uses no drawn block, model means the "
            "Python loop model, and logic a bench of the sequencer that simulates no corner. The table that "
            "signoff writes says \"on the schematic\" for every row, because "
            "the configuration is of kind models. Kind tells the specification's rows (spec and stretch) from the "
            "project's own rows and the drawn core's row.")


def readme_with_results(text, results, figures, source):
    if text.count(README_BEGIN) != 1 or text.count(README_END) != 1:
        raise DatasheetError("README.md: the results markers are missing or repeated")
    head, rest = text.split(README_BEGIN)
    _, tail = rest.split(README_END)
    body = [
        f"Figures from the {source}, as in the [datasheet](doc/datasheet.md).",
        results_paragraph(),
        table(["Row", "Kind", "Limit", "Worst", "Where", "Netlist", "Status"], result_lines(results)),
        "Printed figures that no row holds, from the same run:",
        table(["Figure", "Value", "Where", "Bench", "Netlist"], figures),
    ]
    return head + README_BEGIN + "\n" + "\n\n".join(body) + "\n" + README_END + tail


# COMMAND

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("step", choices=["plots", "write"])
    parser.add_argument("--run", type=Path, default=RUN, help="folder of the signoff run (build/signoff)")
    parser.add_argument("--sweeps", type=Path, default=SWEEPS, help="folder of the model's sweeps")
    parser.add_argument("--no-model", action="store_true", help="leave out the model's sweeps and say so")
    parser.add_argument("-j", "--jobs", type=int, default=2)
    arguments = parser.parse_args(argv)
    sweeps = None if arguments.no_model else arguments.sweeps
    try:
        if arguments.step == "plots":
            make_plots(arguments.run, sweeps, arguments.jobs)
        else:
            write(arguments.run, sweeps)
    except (DatasheetError, OSError, KeyError, subprocess.CalledProcessError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
