import sys

import numpy as np

from measure.loop import gain_db, step_figures
from measure.waveform import column, read_table, supply

from ..va_parameters import model_card
from ..va_spice import DECKS, ROOT, prepare, run
from .report import record, table, write_csv

FREQUENCY = 860e6
ON, OFF = 1e-6, 2e-6


def measure(parameters, options):
    folder = prepare(ROOT / "build" / "records" / "step")
    (folder / "lna_model.inc").write_text(model_card(parameters, "loop"))
    _, cpu = run((DECKS / "va_step.sp").read_text(), folder)

    data = read_table(folder / "step.txt")
    time, source, output, hi, current = (column(data, name) for name in
                                         ("time", "v(src)", "v(rfout)", "v(hi)", "icore"))
    figures = step_figures(time, source, output, hi, current, supply(data), FREQUENCY, ON, OFF)

    centres = np.arange(ON - 200e-9, time[-1] - 10e-9, 10e-9)
    gains = gain_db(time, source, output, FREQUENCY, centres, periods=8)
    write_csv("step", ["time_s", "gain_db", "hi_v", "supply_current_a"],
              [[f"{t:.4e}", f"{g:.3f}", f"{h:.3f}", f"{i:.4e}"] for t, g, h, i in
               zip(centres, gains, np.interp(centres, time, hi), np.interp(centres, time, current))])

    rows = [["one edge each way", "yes" if figures["switched"] else "no"],
            ["supply current low, mA", f"{figures['current_low_ma']:.2f}"],
            ["supply current high, mA", f"{figures['current_high_ma']:.2f}"]]
    for name, label in (("hi_rise_ns", "HI rise after the step up, ns"),
                        ("settle_up_db", "gain error 300 ns after the step up, dB"),
                        ("hi_fall_ns", "HI fall after the step down, ns"),
                        ("settle_down_db", "gain error 300 ns after the step down, dB")):
        rows.append([label, f"{figures[name]:.3f}" if name in figures else "missing, HI made no such edge"])
    rows.append(["CPU, s", f"{cpu:.1f}"])

    return [
        "The loop runs with the tone stepped from -50 to -20 dBm at 1 us and back at 2 us. The gain "
        "(8 RF periods a point, every 10 ns), HI and the supply current are in build/records/step.csv. "
        "The supply current of the model is the Q1 collector current of each state and the reference pin's.",
        "",
        table(["Figure", "Model"], rows),
        "",
    ]


if __name__ == "__main__":
    sys.exit(record("step", "Loop step response", measure))
