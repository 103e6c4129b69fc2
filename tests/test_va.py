import json
import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

from measure import MeasurementError
from measure.waveform import read_table, supply
from model import agreement, va_spice
from model.va_measure import trip_points
from model.va_parameters import ParameterError, coupling, detector_vt, load, model_card, model_parameters
from model.va_spice import SimulationError, figures, prepare, run

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
PARAMETERS = CASES / "model_parameters.json"


@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    path = tmp_path_factory.mktemp("model") / "lna.osdi"
    subprocess.run(["openvaf", str(ROOT / "model" / "lna.va"), "-o", str(path)], check=True,
                   capture_output=True)
    return path


@pytest.fixture(scope="module")
def parameters():
    return load(PARAMETERS)


def simulate(folder, parameters, hold, deck, osdi):
    folder = prepare(folder, osdi=osdi)
    (folder / "lna_model.inc").write_text(model_card(parameters, hold))
    output, _ = run(deck, folder)
    return folder, output


# compiled model

def test_model_compiles(osdi):
    assert osdi.stat().st_size > 0


@pytest.mark.parametrize("state", ["low", "high"])
def test_held_state_small_signal(tmp_path, osdi, parameters, state):
    deck = (ROOT / "model" / "decks" / "va_sparam.sp").read_text()
    _, output = simulate(tmp_path, parameters, state, deck, osdi)
    values = figures(output, ["s21_db", "rin_ohm", "xin_ohm"])
    assert values["s21_db"] == pytest.approx(parameters[state]["s21_db"], abs=0.1)
    assert values["rin_ohm"] == pytest.approx(parameters[state]["zin_ohm"][0], abs=1)
    assert values["xin_ohm"] == pytest.approx(parameters[state]["zin_ohm"][1], abs=1)


def test_twotone_iip3_high(tmp_path, osdi, parameters):
    setup = agreement.twotone_setup()
    folder, _ = simulate(tmp_path, parameters, "high", agreement.model_deck(1.8), osdi)
    _, result = agreement.measure(folder, setup)
    assert result["iip3_dbm"] == pytest.approx(parameters["high"]["iip3_dbm"], abs=0.5)
    assert result["im3_slope"] == pytest.approx(3, abs=0.2)


def test_comparator_trips_on_a_slow_ramp(tmp_path, osdi, parameters):
    deck = (ROOT / "model" / "decks" / "va_trip.sp").read_text()
    folder, _ = simulate(tmp_path, parameters, "low", deck, osdi)
    table = read_table(folder / "trip.txt")
    detector = table["v(nlna#filter)"] + parameters["detector"]["offset_v"]
    up, down = trip_points(table["time"], table["v(hi)"], detector, supply(table))
    assert up == pytest.approx(parameters["comparator"]["trip_up_v"], abs=1e-3)
    assert down == pytest.approx(parameters["comparator"]["trip_down_v"], abs=1e-3)


# missing inputs

def test_missing_parameters_file(tmp_path):
    with pytest.raises(ParameterError):
        load(tmp_path / "parameters.json")


def test_missing_osdi_file(tmp_path):
    with pytest.raises(SimulationError):
        prepare(tmp_path, osdi=tmp_path / "lna.osdi")


def test_agreement_fails_without_osdi(tmp_path, monkeypatch):
    monkeypatch.setattr(va_spice, "OSDI", tmp_path / "lna.osdi")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert agreement.main(["--parameters", str(PARAMETERS)]) == 1


