"""Runs each block's short benches at the specification's crossings and writes doc/crossings.rst.

    python3 crossings/run.py [--jobs N] [--output doc/crossings.rst]
"""
import argparse
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

CONFIG = "crossings/lna.toml"

CROSSINGS = [
    ("slow and cold", "ss_cold", []),
    ("fast and hot at low supply", "ff_cold", ["temp=85", "vdd=1.62"]),
    ("slow transistors, bcs passives, cold", "ss_bcs_cold", []),
    ("slow transistors, bcs passives, hot", "ss_bcs_hot", []),
    ("fast transistors, wcs passives, cold", "ff_wcs_cold", []),
    ("fast transistors, wcs passives, hot", "ff_wcs_hot", []),
]

BENCHES = [
    ("lna_core", "mirror"),
    ("lna_core", "sparam"),
    ("lna_core", "noise"),
    ("lna_det", "det"),
    ("lna_det", "kick"),
    ("lna_cmp", "cmp"),
    ("lna_det and lna_cmp", "window"),
    ("loop", "startup"),
    ("loop", "startup_high"),
]

ROW = re.compile(r"^row (\w+), (.+?): (\S+)(?: (\S+))? \((.+)\) at (.+)$")


class CrossingError(Exception):
    pass


def header(bench, corner, at):
    words = [bench, corner] + [f"{key}={float(value):g}" for key, value in
                               (item.split("=") for item in at)]
    return " ".join(words)


def parse(output, bench, corner, at):
    """Figures and row verdicts of one `signoff sim` run, as it printed them."""
    wanted = header(bench, corner, at)
    figures = None
    rows = {}
    for line in output.splitlines():
        head, colon, rest = line.partition(": ")
        if colon and _same_header(head, wanted):
            figures = {}
            for item in rest.split(", "):
                name, equals, value = item.partition("=")
                if not equals:
                    raise CrossingError(f"{bench} at {wanted}: unreadable figure {item!r}")
                figures[name] = value
        match = ROW.match(line)
        if match:
            name, verdict, value, unit, limit, _ = match.groups()
            rows[name] = (verdict, value, unit or "", limit)
    if figures is None:
        raise CrossingError(f"{bench} at {wanted}: no figure line in the output")
    return figures, rows


def _same_header(head, wanted):
    words = head.split()
    if len(words) < 2:
        return False
    normal = words[:2]
    for word in words[2:]:
        key, equals, value = word.partition("=")
        if not equals:
            return False
        try:
            normal.append(f"{key}={float(value):g}")
        except ValueError:
            return False
    return " ".join(normal) == wanted


def run(bench, corner, at):
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0"]
    for item in at:
        command += ["--at", item]
    done = subprocess.run(command, capture_output=True, text=True)
    return " ".join(command), done.returncode, done.stdout + done.stderr


def netlist(output):
    for line in output.splitlines():
        if line.startswith("Not a sign-off."):
            return line.split(". ", 1)[1].split(";")[0]
    return "netlist not printed"


def bench_runs(bench):
    results = []
    for label, corner, at in CROSSINGS:
        command, status, output = run(bench, corner, at)
        try:
            figures, rows = parse(output, bench, corner, at)
            error = None
        except CrossingError as problem:
            figures, rows, error = {}, {}, str(problem)
        results.append({"label": label, "corner": corner, "at": at, "command": command,
                        "status": status, "figures": figures, "rows": rows, "error": error,
                        "netlist": netlist(output)})
    return results


def table(bench, block, results):
    names = []
    for result in results:
        for name in result["figures"]:
            if name not in names:
                names.append(name)
    row_names = []
    for result in results:
        for name in result["rows"]:
            if name not in row_names:
                row_names.append(name)

    lines = [f"``{bench}`` ({block})", "-" * (len(bench) + len(block) + 7), ""]
    lines += [f"``signoff sim`` printed: {results[0]['netlist']}.", ""]
    lines += [".. list-table::", "   :header-rows: 1", ""]
    lines.append("   * - Figure")
    for result in results:
        lines.append(f"     - {result['label']}")
    for name in row_names:
        limit = next(result["rows"][name][3] for result in results if name in result["rows"])
        lines.append(f"   * - row ``{name}`` ({limit})")
        for result in results:
            if name in result["rows"]:
                verdict, value, unit, _ = result["rows"][name]
                word = "missed" if "missed" in verdict else ("met" if "met" in verdict else verdict)
                lines.append("     - " + " ".join(part for part in (value, unit, word) if part))
            else:
                lines.append("     - not run")
    for name in names:
        lines.append(f"   * - {name}")
        for result in results:
            lines.append(f"     - {result['figures'].get(name, 'none')}")
    lines.append("")
    for result in results:
        if result["error"]:
            lines.append(f"At {result['label']} the run failed: {result['error']}.")
            lines.append("")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="crossings/run.py")
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--output", default="doc/crossings.rst")
    arguments = parser.parse_args(argv)

    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        runs = list(pool.map(lambda item: bench_runs(item[1]), BENCHES))

    commit = subprocess.run(["git", "describe", "--always", "--dirty"], capture_output=True,
                            text=True).stdout.strip() or "an unknown tree"
    lines = ["Crossings", "=========", ""]
    lines += [
        "Each block's short benches were run once, without mismatch, at the",
        "crossings that the specification's ranges allow, by ``make crossings``",
        f"on {commit}. Every bench that holds lna_core simulates its extracted",
        "netlist, and ``signoff sim`` names the blocks that stay schematic.",
        "This file is written by ``crossings/run.py``. The corners of passives",
        "against transistors are in ``crossings/lna.toml``. A row's verdict is",
        "the one that ``signoff sim`` printed, and a row missed here is either",
        "kept as a row of ``signoff/lna.toml`` or listed in ``signoff/pending``.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Crossing",
        "     - Corner",
        "     - Process, supply and temperature",
    ]
    for label, corner, at in CROSSINGS:
        lines += [f"   * - {label}", f"     - ``{corner}``",
                  f"     - {', '.join(at) if at else 'as the corner'}"]
    lines.append("")
    failed = 0
    for (block, bench), results in zip(BENCHES, runs):
        lines += table(bench, block, results)
        failed += sum(1 for result in results if result["error"])
    lines += ["Commands", "--------", ""]
    for results in runs:
        for result in results:
            lines.append(f"- ``{result['command']}`` (exit {result['status']})")
    lines.append("")

    Path(arguments.output).write_text("\n".join(lines))
    print(f"crossings: wrote {arguments.output}, {failed} runs without figures")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
