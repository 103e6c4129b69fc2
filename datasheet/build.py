"""Runs the datasheet's own benches and writes its tables and plots.

    python3 datasheet/build.py --full-run build/signoff [--jobs N]

The full run is the build/signoff folder of a whole `make test`, whose
figures fill the loop, linearity and area tables.
"""
import argparse
import json
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure.loop import gain_db  # noqa: E402
from model.extract import ExtractionError  # noqa: E402
from model.extract import parse_figures as parse_printed  # noqa: E402
from measure.waveform import column, read_table  # noqa: E402

CONFIG = "datasheet/lna.toml"
NAME = "lna_datasheet"
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
SAMPLED = ["ss_hot", "ff_cold"]
PLOTS = Path("doc/plots")
RECORDS = Path("build/records")
OUTPUT = Path("doc/datasheet_tables.rst")

SMALL_SIGNAL = [
    # label, figure stem, unit, worst direction
    ("S21", "s21", "dB", "min"),
    ("S11", "s11", "dB", "max"),
    ("S22", "s22", "dB", "max"),
    ("NF", "nf", "dB", "max"),
    ("Q1 emitter current", "core", "mA", None),
    ("supply current of lna_path", "supply", "mA", None),
]
SMALL_SIGNAL_NAMES = [f"{stem}_{state}_{unit.lower()}" for _, stem, unit, _ in SMALL_SIGNAL
                      for state in ("low", "high")]
STRESS_NAMES = ["largest_tone_low_dbm", "largest_tone_high_dbm"]

# each bench's runs go one after another, because signoff empties a bench's folder when it starts
# bench, corner, extra settings, mismatch samples, figures to read, files to keep
RUNS = {
    "small_signal": [("small_signal", corner, [], 0, SMALL_SIGNAL_NAMES,
                      ["sparam.txt", "noise_low.txt", "noise_high.txt"] if corner == "tt" else [])
                     for corner in CORNERS]
    + [("small_signal", corner, [], 30, [], []) for corner in SAMPLED],
    "stress": [("stress", "tt", [], 0, STRESS_NAMES, []), ("stress", "ff_cold", ["temp=85"], 0, STRESS_NAMES, [])],
}
KEPT = Path("build/datasheet")

FIGURE = re.compile(r"^(\w+)=(\S+?)(?:\.\.(\S+)\(sigma (\S+)\))?$")


class DatasheetError(Exception):
    pass


def _number(text, where):
    try:
        return float(text)
    except ValueError:
        raise DatasheetError(f"{where}: unreadable number {text!r}") from None


def parse_figures(output, bench, corner):
    """Figures that `signoff sim` printed for one bench and corner.

    A plain run gives name=value, a mismatch run name=least..greatest(sigma s);
    each comes back as (least, greatest, sigma), sigma None for a plain run.
    A list cut short with "and N more" keeps the figures before the cut.
    """
    found = None
    for line in output.splitlines():
        head, colon, rest = line.partition(": ")
        words = head.split()
        if not colon or len(words) < 2 or words[0] != bench or words[1] != corner:
            continue
        if found is not None:
            raise DatasheetError(f"{bench} at {corner}: two figure lines")
        found = {}
        rest = re.sub(r" and \d+ more$", "", rest)
        for item in rest.split(", "):
            match = FIGURE.match(item.strip())
            if not match:
                raise DatasheetError(f"{bench} at {corner}: unreadable figure {item!r}")
            name, least, greatest, sigma = match.groups()
            where = f"{bench} at {corner}, {name}"
            least = _number(least, where)
            greatest = _number(greatest, where) if greatest is not None else least
            sigma = _number(sigma, where) if sigma is not None else None
            if greatest < least:
                raise DatasheetError(f"{where}: range runs backwards")
            found[name] = (least, greatest, sigma)
    if found is None:
        raise DatasheetError(f"{bench} at {corner}: no figure line in the output")
    return found


