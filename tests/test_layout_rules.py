import math
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from measure import layout_rules

# Written out from the kit's layer table rather than taken from the module, so that a wrong number there fails
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
          "TopMetal2": (134, 0)}


def write(tmp_path, shapes, tops=("top",)):
    layout = db.Layout()
    layout.dbu = 0.001
    cells = [layout.create_cell(name) for name in tops]
    for layer, box in shapes:
        cells[0].shapes(layout.layer(*layer)).insert(db.DBox(*box))
    path = tmp_path / "case.gds"
    layout.write(str(path))
    return path


def load(tmp_path, shapes):
    return layout_rules.load(write(tmp_path, shapes))


def tie(x1, y1, x2, y2):
    return [(ACTIV, (x1, y1, x2, y2)), (PSD, (x1 - 0.5, y1 - 0.5, x2 + 0.5, y2 + 0.5))]


def nplus(x1, y1, x2, y2):
    return [(ACTIV, (x1, y1, x2, y2))]


def metal(layer, *boxes):
    return [(METALS[layer], box) for box in boxes]


# LU.B

@pytest.mark.parametrize("rows", [(0, 100), (100, 0)])
def test_the_area_21_um_from_its_tie_fails_and_the_one_at_19_um_passes(tmp_path, rows):
    near, far = rows
    shapes = tie(0, near, 1, near + 1) + nplus(10, near, 20, near + 1)
    shapes += tie(0, far, 1, far + 1) + nplus(12, far, 22, far + 1)
    violations, areas, worst = layout_rules.lu_b(*load(tmp_path, shapes))
    assert areas == 2
    assert worst == pytest.approx(21.0, abs=0.01)
    assert len(violations) == 1
    violation = violations[0]
    assert violation.measured == pytest.approx(21.0, abs=0.01)
    assert violation.required == 20.0
    assert 21 < violation.x < 22 and far < violation.y < far + 1


def test_distance_is_euclidean_across_a_diagonal(tmp_path):
    shapes = tie(0, 0, 1, 1) + nplus(15, 15, 16, 16)
    violations, areas, worst = layout_rules.lu_b(*load(tmp_path, shapes))
    assert worst == pytest.approx(15 * math.sqrt(2), abs=0.01)
    assert len(violations) == 1


def test_the_far_part_of_a_partly_covered_area_fails(tmp_path):
    shapes = tie(0, 0, 1, 1) + nplus(5, 0, 30, 1)
    violations, areas, worst = layout_rules.lu_b(*load(tmp_path, shapes))
    assert worst == pytest.approx(29.0, abs=0.01)
    assert len(violations) == 1
    assert 21 < violations[0].x < 30


def test_wells_and_blocks_exempt_an_area_and_a_tap_in_a_well_is_no_tie(tmp_path):
    shapes = tie(0, 0, 1, 1)
    shapes += nplus(50, 0, 51, 1) + [(NWELL, (49, -1, 52, 2))]
    shapes += nplus(50, 20, 51, 21) + [(PWELL_BLOCK, (49, 19, 52, 22))]
    shapes += nplus(50, 40, 51, 41) + [(NSD_BLOCK, (49, 39, 52, 42))]
    shapes += tie(60, 60, 61, 61) + [(NWELL, (58, 58, 63, 63))]
    shapes += nplus(65, 60, 66, 61)
    violations, areas, worst = layout_rules.lu_b(*load(tmp_path, shapes))
    assert areas == 1
    assert worst == pytest.approx(math.hypot(65, 60), abs=0.02)
    assert len(violations) == 1 and violations[0].x > 60


def test_an_area_with_no_tie_at_all_fails(tmp_path):
    violations, areas, worst = layout_rules.lu_b(*load(tmp_path, nplus(0, 0, 1, 1)))
    assert (areas, len(violations), worst) == (1, 1, math.inf)


# WIDE-LINE SPACING

SPACING_CASES = {
    "metal1 at 0.21": (metal("Metal1", (0, 0, 1, 5), (1.21, 0, 2.21, 5)), 2, [("M1.e", 0.21)]),
    "metal1 at 0.23": (metal("Metal1", (0, 0, 1, 5), (1.23, 0, 2.23, 5)), 2, []),
    "metal1 0.35 wide at 0.21": (metal("Metal1", (0, 0, 0.35, 5), (0.56, 0, 0.91, 5)), 2, [("M1.e", 0.21)]),
    "metal3 at 0.23": (metal("Metal3", (0, 0, 1, 5), (1.23, 0, 2.23, 5)), 2, [("M3.e", 0.23)]),
    "metal3 at 0.25": (metal("Metal3", (0, 0, 1, 5), (1.25, 0, 2.25, 5)), 2, []),
    "12 um lines at 0.5": (metal("Metal1", (0, 0, 12, 12), (12.5, 0, 24.5, 12)), 2, [("M1.f", 0.5)]),
    "12 um lines at 0.7": (metal("Metal1", (0, 0, 12, 12), (12.7, 0, 24.7, 12)), 2, []),
    "run of 0.9": (metal("Metal1", (0, 0, 5, 1), (4.1, 1.2, 9.1, 2.2)), 2, []),
    "run of 1.1": (metal("Metal1", (0, 0, 5, 1), (3.9, 1.2, 8.9, 2.2)), 2, [("M1.e", 0.2)]),
    "topmetal2 at 4.9": (metal("TopMetal2", (0, 0, 6, 60), (10.9, 0, 16.9, 60)), 2, [("TM2.bR", 4.9)]),
    "topmetal2 at 5.1": (metal("TopMetal2", (0, 0, 6, 60), (11.1, 0, 17.1, 60)), 2, []),
    "topmetal2 run of 40": (metal("TopMetal2", (0, 0, 6, 40), (10.9, 0, 16.9, 40)), 2, []),
    "narrow metal1 at 0.19": (metal("Metal1", (0, 0, 0.2, 10), (0.39, 0, 0.59, 10)), 0, []),
    "metal2 0.35 wide at 0.22": (metal("Metal2", (0, 0, 0.35, 10), (0.57, 0, 0.92, 10)), 0, []),
    "narrow beside wide on metal4": (metal("Metal4", (0, 0, 1, 5), (1.23, 0, 1.43, 5)), 1, [("M4.e", 0.23)]),
}
for number in (2, 5):
    layer = f"Metal{number}"
    SPACING_CASES[f"{layer.lower()} at 0.23"] = (metal(layer, (0, 0, 1, 5), (1.23, 0, 2.23, 5)), 2,
                                                [(f"M{number}.e", 0.23)])


