# ----------------------------------------------------------------------------
# test_layout_rules.py  LU.b and wide-line spacing on drawn cases
# ----------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import check_layout_rules as rules  # noqa: E402

SCRIPT = ROOT / "tools/check_layout_rules.py"


# ============================================================================
# Geometry helpers (um)
# ============================================================================

class Drawing:
    def __init__(self, name="top"):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)

    def box(self, layer, left, bottom, right, top):
        index = self.layout.layer(*layer)
        self.cell.shapes(index).insert(db.DBox(left, bottom, right, top))

    def tie(self, left, bottom, size=2.0, metal=True):
        self.box(rules.ACTIV, left, bottom, left + size, bottom + size)
        self.box(rules.PSD, left - 0.2, bottom - 0.2, left + size + 0.2, bottom + size + 0.2)
        middle = size / 2
        self.box(rules.CONT, left + middle - 0.08, bottom + middle - 0.08,
                 left + middle + 0.08, bottom + middle + 0.08)
        if metal:
            self.box(rules.METAL1, left, bottom, left + size, bottom + size)

    def nplus(self, left, bottom, right, top):
        self.box(rules.ACTIV, left, bottom, right, top)

    def results(self):
        regions, dbu = rules.regions_of(self.layout, self.cell)
        return {result.rule: result for result in rules.check(regions, dbu)}

    def save(self, path):
        self.layout.write(str(path))
        return path


def run_script(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)],
                          capture_output=True, text=True)


# ============================================================================
# LU.b
# ============================================================================

def tie_case(far_edge):
    """Tie from x = 0 to 2 um, N+ area whose far edge lies far_edge um beyond it."""
    drawing = Drawing()
    drawing.tie(0, 0)
    drawing.nplus(2 + far_edge - 1.0, 0.5, 2 + far_edge, 1.5)
    return drawing


def test_nplus_19um_from_tie_passes():
    result = tie_case(19.0).results()["LU.b"]
    assert result.violations == 0
    assert result.worst == pytest.approx(19.0, abs=0.03)


def test_nplus_21um_from_tie_fails():
    result = tie_case(21.0).results()["LU.b"]
    assert result.violations == 1
    assert result.worst == pytest.approx(21.0, abs=0.03)


def test_diagonal_distance_is_euclidean():
    drawing = Drawing()
    drawing.tie(0, 0)
    drawing.nplus(2 + 12.0, 2 + 12.0, 2 + 15.0, 2 + 15.0)
    result = drawing.results()["LU.b"]
    assert result.violations == 1
    assert result.worst == pytest.approx(15.0 * 2 ** 0.5, abs=0.05)


def test_tie_without_metal1_does_not_count():
    drawing = Drawing()
    drawing.tie(0, 0, metal=False)
    drawing.nplus(12.0, 0.5, 13.0, 1.5)
    result = drawing.results()["LU.b"]
    assert result.violations == 1
    assert result.worst == float("inf")


def test_nplus_inside_nwell_is_not_checked():
    drawing = Drawing()
    drawing.tie(0, 0)
    drawing.nplus(40.0, 0.5, 41.0, 1.5)
    drawing.box(rules.NWELL, 39.0, -0.5, 42.0, 2.5)
    assert drawing.results()["LU.b"].violations == 0


@pytest.mark.parametrize("order", [(10.0, 19.5), (19.5, 10.0)])
def test_farthest_area_wins_in_either_order(order):
    drawing = Drawing()
    drawing.tie(0, 0)
    for row, far_edge in enumerate(order):
        bottom = 0.5 if row == 0 else 0.9
        drawing.nplus(2 + far_edge - 0.5, bottom, 2 + far_edge, bottom + 0.3)
    result = drawing.results()["LU.b"]
    assert result.violations == 0
    assert result.worst == pytest.approx(19.5, abs=0.03)


# ============================================================================
# Wide-line spacing
# ============================================================================

def pair_case(layer, wide, narrow, space, run):
    """A wide line and a narrow line beside it over a common run (um)."""
    drawing = Drawing()
    drawing.box(layer, 0, 0, wide, run)
    drawing.box(layer, wide + space, 0, wide + space + narrow, run)
    return drawing


