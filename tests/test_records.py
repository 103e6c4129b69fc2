"""The transistor points of the IIP3-against-current record: echo lines and two-tone files."""
import math
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from measure import MeasurementError
from model.records.iip3_current import emitter_currents, transistor_rows

CASES = Path(__file__).parent / "cases"
SETUP = SimpleNamespace(f1=840e6, f2=880e6, start=100e-9, stop=150e-9)


def case(name):
    return (CASES / name).read_text()


def test_emitter_lines_read_per_step():
    steps = emitter_currents(case("record_emitter_good.txt"))
    assert list(steps) == [10, 50]
    assert steps[10] == {"emitter_ma": 2.159, "emitter_tran_ma_35": 2.21578, "emitter_tran_ma_30": 2.3351}
    assert steps[50] == {"emitter_ma": 9.8, "emitter_tran_ma_35": 9.9}


@pytest.mark.parametrize("name", ["record_emitter_garbled.txt", "record_emitter_no_dc.txt",
                                  "record_emitter_twice.txt", "record_emitter_negative.txt"])
def test_bad_emitter_lines_fail(name):
    with pytest.raises(MeasurementError):
        emitter_currents(case(name))


def test_no_emitter_lines_fail():
    with pytest.raises(MeasurementError):
        emitter_currents("xpath.xdet.emitter_det 0.04\n")


def write_tones(folder, step, gain, cubic):
    """Two tones through v = gain x + cubic x^3, at -35 and -30 dBm of available power per tone."""
    time = np.arange(0, 150e-9 + 1e-15, 5e-12)
    for stem, power_dbm in (("tone_35", -35), ("tone_30", -30)):
        amplitude = math.sqrt(8 * 50 * 1e-3 * 10 ** (power_dbm / 10))
        source = amplitude * (np.sin(2 * np.pi * 840e6 * time) + np.sin(2 * np.pi * 880e6 * time))
        output = gain * source / 2 + cubic * (source / 2) ** 3
        lines = ["time v(src) v(rfout)"] + [f"{t:.6e} {s:.9e} {o:.9e}" for t, s, o in zip(time, source, output)]
        (folder / f"{stem}_{step}.txt").write_text("\n".join(lines) + "\n")


def test_transistor_iip3_of_a_known_cubic(tmp_path):
    # the input node sees half the EMF; IIP3 in available power is -5 dBm, so the cubic term follows
    iip3_emf = math.sqrt(8 * 50 * 1e-3 * 10 ** (-5 / 10))
    gain = 5.0
    cubic = 4 / 3 * gain / (iip3_emf / 2) ** 2
    (tmp_path / "run.log").write_text(case("record_emitter_good.txt"))
    write_tones(tmp_path, 10, gain, cubic)
    write_tones(tmp_path, 50, gain, cubic / 4)
    rows = transistor_rows(tmp_path, SETUP)
    assert [row["ibias_ua"] for row in rows] == [10, 50]
    first, second = rows
    assert first["status"] == "ok"
    assert first["current_ma"] == 2.159
    assert first["current_tran_ma"] == 2.21578
    assert first["iip3_dbm"] == pytest.approx(-5.0, abs=0.1)
    assert first["im3_slope"] == pytest.approx(3.0, abs=0.05)
    # a quarter of the cubic term raises the intercept by 6 dB
    assert second["iip3_dbm"] == pytest.approx(1.02, abs=0.1)


def test_missing_tone_file_fails_its_row(tmp_path):
    (tmp_path / "run.log").write_text(case("record_emitter_good.txt"))
    write_tones(tmp_path, 10, 5.0, 100.0)
    (tmp_path / "tone_30_10.txt").unlink()
    rows = transistor_rows(tmp_path, SETUP)
    assert rows[0]["status"].startswith("failed")
    assert rows[1]["status"].startswith("failed")


def test_missing_log_fails(tmp_path):
    with pytest.raises(MeasurementError):
        transistor_rows(tmp_path, SETUP)
