import numpy as np

from measure import MeasurementError
from measure.edges import first, transitions


def trip_points(time, hi, detector, vdd):
    """Detector voltage at the first rise of HI and at the first fall after it."""
    events = transitions(time, hi, 0.3 * vdd, 0.7 * vdd)
    rise = first(events, 1)
    fall = first(events, -1, start=rise)
    up, down = np.interp([rise, fall], time, detector)
    return float(up), float(down)
