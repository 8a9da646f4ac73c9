"""Runs each block's shortest bench at the crossings of the ranges and writes doc/crossings.rst."""

import argparse
import subprocess
from concurrent.futures import ThreadPoolExecutor
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "crossings/ldo_crossings.toml"
CORNERS = ["ss_hot", "ff_cold", "ss_fastrc", "ff_slowrc"]
VIN = "1.62,1.98"

# BLOCK, BENCH, SAMPLES
BENCHES = [
    ("ldo_bias and the NCC bias", "bias_start", 0),
    ("ldo_bias after a VIN dip", "vin_dip", 0),
    ("ldo_ls under the sequencer", "seq_ls", 0),
    ("ldo_ea stage 1 and the NCC tail", "headroom", 0),
    ("ldo_ea, ldo_pass, ldo_div at DC", "accuracy", 5),
    ("ldo_core loop", "loop", 0),
    ("ldo_core NCC local loop", "ncc_loop", 3),
    ("ldo_core load step", "load_step", 0),
    ("ldo_ss and the wake", "wake", 0),
    ("ldo_pass and the latches in power-down", "powerdown", 0),
]

HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]


class TableError(Exception):
    pass


@dataclass
class Result:
    block: str
    bench: str
    corner: str
    rows: list
    failure: str = ""


def read_table(path):
    """Rows of a spec/table.md that signoff sim leaves, as dicts keyed by its header.

    A missing file, another header, a row with the wrong number of cells or no row at all
    raise TableError.
    """
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: file missing")
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise TableError(f"{path}: no rows")
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    if header != HEADER:
        raise TableError(f"{path}: unexpected header {header}")
    rows = []
    for number, line in enumerate(lines[2:], 3):
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if not line.startswith("|") or len(cells) != len(HEADER):
            raise TableError(f"{path}:{number}: {len(cells)} cells, expected {len(HEADER)}")
        rows.append(dict(zip(HEADER, cells)))
    return rows


def command(bench, corner, samples, out):
    return ["signoff", "sim", CONFIG, bench, "--corner", corner, "--at", f"vdd={VIN}",
            "--samples", str(samples), "-j", "2", "--out", str(out)]


def run(block, bench, corner, samples, build, again=True):
    """One bench at one crossing; with again False, the report of an earlier run is read."""
    out = build / f"{bench}.{corner}"
    log = build / f"{bench}.{corner}.log"
    if again:
        done = subprocess.run(command(bench, corner, samples, out), cwd=ROOT,
                              capture_output=True, text=True)
        log.write_text(f"exit {done.returncode}\n" + done.stdout + done.stderr)
    if not log.is_file():
        return Result(block, bench, corner, [], "no figure (not run)")
    code, _, output = log.read_text().partition("\n")
    try:
        rows = read_table(out / "spec/table.md")
    except TableError as error:
        tail = output.strip().splitlines()[-1:] or ["no output"]
        return Result(block, bench, corner, [], f"no figure ({error}; {tail[0]})")
    failure = "" if code == "exit 0" else f"signoff sim ended with {code}"
    return Result(block, bench, corner, rows, failure)


# REPORT

def cell(text):
    return text.replace("|", "/").strip() or "-"


def write_report(results, path):
    lines = [
        "Crossings of the ranges",
        "=======================",
        "",
        "This file is written by ``make crossings`` (scripts/crossings.py) and is not edited by hand.",
        "Each block's shortest bench ran once, outside CI, at corners that the sign-off corners do",
        "not pair (crossings/ldo_crossings.toml), each at VIN of 1.62 and 1.98 V. Benches that",
        "instantiate ldo_core simulate its extraction; the others, and the headroom bench's own copy",
        "of the core, are schematic. Rows that set the temperature themselves (output_error, the",
        "power-down rows and stage1_headroom_slow_hot) keep it at each crossing, so ss_fastrc also",
        "covers slow transistors at 85 C with fast resistors and capacitors. The crossings are:",
        "",
        "- ss_hot: slow transistors at 85 C, slow resistors and capacitors",
        "- ff_cold: fast transistors at -20 C, fast resistors and capacitors",
        "- ss_fastrc: slow transistors at -20 C with fast resistors and capacitors",
        "- ff_slowrc: fast transistors at 85 C with slow resistors and capacitors",
        "",
        "The command of each line is",
        f"``signoff sim {CONFIG} BENCH --corner CORNER --at vdd={VIN} --samples N``,",
        "with N given in the table (0 leaves out the rows that draw mismatch samples). The status is",
        "signoff's own, as it printed it.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Block",
        "     - Bench",
        "     - Corner",
        "     - Row",
        "     - Worst",
        "     - Limit",
        "     - Where",
        "     - Status",
    ]
    samples = {bench: count for _, bench, count in BENCHES}
    for result in results:
        bench = f"{result.bench} (N={samples[result.bench]})"
        entries = [(row["Row"], f"{row['Worst']} {row['Unit']}", row["Limit"], row["Where"],
                    row["Status"]) for row in result.rows]
        if result.failure:
            entries.append(("-", "-", "-", "-", result.failure))
        for row, worst, limit, where, status in entries:
            lines += [f"   * - {cell(result.block)}", f"     - {cell(bench)}",
                      f"     - {result.corner}", f"     - {cell(row)}", f"     - {cell(worst)}",
                      f"     - {cell(limit)}", f"     - {cell(where)}", f"     - {cell(status)}"]
    path.write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--bench", action="append", help="only these benches")
    parser.add_argument("--corner", action="append", help="only these corners")
    parser.add_argument("--report", default=str(ROOT / "doc/crossings.rst"))
    parser.add_argument("--report-only", action="store_true",
                        help="write the report from the runs already in build/crossings")
    args = parser.parse_args()

    build = ROOT / "build/crossings"
    build.mkdir(parents=True, exist_ok=True)
    jobs = [(block, bench, corner, samples) for block, bench, samples in BENCHES
            if not args.bench or bench in args.bench
            for corner in CORNERS if not args.corner or corner in args.corner]

    # Four runs at a time, two ngspice processes each
    with ThreadPoolExecutor(max_workers=4) as pool:
        results = list(pool.map(lambda job: run(*job, build, not args.report_only), jobs))
    for result in results:
        missed = [row["Row"] for row in result.rows if not row["Status"].startswith("met")]
        print(f"{result.bench} {result.corner}: {len(result.rows)} rows, {len(missed)} not met"
              + (f", {result.failure}" if result.failure else ""))
    write_report(results, Path(args.report))
    return 0


if __name__ == "__main__":
    sys.exit(main())
