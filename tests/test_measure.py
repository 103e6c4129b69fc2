import math

import numpy as np
import pytest

from measure import MeasurementError
from measure.edges import count, first, transitions
from measure.loop import (comparator_trips, period_average, ramp_figures, sequence_figures, settle_error_db,
                          settle_time, state_sequence,
                          step_figures)
from measure.post import main
from measure.rf import available_dbm, dbm, iip3_dbm, line_amplitude, tone_amplitude
from measure.twotone import twotone_figures, twotone_point
from measure.waveform import read_table

FREQUENCY = 860e6
CASES = __import__("pathlib").Path(__file__).parent / "cases"


def uneven_time(stop, points_per_period=48, seed=3):
    step = 1 / FREQUENCY / points_per_period
    jitter = np.random.default_rng(seed).uniform(0.5, 1.5, int(stop / step) + 2)
    time = np.concatenate([[0.0], np.cumsum(jitter * step)])
    return time[time <= stop]


# reading

def test_read_table_columns():
    table = read_table(CASES / "table_good.txt")
    assert sorted(table) == ["time", "v(hi)", "v(src)"]
    assert table["v(hi)"][2] == pytest.approx(1.8)


@pytest.mark.parametrize("name", ["table_garbled.txt", "table_ragged.txt", "table_no_time.txt",
                                  "table_backwards.txt", "table_empty.txt", "table_missing.txt"])
def test_read_table_rejects(name):
    with pytest.raises(MeasurementError):
        read_table(CASES / name)


# tones and powers

def test_line_amplitude_with_a_second_tone():
    time = uneven_time(60e-9)
    values = 0.3 * np.sin(2 * math.pi * FREQUENCY * time + 0.4) + 0.1 * np.cos(2 * math.pi * 920e6 * time) + 0.7
    amplitude = line_amplitude(time, values, FREQUENCY, 2e-9, 52e-9)
    assert amplitude == pytest.approx(0.3, rel=2e-3)


def test_line_amplitude_window_outside_record():
    time = uneven_time(10e-9)
    with pytest.raises(MeasurementError):
        line_amplitude(time, np.sin(time), FREQUENCY, 0, 20e-9)


def test_tone_amplitude_over_whole_periods():
    time = uneven_time(60e-9)
    values = 0.3 * np.sin(2 * math.pi * FREQUENCY * time + 1.1) + 0.7
    for centre in np.linspace(10e-9, 50e-9, 9):
        assert tone_amplitude(time, values, FREQUENCY, centre) == pytest.approx(0.3, rel=1e-3)
    with pytest.raises(MeasurementError):
        tone_amplitude(time, values, FREQUENCY, 1e-9)


def test_power_conversions():
    assert dbm(math.sqrt(0.1)) == pytest.approx(0.0, abs=1e-9)
    assert available_dbm(2 * math.sqrt(0.1)) == pytest.approx(0.0, abs=1e-9)
    assert dbm(1.0) == pytest.approx(10.0, abs=1e-9)
    with pytest.raises(MeasurementError):
        dbm(0.0)


def test_iip3_sign():
    assert iip3_dbm(-30, -17, -77) == pytest.approx(0.0)
    assert iip3_dbm(-30, -17, -57) == pytest.approx(-10.0)


# two-tone

def cubic_twotone(amplitude, linear, cubic, f1=840e6, f2=880e6, stop=100e-9):
    time = np.arange(0, stop, 5e-12)
    source = amplitude * (np.sin(2 * math.pi * f1 * time) + np.sin(2 * math.pi * f2 * time))
    output = linear * source + cubic * source ** 3
    return time, source, output


def test_twotone_cubic_law():
    linear, cubic = 4.0, -2.0
    expected = available_dbm(math.sqrt(4 / 3 * abs(linear / cubic)))
    points = [twotone_point(*cubic_twotone(amplitude, linear, cubic), 840e6, 880e6, 25e-9, 75e-9)
              for amplitude in (0.01, 0.02)]
    figures = twotone_figures(points)
    assert figures["iip3_dbm"] == pytest.approx(expected, abs=0.1)
    assert figures["im3_slope"] == pytest.approx(3.0, abs=0.05)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(2 * linear), abs=0.05)