def test_agreement_fails_without_parameters(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert agreement.main(["--parameters", str(tmp_path / "parameters.json")]) == 1


# parameters file

def test_garbled_parameters_file(tmp_path):
    path = tmp_path / "parameters.json"
    path.write_text('{"corner": "tt", "low": {')
    with pytest.raises(ParameterError):
        load(path)


@pytest.mark.parametrize("change", [
    lambda p: p["high"].pop("s21_db"),
    lambda p: p["low"].__setitem__("zin_ohm", [43.0]),
    lambda p: p["detector"].__setitem__("slope_v_per_db", float("nan")),
    lambda p: p["settling"].__setitem__("tau_up_s", "20n"),
    lambda p: p["detector"].__setitem__("rise_v", [0.001, 0.002]),
])
def test_incomplete_parameters(parameters, change):
    changed = json.loads(json.dumps(parameters))
    change(changed)
    with pytest.raises(ParameterError):
        model_parameters(changed)


def test_swapped_trips_are_refused(parameters):
    changed = json.loads(json.dumps(parameters))
    comparator = changed["comparator"]
    comparator["trip_up_v"], comparator["trip_down_v"] = comparator["trip_down_v"], comparator["trip_up_v"]
    with pytest.raises(ParameterError):
        model_parameters(changed)


def test_transfer_sign_does_not_matter(parameters):
    flipped = json.loads(json.dumps(parameters))
    for state in ("low", "high"):
        flipped[state]["zt_ohm"] = [-value for value in flipped[state]["zt_ohm"]]
    assert model_card(flipped) == model_card(parameters)


def test_instance_values_in_both_states(parameters):
    values = model_parameters(parameters, "high")
    assert values["gain_low"] == parameters["low"]["s21_db"]
    assert values["gain_high"] == parameters["high"]["s21_db"]
    assert values["iip3_low"] == parameters["low"]["iip3_dbm"]
    assert values["iip3_high"] == parameters["high"]["iip3_dbm"]
    assert values["hold_state"] == 1
    with pytest.raises(ParameterError):
        model_parameters(parameters, "middle")


def test_detector_fit_known_curve():
    amplitudes = np.array([0.02, 0.05, 0.066, 0.1, 0.2])
    for vt in (0.02, 0.04):
        k = coupling(2.4e-3, vt)
        rises = vt * np.log(np.i0(k * amplitudes / vt))
        assert detector_vt(amplitudes, rises, 2.4e-3) == pytest.approx(vt, rel=0.03)


def test_coupling_gives_the_slope():
    vt, slope = 0.026, 2.5e-3
    k = coupling(slope, vt)
    rise = [vt * math.log(np.i0(k * 0.066 * 10 ** (step / 20) / vt)) for step in (-0.01, 0.01)]
    assert (rise[1] - rise[0]) / 0.02 == pytest.approx(slope, rel=1e-3)


# measurement and output reading

def test_trip_points_known_answer():
    time = np.linspace(0, 10e-6, 10001)
    detector = np.interp(time, [0, 5e-6, 10e-6], [0, 0.01, 0])
    hi = np.where((time > 4e-6) & (time < 7e-6), 1.8, 0.0)
    up, down = trip_points(time, hi, detector, 1.8)
    assert up == pytest.approx(0.008, abs=2e-5)
    assert down == pytest.approx(0.006, abs=2e-5)


def test_trip_points_take_the_fall_after_the_rise():
    time = np.linspace(0, 10e-6, 10001)
    detector = time * 1e3
    hi = np.where(time < 1e-6, 1.8, 0.0) + np.where((time > 3e-6) & (time < 6e-6), 1.8, 0.0)
    up, down = trip_points(time, hi, detector, 1.8)
    assert up == pytest.approx(3e-3, abs=2e-5)
    assert down == pytest.approx(6e-3, abs=2e-5)


def test_trip_points_without_a_rise():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(MeasurementError):
        trip_points(time, np.zeros_like(time), time, 1.8)


def test_figures_known_answer():
    output = "Circuit: x\ns21_db = 1.35e+01\nrin_ohm = 43\nnoise line = here\n"
    assert figures(output, ["s21_db", "rin_ohm"]) == {"s21_db": 13.5, "rin_ohm": 43.0}


@pytest.mark.parametrize("output", ["s21_db = abc\n", "s21_db = nan\n", "rin_ohm = 1\n",
                                    "s21_db = 1\ns21_db = 2\n", ""])
def test_figures_garbled(output):
    with pytest.raises(SimulationError):
        figures(output, ["s21_db"])


def test_twotone_setup_needs_its_bench(tmp_path):
    config = tmp_path / "lna.toml"
    config.write_text('[[bench]]\nname = "twotone"\ndeck = "benches/twotone.sp"\n')
    with pytest.raises(MeasurementError):
        agreement.twotone_setup(config)


def test_twotone_setup_reads_the_window():
    setup = agreement.twotone_setup()
    assert (setup.f1, setup.f2) == (840e6, 880e6)
    assert setup.start < setup.stop
    assert len(setup.files) == 2


def test_model_deck_needs_one_path(tmp_path):
    deck = tmp_path / "twotone.sp"
    deck.write_text("title\nxa a b c 0 d e f g lna_path\nxb a b c 0 d e f g lna_path\n.end\n")
    with pytest.raises(SimulationError):
        agreement.model_deck(1.8, deck)


def test_model_deck_keeps_the_bench_numbers():
    model = agreement.model_deck(1.8).splitlines()
    bench = (ROOT / "benches" / "twotone.sp").read_text().splitlines()
    for line in bench:
        if line.startswith(("tran", "alter", "bsource", ".options", "rsource", "rload")):
            assert line in model
