"""LU.b and wide-line spacing measured on small generated layouts"""

import os
import random
import re
import subprocess
import sys

import klayout.db as db
import pytest

from conftest import SCRIPTS

SCRIPT = os.path.join(SCRIPTS, "layout_rules.py")

ACTIV, PSD, NSD_BLOCK, NWELL, PWELL_BLOCK, CONT = (1, 0), (14, 0), (7, 21), (31, 0), (46, 21), (6, 0)
METAL1, METAL2, METAL3, TOPMETAL2 = (8, 0), (10, 0), (30, 0), (134, 0)

# a contacted substrate tie with its Metal1, far from everything the cases draw
TIE_FAR = [(ACTIV, (-500, -500, -499, -499)), (PSD, (-500.5, -500.5, -498.5, -498.5)),
           (CONT, (-499.6, -499.6, -499.4, -499.4)), (METAL1, (-499.7, -499.7, -499.3, -499.3))]


def tie(x, y=0.0):
    """A 1 um contacted P+ tie with its lower left corner at (x, y)."""
    return [(ACTIV, (x, y, x + 1, y + 1)), (PSD, (x - 0.5, y - 0.5, x + 1.5, y + 1.5)),
            (CONT, (x + 0.4, y + 0.4, x + 0.6, y + 0.6)), (METAL1, (x + 0.3, y + 0.3, x + 0.7, y + 0.7))]


def write_gds(path, shapes, extra_tops=()):
    """Write boxes (layer, (x1, y1, x2, y2) in um) into top cell TOP, plus other top cells."""
    layout = db.Layout()
    layout.dbu = 0.001
    for name, cell_shapes in (("TOP", shapes),) + tuple(extra_tops):
        cell = layout.create_cell(name)
        for layer, box in cell_shapes:
            cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    layout.write(str(path))
    return str(path)


def run(path, *options):
    result = subprocess.run([sys.executable, SCRIPT, str(path), *options],
                            capture_output=True, text=True, timeout=120)
    figures = {}
    for line in result.stdout.splitlines():
        match = re.fullmatch(r"(\w+) = (-?\d+)", line.strip())
        if match:
            figures[match.group(1)] = int(match.group(2))
    return result, figures


def measure(tmp_path, shapes, *options):
    result, figures = run(write_gds(tmp_path / "case.gds", shapes), *options)
    assert result.returncode == 0, result.stderr
    assert "tie_distance_violations" in figures and "wide_space_violations" in figures, result.stdout
    return figures


def mirrored(shapes):
    """The same layout seen in a mirror about x = 0."""
    return [(layer, (-x2, y1, -x1, y2)) for layer, (x1, y1, x2, y2) in shapes]


# ---------------------------------------------------------------- LU.b


def n_plus(x1, x2, y1=0.0, y2=1.0):
    return [(ACTIV, (x1, y1, x2, y2))]


@pytest.mark.parametrize("mirror", [False, True])
@pytest.mark.parametrize("far_edge, expected", [(19.0, 0), (21.0, 1)])
def test_n_plus_distance_to_tie(tmp_path, far_edge, expected, mirror):
    # tie from x = 0 to 1, N+ ending far_edge beyond its edge
    shapes = tie(0.0) + n_plus(1 + far_edge - 2, 1 + far_edge)
    figures = measure(tmp_path, mirrored(shapes) if mirror else shapes)
    assert figures["tie_distance_violations"] == expected


def test_every_part_of_the_n_plus_area_counts(tmp_path):
    # its near edge is 17 um from the tie, its far edge 21 um
    figures = measure(tmp_path, tie(0.0) + n_plus(18.0, 22.0))
    assert figures["tie_distance_violations"] == 1


@pytest.mark.parametrize("offset, expected", [(13.0, 0), (14.0, 1)])
def test_distance_is_euclidean(tmp_path, offset, expected):
    # a 1 um N+ square off the tie's corner: its far corner is sqrt(2) * (offset + 1) away,
    # 19.8 um or 21.2 um, where a square reach would pass both
    shapes = tie(0.0) + n_plus(1 + offset, 2 + offset, 1 + offset, 2 + offset)
    assert measure(tmp_path, shapes)["tie_distance_violations"] == expected


@pytest.mark.parametrize("well", [NWELL, PWELL_BLOCK])
def test_n_plus_in_a_well_is_not_counted(tmp_path, well):
    shapes = tie(0.0) + n_plus(20.0, 22.0) + [(well, (19.0, -1.0, 23.0, 2.0))]
    assert measure(tmp_path, shapes)["tie_distance_violations"] == 0


