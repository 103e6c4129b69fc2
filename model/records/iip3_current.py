"""IIP3 of the model against Q1's collector current at tt, with the high state's network.

    python3 model/records/iip3_current.py RUN_FOLDER [--transistors TWOTONE_FOLDER]
        [--csv build/records/iip3_current.csv] [--output doc/records/iip3_current.rst]

RUN_FOLDER is the model bench's folder at tt, which holds parameters.json and the corner's header.
TWOTONE_FOLDER is the folder of the datasheet's twotone_current bench at tt, whose two-tone transients of the
transistors at scaled reference currents are written beside the model's points
(build/records/iip3_current_transistors.csv).
"""
import argparse
import csv
import json
import re
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from model.extract import (Q1_UNITS, ExtractionError, fill, law_run, read_columns, simulate,  # noqa: E402
                           unit_device)
from model.bench import device_of  # noqa: E402
from model.agreement import measure, twotone_setup  # noqa: E402
from model.volterra import Network, iip3  # noqa: E402
from measure import MeasurementError  # noqa: E402

# half-milliampere steps resolve the cancellation between the two third-order terms near 3 mA
CURRENTS_MA = [0.5 * step for step in range(2, 25)]
TEMPERATURE = 27.0
# current_tran_ma: averaged over the -35 dBm transient's measuring window, where the IIP3 is read
TRANSISTOR_COLUMNS = ["ibias_ua", "current_ma", "current_tran_ma", "iip3_dbm", "im3_slope", "gain_db", "status"]
# tone files of the twotone_current bench, -35 and -30 dBm per tone
TONES = ("tone_35", "tone_30")
EMITTER = re.compile(r"^(emitter_ma|emitter_tran_ma_(?:35|30))_(\d+) = (\S+)\s*$")
COLUMNS = ["current_ma", "vbe_v", "junction_rise_k", "g1_ms", "g2", "g3", "beta", "rbb_ohm", "re_ohm",
           "cbe_ff", "iip3_dbm", "iip3_cubic_dbm", "iip3_second_order_dbm", "status"]


def operating_points(header, vce, workdir):
    """Outer vbe and junction rise of one self-heated unit at each current of the record."""
    text = fill("current_sweep.sp", header=header, vce=vce, start=0.70, stop=1.10, step=0.5e-3,
                sweep="current_sweep.txt")
    simulate("current_sweep", text, workdir)
    data = read_columns(workdir / "current_sweep.txt", 3)
    vbe, current, rise = data[:, 0], data[:, 1], data[:, 2]
    if np.any(np.diff(current) <= 0):
        raise ExtractionError("self-heated sweep current does not rise throughout")
    points = []
    for current_ma in CURRENTS_MA:
        target = current_ma * 1e-3 / Q1_UNITS
        if not current[0] <= target <= current[-1]:
            raise ExtractionError(f"{current_ma} mA lies outside the self-heated sweep")
        points.append((current_ma, float(np.interp(target, current, vbe)), float(np.interp(target, current, rise))))
    return points


def record_row(header, network, vce, current_ma, vbe, rise, workdir):
    row = {"current_ma": current_ma, "vbe_v": vbe, "junction_rise_k": rise}
    try:
        law, data = law_run(header, f"{current_ma}ma", vbe, vce, rise, workdir)
        device, _ = unit_device(law, data, vbe, current_ma * 1e-3 / Q1_UNITS, rise, TEMPERATURE)
        circuit = Network(**network)
        result = iip3(device_of(device), circuit, f1=840e6, f2=880e6)
        # each third-order term alone: g3 acting directly, and g2 mixing with the fundamental through the
        # impedances at the sum and difference frequencies
        cubic = iip3(device_of({**device, "g2": 0.0}), circuit, f1=840e6, f2=880e6)
        second_order = iip3(device_of({**device, "g3": 0.0}), circuit, f1=840e6, f2=880e6)
    except (ExtractionError, ValueError) as error:
        row["status"] = f"failed: {error}"
        return row
    row.update(g1_ms=1e3 * device["g1"], g2=device["g2"], g3=device["g3"], beta=device["beta"],
               rbb_ohm=device["rbb_ohm"], re_ohm=device["re_ohm"], cbe_ff=1e15 * device["cbe_f"],
               iip3_dbm=result.iip3_dbm, iip3_cubic_dbm=cubic.iip3_dbm,
               iip3_second_order_dbm=second_order.iip3_dbm, status="ok")
    return row


