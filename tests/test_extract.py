import math
from pathlib import Path

import numpy as np
import pytest

from model.extract import (ExtractionError, between, comparator_figures, device_law, instances,
                           parse_figures, power_series, read_columns, resistor_chain, slope_per_db,
                           spice_number, subcircuit, time_constant, wire_capacitance)

CASES = Path(__file__).parent / "cases"
HEAT = ("ic_low", "ib_low", "rise_low", "ic_high", "ib_high", "rise_high")


# printed figures

def test_parse_figures():
    figures = parse_figures((CASES / "extract_figures.txt").read_text(), HEAT)
    assert figures["ib_high"] == pytest.approx(1.56689e-6)
    assert figures["rise_low"] == pytest.approx(2.03887)
    assert sorted(figures) == sorted(HEAT)


@pytest.mark.parametrize("name", ["extract_figures_garbled.txt", "extract_figures_empty_value.txt",
                                  "extract_figures_nan.txt", "extract_figures_twice.txt"])
def test_parse_figures_rejects(name):
    with pytest.raises(ExtractionError):
        parse_figures((CASES / name).read_text(), HEAT)


def test_parse_figures_missing_name():
    with pytest.raises(ExtractionError):
        parse_figures((CASES / "extract_figures.txt").read_text(), HEAT + ("gm_high",))


def test_parse_figures_empty_text():
    with pytest.raises(ExtractionError):
        parse_figures("", HEAT)


# sweep files

def test_read_columns():
    data = read_columns(CASES / "extract_sweep.txt", 4)
    assert data.shape == (3, 4)
    assert data[1, 1] == pytest.approx(0.77806131524)
    assert data[2, 3] == pytest.approx(1.1302908416e-7)


@pytest.mark.parametrize("name", ["extract_sweep_ragged.txt", "extract_sweep_garbled.txt",
                                  "extract_sweep_header_only.txt", "extract_sweep_empty.txt",
                                  "extract_sweep_missing.txt"])
def test_read_columns_rejects(name):
    with pytest.raises(ExtractionError):
        read_columns(CASES / name, 4)


def test_read_columns_wrong_count():
    with pytest.raises(ExtractionError):
        read_columns(CASES / "extract_sweep.txt", 3)


# netlist reading

def core_lines(name="extract_netlist.spice"):
    return subcircuit((CASES / name).read_text(), "lna_core")


def test_instances_between_either_order():
    capacitors = between(instances(core_lines(), "cap_cmim"), "b", "e")
    assert len(capacitors) == 2
    assert all(parameters["w"] == "27.08u" for _, parameters in capacitors)


def test_wire_capacitance_sums_both_orders():
    assert wire_capacitance(core_lines(), "B", "E") == pytest.approx(11.6228e-15 + 2.5e-15)
    assert wire_capacitance(core_lines(), "x", "VSS") == 0


def test_resistor_chain():
    chain = resistor_chain(instances(core_lines(), "rppd"), "b", "x")
    assert [nodes[:2] for nodes, _ in chain] == [["b", "net_117"], ["net_117", "x"]]
    assert chain[1][1]["b"] == "0"


def test_resistor_chain_with_a_branch():
    with pytest.raises(ExtractionError):
        resistor_chain(instances(core_lines("extract_netlist_branch.spice"), "rppd"), "b", "x")


def test_resistor_chain_from_a_shared_net():
    with pytest.raises(ExtractionError):
        resistor_chain(instances(core_lines(), "rppd"), "x", "b")


def test_subcircuit_missing():
    with pytest.raises(ExtractionError):
        subcircuit((CASES / "extract_netlist.spice").read_text(), "lna_cmp")


@pytest.mark.parametrize("field, value", [("10f", 10e-15), ("1meg", 1e6), ("2.5k", 2.5e3),
                                          ("1e-3", 1e-3), ("72.99999u", 72.99999e-6), ("3M", 3e-3)])
def test_spice_number(field, value):
    assert spice_number(field) == pytest.approx(value)


def test_spice_number_rejects():
    with pytest.raises(ExtractionError):
        spice_number("ten")


# device law

THERMAL_VOLTAGE = 0.0265


def exponential(current=1e-3, centre=0.85, points=2001):
    voltage = np.linspace(centre - 0.1, centre + 0.2, points)
    return voltage, current * np.exp((voltage - centre) / THERMAL_VOLTAGE)


def test_power_series_of_a_polynomial_is_exact():
    voltage = np.linspace(0.7, 1.0, 301)
    offset = voltage - 0.85
    current = 2e-3 + 0.07 * offset - 1.5 * offset ** 2 + 9.0 * offset ** 3 + 40 * offset ** 4
    coefficients = power_series(voltage, current, 0.85, 0.05, 5)
    assert coefficients[:5] == pytest.approx([2e-3, 0.07, -1.5, 9.0, 40], rel=1e-7)
    assert abs(coefficients[5]) < 1e-3