@pytest.mark.parametrize("louder", ["lower", "upper"])
def test_twotone_takes_the_larger_product(louder):
    time = np.arange(0, 100e-9, 5e-12)
    source = 0.02 * (np.sin(2 * math.pi * 840e6 * time) + np.sin(2 * math.pi * 880e6 * time))
    strong, weak = (800e6, 920e6) if louder == "lower" else (920e6, 800e6)
    output = 2 * source + 1e-3 * np.sin(2 * math.pi * strong * time) + 1e-4 * np.sin(2 * math.pi * weak * time)
    _, _, intermod = twotone_point(time, source, output, 840e6, 880e6, 25e-9, 75e-9)
    assert intermod == pytest.approx(dbm(1e-3), abs=0.05)


def test_twotone_needs_two_powers():
    with pytest.raises(MeasurementError):
        twotone_figures([(-30.0, -17.0, -70.0)])
    with pytest.raises(MeasurementError):
        twotone_figures([(-30.0, -17.0, -70.0), (-29.8, -16.8, -69.4)])


# logic edges

def test_transitions_ignore_ringing_inside_the_band():
    time = np.linspace(0, 10, 1001)
    values = np.where((time > 2) & (time < 6), 1.8, 0.0)
    values = values + np.where((time > 2) & (time < 2.5), -0.5 * np.sin(20 * time), 0.0)
    events = transitions(time, values, 0.54, 1.26)
    assert [sense for _, sense in events] == [1, -1]
    assert events[0][0] == pytest.approx(2.0, abs=0.02)
    assert events[1][0] == pytest.approx(6.0, abs=0.02)
    assert count(events, 1) == 1 and count(events, -1) == 1
    with pytest.raises(MeasurementError):
        first(events, 1, start=3)


# loop ramp

def ramp_record(up_at, down_at, chatter=False):
    time = uneven_time(4e-6)
    turn = 2e-6
    power = np.where(time < turn, -44 + 22 * time / turn, -22 - 28 * (time - turn) / turn)
    emf = 2 * np.sqrt(2 * 50 * 1e-3 * 10 ** (power / 10))
    source = emf * np.sin(2 * math.pi * FREQUENCY * time)
    hi = np.where((time > up_at) & (time < down_at), 1.8, 0.0)
    if chatter:
        hi = np.where((time > up_at + 50e-9) & (time < up_at + 60e-9), 0.0, hi)
    return time, source, hi, turn


def power_at(time, turn):
    return -44 + 22 * time / turn if time < turn else -22 - 28 * (time - turn) / turn


def test_ramp_reads_the_source_power():
    up_at, down_at = 1.1e-6, 2.9e-6
    time, source, hi, turn = ramp_record(up_at, down_at)
    figures = ramp_figures(time, source, hi, 1.8, FREQUENCY, turn)
    assert figures["up_dbm"] == pytest.approx(power_at(up_at, turn), abs=0.01)
    assert figures["down_dbm"] == pytest.approx(power_at(down_at, turn), abs=0.01)
    assert figures["hysteresis_db"] == pytest.approx(power_at(up_at, turn) - power_at(down_at, turn), abs=0.1)
    assert figures["hysteresis_db"] > 0
    assert figures["single_edges"] == 1


def test_ramp_counts_chatter():
    time, source, hi, turn = ramp_record(1.1e-6, 2.9e-6, chatter=True)
    figures = ramp_figures(time, source, hi, 1.8, FREQUENCY, turn)
    assert figures["single_edges"] == 0
    assert figures["up_edges"] == 3


def test_ramp_edges_inside_the_slow_rate_pass():
    time, source, hi, turn = ramp_record(1.1e-6, 2.9e-6)
    figures = ramp_figures(time, source, hi, 1.8, FREQUENCY, turn, slow=15e6)
    assert figures["up_dbm"] == pytest.approx(power_at(1.1e-6, turn), abs=0.05)


