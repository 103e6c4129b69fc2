import importlib.util
import math
import os
import random
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "layout" / "rules.py"
_spec = importlib.util.spec_from_file_location("rules", SCRIPT)
rules = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(rules)

ACTIV, PSD, NSD_BLOCK, NWELL = (1, 0), (14, 0), (7, 21), (31, 0)
METAL1, METAL3, TOPMETAL2 = (8, 0), (30, 0), (134, 0)


def write(path, boxes, cell="lna_core"):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    for layer, box in boxes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def tie(x0, y0, x1, y1):
    return [(ACTIV, (x0, y0, x1, y1)), (PSD, (x0 - 0.1, y0 - 0.1, x1 + 0.1, y1 + 0.1))]


def nplus(x0, y0, x1, y1):
    return [(ACTIV, (x0, y0, x1, y1))]


def lub(tmp_path, boxes):
    layout, cell = rules.load(write(tmp_path / "lub.gds", boxes))
    return rules.lub_distance(layout, cell)


def space(tmp_path, boxes, layer, width, run):
    layout, cell = rules.load(write(tmp_path / "space.gds", boxes))
    lines, found = rules.wide_space(layout, cell, layer, width, run)
    return lines, None if found is None else found * layout.dbu


# a passing substrate, so that figures() reaches the metal classes
SUBSTRATE = tie(-50, -50, -49, -49) + nplus(-47, -50, -46, -49)


def run_script(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                          capture_output=True, text=True, timeout=60)


# latch-up: LU.b

@pytest.mark.parametrize("target", [19.9, 20.1])
def test_lub_far_corner_is_euclidean(tmp_path, target):
    # the N+ square's far corner lies diagonally from the tie's corner, where
    # a Manhattan or a Chebyshev distance would be 8 or 4 um off
    dx = 12.0
    dy = round(math.sqrt(target ** 2 - dx ** 2), 3)
    boxes = tie(0, 0, 1, 1) + nplus(1 + dx - 0.5, 1 + dy - 0.5, 1 + dx, 1 + dy)
    distance, count = lub(tmp_path, boxes)
    assert distance == pytest.approx(math.hypot(dx, dy), abs=0.02)
    assert (distance <= 20) == (target < 20)
    assert count == 1


@pytest.mark.parametrize("side", ["left", "right"])
def test_lub_tie_on_either_side(tmp_path, side):
    strip = nplus(0, 0, 10, 0.5)
    near = tie(-1, 0, -0.2, 0.5) if side == "left" else tie(10.2, 0, 11, 0.5)
    distance, _ = lub(tmp_path, strip + near)
    assert distance == pytest.approx(10.2, abs=0.02)


def test_lub_worst_point_between_two_ties(tmp_path):
    boxes = nplus(0, 0, 10, 0.5) + tie(-1, 0, -0.2, 0.5) + tie(10.2, 0, 11, 0.5)
    distance, _ = lub(tmp_path, boxes)
    assert distance == pytest.approx(5.2, abs=0.02)


@pytest.mark.parametrize("order", ["near_first", "far_first"])
def test_lub_reports_the_farther_area(tmp_path, order):
    near, far = nplus(1.5, 0, 4, 1), nplus(13.5, 0, 16, 1)
    areas = near + far if order == "near_first" else far + near
    distance, count = lub(tmp_path, tie(0, 0, 1, 1) + areas)
    assert distance == pytest.approx(15.0, abs=0.02)
    assert count == 2


def test_lub_worst_area_behind_a_wider_one(tmp_path):
    # the long strip has the larger corner bound and is measured first, but
    # the small square is the farther one
    strip = nplus(0, 0, 30, 0.5) + tie(-1, 0, -0.2, 0.5) + tie(30.2, 0, 31, 0.5)
    square = nplus(0, 20, 0.5, 20.5) + tie(0, 38.5, 0.5, 39)
    distance, count = lub(tmp_path, strip + square)
    assert distance == pytest.approx(18.5, abs=0.02)
    assert count == 2


