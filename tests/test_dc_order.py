# ----------------------------------------------------------------------------
# test_dc_order.py  fine DC-step order errors
# ----------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
import dc_order  # noqa: E402
import dc_post  # noqa: E402

CASES = ROOT / "tests/cases"
SCRIPT = ROOT / "bench/dc_order.py"
INPUTS = np.arange(8) * 1.172e-3


def run(case, through):
    return subprocess.run([sys.executable, str(SCRIPT), str(CASES / case), "--through", str(through)],
                          capture_output=True, text=True)


def test_clean_steps():
    assert dc_order.order_errors(INPUTS, np.array([510, 510, 511, 511, 512, 512, 513, 513])) == 0


def test_skip_counts_once():
    assert dc_order.order_errors(INPUTS, np.array([510, 510, 511, 511, 513, 513, 514, 514])) == 1


def test_fall_back_in_either_place():
    assert dc_order.order_errors(INPUTS, np.array([510, 511, 510, 511, 512, 512, 513, 513])) == 1
    assert dc_order.order_errors(INPUTS, np.array([510, 511, 511, 512, 512, 513, 513, 512])) == 1


def test_two_code_jump_and_fall_both_count():
    assert dc_order.order_errors(INPUTS, np.array([509, 511, 511, 511, 512, 512, 513, 513])) == 1
    assert dc_order.order_errors(INPUTS, np.array([513, 513, 512, 512, 511, 511, 510, 510])) == 3


def test_inputs_must_rise():
    with pytest.raises(ValueError):
        dc_order.order_errors(INPUTS[::-1], np.full(8, 511))


def test_straddle():
    dc_order.check_straddles(np.array([766, 767, 768, 769]), 768)
    with pytest.raises(ValueError):
        dc_order.check_straddles(np.array([768, 769, 770]), 768)
    with pytest.raises(ValueError):
        dc_order.check_straddles(np.array([764, 765, 767]), 768)


def test_skipped_767_file():
    # Codes of a VCM sag at fast_hot: 767 never occurs
    result = run("dc_steps_skip.txt", 768)
    assert result.returncode == 0
    assert "order_errors = 1" in result.stdout


def test_reversed_msb_file():
    # Codes of an inverted MSB decision near mid-scale
    result = run("dc_steps_reversed.txt", 512)
    assert result.returncode == 0
    assert "order_errors = 4" in result.stdout


def test_missing_result_fails():
    result = run("dc_steps_missing.txt", 512)
    assert result.returncode != 0
    assert "order_errors" not in result.stdout


def test_absent_file_fails():
    result = run("no_such_file.txt", 512)
    assert result.returncode != 0


def test_sequence_that_misses_its_transition_fails():
    result = run("dc_steps_skip.txt", 512)
    assert result.returncode != 0