@pytest.mark.parametrize("slow, edge", [(12.5e6, "switch-down"), (10e6, "switch-up")])
def test_ramp_edge_on_a_fast_stretch_fails(slow, edge):
    # the record rises at 11 dB/us and falls at 14 dB/us
    time, source, hi, turn = ramp_record(1.1e-6, 2.9e-6)
    with pytest.raises(MeasurementError, match=edge):
        ramp_figures(time, source, hi, 1.8, FREQUENCY, turn, slow=slow)


def test_ramp_without_a_switch_fails():
    time, source, hi, turn = ramp_record(5e-6, 6e-6)
    with pytest.raises(MeasurementError):
        ramp_figures(time, source, hi, 1.8, FREQUENCY, turn)


# trip readout

UP_TRIP, DOWN_TRIP = 4e-3, -3e-3


def trip_record(up_power, down_power, lag, slope=3.5e-3, ripple=2e-3):
    """A ramp with DET - REF at `slope` per dB through each trip at the given powers, and HI `lag` late."""
    time, source, _, turn = ramp_record(0, 0)
    power = np.array([power_at(when, turn) for when in time])
    up_at = time[np.argmax((time < turn) & (power >= up_power))] + lag
    down_at = time[np.argmax((time > turn) & (power <= down_power))] + lag
    high = (time >= up_at) & (time < down_at)
    low_level = UP_TRIP + slope * (power - up_power)
    high_level = DOWN_TRIP + slope * (power - down_power)
    # the gain step lifts DET - REF when HI rises, so its level jumps at each edge
    difference = np.where(high, high_level, low_level) + ripple * np.sin(2 * math.pi * FREQUENCY * time)
    hi = np.where(high, 1.8, 0.0)
    return time, source, hi, difference, turn


def test_trips_of_a_sweep():
    table = read_table(CASES / "sweep_good.txt")
    up, down = comparator_trips(table["time"], table["difference"], table["v(hi)"], 1.8)
    assert up == pytest.approx(4.125e-3, abs=1e-6)
    assert down == pytest.approx(-3.375e-3, abs=1e-6)


@pytest.mark.parametrize("name", ["sweep_no_switch.txt", "sweep_starts_high.txt"])
def test_trips_need_one_rise_then_one_fall(name):
    table = read_table(CASES / name)
    with pytest.raises(MeasurementError):
        comparator_trips(table["time"], table["difference"], table["v(hi)"], 1.8)


def test_trips_need_hysteresis():
    table = read_table(CASES / "sweep_good.txt")
    with pytest.raises(MeasurementError):
        comparator_trips(table["time"], -table["difference"], table["v(hi)"], 1.8)


@pytest.mark.parametrize("lag", [40e-9, 80e-9])
def test_trip_readout_takes_out_the_lag(lag):
    # the record rises at 11 dB/us and falls at 14 dB/us, so HI's edges read 11 and 14 dB/us times the lag late
    time, source, hi, difference, turn = trip_record(-31.0, -37.0, lag)
    figures = ramp_figures(time, source, hi, 1.8, FREQUENCY, turn, difference=difference,
                           trips=(UP_TRIP, DOWN_TRIP))
    assert figures["up_dbm"] == pytest.approx(-31.0, abs=0.02)
    assert figures["down_dbm"] == pytest.approx(-37.0, abs=0.02)
    assert figures["hysteresis_db"] == pytest.approx(6.0, abs=0.03)
    assert figures["edge_up_dbm"] == pytest.approx(-31.0 + 11e6 * lag, abs=0.02)
    assert figures["edge_down_dbm"] == pytest.approx(-37.0 - 14e6 * lag, abs=0.02)
    assert figures["lag_up_ns"] == pytest.approx(lag * 1e9, abs=3)
    assert figures["lag_down_ns"] == pytest.approx(lag * 1e9, abs=3)
    assert figures["single_edges"] == 1


