import sys

import numpy as np

from measure.loop import gain_db, ramp_figures
from measure.rf import available_dbm, envelope
from measure.waveform import column, read_table, supply

from ..va_parameters import model_card
from ..va_spice import DECKS, ROOT, prepare, run
from .report import record, table, write_csv

FREQUENCY = 860e6
TURN = 10e-6


def measure(parameters, options):
    folder = prepare(ROOT / "build" / "records" / "ramp")
    (folder / "lna_model.inc").write_text(model_card(parameters, "loop"))
    _, cpu = run((DECKS / "va_ramp.sp").read_text(), folder)

    data = read_table(folder / "ramp.txt")
    time, source, output, hi = (column(data, name) for name in ("time", "v(src)", "v(rfout)", "v(hi)"))
    figures = ramp_figures(time, source, hi, supply(data), FREQUENCY, TURN)

    centres = np.arange(50e-9, time[-1] - 50e-9, 50e-9)
    inputs = [available_dbm(amplitude) for amplitude in envelope(time, source, FREQUENCY, centres)]
    gains = gain_db(time, source, output, FREQUENCY, centres)
    levels = np.interp(centres, time, hi)
    write_csv("ramp", ["time_s", "input_dbm", "gain_db", "hi_v"],
              [[f"{t:.4e}", f"{p:.3f}", f"{g:.3f}", f"{h:.3f}"] for t, p, g, h in zip(centres, inputs, gains, levels)])

    rising = centres < TURN

    def rising_gain(power):
        return gains[rising][np.argmin(np.abs(np.array(inputs)[rising] - power))]

    return [
        "The loop runs with the tone ramped from -45 to -15 dBm in 10 us and back in another 10 us. "
        "Gain, input power and HI against time are in build/records/ramp.csv.",
        "",
        table(["Figure", "Model"], [
            ["switch-up, dBm", f"{figures['up_dbm']:.2f}"],
            ["switch-down, dBm", f"{figures['down_dbm']:.2f}"],
            ["hysteresis, dB", f"{figures['hysteresis_db']:.2f}"],
            ["one edge each way", "yes" if figures["single_edges"] else "no"],
            ["gain 3 dB below switch-up, dB", f"{rising_gain(figures['up_dbm'] - 3):.2f}"],
            ["gain 3 dB above switch-up, dB", f"{rising_gain(figures['up_dbm'] + 3):.2f}"],
            ["CPU, s", f"{cpu:.1f}"],
        ]),
        "",
    ]


if __name__ == "__main__":
    sys.exit(record("ramp", "Loop ramp", measure))