def printed(folder, names):
    """Figures that a run printed as `name = value` in its logs, each exactly once."""
    folder = Path(folder)
    logs = [log for log in (folder / "run.log", folder / "post.log", folder / "command.log") if log.is_file()]
    if not logs:
        raise DatasheetError(f"{folder}: no run log")
    try:
        return parse_printed("\n".join(log.read_text() for log in logs), names)
    except ExtractionError as error:
        raise DatasheetError(f"{folder}: {error}") from None


def area_folder(spec):
    """The run folder of the `area` bench, which runs once or at each corner with the same figures."""
    folders = sorted(folder for folder in (Path(spec) / "area").glob("*") if folder.is_dir())
    if not folders:
        raise DatasheetError(f"{spec}/area: no run folder")
    named = [folder for folder in folders if folder.name == "tt"]
    if named:
        return named[0]
    if len(folders) > 1:
        raise DatasheetError(f"{spec}/area: {len(folders)} run folders and none for tt")
    return folders[0]


def worst(values, direction):
    """The least favourable of (where, value) pairs: direction 'max' is worst when largest."""
    if not values:
        raise DatasheetError("no values to pick a worst from")
    if direction not in ("max", "min"):
        raise DatasheetError(f"direction {direction!r} is neither max nor min")
    pick = max if direction == "max" else min
    return pick(values, key=lambda item: item[1])