def test_trip_readout_takes_the_last_passage():
    time, source, hi, difference, turn = trip_record(-31.0, -37.0, 60e-9)
    # an earlier excursion through the up-trip, 0.5 us before the last passage
    bump = (time > 0.4e-6) & (time < 0.5e-6)
    difference = np.where(bump, UP_TRIP + 1e-3, difference)
    figures = ramp_figures(time, source, hi, 1.8, FREQUENCY, turn, difference=difference,
                           trips=(UP_TRIP, DOWN_TRIP))
    assert figures["up_dbm"] == pytest.approx(-31.0, abs=0.02)


def test_trip_readout_with_swapped_trips_fails():
    time, source, hi, difference, turn = trip_record(-31.0, -37.0, 60e-9)
    with pytest.raises(MeasurementError):
        ramp_figures(time, source, hi, 1.8, FREQUENCY, turn, difference=difference, trips=(DOWN_TRIP, UP_TRIP))


def test_trip_readout_fails_where_the_trip_was_not_reached():
    time, source, hi, difference, turn = trip_record(-31.0, -37.0, 60e-9)
    with pytest.raises(MeasurementError, match="not passed"):
        ramp_figures(time, source, hi, 1.8, FREQUENCY, turn, difference=difference - 10e-3,
                     trips=(UP_TRIP, DOWN_TRIP))


def test_trip_readout_needs_both_inputs():
    time, source, hi, difference, turn = trip_record(-31.0, -37.0, 60e-9)
    with pytest.raises(MeasurementError):
        ramp_figures(time, source, hi, 1.8, FREQUENCY, turn, difference=difference)
    with pytest.raises(MeasurementError):
        ramp_figures(time, source, hi, 1.8, FREQUENCY, turn, trips=(UP_TRIP, DOWN_TRIP))


def write_ramp(folder, time, source, hi, difference):
    with open(folder / "ramp.txt", "w") as table:
        table.write("time v(src) v(hi) v(vdd) difference\n")
        for row in zip(time, source, hi, np.full_like(time, 1.8), difference):
            table.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def test_post_reads_the_sweep(tmp_path, monkeypatch, capsys):
    time, source, hi, difference, turn = trip_record(-30.0, -36.0, 60e-9)
    # the sweep case's trips, 4.125 and -3.375 mV
    difference = difference + np.where(hi > 0, -0.375e-3, 0.125e-3)
    write_ramp(tmp_path, time, source, hi, difference)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["ramp", "ramp.txt", "--sweep", str(CASES / "sweep_good.txt"), "--turn", str(turn)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["up_dbm"]) == pytest.approx(-30.0, abs=0.02)
    assert float(printed["down_dbm"]) == pytest.approx(-36.0, abs=0.02)
    assert float(printed["trip_up_mv"]) == pytest.approx(4.125, abs=1e-3)


@pytest.mark.parametrize("name", ["sweep_garbled.txt", "sweep_no_difference.txt", "sweep_absent.txt"])
def test_post_fails_on_a_bad_sweep(tmp_path, monkeypatch, name):
    time, source, hi, difference, turn = trip_record(-30.0, -36.0, 60e-9)
    write_ramp(tmp_path, time, source, hi, difference)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["ramp", "ramp.txt", "--sweep", str(CASES / name), "--turn", str(turn)]) == 1


# loop step

def step_record(tau_up, tau_down, step=5.0, ratio=5.0):
    on, off = 1e-6, 2.2e-6
    time = uneven_time(3.4e-6)
    emf = np.where((time >= on) & (time < off), 0.0632, 0.002)
    gain_db = np.full_like(time, 13.0)
    up = (time >= on) & (time < off)
    gain_db[up] = 13 + step * (1 - np.exp(-(time[up] - on) / tau_up))
    down = time >= off
    reached = 13 + step * (1 - math.exp(-(off - on) / tau_up))
    gain_db[down] = 13 + (reached - 13) * np.exp(-(time[down] - off) / tau_down)
    carrier = np.sin(2 * math.pi * FREQUENCY * time)
    source = emf * carrier
    output = emf / 2 * 10 ** (gain_db / 20) * carrier
    hi = np.where((time > on + 30e-9) & (time < off + 60e-9), 1.8, 0.0)
    current = np.where((time > on + 30e-9) & (time < off + 60e-9), 2e-3 * ratio, 2e-3)
    return time, source, output, hi, current, on, off