def test_lub_ignores_nplus_inside_nwell(tmp_path):
    boxes = (tie(0, 0, 1, 1) + nplus(5.5, 0, 6, 1)
             + nplus(40, 0, 41, 1) + [(NWELL, (38, -2, 43, 3))])
    distance, count = lub(tmp_path, boxes)
    assert distance == pytest.approx(5.0, abs=0.02)
    assert count == 1


def test_lub_pplus_inside_nwell_is_no_tie(tmp_path):
    boxes = (tie(0, 0, 1, 1) + nplus(13, 0, 14, 1)
             + tie(15, 0, 16, 1) + [(NWELL, (14.7, -1, 17, 2))])
    distance, _ = lub(tmp_path, boxes)
    assert distance == pytest.approx(13.0, abs=0.02)


def test_lub_activ_under_nsd_block_is_not_nplus(tmp_path):
    boxes = tie(0, 0, 1, 1) + nplus(5.5, 0, 6, 1) + nplus(30, 0, 31, 1) + [(NSD_BLOCK, (29, -1, 32, 2))]
    distance, count = lub(tmp_path, boxes)
    assert distance == pytest.approx(5.0, abs=0.02)
    assert count == 1


def test_lub_nplus_inside_tie_ring(tmp_path):
    ring = [(ACTIV, (0, 0, 8, 1)), (ACTIV, (0, 7, 8, 8)), (ACTIV, (0, 1, 1, 7)), (ACTIV, (7, 1, 8, 7))]
    psd = [(PSD, (-0.1, -0.1, 8.1, 1.2)), (PSD, (-0.1, 6.8, 8.1, 8.1)),
           (PSD, (-0.1, 1.2, 1.2, 6.8)), (PSD, (6.8, 1.2, 8.1, 6.8))]
    distance, _ = lub(tmp_path, ring + psd + nplus(3, 3, 5, 5))
    assert distance == pytest.approx(3.0, abs=0.02)


def test_lub_without_tie_fails(tmp_path):
    with pytest.raises(rules.RuleError):
        lub(tmp_path, nplus(0, 0, 1, 1))


def test_lub_without_nplus_fails(tmp_path):
    with pytest.raises(rules.RuleError):
        lub(tmp_path, tie(0, 0, 1, 1))


