import math

import numpy as np

from . import MeasurementError


def _window(time, values, start, stop):
    if not start < stop:
        raise MeasurementError(f"empty window {start:g} to {stop:g} s")
    if start < time[0] or stop > time[-1]:
        raise MeasurementError(f"window {start:g} to {stop:g} s lies outside the record")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 8:
        raise MeasurementError(f"fewer than 8 samples in {start:g} to {stop:g} s")
    return time[inside], values[inside]


def line_amplitude(time, values, frequency, start, stop):
    """Peak amplitude of one spectral line, by correlation over [start, stop].

    Trapezoidal integration handles the uneven time steps of a transient;
    the window should hold whole periods of every line present.
    """
    if frequency <= 0:
        raise MeasurementError(f"frequency {frequency:g} Hz is not positive")
    return _correlation(*_window(time, values, start, stop), frequency)


def _correlation(t, v, frequency):
    phase = 2 * math.pi * frequency * t
    span = t[-1] - t[0]
    in_phase = np.trapezoid(v * np.cos(phase), t) * 2 / span
    quadrature = np.trapezoid(v * np.sin(phase), t) * 2 / span
    return math.hypot(in_phase, quadrature)


def tone_amplitude(time, values, frequency, centre, periods=4):
    """Peak amplitude of a tone over whole periods centred at `centre`.

    The window's ends are interpolated, so that it spans the periods exactly. A window cut at the samples
    inside it misses up to one step, which at 40 ps steps moved a four-period reading by up to 0.07 dB.
    """
    half = periods / frequency / 2
    start, stop = centre - half, centre + half
    if start < time[0] or stop > time[-1]:
        raise MeasurementError(f"window {start:g} to {stop:g} s lies outside the record")
    inside = (time > start) & (time < stop)
    if np.count_nonzero(inside) < 8 * periods:
        raise MeasurementError(f"fewer than 8 samples a period in {start:g} to {stop:g} s")
    t = np.concatenate([[start], time[inside], [stop]])
    v = np.concatenate([[np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]])
    return _correlation(t, v, frequency)


def envelope(time, values, frequency, centres, periods=8):
    """Amplitude of a tone in windows of whole periods centred at each time."""
    half = periods / frequency / 2
    return np.array([line_amplitude(time, values, frequency, centre - half, centre + half)
                     for centre in centres])


def dbm(amplitude, resistance=50.0):
    """Power of a sine of this peak amplitude across a resistance."""
    if amplitude <= 0 or resistance <= 0:
        raise MeasurementError(f"amplitude {amplitude:g} V or resistance {resistance:g} ohm not positive")
    return 10 * math.log10(amplitude ** 2 / (2 * resistance) / 1e-3)


def available_dbm(emf_amplitude, source_resistance=50.0):
    """Available power of a source of this open-circuit peak amplitude."""
    return dbm(emf_amplitude / 2, source_resistance)


def iip3_dbm(input_dbm, fundamental_dbm, intermod_dbm):
    """Input intercept from one two-tone point, all powers per tone."""
    return input_dbm + (fundamental_dbm - intermod_dbm) / 2
