"""Known-answer tests of the latch-up and wide-metal spacing rules."""

import math
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from guibisar import layout_rules
from guibisar.layout_rules import LayoutRuleError

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "check_layout_rules.py"
RULES = {rule.name: rule for rule in layout_rules.WIDE_RULES}


def draw(boxes, path=None):
    """Layout with one top cell of (layer, x1, y1, x2, y2) boxes in um, written to path if given."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("TOP")
    for name, *corners in boxes:
        top.shapes(layout.layer(*layout_rules.LAYERS[name])).insert(db.DBox(*corners))
    if path:
        layout.write(str(path))
    return layout, top


def tie(x, y, size=1.0):
    """Substrate tie: Activ with a pSD margin."""
    return [("Activ", x, y, x + size, y + size), ("pSD", x - 0.2, y - 0.2, x + size + 0.2, y + size + 0.2)]


def latchup(boxes):
    layout, top = draw(boxes)
    return layout_rules.check_latchup(layout, top)


def wide_space(rule_name, boxes):
    layout, top = draw(boxes)
    return layout_rules.check_wide_space(layout, top, RULES[rule_name])


def pair(layer, width, gap, run, neighbour=0.2, x=0.0, y=0.0):
    """A line of width and, above it at gap, a neighbour of the same run."""
    return [(layer, x, y, x + run, y + width),
            (layer, x, y + width + gap, x + run, y + width + gap + neighbour)]


def run_script(*arguments):
    completed = subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                               capture_output=True, text=True, timeout=120)
    print(completed.stdout)
    return completed


# Latch-up, LU.b

@pytest.mark.parametrize("far_edge, violations", [(19.9, 0), (20.1, 1)])
def test_nplus_on_both_sides_of_the_tie_reach(far_edge, violations):
    result = latchup(tie(0, 0) + [("Activ", 2, 0, 1 + far_edge, 1)])
    print(f"lu_b: N+ edge {far_edge} um from the tie -> {result.line()}")
    assert result.violations == violations
    assert result.worst_um == pytest.approx(far_edge, abs=0.005)


def test_farthest_point_on_an_edge_between_two_ties():
    result = latchup(tie(-0.5, -0.5) + tie(39.5, -0.5) + [("Activ", -5, 15, 45, 16)])
    expected = math.hypot(19.5, 15.5)
    print(f"lu_b: strip between two ties, expected {expected:.4f} um -> {result.line()}")
    assert result.worst_um == pytest.approx(expected, abs=0.005)
    assert result.violations == 1


def test_farthest_point_inside_a_guard_ring():
    ring = []
    for x1, y1, x2, y2 in [(-1, -1, 51, 0), (-1, 50, 51, 51), (-1, 0, 0, 50), (50, 0, 51, 50)]:
        ring += [("Activ", x1, y1, x2, y2), ("pSD", x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2)]
    result = latchup(ring + [("Activ", 5, 5, 45, 45)])
    print(f"lu_b: N+ inside a 50 um guard ring, expected 25 um -> {result.line()}")
    assert result.worst_um == pytest.approx(25.0, abs=0.005)
    assert result.violations == 1


@pytest.mark.parametrize("swap", [False, True])
def test_worst_distance_is_the_largest_of_two_areas(swap):
    lower, upper = (0, 40) if not swap else (40, 0)
    near = tie(0, lower) + [("Activ", 2, lower, 13, lower + 1)]
    far = tie(0, upper) + [("Activ", 2, upper, 16, upper + 1)]
    result = latchup(near + far)
    print(f"lu_b: areas 12 and 15 um from their ties, swapped {swap} -> {result.line()}")
    assert result.worst_um == pytest.approx(15.0, abs=0.005)
    assert result.violations == 0


def test_wells_exclude_nplus_and_ties():
    # N+ in NWell is an n-tap, pSD Activ in NWell is a PMOS, neither counts
    boxes = tie(0, 0) + [("Activ", 2, 0, 8, 1),
                         ("Activ", 40, 0, 70, 1), ("NWell", 39, -1, 71, 2),
                         ("Activ", 10, 5, 11, 6), ("pSD", 9.8, 4.8, 11.2, 6.2), ("NWell", 9, 4, 12, 7)]
    result = latchup(boxes)
    assert result.worst_um == pytest.approx(7.0, abs=0.005)

    for block in ["PWell.block", "nSD.block"]:
        result = latchup(tie(0, 0) + [("Activ", 2, 0, 8, 1), (block, 1.5, -1, 9, 2)])
        assert result.worst_um is None
        assert "no N+ area" in result.line()


def test_nplus_without_a_tie_layer_cannot_run():
    with pytest.raises(LayoutRuleError, match="no substrate tie"):
        latchup([("Activ", 0, 0, 5, 1)])
    with pytest.raises(LayoutRuleError, match="no substrate tie"):
        latchup([("Activ", 0, 0, 5, 1), ("Activ", 10, 0, 11, 1),
                 ("pSD", 9, -1, 12, 2), ("NWell", 8, -2, 13, 3)])
    with pytest.raises(LayoutRuleError, match="Activ"):
        latchup([("Metal1", 0, 0, 5, 1)])


# Wide-line spacing

@pytest.mark.parametrize("gap, violations", [(0.21, 1), (0.23, 0)])
def test_metal1_wide_line_space(gap, violations):
    result = wide_space("metal1_wide_space", pair("Metal1", 0.31, gap, 1.1))
    print(f"metal1: 0.31 um line, {gap} um gap, 1.1 um run -> {result.line()}")
    assert result.violations == violations
    assert result.worst_um == pytest.approx(gap, abs=0.0005)


@pytest.mark.parametrize("run", [0.9, 1.0])
def test_metal1_short_run_is_not_a_wide_rule_case(run):
    result = wide_space("metal1_wide_space", pair("Metal1", 0.31, 0.21, run))
    print(f"metal1: 0.21 um gap over {run} um -> {result.line()}")
    assert result.violations == 0
    assert result.worst_um is None
    assert "no space below 0.440 um" in result.line()


@pytest.mark.parametrize("width", [0.29, 0.30])
def test_metal1_line_not_wider_than_0p3_is_not_wide(width):
    result = wide_space("metal1_wide_space", pair("Metal1", width, 0.19, 1.1))
    print(f"metal1: {width} um line -> {result.line()}")
    assert result.worst_um is None
    assert "no Metal1 line wider than 0.3 um" in result.line()


def test_run_counts_only_beside_the_wide_part():
    # 0.5 um of a long line is wide, the neighbour runs along all of it
    boxes = [("Metal1", 0, 0, 3, 0.16), ("Metal1", 0, 0, 0.5, 0.31), ("Metal1", 0, 0.52, 3, 0.72)]
    result = wide_space("metal1_wide_space", boxes)
    assert result.worst_um is None
    result = wide_space("metal1_wide_space", boxes + [("Metal1", 0.5, 0, 1.7, 0.31)])
    assert result.violations == 1
    assert result.worst_um == pytest.approx(0.21, abs=0.0005)


@pytest.mark.parametrize("gap, violations", [(0.21, 1), (0.23, 0)])
def test_two_wide_lines_count_one_gap(gap, violations):
    result = wide_space("metal1_wide_space", pair("Metal1", 0.31, gap, 1.1, neighbour=0.5))
    assert result.violations == violations
    assert result.worst_um == pytest.approx(gap, abs=0.0005)


@pytest.mark.parametrize("swap", [False, True])
def test_smallest_space_is_the_smaller_of_two_gaps(swap):
    gaps = (0.25, 0.21) if swap else (0.21, 0.25)
    boxes = pair("Metal1", 0.31, gaps[0], 1.1) + pair("Metal1", 0.31, gaps[1], 1.1, y=5.0)
    result = wide_space("metal1_wide_space", boxes)
    print(f"metal1: gaps {gaps} -> {result.line()}")
    assert result.violations == 1
    assert result.worst_um == pytest.approx(0.21, abs=0.0005)
    assert result.markers[0][1] == pytest.approx(0.415 if not swap else 5.415, abs=0.001)


@pytest.mark.parametrize("number", [2, 3, 4, 5])
@pytest.mark.parametrize("gap, violations", [(0.23, 1), (0.25, 0)])
def test_upper_metal_wide_line_space(number, gap, violations):
    layer = f"Metal{number}"
    result = wide_space(f"metal{number}_wide_space", pair(layer, 0.40, gap, 1.1))
    print(f"metal{number}: 0.40 um line, {gap} um gap -> {result.line()}")
    assert result.violations == violations
    assert result.worst_um == pytest.approx(gap, abs=0.0005)
    assert wide_space(f"metal{number}_wide_space", pair(layer, 0.39, gap, 1.1)).worst_um is None


@pytest.mark.parametrize("number", [1, 3])
@pytest.mark.parametrize("gap, violations", [(0.59, 1), (0.61, 0)])
def test_10um_line_space(number, gap, violations):
    boxes = pair(f"Metal{number}", 10.1, gap, 10.5, neighbour=1.0)
    result = wide_space(f"metal{number}_10um_space", boxes)
    print(f"metal{number}: 10.1 um line, {gap} um gap, 10.5 um run -> {result.line()}")
    assert result.violations == violations
    assert result.worst_um == pytest.approx(gap, abs=0.0005)
    assert wide_space(f"metal{number}_10um_space", pair(f"Metal{number}", 10.1, gap, 9.9)).worst_um is None


@pytest.mark.parametrize("gap, violations", [(4.9, 1), (5.1, 0)])
def test_topmetal2_wide_line_space(gap, violations):
    result = wide_space("topmetal2_wide_space", pair("TopMetal2", 5.1, gap, 51, neighbour=3.0))
    print(f"topmetal2: 5.1 um line, {gap} um gap, 51 um run -> {result.line()}")
    assert result.violations == violations
    assert result.worst_um == pytest.approx(gap, abs=0.0005)
    assert wide_space("topmetal2_wide_space", pair("TopMetal2", 5.1, gap, 49, neighbour=3.0)).worst_um is None


def test_absent_metal_layer_is_stated():
    result = wide_space("metal4_wide_space", pair("Metal1", 0.31, 0.21, 1.1))
    assert result.worst_um is None
    assert result.line() == "metal4_wide_space: no Metal4 (50/0) shapes"


# Script

def test_script_passes_a_clean_layout(tmp_path):
    path = tmp_path / "clean.gds"
    draw(tie(0, 0) + [("Activ", 2, 0, 13, 1)] + pair("Metal1", 0.31, 0.23, 1.1), path)
    completed = run_script(path)
    assert completed.returncode == 0
    assert "lu_b: violations = 0, worst distance = 12.00" in completed.stdout
    assert "metal1_wide_space: violations = 0, smallest space = 0.230 um" in completed.stdout


def test_script_fails_a_violation(tmp_path):
    path = tmp_path / "close.gds"
    draw(tie(0, 0) + [("Activ", 2, 0, 13, 1)] + pair("Metal2", 0.40, 0.23, 1.1), path)
    completed = run_script(path)
    assert completed.returncode == 1
    assert "metal2_wide_space: violations = 1, smallest space = 0.230 um" in completed.stdout


def test_script_fails_nplus_without_tie_layer(tmp_path):
    path = tmp_path / "notie.gds"
    draw([("Activ", 0, 0, 5, 1)] + pair("Metal1", 0.31, 0.23, 1.1), path)
    completed = run_script(path)
    assert completed.returncode != 0
    assert "lu_b: cannot run" in completed.stdout
    assert "lu_b: violations = 0" not in completed.stdout


def test_script_fails_missing_and_garbled_files(tmp_path):
    assert run_script(tmp_path / "absent.gds").returncode != 0
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(bytes(range(256)) * 8)
    completed = run_script(garbled)
    assert completed.returncode != 0
    assert "pass" not in completed.stdout

    # cut a good file short
    whole = tmp_path / "whole.gds"
    draw(tie(0, 0) + [("Activ", 2, 0, 13, 1)], whole)
    truncated = tmp_path / "truncated.gds"
    truncated.write_bytes(whole.read_bytes()[:200])
    completed = run_script(truncated)
    assert completed.returncode != 0
    assert "cannot read" in completed.stdout


def test_script_needs_one_top_cell(tmp_path):
    path = tmp_path / "two.gds"
    layout, _ = draw(tie(0, 0) + [("Activ", 2, 0, 13, 1)])
    layout.create_cell("OTHER")
    layout.write(str(path))
    assert run_script(path).returncode != 0
    assert run_script(path, "TOP").returncode == 0
    assert run_script(path, "nokit").returncode != 0

    empty = tmp_path / "empty.gds"
    db.Layout().write(str(empty))
    assert run_script(empty).returncode != 0