def test_kit_npn_cells(tmp_path):
    # the collector stripe lies nearer the top of the unit's own ring than
    # its sides, and its lower edge is 2.1 um from it
    kit = db.Layout()
    kit.read(os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds")
    layout = db.Layout()
    layout.dbu = kit.dbu
    unit = layout.create_cell("npn13G2")
    unit.copy_tree(kit.cell("npn13G2"))
    top = layout.create_cell("lna_core")
    for index in range(3):
        top.insert(db.DCellInstArray(unit.cell_index(), db.DTrans(db.DVector(8.0 * index, 0))))
    path = tmp_path / "npn.gds"
    layout.write(str(path))

    layout, cell = rules.load(path, "lna_core")
    distance, count = rules.lub_distance(layout, cell)
    assert distance == pytest.approx(2.1, abs=0.02)
    assert count == 3
    lines, found = rules.wide_space(layout, cell, (10, 0), 0.39, 1.0)
    assert lines == 3
    assert found * layout.dbu == pytest.approx(6.15, abs=1e-6)


# wide-line spacing

@pytest.mark.parametrize("name, layer, rule, line", [
    ("metal1_wide", METAL1, 0.22, (0, 0, 10, 0.5)),
    ("metal3_wide", METAL3, 0.24, (0, 0, 10, 0.6)),
    ("metal1_10um", METAL1, 0.6, (0, 0, 30, 12)),
    ("topmetal2_wide", TOPMETAL2, 5.0, (0, 0, 80, 6)),
])
@pytest.mark.parametrize("offset", [0.0, -0.01])
def test_space_at_and_under_rule(tmp_path, name, layer, rule, line, offset):
    x0, y0, x1, y1 = line
    gap = round(rule + offset, 3)
    neighbour = (x0, y1 + gap, x1, y1 + gap + 2.0)
    result = rules.figures(write(tmp_path / "core.gds", SUBSTRATE + [(layer, line), (layer, neighbour)]))
    assert result[f"{name}_wide_lines"] >= 1
    assert result[f"{name}_space_um"] == pytest.approx(gap, abs=1e-6)
    assert result["wide_space_margin_um"] == pytest.approx(offset, abs=1e-6)
    assert (result["wide_space_margin_um"] >= 0) == (offset == 0)


def test_width_at_threshold_is_not_wide(tmp_path):
    lines, found = space(tmp_path, [(METAL1, (0, 0, 10, 0.3)), (METAL1, (0, 0.48, 10, 0.66))], METAL1, 0.3, 1.0)
    assert (lines, found) == (0, None)
    lines, found = space(tmp_path, [(METAL1, (0, 0, 10, 0.31)), (METAL1, (0, 0.49, 10, 0.67))], METAL1, 0.3, 1.0)
    assert lines == 1
    assert found == pytest.approx(0.18, abs=1e-6)


def test_narrow_lines_do_not_count(tmp_path):
    boxes = [(METAL1, (0, 0, 10, 0.2)), (METAL1, (0, 0.38, 10, 0.58)),
             (METAL1, (0, 5, 10, 6)), (METAL1, (0, 6.5, 10, 6.7))]
    lines, found = space(tmp_path, boxes, METAL1, 0.3, 1.0)
    assert lines == 1
    assert found == pytest.approx(0.5, abs=1e-6)


@pytest.mark.parametrize("layer, width, run, line, short, long", [
    (METAL1, 0.3, 1.0, (0, 0, 10, 1), 0.18, 0.3),
    (TOPMETAL2, 5.0, 50.0, (0, 0, 100, 6), 3.0, 5.5),
])
def test_short_run_does_not_count(tmp_path, layer, width, run, line, short, long):
    x0, y0, x1, y1 = line
    beside = [(layer, (x0, y0 - long - 2, x1, y0 - long))]
    for extra, expected in ((-0.05, long), (0.05, short)):
        above = (layer, (x0 + 1, y1 + short, x0 + 1 + run + extra, y1 + short + 2))
        lines, found = space(tmp_path, [(layer, line), above] + beside, layer, width, run)
        assert found == pytest.approx(expected, abs=1e-6)


def test_space_between_two_wide_lines(tmp_path):
    boxes = [(METAL1, (0, 0, 10, 2)), (METAL1, (0, 2.2, 10, 4))]
    lines, found = space(tmp_path, boxes, METAL1, 0.3, 1.0)
    assert lines == 2
    assert found == pytest.approx(0.2, abs=1e-6)


def test_wide_line_alone_has_no_space(tmp_path):
    lines, found = space(tmp_path, [(METAL1, (0, 0, 10, 2))], METAL1, 0.3, 1.0)
    assert (lines, found) == (1, None)


@pytest.mark.parametrize("metal1_gap, metal3_gap", [(0.30, 0.25), (0.23, 0.32)])
def test_margin_is_the_worst_class(tmp_path, metal1_gap, metal3_gap):
    boxes = SUBSTRATE + [(METAL1, (0, 0, 10, 1)), (METAL1, (0, 1 + metal1_gap, 10, 1.2 + metal1_gap)),
                         (METAL3, (0, 0, 10, 1)), (METAL3, (0, 1 + metal3_gap, 10, 1.25 + metal3_gap))]
    result = rules.figures(write(tmp_path / "core.gds", boxes))
    assert result["metal1_wide_space_um"] == pytest.approx(metal1_gap, abs=1e-6)
    assert result["metal3_wide_space_um"] == pytest.approx(metal3_gap, abs=1e-6)
    assert result["wide_space_margin_um"] == pytest.approx(0.01, abs=1e-6)
    assert result["metal2_wide_wide_lines"] == 0
    assert "metal2_wide_space_um" not in result


def test_margin_negative_under_the_10um_rule(tmp_path):
    boxes = SUBSTRATE + [(METAL1, (0, 0, 30, 12)), (METAL1, (0, 12.55, 30, 14))]
    result = rules.figures(write(tmp_path / "core.gds", boxes))
    assert result["metal1_10um_wide_lines"] == 1
    assert result["metal1_10um_space_um"] == pytest.approx(0.55, abs=1e-6)
    assert result["wide_space_margin_um"] == pytest.approx(-0.05, abs=1e-6)


# the script

def test_script_prints_figures(tmp_path):
    boxes = SUBSTRATE + [(METAL1, (0, 0, 10, 1)), (METAL1, (0, 1.21, 10, 1.41))]
    done = run_script(write(tmp_path / "core.gds", boxes), "--cell", "lna_core")
    assert done.returncode == 0, done.stderr
    lines = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(lines["lub_distance_um"]) == pytest.approx(3.0, abs=0.02)
    assert lines["lub_nplus_areas"] == "1"
    assert lines["metal1_wide_wide_lines"] == "1"
    assert float(lines["metal1_wide_space_um"]) == pytest.approx(0.21, abs=1e-6)
    assert float(lines["wide_space_margin_um"]) == pytest.approx(-0.01, abs=1e-6)
    assert "topmetal2_wide_space_um" not in lines


@pytest.mark.parametrize("gap, tie_x, expected", [
    (0.22, -49, 0), (0.21, -49, 1), (0.22, -69, 1), (0.22, -66.5, 0)])
def test_check_against_both_limits(tmp_path, gap, tie_x, expected):
    boxes = tie(tie_x, -50, tie_x + 1, -49) + nplus(-47, -50, -46, -49)
    boxes += [(METAL1, (0, 0, 10, 1)), (METAL1, (0, 1 + gap, 10, 1.2 + gap))]
    done = run_script(write(tmp_path / "core.gds", boxes), "--cell", "lna_core", "--check")
    assert done.returncode == expected, done.stderr
    assert done.stdout.splitlines()[-1] == f"rules check: {'missed' if expected else 'met'}"


def test_script_fails_without_wide_line(tmp_path):
    done = run_script(write(tmp_path / "core.gds", SUBSTRATE + [(METAL1, (0, 0, 10, 0.2))]))
    assert done.returncode != 0
    assert done.stdout == ""
    assert "no wide line" in done.stderr


def test_script_fails_on_missing_file(tmp_path):
    done = run_script(tmp_path / "none.gds")
    assert done.returncode != 0
    assert done.stdout == ""
    assert "no such file" in done.stderr


def test_script_fails_on_missing_cell(tmp_path):
    boxes = SUBSTRATE + [(METAL1, (0, 0, 10, 1)), (METAL1, (0, 1.3, 10, 1.5))]
    done = run_script(write(tmp_path / "core.gds", boxes, cell="other"), "--cell", "lna_core")
    assert done.returncode != 0
    assert done.stdout == ""
    assert "no cell named lna_core" in done.stderr


def test_script_needs_a_cell_name_for_two_top_cells(tmp_path):
    path = write(tmp_path / "core.gds", SUBSTRATE + [(METAL1, (0, 0, 10, 1))])
    layout = db.Layout()
    layout.read(str(path))
    layout.create_cell("spare").shapes(layout.layer(*METAL1)).insert(db.DBox(0, 0, 1, 1))
    layout.write(str(path))
    done = run_script(path)
    assert done.returncode != 0
    assert "2 top cells" in done.stderr


def test_random_bytes_fail(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(random.Random(7).randbytes(4096))
    with pytest.raises(rules.RuleError):
        rules.load(path)
    assert run_script(path).returncode != 0


def test_random_records_after_a_header_fail(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + random.Random(11).randbytes(4096))
    with pytest.raises(rules.RuleError):
        rules.load(path)


def test_truncated_gds_fails(tmp_path):
    boxes = SUBSTRATE + [(METAL1, (0, 0, 10, 1))]
    path = write(tmp_path / "core.gds", boxes)
    path.write_bytes(path.read_bytes()[:200])
    with pytest.raises(rules.RuleError):
        rules.load(path)
