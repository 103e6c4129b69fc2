"""Run time of each bench, summed over the run folders that signoff leaves in an output folder.

    python3 tools/bench_times.py build/signoff/lna

A run's time is the wall time from its deck being written to its last log line. signoff runs each
ngspice with one thread, so on a machine that is not oversubscribed that time is close to the run's
CPU time; the whole CI's CPU time is measured apart, with /usr/bin/time.
"""
import argparse
import sys
from pathlib import Path


# what a run folder starts with: a deck bench's deck, or a command bench's command line
STARTS = ("run.sp", "command.log.cmd")


class TimingError(Exception):
    pass


def run_seconds(folder):
    """Seconds from the run's deck (or command line) being written to the last line of its logs."""
    start = next((folder / name for name in STARTS if (folder / name).is_file()), None)
    if start is None:
        raise TimingError(f"{folder}: neither run.sp nor command.log.cmd")
    logs = [path for path in folder.glob("*.log") if path.is_file()]
    if not logs:
        raise TimingError(f"{folder}: no log, so the run never started or was cleared")
    seconds = max(path.stat().st_mtime for path in logs) - start.stat().st_mtime
    if seconds < 0:
        raise TimingError(f"{folder}: a log is older than {start.name}")
    return seconds


def run_folders(output):
    """Folders that hold a deck (run.sp) or a command bench's command line (command.log.cmd).

    A planted fault's folder holds only the log of the whole run on its copy, and the runs of that copy
    lie below it, each in a run folder of its own.
    """
    folders = {path.parent for name in STARTS for path in output.rglob(name)}
    if not folders:
        raise TimingError(f"{output}: no run folders")
    return sorted(folders)


def bench_times(output):
    """Seconds of each run, keyed by the bench's folder relative to `output`."""
    output = Path(output)
    times = {}
    for folder in run_folders(output):
        bench = folder.parent.relative_to(output).as_posix()
        times.setdefault(bench, []).append(run_seconds(folder))
    return times


def table(times):
    lines = ["| bench | runs | seconds a run | minutes |", "|---|---:|---:|---:|"]
    total = 0.0
    for bench, seconds in sorted(times.items()):
        total += sum(seconds)
        lines.append(f"| {bench} | {len(seconds)} | {sum(seconds) / len(seconds):.1f} | {sum(seconds) / 60:.1f} |")
    lines.append(f"| total | {sum(len(seconds) for seconds in times.values())} | | {total / 60:.1f} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="bench_times")
    parser.add_argument("output", help="a signoff output folder, such as build/signoff/lna")
    arguments = parser.parse_args(argv)
    try:
        print(table(bench_times(arguments.output)))
    except TimingError as error:
        print(f"bench_times: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
