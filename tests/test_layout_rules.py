# Substrate-tie reach tests

import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "layout_rules.py"
LU_B_LIMIT_UM = 20.0

ACTIV = (1, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)


def write_cell(folder, name, shapes):
    """A GDS file holding one top cell, from (layer, x0, y0, x1, y1) boxes in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for layer, x0, y0, x1, y1 in shapes:
        index = layout.layer(*layer)
        cell.shapes(index).insert(db.DBox(x0, y0, x1, y1))
    path = folder / f"{name}.gds"
    layout.write(str(path))
    return path


def tie(x0, x1, y0=0.0, y1=1.0):
    """An abutted substrate tie (pSD over active, with one contact)."""
    middle = (x0 + x1) / 2
    return [(PSD, x0, y0 - 0.2, x1, y1 + 0.2), (CONT, middle - 0.08, 0.42, middle + 0.08, 0.58)]


def strip(ends):
    """A 40 um active strip, each end named in ends turned into a 0.5 um tie."""
    shapes = [(ACTIV, 0.0, 0.0, 40.0, 1.0)]
    if "left" in ends:
        shapes += tie(0.0, 0.5)
    if "right" in ends:
        shapes += tie(39.5, 40.0)
    return shapes


def run(*paths):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, paths)], capture_output=True, text=True)


def figures(result):
    assert result.returncode == 0, result.stderr
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M)}


def test_strip_tied_at_one_end(tmp_path):
    print("reach: 39.5 um of N+ tied at its left end")
    found = figures(run(write_cell(tmp_path, "one_end", strip(["left"]))))
    assert found["lu_b_reach_one_end_um"] == pytest.approx(39.5, abs=0.05)
    assert found["lu_b_reach_um"] > LU_B_LIMIT_UM
    assert found["cpu_s"] >= 0


def test_strip_tied_at_both_ends(tmp_path):
    print("reach: the same strip tied at both ends")
    found = figures(run(write_cell(tmp_path, "both_ends", strip(["left", "right"]))))
    assert found["lu_b_reach_both_ends_um"] == pytest.approx(19.5, abs=0.05)
    assert found["lu_b_reach_um"] <= LU_B_LIMIT_UM


def test_reach_is_round_about_a_tie_corner(tmp_path):
    print("reach: N+ square diagonal to a separate tie")
    shapes = [(ACTIV, 0.0, 0.0, 1.0, 1.0), *tie(0.0, 1.0), (ACTIV, 4.0, 5.0, 5.0, 6.0)]
    found = figures(run(write_cell(tmp_path, "diagonal", shapes)))
    assert found["lu_b_reach_um"] == pytest.approx((4.0 ** 2 + 5.0 ** 2) ** 0.5, abs=0.05)


def test_nplus_in_nwell_is_left_out(tmp_path):
    print("reach: far N+ inside NWell does not count")
    shapes = strip(["left", "right"]) + [(ACTIV, 100.0, 0.0, 101.0, 1.0), (NWELL, 99.0, -1.0, 102.0, 2.0)]
    found = figures(run(write_cell(tmp_path, "well_tap", shapes)))
    assert found["lu_b_reach_um"] == pytest.approx(19.5, abs=0.05)


@pytest.mark.parametrize("order", [("far", "near"), ("near", "far")])
def test_worst_cell_is_picked_in_either_order(tmp_path, order):
    print(f"worst: cells in the order {order}")
    cells = {
        "far": write_cell(tmp_path, "far", strip(["left"])),
        "near": write_cell(tmp_path, "near", strip(["left", "right"])),
    }
    found = figures(run(*(cells[name] for name in order)))
    assert found["lu_b_reach_far_um"] == pytest.approx(39.5, abs=0.05)
    assert found["lu_b_reach_near_um"] == pytest.approx(19.5, abs=0.05)
    assert found["lu_b_reach_um"] == pytest.approx(39.5, abs=0.05)


def failure(result):
    assert result.returncode != 0
    assert "layout_rules: failed:" in result.stderr
    assert "lu_b_reach_um" not in result.stdout
    return result.stderr


def test_missing_file_fails(tmp_path):
    print("failure: a missing file")
    assert "missing" in failure(run(tmp_path / "absent.gds"))


def test_text_file_fails(tmp_path):
    print("failure: a text file named .gds")
    path = tmp_path / "text.gds"
    path.write_text("not a layout\n")
    assert "not a GDS" in failure(run(path))


def test_truncated_gds_fails(tmp_path):
    print("failure: a GDS cut short")
    path = write_cell(tmp_path, "cut", strip(["left"]))
    path.write_bytes(path.read_bytes()[:120])
    assert "cannot be read" in failure(run(path))


def test_wrong_top_cell_fails(tmp_path):
    print("failure: a GDS whose top cell is named otherwise")
    path = write_cell(tmp_path, "other", strip(["left"]))
    renamed = path.rename(tmp_path / "expected.gds")
    assert "no top cell expected" in failure(run(renamed))


def test_cell_without_ties_fails(tmp_path):
    print("failure: N+ with no substrate tie")
    assert "no substrate tie" in failure(run(write_cell(tmp_path, "untied", strip([]))))


def test_tie_without_contact_fails(tmp_path):
    print("failure: a P+ tie that carries no contact")
    shapes = [shape for shape in strip(["left"]) if shape[0] != CONT]
    assert "no substrate tie" in failure(run(write_cell(tmp_path, "open_tie", shapes)))


def test_one_bad_file_fails_the_run(tmp_path):
    print("failure: a good cell followed by a missing one")
    good = write_cell(tmp_path, "good", strip(["left", "right"]))
    failure(run(good, tmp_path / "absent.gds"))


def test_no_file_fails():
    print("failure: no file given")
    failure(run())


METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
TOPMETAL2 = (134, 0)


def pair(layer, first, second, space, run, x=0.0):
    """Two lines of the given widths, space apart, side by side over run um, with a tied strip of N+ for the reach."""
    return [(layer, x, 0.0, x + run, first), (layer, x, first + space, x + run, first + space + second)]


def gaps(tmp_path, name, shapes):
    return figures(run(write_cell(tmp_path, name, shapes + strip(["left", "right"]))))["wide_metal_gaps"]


def test_two_wide_metal2_lines_too_close(tmp_path):
    print("wide metal: two 0.5 um Metal2 lines 0.22 um apart over 10 um, and the same at 0.24 um")
    assert gaps(tmp_path, "wide_close", pair(METAL2, 0.5, 0.5, 0.22, 10.0, x=50)) == 1
    assert gaps(tmp_path, "wide_apart", pair(METAL2, 0.5, 0.5, 0.24, 10.0, x=50)) == 0


def test_wide_beside_narrow_in_both_orders(tmp_path):
    print("wide metal: a 2 um and a 0.3 um Metal3 line 0.22 um apart, either one below")
    assert gaps(tmp_path, "wide_below", pair(METAL3, 2.0, 0.3, 0.22, 10.0, x=50)) == 1
    assert gaps(tmp_path, "wide_above", pair(METAL3, 0.3, 2.0, 0.22, 10.0, x=50)) == 1


def test_narrow_lines_and_short_runs_pass(tmp_path):
    print("wide metal: two 0.3 um Metal2 lines at 0.22 um, and two wide ones side by side over only 0.9 um")
    assert gaps(tmp_path, "narrow", pair(METAL2, 0.3, 0.3, 0.22, 10.0, x=50)) == 0
    assert gaps(tmp_path, "short", pair(METAL2, 0.5, 0.5, 0.22, 0.9, x=50)) == 0


def test_metal1_and_the_larger_rules(tmp_path):
    print("wide metal: Metal1 at 0.21 um, 11 um Metal2 at 0.5 um, TopMetal2 at 4.9 um over 51 and 49 um")
    assert gaps(tmp_path, "metal1", pair(METAL1, 0.35, 0.35, 0.21, 5.0, x=50)) == 1
    assert gaps(tmp_path, "very_wide", pair(METAL2, 11.0, 11.0, 0.5, 11.0, x=50)) == 1
    assert gaps(tmp_path, "top_long", pair(TOPMETAL2, 6.0, 6.0, 4.9, 51.0, x=50)) == 1
    assert gaps(tmp_path, "top_short", pair(TOPMETAL2, 6.0, 6.0, 4.9, 49.0, x=50)) == 0


def test_a_short_wide_part_beside_a_long_gap(tmp_path):
    print("wide metal: a 0.9 um wide tap on a narrow Metal1 line, 0.21 um from a narrow neighbour over 6 um")
    shapes = [(METAL1, 50.0, 0.0, 56.0, 0.16), (METAL1, 50.0, 0.37, 56.0, 0.53), (METAL1, 52.55, 0.37, 53.45, 1.3)]
    assert gaps(tmp_path, "short_tap", shapes) == 0
    longer = [(METAL1, 50.0, 0.0, 56.0, 0.16), (METAL1, 50.0, 0.37, 56.0, 0.53), (METAL1, 52.0, 0.37, 54.0, 1.3)]
    assert gaps(tmp_path, "long_tap", longer) == 1
