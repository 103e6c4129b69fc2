import os
import re
import resource
import subprocess
from pathlib import Path

from model.extract import ExtractionError, parse_figures

ROOT = Path(__file__).resolve().parents[1]
OSDI = ROOT / "build" / "model" / "lna.osdi"
DECKS = ROOT / "model" / "decks"
KIT_OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]

FAILURES = re.compile(r"^\s*(error\b|.*\berror:|.*timestep too small|.*simulation\(s\) aborted|.*no such file|"
                      r".*could not find|.*unknown model|.*fatal)", re.IGNORECASE)


class SimulationError(Exception):
    """An ngspice run that failed or printed no usable figure."""


def prepare(folder, model=True, kit=False, osdi=None):
    """Run folder with its .spiceinit: one thread, and the OSDI libraries the deck needs."""
    osdi = Path(osdi) if osdi else OSDI
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    if kit:
        kit_folder = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
        lines += [f"osdi {kit_folder / name}" for name in KIT_OSDI]
    if model:
        if not osdi.is_file():
            raise SimulationError(f"{osdi}: no compiled model, run make model")
        lines.append(f"osdi {osdi}")
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")
    return folder


def run(deck, folder, name="deck.sp"):
    """Run a deck text in folder, return its output and the CPU seconds it took."""
    folder = Path(folder)
    path = folder / name
    path.write_text(deck)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    output = result.stdout + result.stderr
    (folder / (path.stem + ".log")).write_text(output)
    if result.returncode != 0:
        raise SimulationError(f"{path}: ngspice exited with {result.returncode}")
    failures = [line.strip() for line in output.splitlines() if FAILURES.match(line)]
    if failures:
        raise SimulationError(f"{path}: {failures[0]}")
    return output, cpu


def figures(output, names):
    """The figures printed as name = number, each exactly once."""
    try:
        return parse_figures(output, names)
    except ExtractionError as error:
        raise SimulationError(str(error)) from None
