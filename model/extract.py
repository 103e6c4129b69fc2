import json
import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
DECKS = Path(__file__).resolve().parent / "decks"
BOLTZMANN_OVER_CHARGE = 1.380649e-23 / 1.602176634e-19
FREQUENCY = 860e6
Q1_UNITS = 10
STATES = ("low", "high")
SWEEP_BELOW = 0.15
SWEEP_ABOVE = 0.30
SWEEP_STEP = 0.25e-3

# windows of the power-series fit, in thermal voltages, and their degrees
FIT = (1.0, 7)
FIT_CHECKS = ((0.75, 6), (1.0, 6), (1.25, 7), (1.5, 7))
FIT_SPREAD_LIMIT = 0.05
HELD_LIMIT = 0.03

DETECTOR_AMPLITUDES = (16.5e-3, 33e-3, 47e-3, 58.8e-3, 66e-3, 74.1e-3)
DETECTOR_LEVEL = 0.12e-6
DETECTOR_AVERAGE = 23.26e-9


class ExtractionError(Exception):
    """A simulation, a parse or a fit that failed."""


# parsing

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S*)\s*$")


def parse_figures(text, names):
    """Values of 'name = number' lines, each name required exactly once."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, field = match.groups()
        if name in found:
            raise ExtractionError(f"{name} printed twice")
        try:
            value = float(field)
        except ValueError:
            raise ExtractionError(f"{name}: {field!r} is not a number") from None
        if not math.isfinite(value):
            raise ExtractionError(f"{name}: {field} is not finite")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise ExtractionError(f"not printed: {', '.join(missing)}")
    return found


def read_columns(path, count):
    """Numbers of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise ExtractionError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise ExtractionError(f"{path}: fewer than two rows")
    if len(lines[0]) != count:
        raise ExtractionError(f"{path}: {len(lines[0])} column names, expected {count}")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != count:
            raise ExtractionError(f"{path}:{number}: {len(fields)} fields, expected {count}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise ExtractionError(f"{path}:{number}: {error}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ExtractionError(f"{path}: a value is not finite")
    return data


def subcircuit(text, name):
    """Element lines of one .subckt, continuation lines joined."""
    lines = []
    inside = False
    for raw in text.splitlines():
        line = raw.split(";")[0].split("$ ")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
            inside = True
            continue
        if inside and words[0].lower() == ".ends":
            return lines
        if inside:
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:].strip()
            else:
                lines.append(line.strip())
    raise ExtractionError(f"no subcircuit {name}")


def instances(lines, model):
    """(nodes, parameters) of each subcircuit instance of a model."""
    found = []
    for line in lines:
        words = line.split()
        if not words[0].lower().startswith("x"):
            continue
        positional = [word for word in words[1:] if "=" not in word]
        if not positional or positional[-1].lower() != model.lower():
            continue
        parameters = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
        found.append(([node.lower() for node in positional[:-1]], parameters))
    return found


def between(found, first, second):
    """Instances whose first two nodes are the pair given, in either order."""
    pair = {first.lower(), second.lower()}
    return [(nodes, parameters) for nodes, parameters in found if set(nodes[:2]) == pair]


def wire_capacitance(lines, first, second):
    """Sum of plain capacitor elements between two nets, in F."""
    pair = {first.lower(), second.lower()}
    total = 0.0
    for line in lines:
        words = line.split()
        if words[0][0].lower() != "c" or len(words) < 4:
            continue
        if {words[1].lower(), words[2].lower()} == pair:
            total += spice_number(words[3])
    return total


SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(field):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", field.strip().lower())
    if not match:
        raise ExtractionError(f"{field!r} is not a SPICE number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def resistor_chain(found, start, end):
    """The resistors in series from one net to another, through nets that join exactly two of them.
    The start net must hold only the chain's first resistor."""
    start, end = start.lower(), end.lower()
    chain = []
    used = set()
    net = start
    while net != end:
        touching = [index for index, (nodes, _) in enumerate(found) if net in nodes[:2]]
        fresh = [index for index in touching if index not in used]
        if len(touching) != (1 if net == start else 2) or len(fresh) != 1:
            raise ExtractionError(f"no single resistor chain from {start} to {end} at net {net}")
        used.add(fresh[0])
        nodes = found[fresh[0]][0]
        chain.append(found[fresh[0]])
        net = nodes[1] if nodes[0] == net else nodes[0]
        if len(chain) > 20:
            raise ExtractionError(f"resistor chain from {start} runs past 20 elements")
    return chain


# fits and picks

def power_series(voltage, current, centre, half_width, degree):
    """Coefficients c0 .. c_degree of the current in (voltage - centre), in A/V^n."""
    voltage = np.asarray(voltage, dtype=float)
    current = np.asarray(current, dtype=float)
    if voltage.shape != current.shape or voltage.ndim != 1:
        raise ExtractionError("voltage and current differ in shape")
    if half_width <= 0 or degree < 3:
        raise ExtractionError(f"window {half_width:g} V or degree {degree} too small")
    if voltage.min() > centre - half_width or voltage.max() < centre + half_width:
        raise ExtractionError(f"sweep {voltage.min():.4f} to {voltage.max():.4f} V does not cover "
                              f"{centre:.4f} +- {half_width:.4f} V")
    inside = np.abs(voltage - centre) <= half_width
    if np.count_nonzero(inside) < 4 * (degree + 1):
        raise ExtractionError(f"only {np.count_nonzero(inside)} points in the fit window")
    scaled = (voltage[inside] - centre) / half_width
    coefficients = np.polynomial.polynomial.polyfit(scaled, current[inside], degree)
    return coefficients / half_width ** np.arange(degree + 1)


def device_law(voltage, current, centre, thermal_voltage):
    """g1, g2, g3 at the bias point, and the largest relative change of each across the check fits."""
    if thermal_voltage <= 0:
        raise ExtractionError(f"thermal voltage {thermal_voltage:g} V not positive")
    half_width, degree = FIT
    chosen = power_series(voltage, current, centre, half_width * thermal_voltage, degree)[1:4]
    spread = 0.0
    for width, order in FIT_CHECKS:
        other = power_series(voltage, current, centre, width * thermal_voltage, order)[1:4]
        spread = max(spread, float(np.max(np.abs(other / chosen - 1))))
    if not np.all(np.isfinite(chosen)) or chosen[0] <= 0:
        raise ExtractionError(f"fit gave g1 = {chosen[0]:g} A/V")
    if spread > FIT_SPREAD_LIMIT:
        raise ExtractionError(f"g1 to g3 move by {100 * spread:.1f} % between fit windows and degrees")
    return tuple(float(value) for value in chosen), spread


def bias_voltage(voltage, current, target):
    """Voltage at which a rising sweep carries the target current, by linear interpolation."""
    voltage = np.asarray(voltage, dtype=float)
    current = np.asarray(current, dtype=float)
    if voltage.size < 2 or np.any(np.diff(current) <= 0):
        raise ExtractionError("swept current does not rise throughout")
    if not current[0] <= target <= current[-1]:
        raise ExtractionError(f"current {target:g} A lies outside the sweep")
    return float(np.interp(target, current, voltage))


def time_constant(time, values, step_time, stop_time):
    """Time after a step for a response to cover 1 - 1/e of its change, from its last level before
    the step to its level at the stop time."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.shape != values.shape or time.size < 8:
        raise ExtractionError("response has too few samples")
    if not time[0] < step_time < stop_time <= time[-1]:
        raise ExtractionError(f"step at {step_time:g} s and stop at {stop_time:g} s do not fit the record")
    start = values[time < step_time][-1]
    final = values[time <= stop_time][-1]
    if final == start:
        raise ExtractionError("response does not move")
    level = start + (1 - math.exp(-1)) * (final - start)
    for index in np.nonzero((time >= step_time) & (time <= stop_time))[0]:
        previous, current = values[index - 1], values[index]
        if (previous - level) * (current - level) <= 0 and previous != current:
            share = (level - previous) / (current - previous)
            return float(time[index - 1] + share * (time[index] - time[index - 1]) - step_time)
    raise ExtractionError("response never crosses 1 - 1/e of its change")


def slope_per_db(amplitudes, rises, at):
    """Slope of the rise against the amplitude in dB at one amplitude, from its two neighbours."""
    amplitudes = list(amplitudes)
    if at not in amplitudes:
        raise ExtractionError(f"no amplitude {at:g} V")
    index = amplitudes.index(at)
    if index == 0 or index == len(amplitudes) - 1:
        raise ExtractionError(f"amplitude {at:g} V has no neighbour on each side")
    low, high = amplitudes[index - 1], amplitudes[index + 1]
    if not low < at < high:
        raise ExtractionError("amplitudes not in rising order")
    return (rises[index + 1] - rises[index - 1]) / (20 * math.log10(high / low))


def db(value):
    return 20 * math.log10(abs(value))


def impedance(reflection, reference=50.0):
    return reference * (1 + reflection) / (1 - reflection)


# simulation

def simulate(name, text, workdir):
    workdir = Path(workdir)
    deck = workdir / f"{name}.sp"
    log = workdir / f"{name}.log"
    deck.write_text(text)
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=workdir, capture_output=True,
                                text=True, timeout=600, env=dict(os.environ, OMP_NUM_THREADS="1"))
    except (OSError, subprocess.TimeoutExpired) as error:
        raise ExtractionError(f"{name}: ngspice did not run: {error}") from None
    output = result.stdout + result.stderr
    log.write_text(output)
    if result.returncode != 0:
        raise ExtractionError(f"{name}: ngspice exited with {result.returncode}, see {log}")
    for line in output.splitlines():
        lowered = line.lower()
        if lowered.startswith("error") or "simulation interrupted" in lowered or "no such vector" in lowered:
            raise ExtractionError(f"{name}: {line.strip()} (see {log})")
    return output


def fill(template, **values):
    text = (DECKS / template).read_text()
    for key, value in values.items():
        text = text.replace(f"@{key.upper()}@", str(value))
    leftover = re.findall(r"@[A-Z_]+@", text)
    if leftover:
        raise ExtractionError(f"{template}: unfilled {', '.join(leftover)}")
    return text


def corner_files(corner_env):
    header = corner_env.get("SIGNOFF_HEADER")
    netlist = corner_env.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise ExtractionError("SIGNOFF_HEADER and SIGNOFF_NETLIST must both be set")
    header, netlist = Path(header), Path(netlist)
    for path in (header, netlist):
        if not path.is_file():
            raise ExtractionError(f"{path}: no such file")
    return header, netlist


def corner_temperature(corner_env):
    try:
        return float(corner_env["SIGNOFF_TEMP"])
    except (KeyError, ValueError):
        raise ExtractionError("SIGNOFF_TEMP is not a number") from None


# steps

PATH_NAMES = (
    [f"{quantity}_{state}" for state in STATES
     for quantity in ("vbe", "vce", "ie", "vx", "vb")]
    + ["detector_low", "common_low"]
    + [f"s{port}_{state}_{part}" for state in STATES for port in ("21", "11", "22") for part in ("re", "im")]
    + [f"zx_{state}_{frequency}_{part}" for state in STATES for frequency in (40, 860) for part in ("re", "im")]
    + [f"zt_{state}_{frequency}_{part}" for state in STATES for frequency in (800, 840, 860, 880)
       for part in ("re", "im")]
)


def path_run(header, netlist, workdir):
    text = fill("path.sp", header=header, netlist=netlist, root=ROOT)
    return parse_figures(simulate("path", text, workdir), PATH_NAMES)


def heat_run(header, path, workdir):
    text = fill("device_heat.sp", header=header,
                vbe_low=path["vbe_low"], vce_low=path["vce_low"],
                vbe_high=path["vbe_high"], vce_high=path["vce_high"])
    names = [f"{quantity}_{state}" for state in STATES for quantity in ("ic", "ib", "rise")]
    return parse_figures(simulate("device_heat", text, workdir), names)


def law_run(header, state, vbe, vce, rise, workdir):
    sweep = f"law_{state}.txt"
    text = fill("device_law.sp", header=header, vbe=vbe, vce=vce, rise=rise,
                start=f"{vbe - SWEEP_BELOW:.6f}", stop=f"{vbe + SWEEP_ABOVE:.6f}", step=SWEEP_STEP,
                sweep=sweep)
    output = simulate(f"device_law_{state}", text, workdir)
    names = ("ic", "ib", "vbe_intrinsic", "gm", "gpi", "gx", "cbe", "cbc", "cbep", "rbx", "xrb", "tnom")
    figures = parse_figures(showmod_lines(output), names)
    data = read_columns(Path(workdir) / sweep, 4)
    return figures, data


def showmod_lines(output):
    """showmod prints 'name value'; turn those into 'name = value' beside the echoed figures."""
    lines = []
    for line in output.splitlines():
        words = line.split()
        if len(words) == 2 and words[0] in ("rbx", "xrb", "tnom"):
            lines.append(f"{words[0]} = {words[1]}")
        else:
            lines.append(line)
    return "\n".join(lines)


def passive_groups(netlist):
    """The kit devices of the input network, read from the core and path netlists at this corner."""
    cells = netlist.read_text()
    core = subcircuit(cells, "lna_core")
    parts = subcircuit(cells, "lna_rf")
    path = subcircuit((ROOT / "cells" / "lna_path.sp").read_text(), "lna_path")
    groups = {
        "cblk": between(instances(parts, "cap_cmim"), "rfin", "feed"),
        "cbe": between(instances(core, "cap_cmim"), "b", "e"),
        "x": between(instances(core, "cap_cmim"), "x", "vss"),
        "lg": between(instances(path, "coil"), "feed", "b"),
        "le": between(instances(path, "coil"), "e", "ground"),
        "rb": resistor_chain(instances(core, "rppd"), "b", "x"),
    }
    for name, found in groups.items():
        if not found:
            raise ExtractionError(f"no {name} devices in the netlists")
    wire = wire_capacitance(core, "b", "e")
    return groups, wire


def passive_deck(groups, header, path):
    lines = []
    measures = ["op", f"let rb = ({path['vx_high']} - {path['vb_high']})/(-i(vrb_end))",
                'echo "rb = $&rb"', "ac lin 1 860meg 860meg"]
    omega = 2 * math.pi * FREQUENCY
    for name in ("cblk", "cbe", "x"):
        lines.append(f"vmeasure_{name} n_{name} 0 dc 0 ac 1")
        for index, (_, parameters) in enumerate(groups[name]):
            lines.append(f"x{name}_{index} n_{name} 0 cap_cmim w={parameters['w']} l={parameters['l']}")
        measures += [f"let {name} = imag(-i(vmeasure_{name}))/{omega!r}", f'echo "{name} = $&{name}"']
    for name in ("lg", "le"):
        lines.append(f"vmeasure_{name} n_{name} 0 dc 0 ac 1")
        for index, (_, parameters) in enumerate(groups[name]):
            lines.append(f"x{name}_{index} n_{name} 0 coil l={parameters['l']}")
        measures += [f"let z_{name} = 1/(-i(vmeasure_{name}))",
                     f"let {name} = imag(z_{name})/{omega!r}", f'echo "{name} = $&{name}"',
                     f"let {name}_resistance = real(z_{name})", f'echo "{name}_resistance = $&{name}_resistance"']
    lines.append(f"vrb_start rb_0 0 {path['vb_high']}")
    lines.append(f"vrb_end rb_{len(groups['rb'])} 0 {path['vx_high']}")
    for index, (_, parameters) in enumerate(groups["rb"]):
        extra = " ".join(f"{key}={value}" for key, value in parameters.items())
        lines.append(f"xrb_{index} rb_{index} rb_{index + 1} 0 rppd {extra}")
    return fill("passives.sp", header=header, root=ROOT, devices="\n".join(lines),
                measures="\n".join(measures))


def passives_run(header, netlist, path, workdir):
    groups, wire = passive_groups(netlist)
    text = passive_deck(groups, header, path)
    figures = parse_figures(simulate("passives", text, workdir),
                            ("cblk", "cbe", "x", "lg", "lg_resistance", "le", "le_resistance", "rb"))
    figures["cbe_wire"] = wire
    return figures


def unit_device(law, data, vbe, current, rise, temperature):
    """Q1's device figures, ten units, from one unit's held run at the outer vbe and self-heated
    current given."""
    thermal_voltage = BOLTZMANN_OVER_CHARGE * (temperature + 273.15 + rise)

    # the held run's current differs from the self-heated one by up to 1 % when cold, so the fit
    # is centred where the held sweep carries the self-heated current
    held = law["ic"] / current - 1
    if abs(held) > HELD_LIMIT:
        raise ExtractionError(f"held-temperature current differs by {100 * held:.2f} %")
    centre = bias_voltage(data[:, 1], data[:, 2], current)
    (g1, g2, g3), spread = device_law(data[:, 1], data[:, 2], centre, thermal_voltage)

    # re from the outer against the intrinsic vbe, less the small drop of ib in r_bb'
    base_drop = law["ib"] / law["gx"]
    re_unit = (vbe - law["vbe_intrinsic"] - base_drop) / (law["ic"] + law["ib"])

    # [gx] is the intrinsic base alone, so the kit's rbx is added at the junction temperature
    kelvin = temperature + 273.15 + rise
    rbx_unit = law["rbx"] * (kelvin / (law["tnom"] + 273.15)) ** law["xrb"]
    rbb_unit = rbx_unit + 1 / law["gx"]
    return {
        "ic_a": Q1_UNITS * current,
        "junction_rise_k": rise,
        "g1": Q1_UNITS * g1,
        "g2": Q1_UNITS * g2,
        "g3": Q1_UNITS * g3,
        "beta": law["gm"] / law["gpi"],
        "rbb_ohm": rbb_unit / Q1_UNITS,
        "re_ohm": re_unit / Q1_UNITS,
        "cbe_f": Q1_UNITS * law["cbe"],
    }, {
        "fit_spread": spread,
        "held_current_error": held,
        "cbc_ff": 1e15 * Q1_UNITS * (law["cbc"] + law["cbep"]),
        "gm_over_g1": law["gm"] / g1 - 1,
    }


def state_device(state, path, heat, law, data, temperature):
    try:
        device, checks = unit_device(law, data, path[f"vbe_{state}"], heat[f"ic_{state}"],
                                     heat[f"rise_{state}"], temperature)
    except ExtractionError as error:
        raise ExtractionError(f"{state}: {error}") from None
    device["vce_v"] = path[f"vce_{state}"]
    checks["emitter_check"] = Q1_UNITS * (heat[f"ic_{state}"] + heat[f"ib_{state}"]) / path[f"ie_{state}"] - 1
    return device, checks


def network(passives):
    return {
        "source_resistance": 50.0,
        "cblk": passives["cblk"],
        "lg": passives["lg"],
        "lg_resistance": passives["lg_resistance"],
        "rb": passives["rb"],
        "x_capacitance": math.inf,
        "cbe_external": passives["cbe"] + passives["cbe_wire"],
        "le": passives["le"],
        "le_resistance": passives["le_resistance"],
    }


def small_signal(state, path):
    s21 = complex(path[f"s21_{state}_re"], path[f"s21_{state}_im"])
    s11 = complex(path[f"s11_{state}_re"], path[f"s11_{state}_im"])
    s22 = complex(path[f"s22_{state}_re"], path[f"s22_{state}_im"])
    zin, zout = impedance(s11), impedance(s22)
    zt = complex(path[f"zt_{state}_860_re"], path[f"zt_{state}_860_im"])
    return {
        "zin_ohm": [zin.real, zin.imag],
        "zout_ohm": [zout.real, zout.imag],
        "s21_db": db(s21),
        "s21_deg": math.degrees(math.atan2(s21.imag, s21.real)),
        "s11_db": db(s11),
        "s22_db": db(s22),
        "zt_ohm": [zt.real, zt.imag],
    }


def detector_run(header, netlist, path, workdir):
    levels = []
    measures = []
    time = 0.15e-6
    for index, amplitude in enumerate(DETECTOR_AMPLITUDES):
        levels += [f"{time + 2e-9:.4e} {amplitude}", f"{time + DETECTOR_LEVEL:.4e} {amplitude}"]
        time += DETECTOR_LEVEL
        measures += [f"meas tran average_{index} avg difference from={time - DETECTOR_AVERAGE:.5e} to={time:.5e}",
                     f'echo "level_{index} = $&average_{index}"']
    names = [f"level_{index}" for index in range(len(DETECTOR_AMPLITUDES))] + ["level_rest"]
    text = fill("detector.sp", header=header, netlist=netlist,
                envelope=" ".join(["0 0 0.15u 0"] + levels), stop=f"{time:.4e}", measures="\n".join(measures))
    figures = parse_figures(simulate("detector", text, workdir), names)
    rises = [figures[f"level_{index}"] - figures["level_rest"] for index in range(len(DETECTOR_AMPLITUDES))]
    return {
        "offset_v": path["detector_low"],
        "collector_amplitude_v": list(DETECTOR_AMPLITUDES),
        "rise_v": rises,
        "slope_v_per_db": slope_per_db(DETECTOR_AMPLITUDES, rises, 66e-3),
    }


def comparator_figures(figures):
    """Trip points and the slower of the two delays."""
    if not figures["trip_up"] > figures["trip_down"]:
        raise ExtractionError(f"trip up {figures['trip_up']:g} V not above trip down {figures['trip_down']:g} V")
    if not (figures["delay_up"] > 0 and figures["delay_down"] > 0):
        raise ExtractionError("a comparator delay is not positive")
    return {
        "trip_up_v": figures["trip_up"],
        "trip_down_v": figures["trip_down"],
        "delay_s": max(figures["delay_up"], figures["delay_down"]),
    }


def comparator_run(header, netlist, path, workdir):
    text = fill("comparator.sp", header=header, netlist=netlist, common=path["common_low"])
    return comparator_figures(parse_figures(simulate("comparator", text, workdir),
                                            ("trip_up", "trip_down", "delay_up", "delay_down")))


SETTLING_UP = 0.3e-6
SETTLING_DOWN = 0.8e-6
SETTLING_STOP = 1.3e-6


def settling_run(header, netlist, workdir):
    text = fill("settling.sp", header=header, netlist=netlist, root=ROOT,
                up=SETTLING_UP, down=SETTLING_DOWN, stop=SETTLING_STOP)
    simulate("settling", text, workdir)
    data = read_columns(Path(workdir) / "settling.txt", 2)
    time, current = data[:, 0], data[:, 1]
    return {
        "tau_up_s": time_constant(time, current, SETTLING_UP, SETTLING_DOWN),
        "tau_down_s": time_constant(time, current, SETTLING_DOWN, SETTLING_STOP),
    }


def extract(corner_env, workdir):
    """Parameters of the model at the corner that signoff names, as in the parameters file."""
    return run(corner_env, workdir)[0]


def run(corner_env, workdir):
    """The parameters, and the figures that check them against the path."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    header, netlist = corner_files(corner_env)
    temperature = corner_temperature(corner_env)

    path = path_run(header, netlist, workdir)
    heat = heat_run(header, path, workdir)
    passives = passives_run(header, netlist, path, workdir)

    parameters = {"corner": corner_env.get("SIGNOFF_CORNER", "")}
    checks = {}
    for state in STATES:
        law, data = law_run(header, state, path[f"vbe_{state}"], path[f"vce_{state}"],
                            heat[f"rise_{state}"], workdir)
        device, check = state_device(state, path, heat, law, data, temperature)
        figures = dict(device)
        figures["cbe_external_f"] = passives["cbe"] + passives["cbe_wire"]
        figures["network"] = network(passives)
        figures.update(small_signal(state, path))
        parameters[state] = figures
        checks[state] = check
        checks[state]["zx_40_ohm"] = abs(complex(path[f"zx_{state}_40_re"], path[f"zx_{state}_40_im"]))
        checks[state]["zt_840_800_db"] = db(
            complex(path[f"zt_{state}_840_re"], path[f"zt_{state}_840_im"])
            / complex(path[f"zt_{state}_800_re"], path[f"zt_{state}_800_im"]))

    checks["high"]["x_decoupling_pf"] = 1e12 * passives["x"]

    parameters["detector"] = detector_run(header, netlist, path, workdir)
    parameters["comparator"] = comparator_run(header, netlist, path, workdir)
    parameters["settling"] = settling_run(header, netlist, workdir)
    return parameters, checks


def write_parameters(parameters, path):
    Path(path).write_text(json.dumps(parameters, indent=2) + "\n")