def test_n_plus_partly_in_a_well(tmp_path):
    # the part beyond 20 um lies in NWell, the rest is within reach
    shapes = tie(0.0) + n_plus(15.0, 25.0) + [(NWELL, (20.5, -1.0, 30.0, 2.0))]
    assert measure(tmp_path, shapes)["tie_distance_violations"] == 0


def test_p_plus_and_blocked_activ_are_not_n_plus(tmp_path):
    shapes = (tie(0.0) + n_plus(30.0, 32.0) + [(PSD, (29.5, -0.5, 32.5, 1.5))]
              + n_plus(40.0, 42.0) + [(NSD_BLOCK, (39.5, -0.5, 42.5, 1.5))])
    assert measure(tmp_path, shapes)["tie_distance_violations"] == 0


def test_tie_needs_a_contact(tmp_path):
    uncontacted = [(layer, box) for layer, box in tie(0.0) if layer != CONT]
    shapes = uncontacted + n_plus(5.0, 6.0) + TIE_FAR
    assert measure(tmp_path, shapes)["tie_distance_violations"] == 1


def test_tie_in_an_nwell_is_no_tie(tmp_path):
    shapes = tie(0.0) + [(NWELL, (-2.0, -2.0, 3.0, 3.0))] + n_plus(5.0, 6.0) + TIE_FAR
    assert measure(tmp_path, shapes)["tie_distance_violations"] == 1


def test_n_plus_without_any_tie(tmp_path):
    shapes = n_plus(0.0, 1.0) + [(METAL1, (0.0, 0.0, 1.0, 1.0))]
    assert measure(tmp_path, shapes)["tie_distance_violations"] == 1


def test_no_n_plus_is_zero_violations(tmp_path):
    assert measure(tmp_path, tie(0.0))["tie_distance_violations"] == 0


@pytest.mark.parametrize("mirror", [False, True])
def test_counts_failing_areas(tmp_path, mirror):
    # one N+ area 21 um left of the tie, one 19 um right of it; then both failing
    one = tie(0.0) + n_plus(-22.0, -20.0) + n_plus(18.0, 20.0)
    both = tie(0.0) + n_plus(-22.0, -20.0) + n_plus(20.0, 22.0, 5.0, 6.0) + n_plus(50.0, 51.0)
    assert measure(tmp_path, mirrored(one) if mirror else one)["tie_distance_violations"] == 1
    assert measure(tmp_path, mirrored(both) if mirror else both)["tie_distance_violations"] == 3


# ------------------------------------------------------- wide-line spacing


def pair(layer, wide, narrow, gap, run, wide_length=None, wide_on_left=True):
    """A wide line and a narrow neighbour beside it over the run."""
    length = wide_length if wide_length is not None else run + 4.0
    if wide_on_left:
        return [(layer, (0.0, 0.0, wide, length)), (layer, (wide + gap, 2.0, wide + gap + narrow, 2.0 + run))]
    return [(layer, (0.0, 2.0, narrow, 2.0 + run)), (layer, (narrow + gap, 0.0, narrow + gap + wide, length))]


def wide_space(tmp_path, shapes, layer_name="metal1"):
    figures = measure(tmp_path, TIE_FAR + shapes)
    assert figures["tie_distance_violations"] == 0
    assert figures[f"wide_space_{layer_name}"] == figures["wide_space_violations"]
    return figures["wide_space_violations"]


@pytest.mark.parametrize("wide_on_left", [True, False])
@pytest.mark.parametrize("gap, expected", [(0.23, 0), (0.21, 1)])
def test_metal1_wide_line(tmp_path, gap, expected, wide_on_left):
    assert wide_space(tmp_path, pair(METAL1, 0.4, 0.2, gap, 2.0, wide_on_left=wide_on_left)) == expected


@pytest.mark.parametrize("wide_on_left", [True, False])
def test_metal1_short_run_passes(tmp_path, wide_on_left):
    assert wide_space(tmp_path, pair(METAL1, 0.4, 0.2, 0.21, 0.8, wide_on_left=wide_on_left)) == 0
    # the run must be above 1 um
    assert wide_space(tmp_path, pair(METAL1, 0.4, 0.2, 0.21, 1.0, wide_on_left=wide_on_left)) == 0


def test_metal1_line_of_0_28_um_is_not_wide(tmp_path):
    assert wide_space(tmp_path, pair(METAL1, 0.28, 0.28, 0.21, 5.0)) == 0
    # nor one at the limit itself
    assert wide_space(tmp_path, pair(METAL1, 0.3, 0.2, 0.21, 5.0)) == 0


