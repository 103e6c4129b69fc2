METALS = ["m1", "m2", "m3", "m4", "m5"]


def stack_levels(top_metal):
    """The via levels between the emitter's Metal1 and the given metal, lowest first."""
    if top_metal not in METALS[1:]:
        raise ValueError(f"{top_metal} is not a metal above Metal1")
    return [f"via{level}" for level in range(1, METALS.index(top_metal) + 1)]


def count_cuts(cell, box, layers):
    """Cuts of each named via layer lying wholly inside box, counted through the cell's whole hierarchy.
    layers maps a via name to its layer index in the cell's layout."""
    counts = {}
    for name, layer in layers.items():
        shapes = cell.begin_shapes_rec_touching(layer, box)
        count = 0
        while not shapes.at_end():
            if shapes.shape().dbbox().transformed(shapes.dtrans()).inside(box):
                count += 1
            shapes.next()
        counts[name] = count
    return counts


def stack_resistance(cuts, top_metal, via_ohm):
    """One unit's resistance through its via cuts from the emitter's Metal1 up to top_metal."""
    levels = stack_levels(top_metal)
    missing = [level for level in levels if cuts.get(level, 0) < 1]
    if missing:
        raise ValueError(f"no {' or '.join(missing)} cuts between the emitter and {top_metal}")
    extra = sorted(set(cuts) - set(levels))
    if extra:
        raise ValueError(f"cuts on {', '.join(extra)} lie outside the stack up to {top_metal}")
    return sum(via_ohm / cuts[level] for level in levels)


def spread_resistance(window, cuts, sheet):
    """Metal1 resistance from the emitter window sideways to the Via1 columns on both of its long sides.
    window and cuts are (x1, y1, x2, y2) boxes with the window's long side along y."""
    x1, y1, x2, y2 = window
    length = y2 - y1
    if length <= 0 or x2 <= x1:
        raise ValueError(f"emitter window {window} is empty")
    sides = []
    for side, edge in ((-1, x1), (1, x2)):
        centres = [(c[0] + c[2]) / 2 for c in cuts if ((c[0] + c[2]) / 2 - edge) * side > 0]
        if not centres:
            raise ValueError(f"no Via1 cut on the {'left' if side < 0 else 'right'} of the emitter window")
        distance = min(abs(x - edge) for x in centres)
        sides.append(sheet * distance / length)
    return 1 / sum(1 / value for value in sides)
