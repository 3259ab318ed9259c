"""LU.b and wide-metal spacing script on small drawn layouts."""
import random
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "rules.py"

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
TOPMETAL2 = (134, 0)

# A tie 2 um square at the origin, and a metal line that keeps the wide-metal part runnable
TIE = [(ACTIV, (0, 0, 2, 2)), (PSD, (-0.1, -0.1, 2.1, 2.1))]
SPARE_METAL = [(METAL1, (-50, -50, -49.8, -40))]


def draw(path, shapes, top="top", child_shapes=()):
    """Write boxes in um as (layer, (left, bottom, right, top)), some of them in a child cell."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    for target, items in ((cell, shapes), (None, child_shapes)):
        if not items:
            continue
        if target is None:
            target = layout.create_cell("child")
            cell.insert(db.CellInstArray(target.cell_index(), db.Trans()))
        for (layer, datatype), box in items:
            index = layout.layer(layer, datatype)
            target.shapes(index).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def run(path, top="top", *options):
    result = subprocess.run([sys.executable, str(SCRIPT), str(path), top, *options],
                            capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return result, figures


def check(path, top="top"):
    result, figures = run(path, top)
    print(result.stderr, end="")
    assert result.returncode == 0, result.stderr
    return figures, result.stderr


# LU.b


@pytest.mark.parametrize("far_edge, violations", [(19.9, 0), (20.1, 1)])
def test_lu_b_limit(tmp_path, far_edge, violations):
    # N+ 1 um wide to the right of the tie, its far edge at the given distance from the tie's edge
    nplus = (ACTIV, (2 + far_edge - 1, 0, 2 + far_edge, 2))
    figures, _ = check(draw(tmp_path / "lu.gds", TIE + [nplus] + SPARE_METAL))
    assert figures["lu_b_violations"] == violations
    assert figures["lu_b_worst_distance"] == pytest.approx(far_edge, abs=0.01)


def test_lu_b_strip_running_away(tmp_path):
    # A strip that starts 0.5 um from the tie and ends 30.5 um away
    strip = (ACTIV, (2.5, 0.5, 32.5, 1.5))
    figures, stderr = check(draw(tmp_path / "strip.gds", TIE + [strip] + SPARE_METAL))
    assert figures["lu_b_violations"] == 1
    assert figures["lu_b_worst_distance"] == pytest.approx(30.5, abs=0.01)

    # Report the far part, from 22 um to the strip's end at 32.5 um
    assert re.search(r"LU\.b: .*spans \(22\.0\d\d, 0\.500\) to \(32\.500, 1\.500\) um", stderr)


def test_lu_b_counts_areas_not_pieces(tmp_path):
    # One U-shaped N+ area with both arms running 30 um away is one violation
    u_shape = [(ACTIV, (2.5, 0, 10.5, 1)), (ACTIV, (2.5, 0, 3.5, 30)), (ACTIV, (9.5, 0, 10.5, 30))]
    figures, stderr = check(draw(tmp_path / "u.gds", TIE + u_shape + SPARE_METAL))
    assert figures["lu_b_violations"] == 1
    assert len(re.findall(r"^LU\.b: ", stderr, re.MULTILINE)) == 1


@pytest.mark.parametrize("offset, violations", [(14.0, 0), (14.2, 1)])
def test_lu_b_diagonal_is_euclidean(tmp_path, offset, violations):
    # A corner at (offset, offset) from the tie's corner is 19.80 or 20.08 um away
    nplus = (ACTIV, (2 + offset - 0.5, 2 + offset - 0.5, 2 + offset, 2 + offset))
    figures, _ = check(draw(tmp_path / "diagonal.gds", TIE + [nplus] + SPARE_METAL))
    assert figures["lu_b_violations"] == violations
    assert figures["lu_b_worst_distance"] == pytest.approx(offset * 2 ** 0.5, abs=0.01)


def test_lu_b_layers(tmp_path):
    # N+ in an NWell is not checked, and P+ in an NWell is no tie
    shapes = TIE + SPARE_METAL + [
        (NWELL, (30, -5, 60, 10)),
        (ACTIV, (40, 0, 45, 2)),
        (ACTIV, (50, 0, 52, 2)), (PSD, (49.9, -0.1, 52.1, 2.1)),
        (ACTIV, (63, 0, 64, 2)),
    ]
    figures, _ = check(draw(tmp_path / "wells.gds", shapes))
    assert figures["lu_b_violations"] == 1
    assert figures["lu_b_worst_distance"] == pytest.approx(62, abs=0.01)


def test_lu_b_through_hierarchy(tmp_path):
    nplus = (ACTIV, (22.5, 0, 23.5, 2))
    figures, _ = check(draw(tmp_path / "child.gds", SPARE_METAL + [nplus], child_shapes=TIE))
    assert figures["lu_b_violations"] == 1
    assert figures["lu_b_worst_distance"] == pytest.approx(21.5, abs=0.01)


@pytest.mark.parametrize("order", ["worst first", "worst last"])
def test_lu_b_count_and_worst_in_both_orders(tmp_path, order):
    # Three areas beyond the distance (22, 26 and 31 um) and one inside it (15 um)
    areas = [(ACTIV, (2 + far - 1, 0, 2 + far, 2)) for far in (31, 22, 15, 26)]
    if order == "worst last":
        areas.reverse()
    figures, stderr = check(draw(tmp_path / "several.gds", TIE + SPARE_METAL + areas))
    assert figures["lu_b_violations"] == 3
    assert figures["lu_b_worst_distance"] == pytest.approx(31, abs=0.01)
    assert len(re.findall(r"^LU\.b: ", stderr, re.MULTILINE)) == 3


def test_lu_b_without_ties(tmp_path):
    # Every N+ area is a violation, and no distance is printed
    shapes = SPARE_METAL + [(ACTIV, (0, 0, 1, 1)), (ACTIV, (5, 0, 6, 1))]
    figures, _ = check(draw(tmp_path / "noties.gds", shapes))
    assert figures["lu_b_violations"] == 2
    assert "lu_b_worst_distance" not in figures


# Wide-metal spacing


def lines(layer, width, space, run, other_width=0.2, other_length=None, shift=0):
    """A line of the given width and a second line beside it at the given space."""
    other_length = run if other_length is None else other_length
    return [(layer, (0, 0, width, run)),
            (layer, (width + space, shift, width + space + other_width, shift + other_length))]


def metal_case(tmp_path, shapes, name="metal.gds"):
    return check(draw(tmp_path / name, TIE + shapes))


@pytest.mark.parametrize("space, violations", [(0.23, 1), (0.25, 0)])
def test_metal2_wide_space(tmp_path, space, violations):
    figures, stderr = metal_case(tmp_path, lines(METAL2, 0.4, space, 2))
    assert figures["m2_e_violations"] == violations
    assert figures["wide_metal2_violations"] == violations
    assert figures["wide_metal_violations"] == violations
    if violations:
        assert re.search(r"M2\.e: space 0\.230 um .* at \(0\.400, 0\.000\) to \(0\.630, 2\.000\) um", stderr)


@pytest.mark.parametrize("width, run, other_length, shift", [
    (0.2, 2, None, 0),       # not wide
    (0.39, 2, None, 0),      # exactly 0.39 um is not wider than 0.39 um
    (0.4, 2, 0.9, 0.5),      # a 0.9 um line beside a long wide one
    (0.4, 0.9, 2, -0.5),     # a wide line only 0.9 um long
    (0.4, 2, 2, 1.1),        # lines 2 um long that overlap by 0.9 um
])
def test_metal2_not_wide_or_not_long(tmp_path, width, run, other_length, shift):
    figures, _ = metal_case(tmp_path, lines(METAL2, width, 0.23, run, other_length=other_length, shift=shift))
    assert figures["m2_e_violations"] == 0
    assert figures["wide_metal_violations"] == 0


def test_metal2_run_just_above_1um(tmp_path):
    figures, _ = metal_case(tmp_path, lines(METAL2, 0.4, 0.23, 2, other_length=2, shift=0.9))
    assert figures["m2_e_violations"] == 1


def test_metal2_both_lines_wide(tmp_path):
    # Two wide lines make one violation, not one for each line
    figures, _ = metal_case(tmp_path, lines(METAL2, 0.4, 0.23, 2, other_width=0.4))
    assert figures["m2_e_violations"] == 1
    assert figures["wide_metal2_violations"] == 1


def test_metal2_notch(tmp_path):
    # A U of one polygon with a narrow arm 0.23 um beside a wide one
    shapes = lines(METAL2, 0.4, 0.23, 2) + [(METAL2, (0, 2, 0.83, 2.3))]
    figures, _ = metal_case(tmp_path, shapes)
    assert figures["m2_e_violations"] == 1


@pytest.mark.parametrize("width, space, violations", [(0.31, 0.21, 1), (0.31, 0.23, 0), (0.3, 0.21, 0)])
def test_metal1_wide_space(tmp_path, width, space, violations):
    figures, _ = metal_case(tmp_path, lines(METAL1, width, space, 2))
    assert figures["m1_e_violations"] == violations
    assert figures["wide_metal1_violations"] == violations


@pytest.mark.parametrize("width, space, run, violations", [
    (10.5, 0.5, 12, 1),
    (10.5, 0.7, 12, 0),
    (9.9, 0.5, 12, 0),
    (10.5, 0.5, 9.9, 0),
])
def test_metal3_ten_micron_class(tmp_path, width, space, run, violations):
    figures, _ = metal_case(tmp_path, lines(METAL3, width, space, run))
    assert figures["m3_f_violations"] == violations
    assert figures["m3_e_violations"] == 0
    assert figures["wide_metal3_violations"] == violations


def test_both_classes_count_once(tmp_path):
    figures, _ = metal_case(tmp_path, lines(METAL3, 10.5, 0.23, 12))
    assert figures["m3_e_violations"] == 1
    assert figures["m3_f_violations"] == 1
    assert figures["wide_metal3_violations"] == 1
    assert figures["wide_metal_violations"] == 1


@pytest.mark.parametrize("width, space, run, violations", [
    (5.5, 4.9, 60, 1),
    (5.5, 5.1, 60, 0),
    (5.0, 4.9, 60, 0),
    (5.5, 4.9, 49, 0),
])
def test_topmetal2(tmp_path, width, space, run, violations):
    figures, _ = metal_case(tmp_path, lines(TOPMETAL2, width, space, run, other_width=2))
    assert figures["tm2_br_violations"] == violations
    assert figures["wide_topmetal2_violations"] == violations


@pytest.mark.parametrize("order", ["forward", "reverse"])
def test_metal_counts(tmp_path, order):
    # Metal2 has a wide line with a line on each side and a pair far enough apart, Metal4 two
    # separate pairs, and Metal1 a pair at 0.23 um, which is enough there
    shapes = [
        (METAL2, (0, 0, 0.5, 5)),
        (METAL2, (0.73, 0, 0.93, 5)),
        (METAL2, (-0.43, 0, -0.23, 5)),
        (METAL2, (10, 0, 10.5, 5)),
        (METAL2, (10.75, 0, 10.95, 5)),
        (METAL4, (0, 20, 0.4, 22)),
        (METAL4, (0.63, 20, 0.83, 22)),
        (METAL4, (0, 30, 0.4, 32)),
        (METAL4, (0.6, 30, 0.8, 32)),
        (METAL1, (0, 40, 0.4, 42)),
        (METAL1, (0.63, 40, 0.83, 42)),
    ]
    if order == "reverse":
        shapes.reverse()
    figures, stderr = metal_case(tmp_path, shapes)
    assert figures["m2_e_violations"] == 2
    assert figures["m4_e_violations"] == 2
    assert figures["m1_e_violations"] == 0
    assert figures["wide_metal2_violations"] == 2
    assert figures["wide_metal4_violations"] == 2
    assert figures["wide_metal_violations"] == 4
    assert len(re.findall(r"^M[24]\.e: ", stderr, re.MULTILINE)) == 4


def test_report_file(tmp_path):
    path = draw(tmp_path / "report.gds", TIE + lines(METAL2, 0.4, 0.23, 2) + [(ACTIV, (22.5, 0, 23.5, 2))])
    report = tmp_path / "violations.txt"
    result, _ = run(path, "top", "--report", str(report))
    assert result.returncode == 0, result.stderr
    written = report.read_text().splitlines()
    assert [line.split(":")[0] for line in written] == ["LU.b", "M2.e"]


# Inputs that cannot be checked


def failed(path, top="top"):
    result, _ = run(path, top)
    print(result.stderr, end="")
    return result.returncode != 0 and "error:" in result.stderr


def test_missing_gds(tmp_path):
    assert failed(tmp_path / "missing.gds")


def test_garbled_gds(tmp_path):
    generator = random.Random(7)
    path = tmp_path / "garbled.gds"
    path.write_bytes(bytes(generator.getrandbits(8) for _ in range(4096)))
    assert failed(path)


def test_truncated_gds(tmp_path):
    path = draw(tmp_path / "whole.gds", TIE + SPARE_METAL + [(ACTIV, (5, 0, 6, 2))])
    truncated = tmp_path / "truncated.gds"
    truncated.write_bytes(path.read_bytes()[:-40])
    assert failed(truncated)


def test_wrong_top_cell(tmp_path):
    assert failed(draw(tmp_path / "cell.gds", TIE + SPARE_METAL), top="divtap_core")


def test_empty_layout(tmp_path):
    assert failed(draw(tmp_path / "empty.gds", []))


def test_no_activ(tmp_path):
    result, figures = run(draw(tmp_path / "metal.gds", lines(METAL2, 0.4, 0.23, 2)))
    assert result.returncode != 0
    assert "lu_b_violations" not in figures
    assert figures["m2_e_violations"] == 1


def test_no_metal(tmp_path):
    result, figures = run(draw(tmp_path / "activ.gds", TIE + [(ACTIV, (5, 0, 6, 2))]))
    assert result.returncode != 0
    assert "wide_metal_violations" not in figures
    assert figures["lu_b_violations"] == 0


# Gate on a clean layout


@pytest.mark.parametrize("space, code", [(0.25, 0), (0.23, 3)])
def test_require_clean(tmp_path, space, code):
    path = draw(tmp_path / "gate.gds", TIE + lines(METAL2, 0.4, space, 2))
    result, _ = run(path, "top", "--require-clean")
    print(result.stderr, end="")
    assert result.returncode == code
    assert "wide_metal_violations = " in result.stdout
