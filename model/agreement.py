import argparse
import json
import os
import shlex
import sys
import tomllib
from pathlib import Path

from measure import MeasurementError
from measure.twotone import twotone_figures, twotone_point
from measure.waveform import column, read_table

from .bench import device_of
from .extract import ExtractionError, extract
from .va_parameters import ParameterError, load, model_card
from .volterra import Network, iip3
from .va_spice import ROOT, SimulationError, prepare, run

TWOTONE_DECK = ROOT / "benches" / "twotone.sp"
CONFIG = ROOT / "signoff" / "lna.toml"


def twotone_setup(config=CONFIG):
    """Tone files, frequencies and window of the twotone bench, read from its post command."""
    benches = tomllib.loads(Path(config).read_text()).get("bench", [])
    posts = [bench.get("post", "") for bench in benches if bench.get("name") == "twotone"]
    if len(posts) != 1 or not posts[0]:
        raise MeasurementError(f"{config}: no single twotone bench with a post command")
    words = shlex.split(posts[0])
    if "twotone" not in words:
        raise MeasurementError(f"twotone post command {posts[0]!r} measures no two-tone")
    parser = argparse.ArgumentParser(prog="twotone post", add_help=False)
    parser.add_argument("files", nargs="+")
    parser.add_argument("--f1", type=float, default=840e6)
    parser.add_argument("--f2", type=float, default=880e6)
    parser.add_argument("--start", type=float, required=True)
    parser.add_argument("--stop", type=float, required=True)
    try:
        arguments = parser.parse_args(words[words.index("twotone") + 1:])
    except SystemExit:
        raise MeasurementError(f"twotone post command {posts[0]!r} cannot be read") from None
    return arguments


def _deck_lines(deck=TWOTONE_DECK):
    lines = Path(deck).read_text().splitlines()
    if not lines:
        raise SimulationError(f"{deck} is empty")
    return lines[0], lines[1:]


def _absolute(line):
    words = line.split()
    if len(words) == 2 and words[0].lower() == ".include" and not Path(words[1]).is_absolute():
        return f".include {ROOT / words[1]}"
    return line


def transistor_deck(header, netlist, deck=TWOTONE_DECK):
    """The twotone bench's deck on the corner's cells."""
    title, body = _deck_lines(deck)
    return "\n".join([title, f".include {header}", f".include {netlist}"]
                     + [_absolute(line) for line in body]) + "\n"


def model_deck(supply, deck=TWOTONE_DECK):
    """The twotone bench's deck with lna_path replaced by the behavioural model."""
    title, body = _deck_lines(deck)
    paths = [index for index, line in enumerate(body)
             if line.split() and line.split()[0].lower().startswith("x") and line.split()[-1] == "lna_path"]
    if len(paths) != 1:
        raise SimulationError(f"{deck}: {len(paths)} lna_path instances, expected one")
    rfin, rfout, vdd, vss, ibias = body[paths[0]].split()[1:6]
    body[paths[0]] = f"nlna {rfin} {rfout} {vdd} {vss} {ibias} hi_model lna_model"
    body = [_absolute(line) for line in body if not line.strip().lower().endswith("lna_path.sp")]
    return "\n".join([title, ".include lna_model.inc", f".param vdd={supply}"] + body) + "\n"


def measure(folder, setup):
    points = []
    for name in setup.files:
        table = read_table(Path(folder) / name)
        points.append(twotone_point(column(table, "time"), column(table, "v(src)"), column(table, "v(rfout)"),
                                    setup.f1, setup.f2, setup.start, setup.stop))
    return points, twotone_figures(points)


def run_model(parameters, folder, setup, hold="high"):
    folder = prepare(folder)
    (Path(folder) / "lna_model.inc").write_text(model_card(parameters, hold))
    _, cpu = run(model_deck(os.environ.get("SIGNOFF_VDD", "1.8")), folder, "agreement_model.sp")
    points, figures = measure(folder, setup)
    return points, figures, cpu


def run_transistors(folder, setup):
    folder = prepare(folder, model=False, kit=True)
    deck = transistor_deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    _, cpu = run(deck, folder, "agreement_transistors.sp")
    points, figures = measure(folder, setup)
    return points, figures, cpu


def extract_parameters(folder, setup):
    parameters = extract(dict(os.environ), folder)

    # the extraction leaves the intercepts to the volterra routine, as the model bench does
    for state in ("low", "high"):
        figures = parameters[state]
        result = iip3(device_of(figures), Network(**figures["network"]), f1=setup.f1, f2=setup.f2)
        figures["iip3_dbm"] = result.iip3_dbm
        figures["iip3_amplitude_v"] = result.amplitude_v

    (Path(folder) / "parameters.json").write_text(json.dumps(parameters, indent=2) + "\n")
    return load(Path(folder) / "parameters.json")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="model.agreement")
    parser.add_argument("--parameters", help="a parameters file in place of the extraction at the corner")
    arguments = parser.parse_args(argv)

    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "model" / "agreement"))
    try:
        setup = twotone_setup()
        prepare(folder / "model")
        if arguments.parameters:
            parameters = load(arguments.parameters)
            source = arguments.parameters
        else:
            parameters = extract_parameters(folder / "extraction", setup)
            source = "extraction"
        model_points, model, model_cpu = run_model(parameters, folder / "model", setup)
        transistor_points, transistors, transistor_cpu = run_transistors(folder / "transistors", setup)
    except (ExtractionError, ValueError, KeyError, OSError, ParameterError, SimulationError,
            MeasurementError) as error:
        print(f"model.agreement: {type(error).__name__}: {error}", file=sys.stderr)
        return 1

    record = {
        "parameters": source,
        "model": {"points": model_points, "figures": model, "cpu_s": model_cpu},
        "transistors": {"points": transistor_points, "figures": transistors, "cpu_s": transistor_cpu},
    }
    (folder / "agreement.json").write_text(json.dumps(record, indent=2) + "\n")
    print(f"cpu: model {model_cpu:.1f} s, transistors {transistor_cpu:.1f} s, parameters from {source}",
          file=sys.stderr)

    figures = {
        "iip3_error_db": model["iip3_dbm"] - transistors["iip3_dbm"],
        "iip3_model_dbm": model["iip3_dbm"],
        "iip3_transistor_dbm": transistors["iip3_dbm"],
        "im3_slope_model": model["im3_slope"],
        "im3_slope_transistor": transistors["im3_slope"],
        "iip3_parameter_dbm": parameters["high"]["iip3_dbm"],
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
