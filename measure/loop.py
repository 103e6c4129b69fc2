import math

import numpy as np

from . import MeasurementError
from .edges import count, first, transitions
from .rf import available_dbm, envelope, tone_amplitude


# dead band of a logic waveform, as shares of the supply
LOGIC_BAND = (0.3, 0.7)


def _logic_events(time, hi, vdd):
    return transitions(time, hi, LOGIC_BAND[0] * vdd, LOGIC_BAND[1] * vdd)


def _check_trips(up, down):
    if up <= down:
        raise MeasurementError(f"up-trip {up * 1e3:.3g} mV not above the down-trip {down * 1e3:.3g} mV")


def comparator_trips(time, difference, hi, vdd):
    """The comparator's up-trip and down-trip, from a slow sweep of its input with HI rising once, then falling once."""
    events = _logic_events(time, hi, vdd)
    senses = [sense for _, sense in events]
    if senses != [1, -1]:
        raise MeasurementError(f"the trip sweep has HI edges {senses}, not one rise then one fall")
    up, down = (float(np.interp(when, time, difference)) for when, _ in events)
    _check_trips(up, down)
    return up, down


def trip_time(time, difference, trip, edge, direction, start, frequency):
    """Last time before `edge`, and after `start`, at which DET - REF, averaged over one period, passes `trip`.

    The running mean is timed at its window's centre. `direction` is +1 for a rise through the trip.
    """
    period = 1 / frequency
    grid, averaged = period_average(time, difference, period)
    grid = grid - period / 2
    inside = (grid >= start) & (grid <= edge)
    t, level = grid[inside], direction * (averaged[inside] - trip)
    if len(t) < 2:
        raise MeasurementError(f"no DET - REF between {start:g} and {edge:g} s")
    if level[-1] < 0:
        raise MeasurementError(f"DET - REF had not passed its trip of {trip * 1e3:.3g} mV at HI's edge at {edge:g} s")
    below = np.nonzero(level < 0)[0]
    if len(below) == 0:
        raise MeasurementError(f"DET - REF was past its trip of {trip * 1e3:.3g} mV from {start:g} s on")
    index = below[-1]
    share = -level[index] / (level[index + 1] - level[index])
    return float(t[index] + share * (t[index + 1] - t[index]))


def ramp_figures(time, source, hi, vdd, frequency, turn, slow=None, span=100e-9, difference=None, trips=None):
    """Switch points of a tone ramped up in dB until `turn`, then down.

    The input power is read from the source's own envelope, so the figures do
    not depend on how the deck wrote its ramp. Without `difference` (DET - REF)
    and `trips` (the comparator's up-trip and down-trip) it is read at HI's
    edges. With them it is read where DET - REF last passed each trip before
    the edge, and the readings at the edges are given as edge_up_dbm and
    edge_down_dbm. With `slow` in dB/s, a reading where the tone moved faster
    over `span` either side fails, because the readout lag grows with the
    ramp's rate. That rate is read over eight periods at each end, because
    four periods read the level only to about 0.2 dB at 40 ps steps.
    """
    events = _logic_events(time, hi, vdd)
    rises_up = count(events, 1, stop=turn)
    falls_up = count(events, -1, stop=turn)
    rises_down = count(events, 1, start=turn)
    falls_down = count(events, -1, start=turn)

    up_edge = first(events, 1, stop=turn)
    down_edge = first(events, -1, start=turn)
    readings = {"switch-up": up_edge, "switch-down": down_edge}
    if difference is not None or trips is not None:
        if difference is None or trips is None:
            raise MeasurementError("a trip readout needs both DET - REF and the comparator's trips")
        up_trip, down_trip = trips
        _check_trips(up_trip, down_trip)
        readings["switch-up"] = trip_time(time, difference, up_trip, up_edge, 1, time[0], frequency)
        readings["switch-down"] = trip_time(time, difference, down_trip, down_edge, -1, turn, frequency)

    up, down = (available_dbm(tone_amplitude(time, source, frequency, when)) for when in readings.values())
    if slow is not None:
        for name, when in list(readings.items()) + [("switch-up edge", up_edge), ("switch-down edge", down_edge)]:
            before, after = (available_dbm(amplitude) for amplitude in
                             envelope(time, source, frequency, [when - span, when + span], periods=8))
            rate = abs(after - before) / (2 * span)
            if rate > slow:
                raise MeasurementError(f"{name} at {when:g} s, where the tone moved {rate / 1e6:.3g} dB/us, "
                                       f"above {slow / 1e6:.3g} dB/us")
    figures = {
        "up_dbm": up,
        "down_dbm": down,
        "hysteresis_db": up - down,
    }
    if trips is not None:
        edge_up, edge_down = (available_dbm(tone_amplitude(time, source, frequency, when))
                              for when in (up_edge, down_edge))
        figures.update({
            "edge_up_dbm": edge_up,
            "edge_down_dbm": edge_down,
            "edge_hysteresis_db": edge_up - edge_down,
            "lag_up_ns": (up_edge - readings["switch-up"]) * 1e9,
            "lag_down_ns": (down_edge - readings["switch-down"]) * 1e9,
            "trip_up_mv": trips[0] * 1e3,
            "trip_down_mv": trips[1] * 1e3,
        })
    figures.update({
        "up_edges": rises_up + falls_up,
        "down_edges": rises_down + falls_down,
        "single_edges": int(rises_up == 1 and falls_up == 0 and rises_down == 0 and falls_down == 1),
    })
    return figures