def test_device_law_of_an_exponential():
    voltage, current = exponential()
    (g1, g2, g3), spread = device_law(voltage, current, 0.85, THERMAL_VOLTAGE)
    assert g1 == pytest.approx(1e-3 / THERMAL_VOLTAGE, rel=1e-3)
    assert g2 == pytest.approx(1e-3 / (2 * THERMAL_VOLTAGE ** 2), rel=1e-3)
    assert g3 == pytest.approx(1e-3 / (6 * THERMAL_VOLTAGE ** 3), rel=1e-3)
    assert spread < 0.01


def test_device_law_scales_and_keeps_sign():
    voltage, current = exponential(current=2e-3)
    (g1, g2, g3), _ = device_law(voltage, current, 0.85, THERMAL_VOLTAGE)
    assert g3 == pytest.approx(2e-3 / (6 * THERMAL_VOLTAGE ** 3), rel=1e-3)

    # a compressive law gives a negative g3
    offset = voltage - 0.85
    current = 1e-3 + 0.04 * offset + 0.3 * offset ** 2 - 5.0 * offset ** 3
    (_, g2, g3), _ = device_law(voltage, current, 0.85, THERMAL_VOLTAGE)
    assert g2 == pytest.approx(0.3, rel=1e-6)
    assert g3 == pytest.approx(-5.0, rel=1e-6)


def test_device_law_window_outside_sweep():
    voltage, current = exponential()
    with pytest.raises(ExtractionError):
        device_law(voltage, current, 0.76, THERMAL_VOLTAGE)


def test_device_law_too_few_points():
    voltage, current = exponential(points=21)
    with pytest.raises(ExtractionError):
        device_law(voltage, current, 0.85, THERMAL_VOLTAGE)


def test_device_law_unstable_fit():
    voltage, current = exponential()
    noisy = current * (1 + 0.05 * np.random.default_rng(5).standard_normal(current.size))
    with pytest.raises(ExtractionError):
        device_law(voltage, noisy, 0.85, THERMAL_VOLTAGE)


# settling pick

def step_response(tau, rising, step=300e-9, stop=800e-9, points=4001):
    time = np.linspace(0, stop, points)
    start, final = (2e-3, 10e-3) if rising else (10e-3, 2e-3)
    values = np.where(time < step, start, final + (start - final) * np.exp(-(time - step) / tau))
    return time, values


@pytest.mark.parametrize("rising", [True, False])
def test_time_constant(rising):
    time, values = step_response(20e-9, rising)
    assert time_constant(time, values, 300e-9, 800e-9) == pytest.approx(20e-9, rel=0.01)


def test_time_constant_tells_apart_slow_and_fast():
    time, slow = step_response(40e-9, True)
    assert time_constant(time, slow, 300e-9, 800e-9) == pytest.approx(40e-9, rel=0.01)


def test_time_constant_no_change():
    time = np.linspace(0, 800e-9, 101)
    with pytest.raises(ExtractionError):
        time_constant(time, np.full_like(time, 2e-3), 300e-9, 800e-9)


def test_time_constant_step_outside_record():
    time, values = step_response(20e-9, True)
    with pytest.raises(ExtractionError):
        time_constant(time, values, 900e-9, 1000e-9)


# detector slope

def test_slope_per_db():
    amplitudes = (16.5e-3, 33e-3, 58.8e-3, 66e-3, 74.1e-3)
    rises = [2e-3 * 20 * math.log10(amplitude / 1e-3) for amplitude in amplitudes]
    assert slope_per_db(amplitudes, rises, 66e-3) == pytest.approx(2e-3, rel=1e-9)


def test_slope_per_db_needs_neighbours():
    with pytest.raises(ExtractionError):
        slope_per_db((33e-3, 66e-3), (5e-3, 19e-3), 66e-3)
    with pytest.raises(ExtractionError):
        slope_per_db((33e-3, 59e-3, 74e-3), (5e-3, 15e-3, 23e-3), 66e-3)


# comparator

@pytest.mark.parametrize("up, down", [(12e-9, 25e-9), (25e-9, 12e-9)])
def test_comparator_takes_the_slower_delay(up, down):
    figures = comparator_figures({"trip_up": 4e-3, "trip_down": -4e-3, "delay_up": up, "delay_down": down})
    assert figures["delay_s"] == pytest.approx(25e-9)
    assert figures["trip_up_v"] == pytest.approx(4e-3)
    assert figures["trip_down_v"] == pytest.approx(-4e-3)


def test_comparator_swapped_trip_points():
    with pytest.raises(ExtractionError):
        comparator_figures({"trip_up": -4e-3, "trip_down": 4e-3, "delay_up": 1e-8, "delay_down": 1e-8})