def test_settle_error_of_an_exponential():
    time, source, output, _, _, on, off = step_record(100e-9, 50e-9)
    error = settle_error_db(time, source, output, FREQUENCY, on, off, 300e-9)
    window = 8 / FREQUENCY
    assert error == pytest.approx(5.0 * math.exp(-(300e-9 + window / 2) / 100e-9), rel=0.05)


def test_step_figures_in_both_directions():
    time, source, output, hi, current, on, off = step_record(40e-9, 150e-9)
    figures = step_figures(time, source, output, hi, current, 1.8, FREQUENCY, on, off)
    assert figures["settle_up_db"] < 0.01
    assert figures["settle_down_db"] == pytest.approx(5.0 * math.exp(-(300e-9 + 4 / FREQUENCY) / 150e-9), rel=0.05)
    assert figures["switched"] == 1
    assert figures["current_high_ma"] == pytest.approx(10.0)
    assert figures["hi_fall_ns"] == pytest.approx(60.0, abs=1.0)

    time, source, output, hi, current, on, off = step_record(150e-9, 40e-9)
    figures = step_figures(time, source, output, hi, current, 1.8, FREQUENCY, on, off)
    assert figures["settle_down_db"] < 0.01
    assert figures["settle_up_db"] > 0.1


def test_step_needs_the_current_step():
    time, source, output, hi, current, on, off = step_record(40e-9, 40e-9, ratio=3.0)
    assert step_figures(time, source, output, hi, current, 1.8, FREQUENCY, on, off)["switched"] == 0


def test_step_with_hi_stuck_high():
    time, source, output, _, current, on, off = step_record(40e-9, 40e-9)
    hi = np.full_like(time, 1.8)
    figures = step_figures(time, source, output, hi, current, 1.8, FREQUENCY, on, off)
    assert figures["switched"] == 0
    assert "settle_up_db" not in figures and "settle_down_db" not in figures


def test_step_that_never_switches_down():
    time, source, output, hi, current, on, off = step_record(40e-9, 40e-9)
    hi = np.where(time > on + 30e-9, 1.8, 0.0)
    figures = step_figures(time, source, output, hi, current, 1.8, FREQUENCY, on, off)
    assert figures["switched"] == 0
    assert figures["settle_up_db"] < 0.01
    assert "settle_down_db" not in figures and "hi_fall_ns" not in figures


def test_step_that_never_switches_up():
    time, source, output, _, current, on, off = step_record(40e-9, 40e-9)
    hi = np.zeros_like(time)
    figures = step_figures(time, source, output, hi, current, 1.8, FREQUENCY, on, off)
    assert "settle_up_db" not in figures and "settle_down_db" not in figures


def test_settle_time_ignores_the_carrier():
    time = np.linspace(0, 1e-6, 200001)
    tau = 50e-9
    settled = 10e-3 - 8e-3 * np.exp(-time / tau)
    current = settled + 1e-3 * np.sin(2 * math.pi * FREQUENCY * time)
    expected = tau * math.log(8 / (0.02 * 10))
    assert settle_time(time, current, 0, 1e-6, 0.02, 1 / FREQUENCY) == pytest.approx(expected, abs=3e-9)
    assert settle_time(time, current, 0, 1e-6, 0.02) > 900e-9


def test_settle_time_of_a_falling_step():
    time = np.linspace(0, 1e-6, 20001)
    current = 2e-3 + 8e-3 * np.exp(-time / 100e-9)
    expected = 100e-9 * math.log(8 / (0.02 * 2))
    assert settle_time(time, current, 0, 1e-6, 0.02) == pytest.approx(expected, abs=1e-9)


def test_period_average_needs_a_period():
    time = np.linspace(0, 0.5 / FREQUENCY, 100)
    with pytest.raises(MeasurementError):
        period_average(time, np.ones_like(time), 1 / FREQUENCY)


# command line