SPACE_CASES = [
    # rule,    layer,            wide, narrow, run,  just above, just below
    ("M1.e",   rules.METAL1,     0.50, 0.20,   5.0,  0.23,       0.21),
    ("M3.e",   rules.METAL3,     0.50, 0.20,   5.0,  0.25,       0.23),
    ("M2.f",   rules.METAL2,    12.00, 0.20,  20.0,  0.61,       0.59),
    ("TM2.bR", rules.TOPMETAL2,  6.00, 2.00,  60.0,  5.10,       4.90),
]


@pytest.mark.parametrize("rule,layer,wide,narrow,run,above,below", SPACE_CASES)
def test_space_just_above_limit_passes(rule, layer, wide, narrow, run, above, below):
    results = pair_case(layer, wide, narrow, above, run).results()
    assert results[rule].violations == 0
    assert results[rule].worst == pytest.approx(above, abs=1e-6)
    assert sum(result.violations for result in results.values()) == 0


@pytest.mark.parametrize("rule,layer,wide,narrow,run,above,below", SPACE_CASES)
def test_space_just_below_limit_fails(rule, layer, wide, narrow, run, above, below):
    results = pair_case(layer, wide, narrow, below, run).results()
    assert results[rule].violations == 1
    assert results[rule].worst == pytest.approx(below, abs=1e-6)


def test_metal1_line_of_0u3_is_not_wide():
    results = pair_case(rules.METAL1, 0.30, 0.20, 0.21, 5.0).results()
    assert results["M1.e"].violations == 0


def test_run_of_1um_is_not_checked():
    results = pair_case(rules.METAL1, 0.50, 0.20, 0.21, 1.0).results()
    assert results["M1.e"].violations == 0


def test_metal2_10um_case_needs_both_width_and_run():
    short_run = pair_case(rules.METAL2, 12.0, 0.2, 0.5, 10.0).results()
    assert short_run["M2.f"].violations == 0
    assert short_run["M2.e"].violations == 0


def test_two_wide_lines_count_once():
    results = pair_case(rules.METAL4, 0.5, 0.5, 0.2, 5.0).results()
    assert results["M4.e"].violations == 1


def test_two_wide_lines_between_basic_and_wide_space_fail():
    results = pair_case(rules.METAL2, 0.5, 0.5, 0.22, 5.0).results()
    assert results["M2.e"].violations == 1
    assert results["M2.e"].worst == pytest.approx(0.22, abs=1e-6)


@pytest.mark.parametrize("spaces", [(0.21, 0.15), (0.15, 0.21)])
def test_closest_space_wins_in_either_order(spaces):
    drawing = Drawing()
    for row, space in enumerate(spaces):
        bottom = row * 20.0
        drawing.box(rules.METAL1, 0, bottom, 0.5, bottom + 5.0)
        drawing.box(rules.METAL1, 0.5 + space, bottom, 0.7 + space, bottom + 5.0)
    result = drawing.results()["M1.e"]
    assert result.violations == 2
    assert result.worst == pytest.approx(0.15, abs=1e-6)


# ============================================================================
# Command line and bad input
# ============================================================================

def test_script_passes_clean_gds(tmp_path):
    path = tie_case(19.0).save(tmp_path / "clean.gds")
    run = run_script(path, "top")
    assert run.returncode == 0, run.stdout + run.stderr
    assert "LU.b" in run.stdout and "TM2.bR" in run.stdout


def test_script_fails_on_violation(tmp_path):
    path = pair_case(rules.METAL1, 0.5, 0.2, 0.21, 5.0).save(tmp_path / "close.gds")
    run = run_script(path, "top")
    assert run.returncode == 1
    assert "M1.e" in run.stdout


def test_missing_file_fails(tmp_path):
    run = run_script(tmp_path / "absent.gds", "top")
    assert run.returncode == 2
    assert "no such GDS file" in run.stderr


def test_missing_cell_fails(tmp_path):
    path = tie_case(19.0).save(tmp_path / "clean.gds")
    run = run_script(path, "cap_array")
    assert run.returncode == 2
    assert "no cell cap_array" in run.stderr


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"not a stream file\n" * 8)
    run = run_script(path, "top")
    assert run.returncode == 2


def test_cell_without_rule_layers_fails(tmp_path):
    drawing = Drawing()
    drawing.box((255, 0), 0, 0, 1, 1)
    path = drawing.save(tmp_path / "other.gds")
    run = run_script(path, "top")
    assert run.returncode == 2
    assert "no shape" in run.stderr