def emitter_currents(log_text):
    """Q1's emitter current per IBIAS step, in mA, from the bench's echo lines: operating point and transients."""
    steps = {}
    for number, line in enumerate(log_text.splitlines(), start=1):
        # ngspice's own meas lines (emitter_drop = ...) are not the bench's
        if not line.startswith(("emitter_ma_", "emitter_tran_ma_")):
            continue
        match = EMITTER.match(line)
        if not match:
            raise MeasurementError(f"line {number}: cannot read {line!r}")
        name, step, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise MeasurementError(f"line {number}: {text!r} is not a number") from None
        if not np.isfinite(value) or value <= 0:
            raise MeasurementError(f"line {number}: emitter current {value!r} is not a positive number")
        entry = steps.setdefault(int(step), {})
        if name in entry:
            raise MeasurementError(f"line {number}: {name} of {step} uA given twice")
        entry[name] = value
    if not steps:
        raise MeasurementError("no emitter current lines")
    for step, entry in steps.items():
        if "emitter_ma" not in entry:
            raise MeasurementError(f"{step} uA: no operating-point emitter current")
    return dict(sorted(steps.items()))


def transistor_rows(folder, setup):
    """Two-tone IIP3 of the transistors at each IBIAS step of the twotone_current bench."""
    log = folder / "run.log"
    if not log.is_file():
        raise MeasurementError(f"{log}: no such file")
    rows = []
    for step, currents in emitter_currents(log.read_text(errors="replace")).items():
        row = {"ibias_ua": step, "current_ma": currents["emitter_ma"],
               "current_tran_ma": currents.get("emitter_tran_ma_35")}
        # the agreement bench's reading of the twotone files, on this step's files
        files = [f"{stem}_{step}.txt" for stem in TONES]
        try:
            _, figures = measure(folder, SimpleNamespace(**{**vars(setup), "files": files}))
        except MeasurementError as error:
            row["status"] = f"failed: {error}"
            rows.append(row)
            continue
        row.update(iip3_dbm=figures["iip3_dbm"], im3_slope=figures["im3_slope"], gain_db=figures["gain_db"],
                   status="ok")
        rows.append(row)
    return rows


def revision():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True,
                              check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True,
                               text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "an unknown revision"
    return head + (" with local changes" if dirty else "")


def cell(value, digits):
    return "" if value is None else f"{value:.{digits}f}"


def transistor_table(rows):
    lines = [
        "",
        "Transistors",
        "-----------",
        "",
        "The datasheet's ``twotone_current`` bench (``datasheet/lna.toml``, tt, extracted core) holds HIB low,",
        "so the high state's network stays, and steps IBIAS so that Q1's current scales with it. At each step",
        "it runs the twotone bench's transient at -35 and -30 dBm per tone, and the IIP3 is read at -35 dBm as",
        "the twotone bench reads it. Q1's current is taken from the DC drop on Le's series resistance, at the",
        "operating point and averaged over the -35 dBm transient's measuring window.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - IBIAS (uA)",
        "     - Current, DC (mA)",
        "     - Current, two tones (mA)",
        "     - IIP3 (dBm)",
        "     - IM3 slope",
        "     - Status",
    ]
    for row in rows:
        lines += [
            f"   * - {row['ibias_ua']}",
            f"     - {cell(row.get('current_ma'), 2)}",
            f"     - {cell(row.get('current_tran_ma'), 2)}",
            f"     - {cell(row.get('iip3_dbm'), 2)}",
            f"     - {cell(row.get('im3_slope'), 2)}",
            f"     - {row['status']}",
        ]
    return lines


