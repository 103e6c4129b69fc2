#!/usr/bin/env python3
"""Merge the gate fingers of an extracted netlist into one device per transistor.

    python3 layout/merge_fingers.py MAGIC_NETLIST OUTPUT

Magic gives every gate finger a device of its own, and the core's 1,700
fingers made the whole-loop transients about 37 times slower than the
schematic. Fingers that share gate, bulk, model and length, with the same
pair of drain and source nets, become one device with the widths, junction
areas and perimeters summed and ng set to the finger count. Devices whose
every terminal is on one net (the drawn dummies) are dropped, as LVS drops
them. Every other line, the wiring capacitors among them, is kept as it is.
"""
import re
import sys
from pathlib import Path

MOS_MODELS = ("sg13_hv_pmos", "sg13_hv_nmos", "sg13_lv_pmos", "sg13_lv_nmos")
SUMMED = ("w", "as", "ad", "ps", "pd")
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
MERGED = "Xmerged"
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([fpnum]?)$")


class NetlistError(Exception):
    pass


def value(text):
    match = NUMBER.match(text)
    if not match:
        raise NetlistError(f"unreadable value {text!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


def parameters(words, line_number):
    found = {}
    for word in words:
        name, equals, text = word.partition("=")
        if not equals or not name or not text:
            raise NetlistError(f"line {line_number}: unreadable parameter {word!r}")
        found[name.lower()] = text
    return found


def merge(lines):
    """Merged lines of one netlist, with counts of fingers in and devices out."""
    out = []
    groups = {}
    fingers = 0
    devices = 0
    dropped = 0
    inside = False
    for number, line in enumerate(lines, start=1):
        words = line.split()
        if not words:
            out.append(line)
            continue
        head = words[0].lower()
        if head == ".subckt":
            inside = True
        elif head == ".ends":
            inside = False
            merged = _merged(groups)
            devices += len(merged)
            out.extend(merged)
            groups = {}
        elif head.startswith("+"):
            raise NetlistError(f"line {number}: continuation lines are not read")

        model = words[5].lower() if head.startswith("x") and len(words) > 5 else None
        if inside and model in MOS_MODELS:
            drain, gate, source, bulk = words[1:5]
            found = parameters(words[6:], number)
            for name in SUMMED + ("l",):
                if name not in found:
                    raise NetlistError(f"line {number}: a {model} without {name}")
            if len({drain, gate, source, bulk}) == 1:
                dropped += 1
                continue
            fingers += 1
            ends = tuple(sorted((drain, source)))
            others = {name: text for name, text in found.items() if name not in SUMMED + ("ng",)}
            key = (ends, gate, bulk, model, tuple(sorted(others.items())))
            group = groups.setdefault(key, {"w": 0.0, "ng": 0, "area": {}, "perimeter": {}})
            group["w"] += value(found["w"])
            group["ng"] += int(found.get("ng", "1"))
            for net, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
                group["area"][net] = group["area"].get(net, 0.0) + value(found[area])
                group["perimeter"][net] = group["perimeter"].get(net, 0.0) + value(found[perimeter])
            continue
        if inside and head.startswith("x") and len(words) > 4 and "npn13g2" in (w.lower() for w in words[4:6]):
            if len(set(words[1:5])) == 1:
                dropped += 1
                continue
        out.append(line)
    if inside:
        raise NetlistError("the netlist ends inside a subcircuit")
    return out, fingers, devices, dropped


def _merged(groups):
    lines = []
    for index, (key, group) in enumerate(groups.items()):
        (drain, source), gate, bulk, model, others = key
        if drain == source:
            areas = f"ad={group['area'][drain] / 2:.6g} as={group['area'][drain] / 2:.6g} " \
                    f"pd={group['perimeter'][drain] / 2:.6g} ps={group['perimeter'][drain] / 2:.6g}"
        else:
            areas = f"ad={group['area'][drain]:.6g} as={group['area'][source]:.6g} " \
                    f"pd={group['perimeter'][drain]:.6g} ps={group['perimeter'][source]:.6g}"
        rest = " ".join(f"{name}={text}" for name, text in others)
        lines.append(f"{MERGED}{index} {drain} {gate} {source} {bulk} {model} w={group['w']:.6g} "
                     f"ng={group['ng']} {areas} {rest}\n")
    return lines


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: merge_fingers.py MAGIC_NETLIST OUTPUT", file=sys.stderr)
        return 2
    source, target = Path(argv[0]), Path(argv[1])
    try:
        if not source.is_file():
            raise NetlistError(f"{source}: no such netlist")
        lines = source.read_text().splitlines(keepends=True)
        if not any(line.lower().startswith(".subckt") for line in lines):
            raise NetlistError(f"{source}: no subcircuit")
        out, fingers, devices, dropped = merge(lines)
    except NetlistError as error:
        print(f"merge_fingers.py: {error}", file=sys.stderr)
        return 1
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text("* written by layout/merge_fingers.py from Magic's extraction\n" + "".join(out))
    print(f"merge_fingers.py: {fingers} MOS fingers into {devices} devices, {dropped} shorted dummies dropped")
    return 0


if __name__ == "__main__":
    sys.exit(main())
