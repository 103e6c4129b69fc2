from . import MeasurementError
from .rf import available_dbm, dbm, iip3_dbm, line_amplitude


def twotone_point(time, source, output, f1, f2, start, stop):
    """Per-tone input power, output tone power and the larger third-order product, in dBm."""
    if not 0 < f1 < f2 < 2 * f1:
        raise MeasurementError(f"tones {f1:g} and {f2:g} Hz are not a close pair")
    tones_in = [line_amplitude(time, source, f, start, stop) for f in (f1, f2)]
    tones_out = [line_amplitude(time, output, f, start, stop) for f in (f1, f2)]
    products = [line_amplitude(time, output, f, start, stop) for f in (2 * f1 - f2, 2 * f2 - f1)]
    input_dbm = available_dbm(min(tones_in))
    fundamental_dbm = dbm(min(tones_out))
    intermod_dbm = dbm(max(products))
    return input_dbm, fundamental_dbm, intermod_dbm


def twotone_figures(points):
    """IIP3 at the lower tone power and the IM3 slope between the lowest and highest powers."""
    if len(points) < 2:
        raise MeasurementError("a two-tone slope needs at least two tone powers")
    points = sorted(points)
    low, high = points[0], points[-1]
    if high[0] - low[0] < 1:
        raise MeasurementError("tone powers less than 1 dB apart")
    return {
        "iip3_dbm": iip3_dbm(*low),
        "iip3_upper_dbm": iip3_dbm(*high),
        "gain_db": low[1] - low[0],
        "im3_slope": (high[2] - low[2]) / (high[0] - low[0]),
        "input_low_dbm": low[0],
    }
