# ----------------------------------------------------------------------------
# test_blocks.py  parsing of the model's block simulations
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import blocks  # noqa: E402

CASES = ROOT / "tests/cases"


# ----------------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------------

def test_records_known_answer():
    records = blocks.read_records((CASES / "blocks_records.log").read_text())
    assert blocks.value(records, "merged0_p_b128") == pytest.approx(1.01019e-12)
    assert blocks.value(records, "offset_0") == pytest.approx(-19.53125e-6)
    assert len(records) == 3


def test_garbled_record_raises():
    with pytest.raises(blocks.BlockError):
        blocks.read_records((CASES / "blocks_records_garbled.log").read_text())


def test_missing_record_raises():
    records = blocks.read_records((CASES / "blocks_records.log").read_text())
    with pytest.raises(blocks.BlockError):
        blocks.value(records, "offset_1")


def test_nan_and_repeated_records_raise():
    with pytest.raises(blocks.BlockError):
        blocks.read_records("rec_noise = nan\n")
    with pytest.raises(blocks.BlockError):
        blocks.read_records("rec_a = 1\nrec_a = 2\n")


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def test_noise_known_answer_and_missing():
    assert blocks.noise_figure("input_noise_uv   = 293.5\n") == pytest.approx(293.5e-6)
    with pytest.raises(blocks.BlockError):
        blocks.noise_figure((CASES / "blocks_noise_missing.log").read_text())


def test_offset_window_must_bracket():
    records = {"rec_window_high_0": 1.2, "rec_window_low_0": -1.2,
               "rec_window_high_1": 1.2, "rec_window_low_1": 1.2,
               "rec_offset_0": 1e-4, "rec_offset_1": 2e-4}
    with pytest.raises(blocks.BlockError):
        blocks.offset_figures(records)
    records["rec_window_low_1"] = -1.2
    assert blocks.offset_figures(records) == pytest.approx([1e-4, 2e-4])


def test_walk_charge_of_linear_capacitor():
    # A 10 fF capacitor with 1 nA of DC leakage along a walk of the source
    grid = np.array([0.0, 0.1, 0.2])
    time = np.linspace(0, 30e-9, 3001)
    voltage = np.interp(time, [0, 10e-9, 11e-9, 20e-9, 21e-9, 30e-9], [0, 0, 0.1, 0.1, 0.2, 0.2])
    current = 10e-15 * np.gradient(voltage, time) + 1e-9
    leak = np.full((3, 3), 1e-9)
    stored = blocks.cumulative(time, current - blocks.bilinear(leak, grid, voltage, voltage))
    assert stored[-1] == pytest.approx(10e-15 * 0.2, rel=1e-3)


def test_short_wrdata_file_raises(tmp_path):
    path = tmp_path / "walk.txt"
    path.write_text("0.0 0.5 0.5 1e-9 1e-9\n")
    with pytest.raises(blocks.BlockError):
        blocks.read_columns(path, 5)
    path.write_text("0.0 0.5 0.5\n1e-9 0.5 oops\n")
    with pytest.raises(blocks.BlockError):
        blocks.read_columns(path, 3)


def test_settle_rejects_a_move_that_did_not_happen():
    records = {}
    for step in range(blocks.RESIDUE_STEPS):
        records.update({f"rec_before_{step}": 0.26, f"rec_edge_{step}": 0.26,
                        f"rec_settled_{step}": 0.26})
    with pytest.raises(blocks.BlockError):
        blocks.settle_figures(records)


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def test_committed_grid_includes_are_current(tmp_path):
    blocks.write_includes(tmp_path)
    for name in ("charge_walk.inc", "switch_steps.inc", "merge_steps.inc"):
        assert (tmp_path / name).read_text() == (blocks.DECKS_FOLDER / name).read_text(), name


def test_decks_hold_the_settings_that_the_parsing_assumes():
    offset = (blocks.DECKS_FOLDER / "offset.sp").read_text()
    assert f"let span = {blocks.OFFSET_SPAN:g}" in offset
    assert "foreach level " + " ".join(f"{level:g}" for level in blocks.OFFSET_LEVELS) in offset
    weights = (blocks.DECKS_FOLDER / "weights.sp").read_text()
    assert "foreach code " + " ".join(str(code) for code in blocks.TRIM_CODES) in weights


def test_every_deck_has_a_title_and_includes_its_setup():
    for name in blocks.DECKS:
        lines = blocks.deck_source(name).splitlines()
        assert lines[0].startswith("escmerge "), name
        assert ".include setup.inc" in lines, name
        assert not any(line.lower().startswith(".include ../circuit") for line in lines), name


def test_settle_residue_is_positive_for_a_lag_and_negative_for_an_overshoot():
    records = {}
    for step in range(blocks.RESIDUE_STEPS):
        move = 0.1 if step % 2 else -0.1
        late = 1e-3 if step == 0 else -1e-3
        records.update({f"rec_before_{step}": 0.0, f"rec_settled_{step}": move,
                        f"rec_edge_{step}": move - late * move})
    residue = blocks.settle_figures(records)
    assert residue[0] == pytest.approx(1e-3)
    assert residue[1:] == pytest.approx(np.full(blocks.RESIDUE_STEPS - 1, -1e-3))
