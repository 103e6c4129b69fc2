"""MIM area of the IP, and an area estimate of its leaves that are not drawn yet.

    python3 -m measure.area [--netlist FILE] [--leaves CELL ...] [--drawn CELL ...]
"""
import argparse
import math
import os
import re
import sys
import tomllib
from collections import Counter, namedtuple
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "lna.toml"
HIERARCHY = (ROOT / "cells" / "lna_path.sp", ROOT / "cells" / "lna_top.sp")
TOP = "lna_top"

# instances in the hierarchy that take no area on the die
NO_AREA = {"coil": "board coil", "board_capacitor": "board capacitor", "cparasitic": "estimated wire load"}

# terminals of each device that a leaf may hold
TERMINALS = {"npn13g2": 4, "rppd": 3, "cap_cmim": 2, "sg13_hv_nmos": 4, "sg13_hv_pmos": 4, "schottky_nbl1": 3,
             "cparasitic": 2}

# outlines of the kit's cells, um
NPN_CELL = (6.7, 7.11)
RPPD_HEADS = (0.4, 1.22)
MIM_ENCLOSURE = 0.6
MOS_GATE_PITCH = 0.38
MOS_ENDS = (0.46, 1.04)
NWELL_EXTRA = (0.7, 0.2)

# the kit model's substrate outline of one schottky_nbl1 unit, l + 2 um by w + 1.7 um, and its 0.5 um border
SCHOTTKY_UNIT = (2.0, 1.7)
SCHOTTKY_BORDER = 0.5

# drawn lna_core (73,305 um2) over the same estimate of cells/lna_core.sp (29,290 um2)
ROUTING = 2.5

# sizes outside this range, in metres, are taken as a wrong unit
LENGTH_RANGE = (0.1e-6, 10e-3)

SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkgt])?", re.I)

Device = namedtuple("Device", "name nodes model parameters where")
Subcircuit = namedtuple("Subcircuit", "name ports devices where")


class AreaError(Exception):
    """A netlist or hierarchy that the area cannot be read from."""


def value(text, where):
    match = NUMBER.fullmatch(text)
    if not match:
        raise AreaError(f"{where}: cannot read {text!r} as a number with a SPICE scale")
    number = float(match.group(1)) * SCALES.get((match.group(2) or "").lower(), 1)
    if not math.isfinite(number):
        raise AreaError(f"{where}: {text!r} is not finite")
    return number