def gain_db(time, source, output, frequency, centres, periods=8):
    """Transducer gain into the load, from the source's open-circuit amplitude."""
    source_amplitude = envelope(time, source, frequency, centres, periods)
    output_amplitude = envelope(time, output, frequency, centres, periods)
    if np.any(source_amplitude <= 0) or np.any(output_amplitude <= 0):
        raise MeasurementError("a tone amplitude is zero")
    return 20 * np.log10(2 * output_amplitude / source_amplitude)


def settle_error_db(time, source, output, frequency, start, stop, delay, periods=8):
    """Largest gain error from `delay` after `start` up to `stop`, against the gain just before `stop`."""
    width = periods / frequency
    first_centre = start + delay + width / 2
    last_centre = stop - width / 2
    if first_centre >= last_centre:
        raise MeasurementError(f"interval {start:g} to {stop:g} s too short for a {delay:g} s delay")
    centres = np.arange(first_centre, last_centre, width / 2)
    centres = np.append(centres, last_centre)
    gains = gain_db(time, source, output, frequency, centres, periods)
    return float(np.max(np.abs(gains - gains[-1])))


def mean_between(time, values, start, stop):
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasurementError(f"no samples between {start:g} and {stop:g} s")
    return float(np.trapezoid(values[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def period_average(time, values, period, points=32):
    """Running mean over one period, on a uniform grid of `points` a period."""
    if time[-1] - time[0] < period:
        raise MeasurementError(f"fewer than one {period:g} s period of samples")
    grid = np.arange(time[0], time[-1], period / points)
    uniform = np.interp(grid, time, values)
    kernel = np.ones(points) / points
    averaged = np.convolve(uniform, kernel, mode="valid")
    return grid[points - 1:], averaged


def settle_time(time, values, start, stop, share, period=None):
    """Time after `start` from which `values` stays within `share` of its value at `stop`.

    With `period`, a running mean over one period is taken first, so that
    a carrier riding on the values does not count as a settling error.
    """
    inside = (time >= start) & (time <= stop)
    t, v = time[inside], values[inside]
    if len(t) < 2:
        raise MeasurementError(f"no samples between {start:g} and {stop:g} s")
    if period is not None:
        t, v = period_average(t, v, period)
    final = v[-1]
    outside = np.nonzero(np.abs(v - final) > share * abs(final))[0]
    if len(outside) == 0:
        return 0.0
    return float(t[min(outside[-1] + 1, len(t) - 1)] - start)


def step_figures(time, source, output, hi, current, vdd, frequency, on, off, delay=300e-9, overload=None):
    """Figures of the loop's response to a strong tone switched on at `on` and off at `off`.

    With the OVL waveform, its edges are counted too.
    """
    end = time[-1]
    events = _logic_events(time, hi, vdd)
    rises_on = count(events, 1, on, off)
    falls_on = count(events, -1, on, off)
    rises_off = count(events, 1, off, end + 1)
    falls_off = count(events, -1, off, end + 1)
    early = count(events, 1, stop=on) + count(events, -1, stop=on)

    low_current = mean_between(time, current, on - 100e-9, on)
    high_current = mean_between(time, current, off - 100e-9, off)
    once_each_way = rises_on == 1 and falls_on == 0 and rises_off == 0 and falls_off == 1 and early == 0
    ratio = high_current / low_current if low_current > 0 else math.inf

    figures = {
        "switched": int(once_each_way and low_current > 0 and ratio >= 4),
        "current_low_ma": low_current * 1e3,
        "current_high_ma": high_current * 1e3,
        "hi_edges": len(events),
    }
    if overload is not None:
        figures["ovl_edges"] = len(_logic_events(time, overload, vdd))

    # a settling figure is only given when HI made the edge it times, so a stuck loop reads as missing
    if rises_on:
        rise = first(events, 1, on, off)
        figures["settle_up_db"] = settle_error_db(time, source, output, frequency, on, off, delay)
        figures["hi_rise_ns"] = (rise - on) * 1e9
        figures["current_settle_up_ns"] = settle_time(time, current, rise, off, 0.02, 1 / frequency) * 1e9
    if falls_off:
        fall = first(events, -1, off, end + 1)
        figures["settle_down_db"] = settle_error_db(time, source, output, frequency, off, end, delay)
        figures["hi_fall_ns"] = (fall - off) * 1e9
        figures["current_settle_down_ns"] = settle_time(time, current, fall, end, 0.02, 1 / frequency) * 1e9
    return figures


def state_sequence(time, hi, overload, vdd, tolerance=5e-9):
    """The decoded states in the order they were entered: 1 low bias, 2 high bias, 3 overload.

    HI and OVL are read with the same dead band as HI alone, and OVL high is state 3 whatever HI
    reads, because the two edges of an entry are a few gate delays apart. OVL high with HI low
    for longer than `tolerance` in all is no state of the decoder and fails.
    """
    changes = sorted([(when, "hi", sense) for when, sense in _logic_events(time, hi, vdd)]
                     + [(when, "ovl", sense) for when, sense in _logic_events(time, overload, vdd)])
    levels = {"hi": _start_level(hi, vdd), "ovl": _start_level(overload, vdd)}
    states = [_decoded(levels)]
    invalid, since = 0.0, time[0] if levels["ovl"] and not levels["hi"] else None
    for when, signal, sense in changes:
        levels[signal] = 1 if sense > 0 else 0
        if since is not None:
            invalid += when - since
            since = None
        if levels["ovl"] and not levels["hi"]:
            since = when
        state = _decoded(levels)
        if state != states[-1]:
            states.append(state)
    if since is not None:
        invalid += time[-1] - since
    if invalid > tolerance:
        raise MeasurementError(f"OVL high with HI low for {invalid * 1e9:.1f} ns")
    return states


def _start_level(values, vdd):
    if values[0] <= LOGIC_BAND[0] * vdd:
        return 0
    if values[0] >= LOGIC_BAND[1] * vdd:
        return 1
    raise MeasurementError(f"a logic signal starts at {values[0]:.3g} V, between the thresholds")


def _decoded(levels):
    return 3 if levels["ovl"] else 1 + levels["hi"]


def sequence_figures(states, expected):
    return {
        "state_sequence": int("".join(str(state) for state in states)),
        "state_changes": len(states) - 1,
        "states_in_order": int(states == list(expected)),
    }
