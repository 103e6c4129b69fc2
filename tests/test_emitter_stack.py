import importlib.util
import os
from pathlib import Path

import klayout.db as db
import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "layout" / "emitter_stack.py"
_spec = importlib.util.spec_from_file_location("emitter_stack", SCRIPT)
emitter_stack = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(emitter_stack)

VIA1, VIA2, VIA3 = (19, 0), (29, 0), (49, 0)
PAD = (-0.925, -0.785, 0.925, 0.77)
KIT_STACK = {"via1": 8, "via2": 12, "via3": 12}


def unit_layout(with_via1=True):
    # the kit's npn13G2 shifted inside a parent, with a Via2 and Via3 array over its emitter pad
    layout = db.Layout()
    layout.dbu = 0.001
    kit = db.Layout()
    kit.read(os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds")
    npn = layout.create_cell("npn13G2")
    npn.copy_tree(kit.cell("npn13G2"))
    if not with_via1:
        layout.clear_layer(layout.layer(*VIA1))
    top = layout.create_cell("top")
    top.insert(db.DCellInstArray(npn.cell_index(), db.DTrans(db.DVector(10.0, 5.0))))
    for layer in (VIA2, VIA3):
        for i in range(4):
            for j in range(3):
                x, y = 10.0 - 0.83 + 0.48 * i, 5.0 - 0.67 + 0.48 * j
                top.shapes(layout.layer(*layer)).insert(db.DBox(x, y, x + 0.19, y + 0.19))
    layers = {name: layout.layer(*layer) for name, layer in zip(("via1", "via2", "via3"), (VIA1, VIA2, VIA3))}
    box = db.DBox(10.0 + PAD[0], 5.0 + PAD[1], 10.0 + PAD[2], 5.0 + PAD[3])
    return layout, top, box, layers


# levels and cuts

def test_levels_start_at_via1():
    assert emitter_stack.stack_levels("m4") == ["via1", "via2", "via3"]
    assert emitter_stack.stack_levels("m2") == ["via1"]


def test_levels_need_a_metal_above_metal1():
    for metal in ("m1", "tm1"):
        with pytest.raises(ValueError):
            emitter_stack.stack_levels(metal)


def test_counts_the_kit_cells_via1():
    layout, top, box, layers = unit_layout()
    assert emitter_stack.count_cuts(top, box, layers) == KIT_STACK


def test_cuts_outside_the_pad_are_not_counted():
    layout, top, box, layers = unit_layout()
    shifted = db.DBox(box.left + 3.0, box.bottom, box.right + 3.0, box.top)
    assert emitter_stack.count_cuts(top, shifted, layers) == {"via1": 0, "via2": 0, "via3": 0}


def test_a_dropped_via1_level_fails():
    layout, top, box, layers = unit_layout(with_via1=False)
    cuts = emitter_stack.count_cuts(top, box, layers)
    assert cuts["via1"] == 0
    with pytest.raises(ValueError):
        emitter_stack.stack_resistance(cuts, "m4", 20.0)
    with pytest.raises(ValueError):
        emitter_stack.stack_resistance({"via2": 12, "via3": 12}, "m4", 20.0)


# resistances

def test_stack_resistance():
    assert emitter_stack.stack_resistance(KIT_STACK, "m4", 20.0) == pytest.approx(20 / 8 + 2 * 20 / 12)
    assert emitter_stack.stack_resistance({"via1": 8}, "m2", 9.0) == pytest.approx(1.125)


def test_a_level_above_the_top_fails():
    with pytest.raises(ValueError):
        emitter_stack.stack_resistance(dict(KIT_STACK, via4=12), "m4", 20.0)


def test_spread_of_the_kit_cell():
    window = (-0.035, -0.45, 0.035, 0.45)
    cuts = [(-0.3, -0.72, -0.11, -0.53), (0.11, -0.72, 0.3, -0.53)]
    assert emitter_stack.spread_resistance(window, cuts, 0.135) == pytest.approx(0.135 * 0.17 / 0.9 / 2)


def test_spread_with_unequal_sides_in_either_order():
    window = (0.0, 0.0, 0.1, 1.0)
    near, far = (0.15, 0.2, 0.25, 0.3), (-0.35, 0.2, -0.25, 0.3)
    expected = 1 / (1 / (0.1 * 0.1) + 1 / (0.1 * 0.3))
    assert emitter_stack.spread_resistance(window, [near, far], 0.1) == pytest.approx(expected)
    assert emitter_stack.spread_resistance(window, [far, near], 0.1) == pytest.approx(expected)


def test_spread_without_cuts_on_one_side_fails():
    with pytest.raises(ValueError):
        emitter_stack.spread_resistance((0.0, 0.0, 0.1, 1.0), [(0.15, 0.2, 0.25, 0.3)], 0.1)


def test_an_empty_window_fails():
    with pytest.raises(ValueError):
        emitter_stack.spread_resistance((0.0, 0.0, 0.1, 0.0), [(0.15, 0.2, 0.25, 0.3), (-0.3, 0.2, -0.2, 0.3)], 0.1)
