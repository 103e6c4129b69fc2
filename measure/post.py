"""Figures from the waveforms that a testbench wrote into $SIGNOFF_DIR.

    python3 -m measure.post ramp FILE --frequency F --turn T [--slow DB_PER_S] [--sweep FILE]
    python3 -m measure.post step FILE --frequency F --on T --off T [--overload]
    python3 -m measure.post states FILE
    python3 -m measure.post twotone FILE [FILE ...] --f1 F --f2 F --start T --stop T
"""
import argparse
import os
import sys
from pathlib import Path

from . import MeasurementError
from .loop import comparator_trips, ramp_figures, sequence_figures, state_sequence, step_figures
from .twotone import twotone_figures, twotone_point
from .waveform import column, read_table, supply


# a ramp from no signal to overload and back passes each state once each way
EXPECTED_STATES = (1, 2, 3, 2, 1)


def _path(name):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    return Path(folder) / name


def _print(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="measure.post")
    parser.add_argument("kind", choices=["ramp", "step", "states", "twotone"])
    parser.add_argument("files", nargs="+")
    parser.add_argument("--frequency", type=float, default=860e6)
    parser.add_argument("--turn", type=float)
    parser.add_argument("--slow", type=float)
    parser.add_argument("--sweep")
    parser.add_argument("--on", type=float)
    parser.add_argument("--off", type=float)
    parser.add_argument("--overload", action="store_true")
    parser.add_argument("--f1", type=float, default=840e6)
    parser.add_argument("--f2", type=float, default=880e6)
    parser.add_argument("--start", type=float)
    parser.add_argument("--stop", type=float)
    arguments = parser.parse_args(argv)

    try:
        tables = [read_table(_path(name)) for name in arguments.files]
        table = tables[0]
        time = column(table, "time")
        if arguments.kind != "twotone" and len(tables) != 1:
            raise MeasurementError(f"{arguments.kind} reads one file")
        if arguments.kind == "ramp":
            difference, trips = None, None
            if arguments.sweep is not None:
                sweep = read_table(_path(arguments.sweep))
                trips = comparator_trips(column(sweep, "time"), column(sweep, "difference"),
                                         column(sweep, "v(hi)"), supply(sweep))
                difference = column(table, "difference")
            figures = ramp_figures(time, column(table, "v(src)"), column(table, "v(hi)"),
                                   supply(table), arguments.frequency,
                                   _need(arguments.turn, "--turn"), arguments.slow,
                                   difference=difference, trips=trips)
        elif arguments.kind == "step":
            overload = column(table, "v(ovl)") if arguments.overload else None
            figures = step_figures(time, column(table, "v(src)"), column(table, "v(rfout)"),
                                   column(table, "v(hi)"), column(table, "icore"),
                                   supply(table), arguments.frequency,
                                   _need(arguments.on, "--on"), _need(arguments.off, "--off"),
                                   overload=overload)
        elif arguments.kind == "states":
            states = state_sequence(time, column(table, "v(hi)"), column(table, "v(ovl)"), supply(table))
            figures = sequence_figures(states, EXPECTED_STATES)
        else:
            start, stop = _need(arguments.start, "--start"), _need(arguments.stop, "--stop")
            figures = twotone_figures([
                twotone_point(column(run, "time"), column(run, "v(src)"), column(run, "v(rfout)"),
                              arguments.f1, arguments.f2, start, stop)
                for run in tables])
    except MeasurementError as error:
        print(f"measure.post: {error}", file=sys.stderr)
        return 1
    _print(figures)
    return 0


def _need(value, flag):
    if value is None:
        raise MeasurementError(f"{flag} is required")
    return value


if __name__ == "__main__":
    sys.exit(main())