@pytest.mark.parametrize("wide_on_left", [True, False])
@pytest.mark.parametrize("gap, expected", [(0.25, 0), (0.23, 1)])
def test_metal3_wide_line(tmp_path, gap, expected, wide_on_left):
    shapes = pair(METAL3, 0.4, 0.2, gap, 2.0, wide_on_left=wide_on_left) + [(METAL1, (50, 50, 51, 51))]
    figures = measure(tmp_path, TIE_FAR + shapes)
    assert figures["wide_space_metal3"] == expected
    assert figures["wide_space_metal1"] == 0
    assert figures["wide_space_violations"] == expected


def test_metal3_width_limit_is_0_39_um(tmp_path):
    # wide on Metal1, not on Metal3
    assert wide_space(tmp_path, pair(METAL3, 0.35, 0.2, 0.22, 5.0), "metal3") == 0
    assert wide_space(tmp_path, pair(METAL1, 0.35, 0.2, 0.21, 5.0), "metal1") == 1


@pytest.mark.parametrize("layer, name", [(METAL1, "metal1"), (METAL2, "metal2")])
@pytest.mark.parametrize("wide_on_left", [True, False])
@pytest.mark.parametrize("gap, expected", [(0.5, 1), (0.65, 0)])
def test_wide_and_long_pair(tmp_path, layer, name, gap, expected, wide_on_left):
    shapes = pair(layer, 12.0, 0.5, gap, 12.0, wide_length=16.0, wide_on_left=wide_on_left)
    assert wide_space(tmp_path, shapes, name) == expected


def test_wide_and_long_needs_both(tmp_path):
    # 12 um wide over an 8 um run, 9 um wide over a 12 um run
    assert wide_space(tmp_path, pair(METAL2, 12.0, 0.5, 0.5, 8.0), "metal2") == 0
    assert wide_space(tmp_path, pair(METAL2, 9.0, 0.5, 0.5, 12.0), "metal2") == 0


def test_gap_failing_both_tiers_counts_once(tmp_path):
    assert wide_space(tmp_path, pair(METAL1, 12.0, 0.5, 0.2, 12.0)) == 1


@pytest.mark.parametrize("wide_on_left", [True, False])
@pytest.mark.parametrize("gap, expected", [(4.8, 1), (5.2, 0)])
def test_topmetal2(tmp_path, gap, expected, wide_on_left):
    shapes = pair(TOPMETAL2, 6.0, 6.0, gap, 60.0, wide_on_left=wide_on_left) + [(METAL1, (50, 50, 51, 51))]
    figures = measure(tmp_path, TIE_FAR + shapes)
    assert figures["wide_space_topmetal2"] == expected
    assert figures["wide_space_violations"] == expected


def test_topmetal2_limits(tmp_path):
    # a 45 um run, a 4.5 um wide line: neither is checked at 4.8 um
    assert wide_space(tmp_path, pair(TOPMETAL2, 6.0, 6.0, 4.8, 45.0), "topmetal2") == 0
    assert wide_space(tmp_path, pair(TOPMETAL2, 4.5, 4.5, 4.8, 60.0), "topmetal2") == 0


def test_counts_each_gap(tmp_path):
    # a wide line with a failing neighbour on each side and a passing one beyond
    shapes = [(METAL1, (0.0, 0.0, 0.4, 5.0)), (METAL1, (0.61, 0.0, 0.81, 5.0)),
              (METAL1, (-0.41, 0.0, -0.21, 5.0)), (METAL1, (1.1, 0.0, 1.3, 5.0))]
    assert wide_space(tmp_path, shapes) == 2
    assert wide_space(tmp_path, mirrored(shapes)) == 2


def test_two_wide_lines_count_once(tmp_path):
    assert wide_space(tmp_path, pair(METAL1, 0.4, 0.4, 0.21, 5.0)) == 1


def test_notch_beside_a_wide_arm(tmp_path):
    # one polygon: a 0.4 um arm and a 0.2 um arm joined at the bottom, 0.21 um apart
    shapes = [(METAL1, (0.0, 0.0, 0.4, 5.0)), (METAL1, (0.4, 0.0, 0.61, 0.2)), (METAL1, (0.61, 0.0, 0.81, 5.0))]
    assert wide_space(tmp_path, shapes) == 1
    assert wide_space(tmp_path, mirrored(shapes)) == 1


