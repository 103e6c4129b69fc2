import math
import numbers
from dataclasses import dataclass, fields

import numpy as np

UNBOUNDED = {"cblk", "rb", "x_capacitance"}

# a fitted power-series coefficient may take either sign
SIGNED = {"g2", "g3"}


def _check(record, positive=()):
    for item in fields(record):
        name = item.name
        value = getattr(record, name)
        if value is None:
            raise ValueError(f"{name} is missing")
        if isinstance(value, bool) or not isinstance(value, numbers.Real):
            raise ValueError(f"{name} is not a real number: {value!r}")
        value = float(value)
        if math.isnan(value):
            raise ValueError(f"{name} is NaN")
        if (value < 0 and name not in SIGNED) or (name in positive and value == 0):
            raise ValueError(f"{name} is out of range: {value!r}")
        if math.isinf(value) and name not in UNBOUNDED:
            raise ValueError(f"{name} is infinite")
        object.__setattr__(record, name, value)


# fields default to None so that a missing one raises ValueError by name, not TypeError
@dataclass(frozen=True)
class Device:
    g1: float = None
    g2: float = None
    g3: float = None
    beta: float = None
    rbb: float = None
    re: float = None
    cbe: float = None

    def __post_init__(self):
        _check(self, positive=("g1", "beta"))


@dataclass(frozen=True)
class Network:
    source_resistance: float = None
    cblk: float = None
    lg: float = None
    lg_resistance: float = None
    rb: float = None
    x_capacitance: float = None
    cbe_external: float = None
    le: float = None
    le_resistance: float = None

    def __post_init__(self):
        _check(self, positive=("cblk",))


@dataclass(frozen=True)
class Intercept:
    iip3_dbm: float
    amplitude_v: float
    lower_dbm: float
    upper_dbm: float
    gm: complex


def _capacitor(capacitance, omega):
    if math.isinf(capacitance):
        return 0.0
    if capacitance == 0:
        return math.inf
    return 1 / (1j * omega * capacitance)


class _Stage:
    def __init__(self, device, network):
        self.device = device
        self.network = network
        self.cache = {}

    def transfer(self, frequency):
        """Controlling voltage v(b') - v(e') per volt of EMF and per ampere of nonlinear current."""
        if frequency < 0:
            return np.conj(self.transfer(-frequency))
        if frequency not in self.cache:
            self.cache[frequency] = self._solve(2 * math.pi * frequency)
        return self.cache[frequency]

    def _solve(self, omega):
        device, network = self.device, self.network
        nodes = ["B", "b'", "e'", "E"]

        # series branches
        source = (network.source_resistance + _capacitor(network.cblk, omega)
                  + 1j * omega * network.lg + network.lg_resistance)
        branches = [
            ("B", "b'", device.rbb),
            ("e'", "E", device.re),
            ("E", None, 1j * omega * network.le + network.le_resistance),
            ("B", "E", _capacitor(network.cbe_external, omega)),
        ]
        if not math.isinf(network.rb):
            nodes.append("X")
            branches += [("B", "X", network.rb), ("X", None, _capacitor(network.x_capacitance, omega))]
        branches = [branch for branch in branches if not np.isinf(branch[2])]

        # modified nodal matrix
        index = {node: k for k, node in enumerate(nodes)}
        size = len(nodes) + len(branches) + 1
        matrix = np.zeros((size, size), complex)
        for k, (a, b, impedance) in enumerate(branches, start=len(nodes)):
            for node, sign in ((a, 1), (b, -1)):
                if node is not None:
                    matrix[index[node], k] += sign
                    matrix[k, index[node]] += sign
            matrix[k, k] = -impedance
        matrix[index["B"], -1] = -1
        matrix[-1, index["B"]] = 1
        matrix[-1, -1] = source

        # intrinsic junction and the linear part of both currents
        base, emitter = index["b'"], index["e'"]
        admittance = 1j * omega * device.cbe + device.g1 / device.beta
        for row, sign in ((base, 1), (emitter, -1)):
            matrix[row, base] += sign * admittance
            matrix[row, emitter] -= sign * admittance
        matrix[emitter, base] -= device.g1
        matrix[emitter, emitter] += device.g1

        # drives: the EMF, and a nonlinear collector current with its base share
        drive = np.zeros((size, 2), complex)
        drive[-1, 0] = 1
        drive[base, 1] = -1 / device.beta
        drive[emitter, 1] = 1 + 1 / device.beta
        solution = np.linalg.solve(matrix, drive)
        return solution[base] - solution[emitter]


def _kernels(device, network):
    stage = _Stage(device, network)
    g1, g2, g3 = device.g1, device.g2, device.g3

    def first(fa):
        return stage.transfer(fa)[0]

    def second(fa, fb):
        return stage.transfer(fa + fb)[1] * g2 * first(fa) * first(fb)

    def third(fa, fb, fc):
        """Collector current per cubed volt of EMF."""
        current = g3 * first(fa) * first(fb) * first(fc) + 2 * g2 / 3 * (
            first(fa) * second(fb, fc) + first(fb) * second(fa, fc) + first(fc) * second(fa, fb))
        return g1 * stage.transfer(fa + fb + fc)[1] * current + current

    return first, third


def _available_dbm(amplitude, source_resistance):
    if source_resistance == 0:
        return math.nan
    return 10 * math.log10(amplitude ** 2 / (8 * source_resistance) / 1e-3)


def iip3(device, network, f1, f2):
    """Two-tone input intercept, with the dBm figures NaN for an ideal drive (source_resistance 0)."""
    for name, value in (("f1", f1), ("f2", f2)):
        if isinstance(value, bool) or not isinstance(value, numbers.Real) or not 0 < value < math.inf:
            raise ValueError(f"{name} is not a positive frequency: {value!r}")
    if f1 == f2 or not 0.5 < f2 / f1 < 2:
        raise ValueError(f"f1 {f1:g} and f2 {f2:g} Hz are not a close pair of distinct tones")
    first, third = _kernels(device, network)

    # intercepts of both products
    amplitudes = []
    for tone, other in ((f1, f2), (f2, f1)):
        fundamental = abs(device.g1 * first(tone))
        intermod = abs(third(tone, tone, -other))
        amplitudes.append(math.sqrt(4 / 3 * fundamental / intermod) if intermod else math.inf)

    lower_dbm, upper_dbm = (_available_dbm(amplitude, network.source_resistance) for amplitude in amplitudes)
    return Intercept(
        iip3_dbm=_available_dbm(min(amplitudes), network.source_resistance),
        amplitude_v=min(amplitudes),
        lower_dbm=lower_dbm,
        upper_dbm=upper_dbm,
        gm=complex(device.g1 * first(f1)),
    )