def test_post_fails_on_a_missing_file(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["ramp", "absent.txt", "--turn", "1e-6"]) == 1
    assert "no such waveform file" in capsys.readouterr().err


def test_post_fails_without_its_options(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(CASES))
    assert main(["step", "table_good.txt"]) == 1


# decoded states

def logic(time, spans):
    return np.where(np.any([(time > start) & (time < stop) for start, stop in spans], axis=0), 1.8, 0.0)


def test_states_of_a_ramp_through_overload():
    time = np.linspace(0, 10, 2001)
    hi = logic(time, [(2, 8)])
    overload = logic(time, [(4, 6)])
    states = state_sequence(time, hi, overload, 1.8)
    assert states == [1, 2, 3, 2, 1]
    assert sequence_figures(states, (1, 2, 3, 2, 1)) == {
        "state_sequence": 12321, "state_changes": 4, "states_in_order": 1}


def test_states_skipping_state_two_on_the_way_down():
    time = np.linspace(0, 10, 2001)
    hi = logic(time, [(2, 6)])
    overload = logic(time, [(4, 6)])
    states = state_sequence(time, hi, overload, 1.8)
    assert states == [1, 2, 3, 1]
    assert sequence_figures(states, (1, 2, 3, 2, 1))["states_in_order"] == 0


def test_states_count_a_second_overload():
    time = np.linspace(0, 10, 2001)
    hi = logic(time, [(2, 9)])
    overload = logic(time, [(3, 4), (5, 6)])
    figures = sequence_figures(state_sequence(time, hi, overload, 1.8), (1, 2, 3, 2, 1))
    assert figures["state_sequence"] == 1232321 and figures["states_in_order"] == 0


def test_overload_without_high_bias_fails():
    time = np.linspace(0, 10e-6, 2001)
    with pytest.raises(MeasurementError, match="OVL high with HI low"):
        state_sequence(time, logic(time, [(2e-6, 8e-6)]), logic(time, [(1e-6, 6e-6)]), 1.8)


def test_overload_a_gate_delay_before_high_bias_is_state_three():
    time = np.linspace(0, 10e-6, 20001)
    states = state_sequence(time, logic(time, [(2.002e-6, 8e-6)]), logic(time, [(2e-6, 6e-6)]), 1.8)
    assert states == [1, 3, 2, 1]


def test_states_from_a_signal_between_the_thresholds_fails():
    time = np.linspace(0, 10, 2001)
    with pytest.raises(MeasurementError, match="between the thresholds"):
        state_sequence(time, np.full_like(time, 0.9), np.zeros_like(time), 1.8)


def test_post_reads_the_states(tmp_path, monkeypatch, capsys):
    time = np.linspace(0, 10e-6, 2001)
    with open(tmp_path / "states.txt", "w") as table:
        table.write("time v(hi) v(ovl) v(vdd)\n")
        for row in zip(time, logic(time, [(2e-6, 8e-6)]), logic(time, [(4e-6, 6e-6)]), np.full_like(time, 1.8)):
            table.write(" ".join(f"{value:.12e}" for value in row) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["states", "states.txt"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert printed["states_in_order"] == "1" and printed["state_sequence"] == "12321"


def test_post_states_needs_the_overload_column(tmp_path, monkeypatch):
    with open(tmp_path / "states.txt", "w") as table:
        table.write("time v(hi) v(vdd)\n0 0 1.8\n1 0 1.8\n2 0 1.8\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["states", "states.txt"]) == 1


def test_step_counts_overload_edges():
    time, source, output, hi, current, on, off = step_record(40e-9, 40e-9)
    overload = np.where((time > on + 20e-9) & (time < off + 10e-9), 1.8, 0.0)
    figures = step_figures(time, source, output, hi, current, 1.8, FREQUENCY, on, off, overload=overload)
    assert figures["ovl_edges"] == 2
    quiet = step_figures(time, source, output, hi, current, 1.8, FREQUENCY, on, off, overload=np.zeros_like(time))
    assert quiet["ovl_edges"] == 0
    assert "ovl_edges" not in step_figures(time, source, output, hi, current, 1.8, FREQUENCY, on, off)
