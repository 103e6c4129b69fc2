import json
import sys
from pathlib import Path

import numpy as np

from measure.rf import iip3_dbm
from measure.twotone import twotone_point
from measure.waveform import column, read_table

from ..agreement import twotone_setup
from ..va_parameters import model_card
from ..va_spice import DECKS, ROOT, prepare, run
from .report import record, table, write_csv

POWERS = np.arange(-50, -19.9, 2.5)


def sweep(parameters, state, setup):
    folder = prepare(ROOT / "build" / "records" / f"twotone_{state}")
    (folder / "lna_model.inc").write_text(model_card(parameters, state))
    deck = (DECKS / "va_twotone.sp").read_text()
    points, cpu = [], 0.0
    for power in POWERS:
        amplitude = np.sqrt(0.4 * 10 ** (power / 10))
        (folder / "stimulus.inc").write_text(f".param amplitude={amplitude:.9g}\n")
        _, seconds = run(deck, folder)
        cpu += seconds
        data = read_table(folder / "tone.txt")
        points.append(twotone_point(column(data, "time"), column(data, "v(src)"), column(data, "v(rfout)"),
                                    setup.f1, setup.f2, setup.start, setup.stop))
    return points, cpu


def measure(parameters, options):
    setup = twotone_setup()
    rows, summary = [], []
    for state in ("low", "high"):
        points, cpu = sweep(parameters, state, setup)
        rows += [[state, "model", f"{p[0]:.3f}", f"{p[1]:.3f}", f"{p[2]:.3f}"] for p in points]
        intercepts = [iip3_dbm(*p) for p in points]
        summary.append([state, "model", f"{parameters[state]['iip3_dbm']:.2f}",
                        f"{min(intercepts):.2f} to {max(intercepts):.2f}", f"{cpu:.1f}"])

    transistor_note = "No transistor points were given."
    if options.agreement:
        record_data = json.loads(Path(options.agreement).read_text())
        transistors = record_data["transistors"]
        points = transistors["points"]
        rows += [["high", "transistors", f"{p[0]:.3f}", f"{p[1]:.3f}", f"{p[2]:.3f}"] for p in points]
        intercepts = [iip3_dbm(*p) for p in points]
        summary.append(["high", "transistors (extracted core)", "",
                        f"{min(intercepts):.2f} to {max(intercepts):.2f}", f"{transistors['cpu_s']:.1f}"])
        transistor_note = (f"The transistor points are the two-tone transient of lna_path with the extracted "
                           f"lna_core from the agreement run whose record is ``{options.agreement}``.")

    write_csv("twotone", ["state", "source", "input_dbm", "output_dbm", "im3_dbm"], rows)
    return [
        "Output tone and larger third-order product per tone against the available input power per tone, "
        "tones at 840 and 880 MHz, bias state held. The points are in build/records/twotone.csv.",
        "",
        transistor_note,
        "",
        table(["State", "Source", "IIP3 parameter, dBm", "IIP3 from each point, dBm", "CPU, s"], summary),
        "",
    ]


def extra(parser):
    parser.add_argument("--agreement", help="agreement.json of an agreement run, for the transistor points")


if __name__ == "__main__":
    sys.exit(record("twotone", "Two-tone intermodulation", measure, extra))