def write_summary(path, rows, parameters, run, transistors=None):
    high = parameters["high"]
    lines = [
        "IIP3 against collector current",
        "==============================",
        "",
        "This file is written by ``model/records/iip3_current.py`` from ``make record-iip3-current``,",
        f"run on {run}. The model bench was run at tt on the extracted core, and its",
        "high-state network and Q1's collector-emitter voltage "
        f"({high['vce_v']:.3f} V) are held while Q1's current is stepped.",
        "At each current one npn13G2 unit is swept with self-heating to find its outer vbe and",
        "junction rise, then swept again with the junction held at that rise, and the power series",
        "is fitted as in the model bench. The IIP3 is the Volterra routine's, tones at 840 and",
        "880 MHz, model figures only. The last two figures keep one third-order term of the routine",
        "and drop the other: g3 alone (g2 set to zero), and g2 alone, mixing the fundamental with the",
        "second-order response at the 40 MHz difference and the sum frequencies (g3 set to zero).",
        "Where the two give nearly the same figure their currents are of one size, and the whole",
        "IIP3 then shows whether they add or cancel.",
        "",
        f"At the high state's own current ({1e3 * high['ic_a']:.2f} mA) the model bench gave",
        f"{high['iip3_dbm']:.2f} dBm.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Current (mA)",
        "     - Vbe (V)",
        "     - Rise (K)",
        "     - g1 (mS)",
        "     - g3 (A/V^3)",
        "     - beta",
        "     - IIP3 (dBm)",
        "     - g3 alone (dBm)",
        "     - g2 alone (dBm)",
        "     - Status",
    ]
    for row in rows:
        lines += [
            f"   * - {row['current_ma']}",
            f"     - {cell(row.get('vbe_v'), 4)}",
            f"     - {cell(row.get('junction_rise_k'), 2)}",
            f"     - {cell(row.get('g1_ms'), 1)}",
            f"     - {cell(row.get('g3'), 2)}",
            f"     - {cell(row.get('beta'), 0)}",
            f"     - {cell(row.get('iip3_dbm'), 2)}",
            f"     - {cell(row.get('iip3_cubic_dbm'), 2)}",
            f"     - {cell(row.get('iip3_second_order_dbm'), 2)}",
            f"     - {row['status']}",
        ]
    if transistors is not None:
        lines += transistor_table(transistors)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="iip3_current")
    parser.add_argument("run_folder", type=Path)
    parser.add_argument("--transistors", type=Path, help="the twotone_current bench's folder at tt")
    parser.add_argument("--csv", type=Path, default=Path("build/records/iip3_current.csv"))
    parser.add_argument("--output", type=Path, default=Path("doc/records/iip3_current.rst"))
    arguments = parser.parse_args(argv)

    folder = arguments.run_folder.resolve()
    workdir = arguments.csv.resolve().parent / "iip3_current"
    workdir.mkdir(parents=True, exist_ok=True)
    try:
        parameters = json.loads((folder / "parameters.json").read_text())
        if parameters.get("corner") != "tt":
            raise ExtractionError(f"{folder}: parameters are from {parameters.get('corner')!r}, not tt")
        header = folder / "header.spice"
        if not header.is_file():
            raise ExtractionError(f"{header}: no such file")
        high = parameters["high"]
        points = operating_points(header, high["vce_v"], workdir)
    except (OSError, KeyError, ValueError, ExtractionError) as error:
        print(f"iip3_current: {error}", file=sys.stderr)
        return 1

    rows = [record_row(header, high["network"], high["vce_v"], *point, workdir) for point in points]
    write_csv(arguments.csv, COLUMNS, rows)

    transistors = None
    if arguments.transistors:
        try:
            transistors = transistor_rows(arguments.transistors.resolve(), twotone_setup())
        except (OSError, MeasurementError) as error:
            print(f"iip3_current: transistors: {error}", file=sys.stderr)
            return 1
        write_csv(arguments.csv.with_name(arguments.csv.stem + "_transistors.csv"), TRANSISTOR_COLUMNS, transistors)

    write_summary(arguments.output, rows, parameters, revision(), transistors)
    for row in rows:
        print(f"model {row['current_ma']:>4} mA  {cell(row.get('iip3_dbm'), 2):>7} dBm  {row['status']}")
    for row in transistors or []:
        print(f"transistors {row['ibias_ua']:>3} uA {cell(row.get('current_ma'), 2):>6} mA  "
              f"{cell(row.get('iip3_dbm'), 2):>7} dBm  {row['status']}")
    failed = [row for row in rows + (transistors or []) if row["status"] != "ok"]
    return 1 if failed else 0


def write_csv(path, columns, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as stream:
        writer = csv.DictWriter(stream, fieldnames=columns)
        writer.writeheader()
        for row in rows:
            writer.writerow(row)


if __name__ == "__main__":
    sys.exit(main())
