import math

import numpy as np

from . import MeasurementError
from .edges import count, first, transitions
from .rf import available_dbm, envelope


def _logic_events(time, hi, vdd):
    return transitions(time, hi, 0.3 * vdd, 0.7 * vdd)


def ramp_figures(time, source, hi, vdd, frequency, turn, slow=None, span=100e-9):
    """Switch points of a tone ramped up in dB until `turn`, then down.

    The input power at each HI edge is read from the source's own envelope,
    so the figures do not depend on how the deck wrote its ramp. With `slow`
    in dB/s, an edge where the tone moved faster over `span` either side
    fails, because the readout lag grows with the ramp's rate. That rate is
    read over eight periods at each end, because four periods read the level
    only to about 0.2 dB at 40 ps steps.
    """
    events = _logic_events(time, hi, vdd)
    rises_up = count(events, 1, stop=turn)
    falls_up = count(events, -1, stop=turn)
    rises_down = count(events, 1, start=turn)
    falls_down = count(events, -1, start=turn)

    up_time = first(events, 1, stop=turn)
    down_time = first(events, -1, start=turn)
    up, down = (available_dbm(amplitude) for amplitude in
                envelope(time, source, frequency, [up_time, down_time], periods=4))
    if slow is not None:
        for name, edge in (("switch-up", up_time), ("switch-down", down_time)):
            before, after = (available_dbm(amplitude) for amplitude in
                             envelope(time, source, frequency, [edge - span, edge + span], periods=8))
            rate = abs(after - before) / (2 * span)
            if rate > slow:
                raise MeasurementError(f"{name} at {edge:g} s, where the tone moved {rate / 1e6:.3g} dB/us, "
                                       f"above {slow / 1e6:.3g} dB/us")
    return {
        "up_dbm": up,
        "down_dbm": down,
        "hysteresis_db": up - down,
        "up_edges": rises_up + falls_up,
        "down_edges": rises_down + falls_down,
        "single_edges": int(rises_up == 1 and falls_up == 0 and rises_down == 0 and falls_down == 1),
    }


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


def step_figures(time, source, output, hi, current, vdd, frequency, on, off, delay=300e-9):
    """Figures of the loop's response to a strong tone switched on at `on` and off at `off`."""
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
