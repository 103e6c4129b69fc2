import math

import numpy as np
import pytest

from model.volterra import Device, Network, _Stage, iip3

F1, F2 = 840e6, 880e6


def exponential(current, thermal_voltage=0.026, **values):
    law = dict(g1=current / thermal_voltage, g2=current / (2 * thermal_voltage ** 2),
               g3=current / (6 * thermal_voltage ** 3), beta=1e9, rbb=0.0, re=0.0, cbe=0.0)
    return Device(**{**law, **values})


def plain(**values):
    network = dict(source_resistance=0.0, cblk=math.inf, lg=0.0, lg_resistance=0.0, rb=math.inf,
                   x_capacitance=math.inf, cbe_external=0.0, le=0.0, le_resistance=0.0)
    return Network(**{**network, **values})


def lna(**values):
    network = dict(source_resistance=50.0, cblk=10e-12, lg=16e-9, lg_resistance=2 * math.pi * 860e6 * 16e-9 / 10,
                   rb=2e3, x_capacitance=8e-12, cbe_external=2.2e-12, le=1e-9,
                   le_resistance=2 * math.pi * 860e6 * 1e-9 / 10)
    return Network(**{**network, **values})


def degenerated_amplitude(device, resistance):
    loop = device.g1 * resistance
    a1 = device.g1 / (1 + loop)
    a3 = (device.g3 * (1 + loop) - 2 * device.g2 ** 2 * resistance) / (1 + loop) ** 5
    return math.sqrt(4 / 3 * abs(a1 / a3))


# exponential law, no degeneration

@pytest.mark.parametrize("current, thermal_voltage", [(1e-3, 0.026), (10e-3, 0.026), (2e-3, 0.0309)])
def test_bare_junction_gives_sqrt8_thermal_voltage(current, thermal_voltage):
    result = iip3(exponential(current, thermal_voltage), plain(), F1, F2)
    assert result.amplitude_v == pytest.approx(math.sqrt(8) * thermal_voltage, rel=1e-3)
    assert result.gm == pytest.approx(current / thermal_voltage)
    assert math.isnan(result.iip3_dbm)


def test_bare_junction_at_26_millivolts():
    assert iip3(exponential(1e-3), plain(), F1, F2).amplitude_v == pytest.approx(73.54e-3, rel=1e-3)


# resistive degeneration

@pytest.mark.parametrize("current, resistance, shift_db", [(2e-3, 10.0, 12.60), (1e-3, 5.2, 5.39), (1e-3, 52.0, 14.31)])
@pytest.mark.parametrize("place", ["re", "le_resistance"])
def test_resistive_degeneration_closed_form(current, resistance, shift_db, place):
    device = exponential(current, re=resistance if place == "re" else 0.0)
    network = plain(le_resistance=resistance if place == "le_resistance" else 0.0)
    result = iip3(device, network, F1, F2)
    assert result.amplitude_v == pytest.approx(degenerated_amplitude(device, resistance), rel=1e-3)
    assert 20 * math.log10(result.amplitude_v / (math.sqrt(8) * 0.026)) == pytest.approx(shift_db, abs=0.01)
    assert result.gm == pytest.approx(device.g1 / (1 + device.g1 * resistance))


def test_base_current_adds_to_degeneration():
    device = exponential(2e-3, beta=20.0, rbb=200.0, re=2.0, cbe=5e-12)
    network = plain(source_resistance=50.0)
    effective = (50.0 + 200.0) / 20.0 + 2.0 * (1 + 1 / 20.0)
    result = iip3(device, network, 1e3, 1.1e3)
    assert result.amplitude_v == pytest.approx(degenerated_amplitude(device, effective), rel=5e-3)
    assert result.amplitude_v > 2 * degenerated_amplitude(device, 2.0)
    assert result.iip3_dbm == pytest.approx(10 * math.log10(result.amplitude_v ** 2 / 400 / 1e-3))


# reactive degeneration, where the second-order terms see 2 f1 and f2 - f1