def read_columns(path, scale):
    """An ngspice wrdata file whose first column is `scale` (frequency, time)."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3 or lines[0][0] != scale:
        raise DatasheetError(f"{path}: not a {scale} table")
    if any(len(fields) != len(lines[0]) for fields in lines[1:]):
        raise DatasheetError(f"{path}: ragged table")
    data = np.array([[_number(field, str(path)) for field in fields] for fields in lines[1:]])
    return {name: data[:, index] for index, name in enumerate(lines[0])}


def read_csv(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file; run `make records` first")
    lines = [line.strip().split(",") for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise DatasheetError(f"{path}: no rows")
    return [dict(zip(lines[0], fields)) for fields in lines[1:]]


# own runs

def run_folder(bench, corner, at):
    name = corner + "".join(f"_{key}_{float(value)}" for key, value in (item.split("=") for item in at))
    return Path("build/signoff") / f"{NAME}.sim.{bench}" / "spec" / bench / name


def simulate(run):
    """One `signoff sim`, its figures read and its curves kept before the next run empties the folder."""
    bench, corner, at, samples, names, files = run
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", str(samples)]
    for item in at:
        command += ["--at", item]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0:
        raise DatasheetError(f"{' '.join(command)} failed:\n{done.stdout}{done.stderr}")
    if samples:
        return parse_figures(done.stdout, bench, corner)
    folder = run_folder(bench, corner, at)
    KEPT.mkdir(parents=True, exist_ok=True)
    for name in files:
        if not (folder / name).is_file():
            raise DatasheetError(f"{folder / name}: not written")
        shutil.copy(folder / name, KEPT / name)
    return printed(folder, names)


def run_all(jobs):
    def sequence(runs):
        return [((run[0], run[1], tuple(run[2]), run[3]), simulate(run)) for run in runs]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return {key: value for results in pool.map(sequence, RUNS.values()) for key, value in results}


def small_signal_table(results):
    nominal = {corner: results[("small_signal", corner, (), 0)] for corner in CORNERS}
    sampled = {corner: results[("small_signal", corner, (), 30)] for corner in SAMPLED}
    lines = [".. list-table:: Small-signal figures at 860 MHz, extracted core (``small_signal``)",
             "   :header-rows: 1", "", "   * - Figure", "     - State", "     - tt",
             "     - Worst corner", "     - Worst of 30 samples"]
    for label, stem, unit, direction in SMALL_SIGNAL:
        for state in ("low", "high"):
            name = f"{stem}_{state}_{unit.lower()}"
            lines += [f"   * - {label} ({unit})", f"     - {state}", f"     - {nominal['tt'][name]:.2f}"]
            if direction is None:
                least = min(nominal[corner][name] for corner in CORNERS)
                greatest = max(nominal[corner][name] for corner in CORNERS)
                spread = [value for corner in SAMPLED for value in sampled[corner][name][:2]]
                lines += [f"     - {least:.2f} to {greatest:.2f}", f"     - {min(spread):.2f} to {max(spread):.2f}"]
                continue
            where, value = worst([(corner, nominal[corner][name]) for corner in CORNERS], direction)
            index = 0 if direction == "min" else 1
            sample_where, sample_value = worst([(corner, sampled[corner][name][index]) for corner in SAMPLED],
                                               direction)
            lines += [f"     - {value:.2f} ({where})", f"     - {sample_value:.2f} ({sample_where})"]
    return lines + [""]


def stress_table(results):
    settings = [("tt", (), "tt"), ("ff_cold", ("temp=85",), "ff, 1.98 V, 85 C")]
    lines = [".. list-table:: Largest input tone with every npn13G2 at or under 1.25 V, extracted core (``stress``)",
             "   :header-rows: 1", "", "   * - Corner", "     - Low bias (dBm)", "     - High bias (dBm)"]
    for corner, at, label in settings:
        values = results[("stress", corner, at, 0)]
        lines += [f"   * - {label}", f"     - {values['largest_tone_low_dbm']:.0f}",
                  f"     - {values['largest_tone_high_dbm']:.0f}"]
    return lines + ["", "The tone is stepped by 2 dB every 80 ns from -36 dBm with the bias state held.", ""]


# full run


def corner_samples(bench, names):
    """The figures of each mismatch sample of a bench, by corner; every corner must have samples."""
    found = {corner: [printed(folder, names) for folder in sorted(bench.glob(f"{corner}_sample_*"))]
             for corner in CORNERS}
    if not all(found.values()):
        raise DatasheetError(f"{bench}: a corner has no mismatch samples")
    return found

def full_run_tables(root):
    spec = Path(root) / "lna" / "spec"
    loop = {corner: printed(spec / "loop_ramp" / corner, ["up_dbm", "down_dbm", "hysteresis_db"])
            for corner in CORNERS}
    samples = sorted((spec / "loop_ramp").glob("tt_sample_*"))
    if not samples:
        raise DatasheetError(f"{spec}/loop_ramp: no mismatch samples")
    sampled = [printed(folder, ["up_dbm", "down_dbm", "hysteresis_db"]) for folder in samples]
    window = corner_samples(spec / "window", ["up_dbm", "hysteresis_db"])
    step = {corner: printed(spec / "loop_step" / corner, ["settle_up_db", "settle_down_db", "vce_max_v"])
            for corner in CORNERS}
    model = {corner: printed(spec / "model" / corner, ["iip3_low_dbm", "iip3_high_dbm", "ic_low_ma", "ic_high_ma"])
             for corner in CORNERS}
    twotone = printed(spec / "twotone" / "tt", ["iip3_dbm", "im3_slope"])
    agreement = printed(spec / "agreement" / "tt", ["iip3_error_db", "iip3_model_dbm", "iip3_transistor_dbm"])
    startup = printed(spec / "startup" / "tt", ["power_low_mw"])
    stability = {corner: printed(spec / "sparam" / corner, ["mu_low_min", "mu_high_min"]) for corner in CORNERS}
    gain_step = {corner: printed(spec / "sparam" / corner, ["gain_step_db"])["gain_step_db"] for corner in CORNERS}
    report = Path(root) / "lna_core" / "report.json"
    if not report.is_file():
        raise DatasheetError(f"{report}: no report of the drawn core")
    area = json.loads(report.read_text())["figures"]["lna_core.area_um2"]
    estimate = printed(area_folder(spec), ["mim_um2", "area_lna_rf_um2", "area_lna_det_um2", "area_lna_cmp_um2",
                                           "area_lna_ind_um2", "area_lna_ctl_um2", "area_undrawn_um2"])
    overload = corner_samples(spec / "overload", ["up_dbm", "hysteresis_db"])
    headroom = {corner: printed(spec / "headroom" / corner, ["vce_max_v", "vce_overload_v", "compression_dbm"])
                for corner in CORNERS}
    overload_step = {corner: printed(spec / "overload_step" / corner,
                                     ["vce_peak_v", "settle_up_db", "settle_down_db"])
                     for corner in ("tt", "ff_cold")}
    overload_state = printed(spec / "sparam" / "tt", ["s21_overload_db", "s11_overload_db"])
    ramp_states = printed(spec / "overload_ramp" / "tt", ["state_sequence"])

    def span(values):
        return f"{min(values):.1f} to {max(values):.1f}"

    lines = [".. list-table:: Linearity, tones at 840 and 880 MHz",
             "   :header-rows: 1", "", "   * - Figure", "     - tt", "     - Worst corner", "     - Source"]
    for state in ("low", "high"):
        where, value = worst([(corner, model[corner][f"iip3_{state}_dbm"]) for corner in CORNERS], "min")
        lines += [f"   * - IIP3, {state} bias (dBm)", f"     - {model['tt'][f'iip3_{state}_dbm']:.2f}",
                  f"     - {value:.2f} ({where})", "     - model, parameters from the extracted core (``model``)"]
    lines += ["   * - IIP3, high bias, two-tone transient (dBm)", f"     - {twotone['iip3_dbm']:.2f}", "     - not run",
              "     - transistors, extracted core (``twotone``)",
              "   * - IM3 slope, -35 to -30 dBm per tone", f"     - {twotone['im3_slope']:.2f}", "     - not run",
              "     - transistors, extracted core (``twotone``)",
              "   * - model less transistors, high bias (dB)", f"     - {agreement['iip3_error_db']:.2f}",
              "     - not run", "     - ``agreement``", ""]

    lines += [".. list-table:: Bias loop, whole IP on transistors, extracted core",
              "   :header-rows: 1", "", "   * - Figure", "     - tt", "     - Worst corner or range",
              "     - Spread with mismatch", "     - Bench"]
    for label, name, direction in (("switch-up (dBm)", "up_dbm", None), ("switch-down (dBm)", "down_dbm", None),
                                   ("hysteresis (dB)", "hysteresis_db", "min")):
        if direction is None:
            corners = f"{span([loop[corner][name] for corner in CORNERS])} (every corner)"
        else:
            where, value = worst([(corner, loop[corner][name]) for corner in CORNERS], direction)
            corners = f"{value:.2f} ({where})"
        lines += [f"   * - {label}", f"     - {loop['tt'][name]:.2f}", f"     - {corners}",
                  f"     - {span([sample[name] for sample in sampled])} ({len(sampled)} samples at tt)",
                  "     - ``loop_ramp``"]
    for label, name in (("static switch-up (dBm)", "up_dbm"), ("static hysteresis (dB)", "hysteresis_db")):
        at_tt = [sample[name] for sample in window["tt"]]
        every = [sample[name] for samples in window.values() for sample in samples]
        lines += [f"   * - {label}", f"     - {span(at_tt)} (samples)", f"     - {span(every)} (every corner)",
                  f"     - {len(every)} samples", "     - ``window``"]
    lines += ["   * - gain step, high less low bias (dB)", f"     - {gain_step['tt']:.2f}",
              f"     - {span(gain_step.values())} (every corner)", "     - not run", "     - ``sparam``"]
    # the final gain is read 0.5 us after the step down, while Q1's current still settles, so that row
    # claims no worst corner
    for label, name, claimed in (("gain error 300 ns after the step up (dB)", "settle_up_db", True),
                                 ("gain error 300 ns after the step down, against the gain 0.5 us after it (dB)",
                                  "settle_down_db", False),
                                 ("largest npn13G2 Vce under a -20 dBm tone (V)", "vce_max_v", True)):
        corners = "not claimed, read before the gain settles"
        if claimed:
            where, value = worst([(corner, step[corner][name]) for corner in CORNERS], "max")
            corners = f"{value:.3f} ({where})"
        lines += [f"   * - {label}", f"     - {step['tt'][name]:.3f}", f"     - {corners}",
                  "     - not run", "     - ``loop_step``"]
    mu = [(corner, min(values.values())) for corner, values in stability.items()]
    where, value = worst(mu, "min")
    lines += ["   * - least mu, 50 MHz to 20 GHz, both states", f"     - {min(stability['tt'].values()):.4f}",
              f"     - {value:.4f} ({where})", "     - not run", "     - ``sparam``",
              "   * - supply power, low bias, no tone (mW)", f"     - {startup['power_low_mw']:.2f}",
              "     - not judged", "     - not run", "     - ``startup``", ""]

    lines += [".. list-table:: Overload state, transistors with the extracted core",
              "   :header-rows: 1", "", "   * - Figure", "     - tt", "     - Worst corner or range",
              "     - Bench"]
    for label, name in (("overload up-trip, 30 samples a corner (dBm)", "up_dbm"),
                        ("overload hysteresis, 30 samples a corner (dB)", "hysteresis_db")):
        at_tt = [sample[name] for sample in overload["tt"]]
        every = [sample[name] for samples in overload.values() for sample in samples]
        lines += [f"   * - {label}", f"     - {span(at_tt)}", f"     - {span(every)} (every corner)",
                  "     - ``overload``"]
    tied = "supply through 1 ohm, grounds tied"
    for label, name, direction in (
            (f"largest Vce, state 2 held at -11 dBm, {tied} (V)", "vce_max_v", "max"),
            (f"largest Vce, state 3 held at 0 dBm, {tied} (V)", "vce_overload_v", "max"),
            ("input where the clamp compresses state 2 by 1 dB (dBm)", "compression_dbm", "min")):
        where, value = worst([(corner, headroom[corner][name]) for corner in CORNERS], direction)
        lines += [f"   * - {label}", f"     - {headroom['tt'][name]:.3f}", f"     - {value:.3f} ({where})",
                  "     - ``headroom``"]
    for label, name in ((f"largest Vce at any instant of a step from -50 to 0 dBm and back, {tied} (V)",
                         "vce_peak_v"),
                        ("gain error 300 ns after the step to 0 dBm (dB)", "settle_up_db")):
        lines += [f"   * - {label}", f"     - {overload_step['tt'][name]:.3f}",
                  f"     - {overload_step['ff_cold'][name]:.3f} (ff_cold)", "     - ``overload_step``"]
    # the final gain is read 0.4 us after the step back, while Q1's current still settles
    lines += ["   * - gain error 300 ns after the step back to -50 dBm, against the gain 0.4 us after it (dB)",
              f"     - {overload_step['tt']['settle_down_db']:.3f}",
              f"     - {overload_step['ff_cold']['settle_down_db']:.3f} at ff_cold, not claimed as a worst",
              "     - ``overload_step``"]
    lines += ["   * - S21, state 3 (dB)", f"     - {overload_state['s21_overload_db']:.2f}", "     - not run",
              "     - ``sparam``",
              "   * - S11, state 3 (dB)", f"     - {overload_state['s11_overload_db']:.2f}", "     - not run",
              "     - ``sparam``",
              "   * - decoded states over a ramp from -50 to 0 to -50 dBm", f"     - {ramp_states['state_sequence']:.0f}",
              "     - not run", "     - ``overload_ramp``", ""]
    lines += [f"The drawn lna_core covers {area:,.0f} um2 (``signoff run signoff/lna_core.toml``). The leaves not "
              f"drawn yet are estimated by the ``area`` bench at {estimate['area_undrawn_um2']:,.0f} um2 "
              f"(lna_rf {estimate['area_lna_rf_um2']:,.0f}, lna_det {estimate['area_lna_det_um2']:,.0f}, "
              f"lna_cmp {estimate['area_lna_cmp_um2']:,.0f} for each of two, lna_ind {estimate['area_lna_ind_um2']:,.0f}, "
              f"lna_ctl {estimate['area_lna_ctl_um2']:,.0f}), from their devices' outlines times 2.5 for "
              f"wiring. The IP holds {estimate['mim_um2']:,.0f} um2 of MIM.", ""]
    return lines


# plots

def _axes(title, xlabel, ylabel):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    axes.set_title(title, fontsize=10)
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.grid(True, alpha=0.3)
    return figure, axes


def _save(figure, name):
    import matplotlib.pyplot as plt
    PLOTS.mkdir(parents=True, exist_ok=True)
    figure.tight_layout()
    figure.savefig(PLOTS / name)
    plt.close(figure)
    if (PLOTS / name).stat().st_size > 200_000:
        raise DatasheetError(f"{name} is over 200 kB")


def plot_sparam(folder):
    table = read_columns(folder / "sparam.txt", "frequency")
    figure, axes = _axes("S-parameters at tt, extracted core", "frequency (GHz)", "dB")
    frequency = table["frequency"] / 1e9
    for name, colour in (("s21", "C0"), ("s11", "C1"), ("s22", "C2")):
        axes.plot(frequency, table[f"{name}_low"], colour, label=f"{name.upper()} low bias")
        axes.plot(frequency, table[f"{name}_high"], colour, linestyle="--", label=f"{name.upper()} high bias")
    axes.axvline(0.86, color="grey", linewidth=0.8)
    axes.set_ylim(-30, 25)
    axes.legend(fontsize=8, ncol=2)
    _save(figure, "sparam.png")


def plot_noise(folder):
    low = read_columns(folder / "noise_low.txt", "frequency")
    high = read_columns(folder / "noise_high.txt", "frequency")
    figure, axes = _axes("Noise figure at tt, extracted core", "frequency (GHz)", "NF (dB)")
    axes.plot(low["frequency"] / 1e9, low["nf_low"], label="low bias")
    axes.plot(high["frequency"] / 1e9, high["nf_high"], linestyle="--", label="high bias")
    axes.axvline(0.86, color="grey", linewidth=0.8)
    axes.set_ylim(0, 8)
    axes.legend(fontsize=8)
    _save(figure, "noise.png")


def plot_step(folder):
    table = read_table(Path(folder) / "step.txt")
    time = column(table, "time")
    # loop_step starts from the operating point and steps at 0.25 and 0.95 us, with 1.45 us recorded
    centres = np.arange(0.05e-6, 1.4e-6, 10e-9)
    gain = gain_db(time, column(table, "v(src)"), column(table, "v(rfout)"), 860e6, centres)
    figure, axes = _axes("Step from -50 to -20 dBm and back at tt, transistors", "time (us)", "gain (dB)")
    axes.plot(centres * 1e6, gain, label="gain")
    other = axes.twinx()
    other.plot(time * 1e6, column(table, "v(hi)"), "C1", linewidth=0.8, label="HI")
    other.set_ylabel("HI (V)")
    for edge in (0.25, 0.95):
        axes.axvline(edge, color="grey", linewidth=0.8)
    axes.legend(loc="upper left", fontsize=8)
    other.legend(loc="upper right", fontsize=8)
    _save(figure, "step.png")


def plot_twotone(path):
    rows = read_csv(path)
    figure, axes = _axes("Two tones at 840 and 880 MHz, tt", "input power per tone (dBm)",
                         "output power per tone (dBm)")
    for state, colour in (("low", "C0"), ("high", "C1")):
        for source, style in (("model", "-"), ("transistors", "o")):
            chosen = [row for row in rows if row["state"] == state and row["source"] == source]
            if not chosen:
                continue
            power = [float(row["input_dbm"]) for row in chosen]
            axes.plot(power, [float(row["output_dbm"]) for row in chosen], colour + style,
                      label=f"fundamental, {state} bias, {source}")
            axes.plot(power, [float(row["im3_dbm"]) for row in chosen], colour + style, alpha=0.5,
                      label=f"IM3, {state} bias, {source}")
    axes.legend(fontsize=7)
    _save(figure, "twotone.png")


def plot_ramp(path):
    rows = read_csv(path)
    power = np.array([float(row["input_dbm"]) for row in rows])
    gain = np.array([float(row["gain_db"]) for row in rows])
    hi = np.array([float(row["hi_v"]) for row in rows])
    turn = int(np.argmax(power))
    figure, axes = _axes("Slow input ramp up and back down at tt, model", "input power (dBm)", "gain (dB)")
    axes.plot(power[:turn + 1], gain[:turn + 1], "C0", label="gain, ramp up")
    axes.plot(power[turn:], gain[turn:], "C0--", label="gain, ramp down")
    other = axes.twinx()
    other.plot(power[:turn + 1], hi[:turn + 1], "C1", linewidth=0.8, label="HI, ramp up")
    other.plot(power[turn:], hi[turn:], "C1--", linewidth=0.8, label="HI, ramp down")
    other.set_ylabel("HI (V)")
    axes.legend(loc="upper left", fontsize=8)
    other.legend(loc="lower right", fontsize=8)
    _save(figure, "ramp.png")


def plot_current(path):
    rows = [row for row in read_csv(path) if row["status"] == "ok"]
    figure, axes = _axes("IIP3 against Q1's collector current at tt, high-state network",
                         "collector current (mA)",
                         "IIP3 (dBm)")
    current = [float(row["current_ma"]) for row in rows]
    axes.plot(current, [float(row["iip3_dbm"]) for row in rows], "o-", markersize=4, label="model")
    axes.plot(current, [float(row["iip3_cubic_dbm"]) for row in rows], "--", label="model, g3 term alone")
    axes.plot(current, [float(row["iip3_second_order_dbm"]) for row in rows], ":", label="model, g2 term alone")
    points = [row for row in read_csv(path.with_name(path.stem + "_transistors.csv")) if row["status"] == "ok"]
    axes.plot([float(row["current_ma"]) for row in points], [float(row["iip3_dbm"]) for row in points], "s",
              label="transistors, two-tone transient")
    axes.legend(fontsize=8)
    _save(figure, "iip3_current.png")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="datasheet/build.py")
    parser.add_argument("--full-run", required=True, help="build/signoff folder of a whole `make test`")
    parser.add_argument("--jobs", type=int, default=2)
    arguments = parser.parse_args(argv)

    try:
        results = run_all(arguments.jobs)
        commit = subprocess.run(["git", "describe", "--always", "--dirty"], capture_output=True,
                                text=True).stdout.strip() or "an unknown tree"
        lines = [f".. This file is written by datasheet/build.py on {commit}, from its own runs of",
                 f"   datasheet/lna.toml and the whole run in {arguments.full_run}.", ""]
        lines += small_signal_table(results)
        lines += stress_table(results)
        lines += full_run_tables(arguments.full_run)
        OUTPUT.write_text("\n".join(lines))

        plot_sparam(KEPT)
        plot_noise(KEPT)
        plot_step(Path(arguments.full_run) / "lna" / "spec" / "loop_step" / "tt")
        plot_twotone(RECORDS / "twotone.csv")
        plot_ramp(RECORDS / "ramp.csv")
        plot_current(RECORDS / "iip3_current.csv")
    except DatasheetError as error:
        print(f"datasheet/build.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