@pytest.mark.parametrize("wide_length, expected", [(2.0, 1), (1.001, 1), (1.0, 0), (0.8, 0)])
def test_run_is_beside_the_wide_part(tmp_path, wide_length, expected):
    # a line with a straight left edge, 0.4 um wide for wide_length, 0.2 um after;
    # a long neighbour 0.21 um to its left
    shapes = [(METAL1, (0.0, 0.0, 0.2, 10.0)), (METAL1, (0.2, 4.0, 0.4, 4.0 + wide_length)),
              (METAL1, (-0.41, 0.0, -0.21, 10.0))]
    assert wide_space(tmp_path, shapes) == expected
    assert wide_space(tmp_path, mirrored(shapes)) == expected


def test_narrow_stub_on_a_wide_line_passes(tmp_path):
    shapes = [(METAL1, (0.0, 0.0, 0.4, 5.0)), (METAL1, (0.4, 2.0, 3.0, 2.2)), (METAL1, (0.0, 5.0, 0.2, 10.0))]
    assert wide_space(tmp_path, shapes) == 0


def test_layers_add_up(tmp_path):
    shapes = (pair(METAL1, 0.4, 0.2, 0.21, 2.0) + [(layer, (x + 20, y1, x2 + 20, y2)) for layer, (x, y1, x2, y2)
                                                     in pair(METAL3, 0.4, 0.2, 0.23, 2.0)])
    figures = measure(tmp_path, TIE_FAR + shapes)
    assert (figures["wide_space_metal1"], figures["wide_space_metal3"], figures["wide_space_violations"]) == (1, 1, 2)


def test_hierarchy_is_flattened(tmp_path):
    # a cell with one wide line, placed twice 0.61 um apart, and the tie in its own cell
    layout = db.Layout()
    layout.dbu = 0.001
    top, line, tie_cell = layout.create_cell("TOP"), layout.create_cell("LINE"), layout.create_cell("TIE")
    line.shapes(layout.layer(*METAL1)).insert(db.DBox(0, 0, 0.4, 5))
    for layer, box in TIE_FAR:
        tie_cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    for x in (0.0, 0.61):
        top.insert(db.DCellInstArray(line.cell_index(), db.DTrans(x, 0.0)))
    top.insert(db.DCellInstArray(tie_cell.cell_index(), db.DTrans()))
    path = str(tmp_path / "hier.gds")
    layout.write(path)
    result, figures = run(path)
    assert result.returncode == 0, result.stderr
    assert figures["wide_space_violations"] == 1


# ------------------------------------------------------------------ errors


def assert_error(result, figures):
    assert result.returncode != 0
    assert figures == {}, result.stdout
    assert result.stderr.strip()


def test_two_top_cells_need_top(tmp_path):
    failing = TIE_FAR + pair(METAL1, 0.4, 0.2, 0.21, 2.0)
    passing = TIE_FAR + pair(METAL1, 0.4, 0.2, 0.23, 2.0)
    path = write_gds(tmp_path / "two.gds", failing, extra_tops=(("OTHER", passing),))
    assert_error(*run(path))
    result, figures = run(path, "--top", "OTHER")
    assert result.returncode == 0 and figures["wide_space_violations"] == 0
    result, figures = run(path, "--top", "TOP")
    assert result.returncode == 0 and figures["wide_space_violations"] == 1
    assert_error(*run(path, "--top", "NOSUCH"))


def test_missing_file(tmp_path):
    assert_error(*run(tmp_path / "missing.gds"))


def test_garbled_file(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(random.Random(7).randbytes(4096))
    assert_error(*run(path))


def test_no_activ(tmp_path):
    assert_error(*run(write_gds(tmp_path / "no_activ.gds", pair(METAL1, 0.4, 0.2, 0.21, 2.0) + [(PSD, (0, 0, 1, 1))])))


def test_empty_activ_layer(tmp_path):
    layout = db.Layout()
    cell = layout.create_cell("TOP")
    layout.layer(*ACTIV)
    cell.shapes(layout.layer(*METAL1)).insert(db.DBox(0, 0, 1, 1))
    path = str(tmp_path / "empty_activ.gds")
    layout.write(path)
    assert_error(*run(path))


def test_no_metal(tmp_path):
    assert_error(*run(write_gds(tmp_path / "no_metal.gds", [(layer, box) for layer, box in tie(0.0) if layer != METAL1])))


def test_no_top_cell(tmp_path):
    path = str(tmp_path / "no_cell.gds")
    db.Layout().write(path)
    assert_error(*run(path))