def test_emitter_coil_closed_form():
    device = exponential(5e-3)
    le, loss = 2e-9, 1.0
    result = iip3(device, plain(le=le, le_resistance=loss), F1, F2)

    def impedance(frequency):
        return loss + 2j * math.pi * frequency * le

    def junction(frequency):
        return 1 / (1 + device.g1 * impedance(frequency))

    def feedback(frequency):
        return impedance(frequency) * junction(frequency)

    amplitudes = []
    for tone, other in ((F1, F2), (F2, F1)):
        cubic = device.g3 - 2 * device.g2 ** 2 / 3 * (feedback(2 * tone) + 2 * feedback(tone - other))
        intermod = abs(cubic * junction(tone) ** 2 * junction(other) * junction(2 * tone - other))
        amplitudes.append(math.sqrt(4 / 3 * abs(device.g1 * junction(tone)) / intermod))
    assert result.amplitude_v == pytest.approx(min(amplitudes), rel=1e-6)
    assert result.gm == pytest.approx(device.g1 * junction(F1))


# linear network

def test_bias_branch_divides_the_drive():
    device = exponential(2e-3, beta=50.0, rbb=100.0)
    network = plain(source_resistance=50.0, cblk=10e-12, lg=16e-9, lg_resistance=8.6, rb=2e3, x_capacitance=8e-12)
    omega = 2 * math.pi * F1
    source = 50.0 + 1 / (1j * omega * 10e-12) + 1j * omega * 16e-9 + 8.6
    bias = 2e3 + 1 / (1j * omega * 8e-12)
    junction = device.beta / device.g1
    load = 1 / (1 / bias + 1 / (device.rbb + junction))
    divider = load / (source + load) * junction / (device.rbb + junction)
    assert iip3(device, network, F1, F2).gm == pytest.approx(device.g1 * divider)


def test_outer_capacitor_loads_the_emitter():
    device = exponential(2e-3)
    omega = 2 * math.pi * F1
    coil = 1j * omega * 1e-9 + 0.5
    result = iip3(device, plain(cbe_external=2.2e-12, le=1e-9, le_resistance=0.5), F1, F2)
    assert result.gm == pytest.approx(device.g1 / (1 + coil * (device.g1 + 1j * omega * 2.2e-12)))


