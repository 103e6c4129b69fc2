import json
import math
import os
import re
import resource
import sys
from pathlib import Path

from model.extract import ROOT, ExtractionError, corner_files, parse_figures, simulate

RESISTANCES = ROOT / "build" / "gds" / "lna_core.emitter.json"
MIRROR = ROOT / "benches" / "mirror.sp"
KIT_SET = "high"
Q1_UNITS = 10
QREF_UNITS = 4
MIRROR_NAMES = ("current_low_ma", "current_high_ma", "ratio")


def read_resistances(path, kit_set=KIT_SET):
    """Q1's and Qref's lumped emitter resistances, in ohm, that the layout script wrote."""
    path = Path(path)
    if not path.is_file():
        raise ExtractionError(f"{path}: no such file")
    try:
        values = json.loads(path.read_text())[kit_set]
        q1, qref = float(values["q1_ohm"]), float(values["qref_ohm"])
    except (ValueError, KeyError, TypeError) as error:
        raise ExtractionError(f"{path}: no {kit_set} q1_ohm and qref_ohm ({error})") from None
    if not (math.isfinite(q1) and math.isfinite(qref) and q1 > 0 and qref > 0):
        raise ExtractionError(f"{path}: resistances {q1} and {qref} are not positive")
    return q1, qref


def with_emitter_resistors(text, q1_ohm, qref_ohm):
    """The netlist with Q1's emitters joined to E, and Qref's to VSS, through the two resistances.
    Q1's units are the npn13G2 instances with their emitter on E, and Qref's those with it on VSS."""
    lines = text.splitlines()
    start = [index for index, line in enumerate(lines) if re.match(r"\s*\.subckt\s+lna_core\s", line, re.I)]
    if len(start) != 1:
        raise ExtractionError(f"{len(start)} subcircuits lna_core, expected one")
    end = next((index for index in range(start[0], len(lines))
                if re.match(r"\s*\.ends\b", lines[index], re.I)), None)
    if end is None:
        raise ExtractionError("lna_core has no .ends")

    counts = {"e": 0, "vss": 0}
    for index in range(start[0] + 1, end):
        words = lines[index].split()
        positional = [word for word in words if "=" not in word]
        if len(positional) != 6 or not words[0].lower().startswith("x") or positional[-1].lower() != "npn13g2":
            continue
        emitter = positional[3].lower()
        if emitter in counts:
            counts[emitter] += 1
            words[3] = "q1_emitter" if emitter == "e" else "qref_emitter"
            lines[index] = " ".join(words)
    if counts["e"] != Q1_UNITS or counts["vss"] != QREF_UNITS:
        raise ExtractionError(f"{counts['e']} npn13G2 units on E and {counts['vss']} on VSS, "
                              f"expected {Q1_UNITS} and {QREF_UNITS}")
    lines[end:end] = [f"re_q1 q1_emitter E {q1_ohm:.6g}", f"re_qref qref_emitter VSS {qref_ohm:.6g}"]
    return "\n".join(lines) + "\n"


def mirror_deck(header, netlist):
    """The project's mirror bench, reading the corner's header and the given netlist."""
    text = MIRROR.read_text()
    include = ".include cells/coil.sp"
    if include not in text:
        raise ExtractionError(f"{MIRROR}: no {include!r} line")
    title, _, body = text.partition("\n")
    body = body.replace(include, f".include {ROOT}/cells/coil.sp")
    return f"{title}\n.include {header}\n.include {netlist}\n{body}"


def bus_figures(plain, with_bus):
    """The mirror with the emitter resistances, and the high-bias current's change from them in percent."""
    for name, figures in (("plain", plain), ("bus", with_bus)):
        if not figures["current_high_ma"] > 0:
            raise ExtractionError(f"{name} run: high-bias current {figures['current_high_ma']} mA is not positive")
    return {
        "ratio_bus": with_bus["ratio"],
        "ratio_plain": plain["ratio"],
        "current_low_bus_ma": with_bus["current_low_ma"],
        "current_high_bus_ma": with_bus["current_high_ma"],
        "current_high_plain_ma": plain["current_high_ma"],
        "high_change_pct": 100 * (with_bus["current_high_ma"] - plain["current_high_ma"]) / plain["current_high_ma"],
        "low_change_pct": 100 * (with_bus["current_low_ma"] - plain["current_low_ma"]) / plain["current_low_ma"],
    }


def main():
    workdir = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        workdir.mkdir(parents=True, exist_ok=True)
        header, netlist = corner_files(dict(os.environ))
        q1_ohm, qref_ohm = read_resistances(RESISTANCES)
        bus_netlist = workdir / "lna_core_emitter.spice"
        bus_netlist.write_text(with_emitter_resistors(netlist.read_text(), q1_ohm, qref_ohm))

        plain = parse_figures(simulate("mirror_plain", mirror_deck(header, netlist), workdir), MIRROR_NAMES)
        with_bus = parse_figures(simulate("mirror_bus", mirror_deck(header, bus_netlist), workdir), MIRROR_NAMES)
        figures = {"q1_emitter_ohm": q1_ohm, "qref_emitter_ohm": qref_ohm}
        figures.update(bus_figures(plain, with_bus))
    except (ExtractionError, OSError) as error:
        print(f"model.emitter: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"model.emitter: {name} is {value}", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
