"""doc/model_sweeps.rst from the CSV files of model/sweeps.py."""

import argparse
import csv
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from ldo_meas import MeasurementError  # noqa: E402
from model import bench, sweeps  # noqa: E402

# LIMITS OF THE SPECIFICATION
PM_MIN_DEG = 50  # every corner, 0.5 to 5 mA
UGF_ERROR_MAX_PCT = 15  # the model against the transistors
NOISE_MAX_UVRMS = 250  # stretch, typical corner
NOISE_CORNER = "tt"
PSRR_READ_HZ = (100.0, 10e3, 100e3, 1e6, 10e6)
NOISE_READ_HZ = (10.0, 1e3, 100e3)


def read(path):
    if not path.is_file():
        raise MeasurementError(f"{path}: file missing")
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise MeasurementError(f"{path}: no rows")
    return rows


def column(rows, name, path):
    try:
        return np.array([float(row[name]) for row in rows])
    except (KeyError, ValueError, TypeError):
        raise MeasurementError(f"{path}: column {name} missing or not numeric") from None


def list_table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines + [""]


def spectrum(folder, kind, corner, load_ma, name):
    """Frequency and one column of a spectrum's CSV file, or None where the point failed."""
    path = folder / f"{kind}_{corner}_{load_ma:g}ma.csv"
    if not path.is_file():
        return None
    rows = read(path)
    return column(rows, "freq_hz", path), column(rows, name, path)


def label(freq):
    for scale, unit in ((1e6, "MHz"), (1e3, "kHz"), (1, "Hz")):
        if freq >= scale:
            return f"{freq / scale:g} {unit}"
    return f"{freq:g} Hz"


def at(freq, values, target):
    return float(np.interp(np.log(target), np.log(freq), values))


def record(folder):
    misses = []
    text = [
        "Loop model sweeps",
        "=================",
        "",
        "These figures come from the loop model (``model/ldo_model.py``), whose parameters the model bench",
        "takes from block simulations at each corner and load. ``make model-sweeps`` made them: it runs",
        "``model/sweeps.py``, which simulates the model bench at ten loads from 0.5 to 5 mA at each corner",
        "(ldo_core extracted, VIN at the corner's own value), and then ``model/record.py``, which wrote this",
        "file from the CSV files in build/model/sweeps. It is not edited by hand. The transistor columns",
        "come from the same bench's transistor loop on the extracted core: the loop gain by Tian's method",
        "at VOUT, a .noise of VOUT and a .ac from VIN. The spectra are the model's alone.",
        "",
        "Phase margin and UGF over load",
        "------------------------------",
        "",
        f"A point misses when the model's phase margin is under {PM_MIN_DEG} deg or the model's UGF is more",
        f"than {UGF_ERROR_MAX_PCT} % off the transistors'.",
        "",
    ]
    for corner in sweeps.CORNERS:
        path = folder / f"pm_over_load_{corner}.csv"
        rows = read(path)
        table = []
        for row in rows:
            status = row["status"]
            if status == "ok":
                pm, error = float(row["pm_deg"]), float(row["ugf_err_pct"])
                notes = []
                if pm < PM_MIN_DEG:
                    notes.append(f"PM under {PM_MIN_DEG} deg")
                if abs(error) > UGF_ERROR_MAX_PCT:
                    notes.append(f"UGF error over {UGF_ERROR_MAX_PCT} %")
                status = ", ".join(notes) or "met"
                misses += [f"{corner}, {row['iload_ma']} mA: {note}" for note in notes]
            else:
                misses.append(f"{corner}, {row['iload_ma']} mA: {status}")
            table.append([row["iload_ma"], row["ugf_khz"], row["pm_deg"], row["ugf_khz_transistors"],
                          row["pm_deg_transistors"], row["ugf_err_pct"], status])
        text += [corner, "~" * len(corner), ""]
        text += list_table(["Load, mA", "UGF, kHz (model)", "PM, deg (model)", "UGF, kHz (transistors)",
                            "PM, deg (transistors)", "UGF error, %", "Status"], table)

    noise_rows, psrr_rows = [], []
    for corner in sweeps.CORNERS:
        summary = {row["iload_ma"]: row for row in read(folder / f"pm_over_load_{corner}.csv")}
        for load_ma in sweeps.SPECTRUM_LOADS_MA:
            transistors = summary.get(f"{load_ma:g}", {})
            noise = spectrum(folder, "noise", corner, load_ma, "vn_nv_per_rthz")
            if noise is None:
                misses.append(f"{corner}, {load_ma:g} mA: no noise spectrum (the point failed)")
            else:
                freq, density = noise
                rms = float(np.sqrt(np.trapezoid((density * 1e-9) ** 2, freq))) * 1e6
                status = "met"
                if corner == NOISE_CORNER and rms > NOISE_MAX_UVRMS:
                    status = f"over {NOISE_MAX_UVRMS} uVrms"
                    misses.append(f"{corner}, {load_ma:g} mA: noise {rms:.0f} uVrms, {status}")
                measured = transistors.get("noise_uvrms_transistors") or "none"
                noise_rows.append([corner, f"{load_ma:g}", f"{rms:.1f}", measured]
                                  + [f"{at(freq, density, target):.0f}" for target in NOISE_READ_HZ] + [status])

            psrr = spectrum(folder, "psrr", corner, load_ma, "psrr_db")
            if psrr is None:
                misses.append(f"{corner}, {load_ma:g} mA: no PSRR spectrum (the point failed)")
            else:
                freq, rejection = psrr
                psrr_rows.append([corner, f"{load_ma:g}"]
                                 + [f"{at(freq, rejection, target):.1f}" for target in PSRR_READ_HZ]
                                 + [transistors.get(f"psrr_{point}_db_transistors") or "none"
                                    for point in bench.PSRR_NAMES])

    text += [
        "Output noise",
        "------------",
        "",
        "The model's output noise is the EA's input-referred noise and stage 2's noise current at the gate,",
        "each from a .noise run of the blocks, and the divider's thermal noise, integrated from 10 Hz to",
        f"1 MHz. The specification's stretch limit is {NOISE_MAX_UVRMS} uVrms at the typical corner.",
        "",
    ]
    text += list_table(["Corner", "Load, mA", "Noise, uVrms (model)", "Noise, uVrms (transistors)"]
                       + [f"nV/rtHz at {label(target)}" for target in NOISE_READ_HZ] + ["Status"], noise_rows)
    text += [
        "Supply rejection",
        "----------------",
        "",
        "VIN reaches the output through the pass device, into the gate through stage 2's input device",
        "and the gate's replica and pull-up, and into n1 through the stage-1 mirror, each measured as a",
        "held node's current per volt of VIN. The specification sets no limit.",
        "",
    ]
    text += list_table(["Corner", "Load, mA"] + [f"PSRR at {label(target)}, dB" for target in PSRR_READ_HZ]
                       + [f"PSRR at {label(target)}, dB (transistors)" for target in bench.PSRR_READ_HZ],
                       psrr_rows)
    text += ["Misses", "------", ""]
    text += [f"- {miss}" for miss in misses] if misses else ["No point misses a limit."]
    return "\n".join(text) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path, help="folder of the sweeps' CSV files")
    parser.add_argument("output", type=Path)
    args = parser.parse_args(argv)
    try:
        args.output.write_text(record(args.folder))
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