def logical_lines(text, source):
    """Lines with comments dropped and continuations joined, each with its first line number."""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split(";", 1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise AreaError(f"{source}:{number}: continuation with no line before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((f"{source}:{number}", line))
    return lines


def instance(tokens, where):
    positional, parameters = [], {}
    for token in tokens:
        if "=" in token:
            key, _, text = token.partition("=")
            if not key or not text or "=" in text:
                raise AreaError(f"{where}: garbled parameter {token!r}")
            parameters[key.lower()] = text
        elif parameters:
            raise AreaError(f"{where}: {token!r} after the parameters")
        else:
            positional.append(token)
    if len(positional) < 3:
        raise AreaError(f"{where}: an instance needs a name, nodes and a subcircuit")
    return Device(positional[0], positional[1:-1], positional[-1].lower(), parameters, where)


def read_subcircuits(text, source):
    """Every .subckt of a netlist with its device lines, names in lower case."""
    subcircuits, current = {}, None
    for where, line in logical_lines(text, source):
        tokens = line.split()
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise AreaError(f"{where}: .subckt inside {current.name}")
            if len(tokens) < 2:
                raise AreaError(f"{where}: .subckt without a name")
            name = tokens[1].lower()
            if name in subcircuits:
                raise AreaError(f"{where}: {name} defined twice")
            current = Subcircuit(name, [token for token in tokens[2:] if "=" not in token], [], where)
        elif keyword == ".ends":
            if current is None:
                raise AreaError(f"{where}: .ends outside a subcircuit")
            subcircuits[current.name] = current
            current = None
        elif current is None:
            raise AreaError(f"{where}: {line!r} outside a subcircuit")
        elif keyword[0] == "x":
            current.devices.append(instance(tokens, where))
        elif keyword[0] in "cr" and len(tokens) == 4:
            value(tokens[3], where)
            current.devices.append(Device(tokens[0], tokens[1:3], None, {}, where))
        else:
            raise AreaError(f"{where}: cannot read {line!r}")
    if current is not None:
        raise AreaError(f"{current.where}: {current.name} has no .ends")
    return subcircuits


def length(device, key, default=None):
    if key not in device.parameters:
        if default is None:
            raise AreaError(f"{device.where}: {device.name} has no {key}")
        return default
    metres = value(device.parameters[key], device.where)
    if not LENGTH_RANGE[0] <= metres <= LENGTH_RANGE[1]:
        raise AreaError(f"{device.where}: {device.name} {key}={device.parameters[key]} is "
                        f"{metres:g} m, outside 0.1 um to 10 mm, so its unit is suspect")
    return metres * 1e6


def count(device, key, default):
    if key not in device.parameters:
        return default
    number = value(device.parameters[key], device.where)
    if number != int(number) or number < 0:
        raise AreaError(f"{device.where}: {device.name} {key}={device.parameters[key]} is not a whole count")
    return int(number)


def check_device(device, drawn):
    if device.model is None:
        if not drawn:
            raise AreaError(f"{device.where}: ideal element {device.name} in a leaf that is not drawn has no footprint")
        return
    if device.model not in TERMINALS:
        raise AreaError(f"{device.where}: no area rule for {device.model}")
    if len(device.nodes) != TERMINALS[device.model]:
        raise AreaError(f"{device.where}: {device.model} {device.name} has {len(device.nodes)} nodes, "
                        f"expected {TERMINALS[device.model]}")


def mim_area(subcircuit):
    """Sum of w times l of the leaf's cap_cmim, um2."""
    return sum(length(device, "w") * length(device, "l")
               for device in subcircuit.devices if device.model == "cap_cmim")


def is_mos_capacitor(device):
    drain, gate, source, bulk = (node.lower() for node in device.nodes)
    return drain == source == bulk != gate


def footprint(device):
    model = device.model
    if model == "npn13g2":
        if count(device, "nx", 1) != 1:
            raise AreaError(f"{device.where}: only the kit's fixed npn13G2 cell (Nx=1) has an outline")
        return NPN_CELL[0] * NPN_CELL[1]
    if model == "rppd":
        legs = count(device, "b", 0) + 1
        return legs * (length(device, "w") + RPPD_HEADS[0]) * (length(device, "l") + RPPD_HEADS[1])
    if model == "cap_cmim":
        return (length(device, "w") + 2 * MIM_ENCLOSURE) * (length(device, "l") + 2 * MIM_ENCLOSURE)
    if model in ("sg13_hv_nmos", "sg13_hv_pmos"):
        fingers = count(device, "ng", 1)
        if fingers < 1:
            raise AreaError(f"{device.where}: {device.name} has no gate finger")
        across = fingers * length(device, "l") + MOS_GATE_PITCH * (fingers + 1) + MOS_ENDS[0]
        along = length(device, "w") / fingers + MOS_ENDS[1]
        if model == "sg13_hv_pmos":
            across, along = across + NWELL_EXTRA[0], along + NWELL_EXTRA[1]
        return across * along
    if model == "schottky_nbl1":
        across = count(device, "nx", 1) * (length(device, "l") + SCHOTTKY_UNIT[0]) + SCHOTTKY_BORDER
        along = count(device, "ny", 1) * (length(device, "w") + SCHOTTKY_UNIT[1]) + SCHOTTKY_BORDER
        return across * along
    return 0.0


def leaf_estimate(subcircuit):
    """Area of a leaf that is not drawn, um2.

    Each device takes the outline of the kit's own cell for its parameters: the fixed npn13G2
    cell (6.7 by 7.11 um), rppd w by l with 0.4 um across and 1.22 um along for its heads, once
    for each of its b + 1 legs, a MOS (ng l + 0.38 um (ng + 1) + 0.46 um) across by (w / ng +
    1.04 um) along its fingers, with 0.7 and 0.2 um more for a PMOS's NWell, a schottky_nbl1 the
    outline of its substrate diode in the kit model (nx (l + 2 um) + 0.5 um by ny (w + 1.7 um) + 0.5 um), and a MIM w by l
    with its 0.6 um Metal5 enclosure on each side. A MOS whose drain, source and bulk share one node
    is a capacitor and can sit under the MIM, so the leaf's capacitors count only the larger of
    the two sums. Estimated wire loads take none. The sum is multiplied by the routing factor,
    the drawn lna_core's area over this estimate of its own schematic.
    """
    devices = capacitors = mos_capacitors = 0.0
    for device in subcircuit.devices:
        check_device(device, drawn=False)
        area = footprint(device)
        if device.model == "cap_cmim":
            capacitors += area
        elif device.model.startswith("sg13_hv_") and is_mos_capacitor(device):
            mos_capacitors += area
        else:
            devices += area
    return ROUTING * (devices + max(capacitors, mos_capacitors))


def leaf_counts(hierarchy, leaves, top=TOP):
    """How many times each leaf is placed under the top subcircuit."""
    if top not in hierarchy:
        raise AreaError(f"no subcircuit {top} in the hierarchy")
    counts = Counter()

    def walk(name, path):
        for device in hierarchy[name].devices:
            callee = device.model
            if callee is None:
                raise AreaError(f"{device.where}: {device.name} is a device in the hierarchy, which holds only instances")
            if callee in leaves:
                ports = leaves[callee].ports
            elif callee in hierarchy:
                ports = hierarchy[callee].ports
            elif callee in NO_AREA:
                continue
            else:
                raise AreaError(f"{device.where}: {callee} is neither a leaf nor a level of the hierarchy")
            if len(device.nodes) != len(ports):
                raise AreaError(f"{device.where}: {device.name} has {len(device.nodes)} nodes, "
                                f"{callee} has {len(ports)} ports")
            if callee in leaves:
                counts[callee] += 1
            elif callee in path:
                raise AreaError(f"{device.where}: {callee} contains itself")
            else:
                walk(callee, path + (callee,))

    walk(top, (top,))
    return counts


def area_figures(netlist_text, hierarchy_texts, leaves, drawn, top=TOP):
    """name = number figures: leaf counts, MIM of each leaf and of the IP, estimates of the undrawn leaves."""
    leaves = [leaf.lower() for leaf in leaves]
    drawn = {cell.lower() for cell in drawn}
    cells = read_subcircuits(netlist_text, "netlist")
    missing = [leaf for leaf in leaves if leaf not in cells]
    if missing:
        raise AreaError(f"netlist holds no subcircuit {', '.join(missing)}")
    extra = sorted(set(cells) - set(leaves))
    if extra:
        raise AreaError(f"netlist holds {', '.join(extra)}, which are not leaves")
    if drawn - set(leaves):
        raise AreaError(f"drawn cells {', '.join(sorted(drawn - set(leaves)))} are not leaves")

    hierarchy = {}
    for source, text in hierarchy_texts:
        for name, subcircuit in read_subcircuits(text, source).items():
            if name in hierarchy or name in cells:
                raise AreaError(f"{subcircuit.where}: {name} defined twice")
            hierarchy[name] = subcircuit
    counts = leaf_counts(hierarchy, cells, top)
    unreached = [leaf for leaf in leaves if counts[leaf] == 0]
    if unreached:
        raise AreaError(f"{top} does not reach {', '.join(unreached)}")

    figures = {}
    for leaf in leaves:
        for device in cells[leaf].devices:
            check_device(device, leaf in drawn)
        figures[f"instances_{leaf}"] = counts[leaf]
    mims = {leaf: mim_area(cells[leaf]) for leaf in leaves}
    for leaf in leaves:
        figures[f"mim_{leaf}_um2"] = mims[leaf]
    figures["mim_um2"] = sum(counts[leaf] * mims[leaf] for leaf in leaves)
    undrawn = [leaf for leaf in leaves if leaf not in drawn]
    estimates = {leaf: leaf_estimate(cells[leaf]) for leaf in undrawn}
    for leaf in undrawn:
        figures[f"area_{leaf}_um2"] = estimates[leaf]
    figures["area_undrawn_um2"] = sum(counts[leaf] * estimates[leaf] for leaf in undrawn)
    return figures


def configured_cells(config):
    """The library's leaves and those of them that have a layout."""
    try:
        settings = tomllib.loads(Path(config).read_text())
        leaves = list(settings["library"]["cells"])
        drawn = [cell["name"] for cell in settings.get("cell", []) if "layout" in cell]
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise AreaError(f"{config}: no library cells ({error})") from None
    return leaves, drawn


def main(argv=None):
    parser = argparse.ArgumentParser(prog="measure.area")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--hierarchy", nargs="+", type=Path, default=list(HIERARCHY))
    parser.add_argument("--top", default=TOP)
    parser.add_argument("--config", type=Path, default=CONFIG)
    parser.add_argument("--leaves", nargs="+")
    parser.add_argument("--drawn", nargs="*")
    arguments = parser.parse_args(argv)

    try:
        if not arguments.netlist:
            raise AreaError("no netlist: give --netlist or set SIGNOFF_NETLIST")
        leaves, drawn = arguments.leaves, arguments.drawn
        if leaves is None or drawn is None:
            configured = configured_cells(arguments.config)
            leaves = configured[0] if leaves is None else leaves
            drawn = configured[1] if drawn is None else drawn
        netlist = Path(arguments.netlist).read_text()
        hierarchy = [(str(path), path.read_text()) for path in arguments.hierarchy]
        figures = area_figures(netlist, hierarchy, leaves, drawn, arguments.top.lower())
    except (AreaError, OSError, UnicodeDecodeError) as error:
        print(f"measure.area: {error}", file=sys.stderr)
        return 1
    for name, number in figures.items():
        print(f"{name} = {number:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
