import json
import math
from pathlib import Path

import numpy as np

HOLD_STATES = {"loop": -1, "low": 0, "high": 1}
DETECTOR_ENVELOPE = 0.066


class ParameterError(Exception):
    """A parameters file that the behavioural model cannot take."""


def load(path):
    path = Path(path)
    if not path.is_file():
        raise ParameterError(f"{path}: no parameters file")
    try:
        parameters = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise ParameterError(f"{path}: {error}") from None
    model_parameters(parameters)
    return parameters


def _value(parameters, *keys):
    value = parameters
    for key in keys:
        if not isinstance(value, dict) or key not in value:
            raise ParameterError(f"no {'.'.join(keys)} in the parameters")
        value = value[key]
    return value


def _number(parameters, *keys):
    value = _value(parameters, *keys)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ParameterError(f"{'.'.join(keys)} is not a finite number: {value!r}")
    return float(value)


def _complex(parameters, *keys):
    value = _value(parameters, *keys)
    if not isinstance(value, list) or len(value) != 2:
        raise ParameterError(f"{'.'.join(keys)} is not a [re, im] pair: {value!r}")
    parts = []
    for part in value:
        if isinstance(part, bool) or not isinstance(part, (int, float)) or not math.isfinite(part):
            raise ParameterError(f"{'.'.join(keys)} holds a value that is not a finite number: {part!r}")
        parts.append(float(part))
    return complex(*parts)


def _list(parameters, *keys):
    value = _value(parameters, *keys)
    if not isinstance(value, list) or len(value) < 3:
        raise ParameterError(f"{'.'.join(keys)} is not a list of at least three values")
    if not all(isinstance(item, (int, float)) and not isinstance(item, bool) and math.isfinite(item)
               for item in value):
        raise ParameterError(f"{'.'.join(keys)} holds a value that is not a finite number")
    return np.array(value, dtype=float)


def bessel_slope(x):
    """x I1(x) / I0(x), from their power series."""
    half = x / 2
    term0, term1 = 1.0, half
    sum0, sum1 = term0, term1
    for m in range(1, 80):
        term0 *= half * half / (m * m)
        term1 *= half * half / (m * (m + 1))
        sum0 += term0
        sum1 += term1
    return x * sum1 / sum0


def coupling(slope, vt, envelope=DETECTOR_ENVELOPE):
    """Coupling into the rectifier whose rise vt ln I0(k a / vt) has this slope per dB at the envelope."""
    goal = slope * 20 / (math.log(10) * vt)
    low, high = 0.0, 60.0
    for _ in range(80):
        middle = (low + high) / 2
        if bessel_slope(middle) < goal:
            low = middle
        else:
            high = middle
    return middle * vt / envelope


def detector_vt(amplitudes, rises, slope, envelope=DETECTOR_ENVELOPE):
    """Rectifier voltage scale that fits the extracted rise curve best, the slope at the envelope held."""
    if len(amplitudes) != len(rises):
        raise ParameterError(f"{len(amplitudes)} collector amplitudes against {len(rises)} rises")
    if np.any(amplitudes <= 0) or slope <= 0:
        raise ParameterError("the detector's amplitudes and slope must be positive")
    best_vt, best_error = None, math.inf
    for vt in np.geomspace(5e-3, 0.2, 160):
        k = coupling(slope, vt, envelope)
        predicted = vt * np.log(np.i0(np.minimum(k * amplitudes / vt, 700)))
        error = float(np.sum((predicted - rises) ** 2))
        if error < best_error:
            best_vt, best_error = float(vt), error
    return best_vt


def _state(parameters, state, port_resistance=50.0):
    zin = _complex(parameters, state, "zin_ohm")
    zout = _complex(parameters, state, "zout_ohm")
    transfer = _complex(parameters, state, "zt_ohm")
    if transfer == 0:
        raise ParameterError(f"{state}.zt_ohm is zero")

    # the sign of zt follows the extraction's current direction, and the model injects the one that
    # gives a passive shunt at the collector
    shunt = port_resistance / (transfer * (zout + port_resistance))
    if shunt.real < 0:
        transfer = -transfer

    return {
        f"gain_{state}": _number(parameters, state, "s21_db"),
        f"rin_{state}": zin.real,
        f"xin_{state}": zin.imag,
        f"rout_{state}": zout.real,
        f"xout_{state}": zout.imag,
        f"rt_{state}": transfer.real,
        f"xt_{state}": transfer.imag,
        f"iip3_{state}": _number(parameters, state, "iip3_dbm"),
        f"current_{state}": _number(parameters, state, "ic_a"),
    }


def model_parameters(parameters, hold="loop"):
    """Instance parameters of the Verilog-A model from an extracted parameters dict."""
    if hold not in HOLD_STATES:
        raise ParameterError(f"hold is {hold!r}, not one of {sorted(HOLD_STATES)}")
    if not isinstance(parameters, dict):
        raise ParameterError("the parameters are not a JSON object")

    values = {}
    values.update(_state(parameters, "low"))
    values.update(_state(parameters, "high"))
    values["lg"] = _number(parameters, "high", "network", "lg")

    slope = _number(parameters, "detector", "slope_v_per_db")
    values["det_offset"] = _number(parameters, "detector", "offset_v")
    values["det_slope"] = slope
    values["det_envelope"] = DETECTOR_ENVELOPE
    values["det_vt"] = detector_vt(_list(parameters, "detector", "collector_amplitude_v"),
                                   _list(parameters, "detector", "rise_v"), slope)

    values["trip_up"] = _number(parameters, "comparator", "trip_up_v")
    values["trip_down"] = _number(parameters, "comparator", "trip_down_v")
    values["cmp_delay"] = _number(parameters, "comparator", "delay_s")
    values["tau_up"] = _number(parameters, "settling", "tau_up_s")
    values["tau_down"] = _number(parameters, "settling", "tau_down_s")
    values["hold_state"] = HOLD_STATES[hold]

    if values["trip_up"] <= values["trip_down"]:
        raise ParameterError(f"trip_up {values['trip_up']:g} V is not above trip_down {values['trip_down']:g} V")
    for name in ("det_slope", "cmp_delay", "tau_up", "tau_down", "lg", "current_low", "current_high"):
        if values[name] <= 0:
            raise ParameterError(f"{name} is {values[name]:g}, not positive")
    return values


def model_card(parameters, hold="loop", name="lna_model"):
    values = model_parameters(parameters, hold)
    lines = [f".model {name} lna"]
    for key, value in values.items():
        text = str(value) if isinstance(value, int) else f"{value:.9g}"
        lines.append(f"+ {key}={text}")
    return "\n".join(lines) + "\n"
