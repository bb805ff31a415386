import json
import math
from pathlib import Path

import klayout.db as db
import pytest

from measure import layout_rules

CASES = json.loads((Path(__file__).parent / "cases" / "layout_rules.json").read_text())
LAYERS = {
    "Activ": (1, 0), "pSD": (14, 0), "NWell": (31, 0), "Cont": (6, 0),
    "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "TopMetal2": (134, 0),
}


def draw(name, folder, mirror=False):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("case")
    for key, boxes in CASES[name].items():
        if key == "note":
            continue
        if key == "tie":
            # a tie is p+ active under pSD
            key = "Activ"
        index = layout.layer(*LAYERS[key])
        for left, bottom, right, top in boxes:
            if mirror:
                left, right = -right, -left
            cell.shapes(index).insert(db.DBox(min(left, right), min(bottom, top),
                                              max(left, right), max(bottom, top)))
    path = folder / f"{name}{'_mirrored' if mirror else ''}.gds"
    layout.write(str(path))
    return path


def measure(name, folder, mirror=False):
    layout, cell = layout_rules.load(str(draw(name, folder, mirror)))
    return layout_rules.tie_distance(layout, cell), layout_rules.wide_spacing(layout, cell)


def total(spacing):
    return sum(count for count, _ in spacing.values())


def test_clean_case(tmp_path):
    (worst, far), spacing = measure("clean", tmp_path)
    # farthest N+ corner (32, 1) to the tie's (16, 1)
    assert worst == pytest.approx(16.0, abs=0.01)
    assert far == 0
    assert total(spacing) == 0


@pytest.mark.parametrize("mirror", [False, True])
def test_worst_of_two_areas_in_both_orders(tmp_path, mirror):
    (worst, far), _ = measure("clean", tmp_path, mirror)
    assert worst == pytest.approx(16.0, abs=0.01)
    assert far == 0


@pytest.mark.parametrize("mirror", [False, True])
def test_smallest_of_two_gaps_in_both_orders(tmp_path, mirror):
    _, spacing = measure("metal1_two_gaps", tmp_path, mirror)
    assert spacing["Metal1"] == (2, pytest.approx(0.15, abs=0.001))


def test_far_nplus_is_caught(tmp_path):
    (worst, far), _ = measure("far_nplus", tmp_path)
    assert worst == pytest.approx(27.0, abs=0.01)
    assert far == 1


def test_nplus_inside_a_well_is_not_counted(tmp_path):
    (worst, far), _ = measure("nplus_in_well", tmp_path)
    assert worst == pytest.approx(15.0, abs=0.01)
    assert far == 0


def test_tie_needs_a_contact(tmp_path):
    (worst, far), _ = measure("tie_without_contact", tmp_path)
    assert worst == math.inf
    assert far == 1


@pytest.mark.parametrize("name, layer, smallest", [
    ("metal1_close", "Metal1", 0.20),
    ("metal3_close_below", "Metal3", 0.22),
    ("metal2_very_wide", "Metal2", 0.50),
    ("topmetal2_close", "TopMetal2", 4.0),
    ("notch", "Metal1", 0.20),
])
def test_close_wide_lines_are_caught(tmp_path, name, layer, smallest):
    _, spacing = measure(name, tmp_path)
    count, gap = spacing[layer]
    assert count >= 1
    assert gap == pytest.approx(smallest, abs=0.001)
    assert total(spacing) == count


@pytest.mark.parametrize("name", ["metal1_short_run", "metal1_both_narrow",
                                  "metal2_very_wide_clean"])
def test_lines_outside_the_rule_pass(tmp_path, name):
    _, spacing = measure(name, tmp_path)
    assert total(spacing) == 0


def test_command_line_prints_figures(tmp_path, capsys):
    assert layout_rules.main([str(draw("far_nplus", tmp_path))]) == 1
    printed = capsys.readouterr().out
    assert "lu_b_worst_um = 27.000" in printed
    assert "lu_b_violations = 1" in printed
    assert "wide_space_violations = 0" in printed


def test_command_line_passes_a_clean_case(tmp_path, capsys):
    assert layout_rules.main([str(draw("clean", tmp_path))]) == 0
    assert "lu_b_violations = 0" in capsys.readouterr().out


def test_missing_file_fails(tmp_path):
    assert layout_rules.main([str(tmp_path / "absent.gds")]) != 0


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58 not a stream file")
    assert layout_rules.main([str(path)]) != 0


def test_unknown_cell_fails(tmp_path):
    assert layout_rules.main([str(draw("clean", tmp_path)), "--cell", "nokit_cell"]) != 0