@pytest.mark.parametrize("name", SPACING_CASES)
def test_wide_line_spacing(tmp_path, name):
    shapes, wide_lines, expected = SPACING_CASES[name]
    violations, lines = layout_rules.wide_spacing(*load(tmp_path, shapes))
    assert sum(lines.values()) == wide_lines
    assert sorted((v.rule, round(v.measured, 3)) for v in violations) == expected
    for violation in violations:
        assert violation.required == {"M1.e": 0.22, "M3.e": 0.24, "M2.e": 0.24, "M4.e": 0.24, "M5.e": 0.24,
                                      "M1.f": 0.6, "TM2.bR": 5.0}[violation.rule]


def test_a_violation_is_placed_between_the_lines(tmp_path):
    shapes = metal("Metal1", (0, 0, 1, 5), (1.21, 0, 2.21, 5))
    violations, lines = layout_rules.wide_spacing(*load(tmp_path, shapes))
    assert violations[0].x == pytest.approx(1.105) and 0 <= violations[0].y <= 5


# COMMAND LINE

def figures(text):
    return {name: float(value) for name, value in (line.split(" = ") for line in text.splitlines())}


def test_the_command_prints_every_figure_even_for_empty_layers(tmp_path, capsys):
    path = write(tmp_path, metal("Metal1", (0, 0, 0.2, 10)))
    assert layout_rules.main([str(path)]) == 0
    found = figures(capsys.readouterr().out)
    assert found["lu_b_areas"] == 0 and found["lu_b_violations"] == 0
    assert found["wide_lines"] == 0 and found["wide_space_violations"] == 0
    assert found["lu_b_worst_distance_um"] == 0


def test_the_command_counts_what_it_finds(tmp_path, capsys):
    shapes = tie(0, 0, 1, 1) + nplus(5, 0, 30, 1) + metal("Metal3", (0, 0, 1, 5), (1.23, 0, 2.23, 5))
    path = write(tmp_path, shapes)
    assert layout_rules.main([str(path), "--cell", "top"]) == 0
    found = figures(capsys.readouterr().out)
    assert found["lu_b_areas"] == 1 and found["lu_b_violations"] == 1
    assert found["lu_b_worst_distance_um"] == pytest.approx(29.0, abs=0.01)
    assert found["wide_lines_metal3"] == 2 and found["wide_lines"] == 2
    assert found["wide_space_violations"] == 1


def test_a_missing_file_fails_from_the_shell(tmp_path):
    result = subprocess.run([sys.executable, "-m", "measure.layout_rules", str(tmp_path / "none.gds")],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert "lu_b_violations" not in result.stdout


def test_a_garbled_or_truncated_file_fails(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"no layout here\n" * 20)
    assert layout_rules.main([str(garbled)]) != 0
    whole = write(tmp_path, metal("Metal1", (0, 0, 1, 5)))
    truncated = tmp_path / "truncated.gds"
    truncated.write_bytes(whole.read_bytes()[:100])
    assert layout_rules.main([str(truncated)]) != 0


def test_a_missing_or_ambiguous_top_cell_fails(tmp_path):
    path = write(tmp_path, metal("Metal1", (0, 0, 1, 5)))
    assert layout_rules.main([str(path), "--cell", "pump_core"]) != 0
    two = write(tmp_path, metal("Metal1", (0, 0, 1, 5)), tops=("first", "second"))
    assert layout_rules.main([str(two)]) != 0
    assert layout_rules.main([str(two), "--cell", "second"]) == 0


def test_the_netlist_must_define_the_layout_cell(tmp_path):
    path = write(tmp_path, metal("Metal1", (0, 0, 1, 5)))
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n.subckt other a b\n.ends other\n.SUBCKT Top VDD VSS\n.ends top\n")
    assert layout_rules.main([str(path), "--netlist", str(netlist)]) == 0
    netlist.write_text("* cells\n.subckt top_buffer a b\n.ends\n")
    assert layout_rules.main([str(path), "--netlist", str(netlist)]) != 0
    assert layout_rules.main([str(path), "--netlist", str(tmp_path / "none.spice")]) != 0