def test_harmonic_balance_agrees_with_kernels():
    device = Device(g1=0.12, g2=1.3, g3=6.0, beta=130.0, rbb=20.0, re=3.0, cbe=1e-12)
    network = lna()
    stage = _Stage(device, network)
    spacing, points = 40e6, 512
    harmonics = np.arange(points // 2 + 1)
    voltage, current = np.array([[0, 0]] + [stage.transfer(k * spacing) for k in harmonics[1:]]).T
    amplitude = 1e-3
    emf = np.zeros(harmonics.size, complex)
    emf[[21, 22]] = amplitude * points / 2

    # fixed point of v = h e + t i(v) over one period of the tone spacing
    linear = voltage * emf
    control = linear
    for _ in range(30):
        waveform = np.fft.irfft(control, points)
        nonlinear = np.fft.rfft(device.g2 * waveform ** 2 + device.g3 * waveform ** 3)
        control = linear + current * nonlinear
    collector = device.g1 * control + nonlinear

    lower = abs(collector[20]) / abs(collector[21])
    upper = abs(collector[23]) / abs(collector[22])
    intercept = iip3(device, network, F1, F2)
    for ratio, intercept_dbm in ((lower, intercept.lower_dbm), (upper, intercept.upper_dbm)):
        emf_amplitude = amplitude / math.sqrt(ratio)
        assert 10 * math.log10(emf_amplitude ** 2 / 400 / 1e-3) == pytest.approx(intercept_dbm, abs=0.01)


# the paper's device, 2 to 10 mA

def test_intercept_rises_with_collector_current():
    currents = [2e-3, 4e-3, 6e-3, 8e-3, 10e-3]
    network = plain(source_resistance=50.0, le=1e-9)
    figures = [iip3(exponential(current, beta=130.0, rbb=19.9, cbe=5e-12), network, F1, F2).iip3_dbm
               for current in currents]
    assert all(later > earlier + 1 for earlier, later in zip(figures, figures[1:]))
    assert figures[-1] - figures[0] > 10


# worst product

def test_lower_intercept_is_taken_in_both_orders():
    device = Device(g1=0.159, g2=1.0, g3=5.0, beta=130.0, rbb=20.0, re=3.0, cbe=1e-12)
    forward = iip3(device, lna(), F1, F2)
    backward = iip3(device, lna(), F2, F1)
    assert abs(forward.lower_dbm - forward.upper_dbm) > 3
    assert forward.lower_dbm == pytest.approx(backward.upper_dbm)
    assert forward.upper_dbm == pytest.approx(backward.lower_dbm)
    for result in (forward, backward):
        assert result.iip3_dbm == min(result.lower_dbm, result.upper_dbm)
    assert forward.upper_dbm < forward.lower_dbm and backward.lower_dbm < backward.upper_dbm


# factors of two

def test_doubled_g3_costs_3_db():
    device = exponential(4e-3)
    doubled = exponential(4e-3, g3=2 * device.g3)
    network = plain(source_resistance=50.0)
    shift = iip3(doubled, network, F1, F2).iip3_dbm - iip3(device, network, F1, F2).iip3_dbm
    assert shift == pytest.approx(-10 * math.log10(2), abs=1e-3)


def test_second_order_interaction_moves_intercept():
    device = Device(g1=0.1, g2=2.0, g3=3.0, beta=130.0, rbb=20.0, re=3.0, cbe=1e-12)
    without = Device(**{**device.__dict__, "g2": 0.0})
    assert iip3(device, lna(), F1, F2).iip3_dbm != pytest.approx(iip3(without, lna(), F1, F2).iip3_dbm, abs=0.5)


# parameters

DEVICE = dict(g1=0.1, g2=1.0, g3=5.0, beta=130.0, rbb=20.0, re=3.0, cbe=1e-12)
NETWORK = dict(source_resistance=50.0, cblk=10e-12, lg=16e-9, lg_resistance=8.6, rb=2e3, x_capacitance=8e-12,
               cbe_external=2.2e-12, le=1e-9, le_resistance=0.54)


@pytest.mark.parametrize("bad", [-1.0, math.nan, "5", 1 + 2j, None, True, math.inf])
@pytest.mark.parametrize("name", ["g1", "beta", "rbb", "source_resistance", "le"])
def test_bad_parameter_is_named(name, bad):
    device, network = dict(DEVICE), dict(NETWORK)
    (device if name in device else network)[name] = bad
    with pytest.raises(ValueError, match=name):
        iip3(Device(**device), Network(**network), F1, F2)


@pytest.mark.parametrize("bad", [math.nan, "5", 1 + 2j, None, True, math.inf])
def test_bad_coefficient_is_named(bad):
    with pytest.raises(ValueError, match="g3"):
        iip3(Device(**{**DEVICE, "g3": bad}), Network(**NETWORK), F1, F2)


def test_negative_coefficients_are_accepted():
    plain = iip3(Device(**{**DEVICE, "g2": 0.0}), Network(**NETWORK), F1, F2).iip3_dbm
    flipped = iip3(Device(**{**DEVICE, "g2": 0.0, "g3": -DEVICE["g3"]}), Network(**NETWORK), F1, F2).iip3_dbm
    assert flipped == pytest.approx(plain, abs=1e-9)
    assert math.isfinite(iip3(Device(**{**DEVICE, "g2": -1.0}), Network(**NETWORK), F1, F2).iip3_dbm)


@pytest.mark.parametrize("name", ["g1", "cbe", "cblk", "rb", "le_resistance"])
def test_missing_parameter_is_named(name):
    device, network = dict(DEVICE), dict(NETWORK)
    (device if name in device else network).pop(name)
    with pytest.raises(ValueError, match=name):
        Device(**device), Network(**network)


@pytest.mark.parametrize("name", ["g1", "beta", "cblk"])
def test_zero_where_it_opens_the_stage(name):
    device, network = dict(DEVICE), dict(NETWORK)
    (device if name in device else network)[name] = 0.0
    with pytest.raises(ValueError, match=name):
        Device(**device), Network(**network)


@pytest.mark.parametrize("f1, f2, name", [(-840e6, 880e6, "f1"), (840e6, math.nan, "f2"), (840e6, "880e6", "f2"),
                                          (840e6, 840e6, "f2"), (840e6, 2e9, "f2")])
def test_bad_tones(f1, f2, name):
    with pytest.raises(ValueError, match=name):
        iip3(Device(**DEVICE), Network(**NETWORK), f1, f2)


def test_infinite_where_allowed():
    network = Network(**{**NETWORK, "cblk": math.inf, "rb": math.inf, "x_capacitance": math.inf})
    assert math.isfinite(iip3(Device(**DEVICE), network, F1, F2).iip3_dbm)
