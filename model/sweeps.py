"""Loop model over load at each corner, with its noise, supply rejection and loop gain, into CSV files."""

import argparse
import csv
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from ldo_meas import MeasurementError  # noqa: E402
from model import bench, ldo_model  # noqa: E402

CORNERS = ldo_model.CORNERS
LOADS_MA = tuple(0.5 * step for step in range(1, 11))
SPECTRUM_LOADS_MA = (0.5, 5.0)
NOISE_HZ = (10.0, 1e6)
PSRR_HZ = (10.0, 100e6)
LOOP_HZ = (10.0, 1e9)
TRANSISTOR_FIGURES = ("ugf_mhz", "pm_deg", "vout_mv", "noise_uvrms") + tuple(
    f"psrr_{name}_db" for name in bench.PSRR_NAMES)
COLUMNS = ("iload_ma", "ugf_khz", "pm_deg", "ugf_khz_transistors", "pm_deg_transistors", "ugf_err_pct",
           "vout_mv", "vout_mv_transistors", "noise_uvrms", "noise_uvrms_transistors") + tuple(
    f"psrr_{name}_db{side}" for name in bench.PSRR_NAMES for side in ("", "_transistors")) + ("status",)


def simulate(corner, out, jobs):
    """The model bench at every load of the sweep; a failed point leaves its log and no parameters."""
    loads = ",".join(f"{load_ma / 1e3:g}" for load_ma in LOADS_MA)
    command = [os.environ.get("SIGNOFF", "signoff"), "sim", "signoff/ldo.toml", "model", "--corner", corner,
               "--at", f"iload={loads}", "-j", str(jobs), "--out", str(out)]
    print(" ".join(command), flush=True)
    subprocess.run(command, cwd=ROOT, check=False)


def points(corner, out):
    """(load in mA, parameters or None, transistor figures, status) for every load of the sweep."""
    folders = {}
    for folder in (out / "spec" / "model").glob(f"{corner}_iload_*"):
        found = re.fullmatch(rf"{corner}_iload_([0-9.e-]+)", folder.name)
        if found:
            folders[round(float(found.group(1)) * 1e3, 6)] = folder
    results = []
    for load_ma in LOADS_MA:
        folder = folders.get(round(load_ma, 6))
        if folder is None:
            results.append((load_ma, None, {}, "failed: no run folder"))
            continue
        log = folder / "command.log"
        text = log.read_text() if log.is_file() else ""
        try:
            params = ldo_model.load(folder / bench.PARAMS_FILE)
            transistors = bench.echoed(text, TRANSISTOR_FIGURES)
        except MeasurementError as error:
            reason = next((line for line in text.splitlines() if line.startswith("error:")), str(error))
            results.append((load_ma, None, {}, f"failed: {reason}"))
            continue
        results.append((load_ma, params, transistors, "ok"))
    return results


def write(path, header, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        writer.writerows(rows)


def spectra(corner, load_ma, params, folder):
    name = f"{corner}_{load_ma:g}ma"
    freq = ldo_model.sweep(20, *LOOP_HZ)
    loop = ldo_model.loop_gain(params, freq)
    phase = np.degrees(np.unwrap(np.angle(loop)))
    write(folder / f"loop_{name}.csv", ("freq_hz", "gain_db", "phase_deg"),
          [(f"{f:.6g}", f"{20 * np.log10(abs(t)):.4f}", f"{p:.3f}") for f, t, p in zip(freq, loop, phase)])
    if load_ma not in SPECTRUM_LOADS_MA:
        return
    freq = ldo_model.sweep(20, *NOISE_HZ)
    write(folder / f"noise_{name}.csv", ("freq_hz", "vn_nv_per_rthz"),
          [(f"{f:.6g}", f"{v * 1e9:.4f}") for f, v in zip(freq, ldo_model.output_noise(params, freq))])
    freq = ldo_model.sweep(20, *PSRR_HZ)
    write(folder / f"psrr_{name}.csv", ("freq_hz", "psrr_db"),
          [(f"{f:.6g}", f"{v:.3f}") for f, v in zip(freq, ldo_model.psrr_db(params, freq))])


def sweep_corner(corner, folder, jobs, rerun=True):
    out = folder / "runs" / corner
    if rerun:
        simulate(corner, out, jobs)
    rows = []
    blank = [""] * (len(COLUMNS) - 2)
    for load_ma, params, transistors, status in points(corner, out):
        if params is None:
            rows.append([f"{load_ma:g}"] + blank + [status])
            continue
        try:
            result = ldo_model.margin(params)
            dc = ldo_model.dc_error(params)
            noise = ldo_model.noise_rms(params)
            psrr = ldo_model.psrr_db(params, np.array(bench.PSRR_READ_HZ))
            spectra(corner, load_ma, params, folder)
        except MeasurementError as error:
            rows.append([f"{load_ma:g}"] + blank + [f"failed: {error}"])
            continue
        error_pct = (result.ugf / 1e6 / transistors["ugf_mhz"] - 1) * 100
        row = [f"{load_ma:g}", f"{result.ugf / 1e3:.2f}", f"{result.pm_deg:.2f}",
               f"{transistors['ugf_mhz'] * 1e3:.2f}", f"{transistors['pm_deg']:.2f}", f"{error_pct:.2f}",
               f"{dc['vout_v'] * 1e3:.2f}", f"{transistors['vout_mv']:.2f}",
               f"{noise * 1e6:.1f}", f"{transistors['noise_uvrms']:.1f}"]
        for name, model_db in zip(bench.PSRR_NAMES, psrr):
            row += [f"{model_db:.2f}", f"{transistors[f'psrr_{name}_db']:.2f}"]
        rows.append(row + [status])
    write(folder / f"pm_over_load_{corner}.csv", COLUMNS, rows)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "model" / "sweeps")
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--corner", action="append", choices=CORNERS, help="default: every corner")
    parser.add_argument("--reuse", action="store_true", help="read the runs already in --out")
    args = parser.parse_args(argv)
    args.out.mkdir(parents=True, exist_ok=True)
    for corner in args.corner or CORNERS:
        sweep_corner(corner, args.out, args.jobs, rerun=not args.reuse)
    return 0


if __name__ == "__main__":
    sys.exit(main())
