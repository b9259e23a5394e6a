# ----------------------------------------------------------------------------
# test_dc_post.py  DC-input linearity figures
# ----------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
import dc_post  # noqa: E402

CASE = ROOT / "tests/cases/dc_codes_ideal.txt"
LSB = 2.0 / 1024
INPUTS = -0.9 + np.arange(8) * 1.8 / 7


def codes_for(gain=1.0, offset=0.0, bits=10):
    lsb = 2.0 / 2**bits
    return np.floor(INPUTS * gain / lsb + offset).astype(int) + 2 ** (bits - 1)


def test_ideal_file():
    inputs, codes = dc_post.read_codes(CASE)
    inl, offset, gain_error = dc_post.linearity(inputs, codes, 10, 1.0)
    assert inl <= 0.5
    assert abs(offset) <= 0.5
    assert abs(gain_error) <= 0.5


def test_gain_error_sign_and_size():
    # A converter whose full scale is 4% short reads 21.3 LSB high at full scale
    _, _, gain_error = dc_post.linearity(INPUTS, codes_for(gain=1 / 0.96), 10, 1.0)
    assert gain_error == pytest.approx(21.3, abs=1.0)
    _, _, gain_error = dc_post.linearity(INPUTS, codes_for(gain=0.96), 10, 1.0)
    assert gain_error == pytest.approx(-20.5, abs=1.0)


def test_offset_sign_and_size():
    _, offset, _ = dc_post.linearity(INPUTS, codes_for(offset=5), 10, 1.0)
    assert offset == pytest.approx(5.0, abs=0.5)
    _, offset, _ = dc_post.linearity(INPUTS, codes_for(offset=-5), 10, 1.0)
    assert offset == pytest.approx(-5.0, abs=0.5)


def test_inl_sees_one_bent_code():
    codes = codes_for()
    codes[3] += 3
    inl, _, _ = dc_post.linearity(INPUTS, codes, 10, 1.0)
    assert 2.0 < inl < 3.0


def test_eight_bit_mode():
    codes = codes_for(bits=8) * 4
    inl, offset, _ = dc_post.linearity(INPUTS, dc_post.to_mode(codes, 8), 8, 1.0)
    assert inl <= 0.5 and abs(offset) <= 0.5
    with pytest.raises(ValueError):
        dc_post.to_mode(codes + 1, 8)


def test_missing_conversion_fails(tmp_path):
    bad = tmp_path / "codes.txt"
    bad.write_text(CASE.read_text() + "missing 8\n")
    with pytest.raises(ValueError):
        dc_post.read_codes(bad)


@pytest.mark.parametrize("text", ["", "0.1 512\n0.2\n", "0.1 512\n0.2 x\n0.3 513\n"])
def test_garbled_file_exits_nonzero(tmp_path, text):
    bad = tmp_path / "codes.txt"
    bad.write_text(text)
    run = subprocess.run([sys.executable, str(ROOT / "bench/dc_post.py"), str(bad), "--vref", "1"])
    assert run.returncode != 0


def test_absent_file_exits_nonzero(tmp_path):
    run = subprocess.run([sys.executable, str(ROOT / "bench/dc_post.py"), str(tmp_path / "none.txt"), "--vref", "1"])
    assert run.returncode != 0


JUMPS = [0, 7, 1, 6, 2, 5, 3, 4]


def test_jump_order_reads_as_the_rising_set():
    inputs, codes = dc_post.read_codes(ROOT / "tests/cases/dc_codes_jumps.txt")
    assert list(inputs) == pytest.approx(list(INPUTS[JUMPS]), abs=1e-6)
    assert dc_post.linearity(inputs, codes, 10, 1.0) == pytest.approx(
        dc_post.linearity(*dc_post.read_codes(CASE), 10, 1.0))


def test_jump_order_keeps_each_code_with_its_input():
    codes = codes_for()
    codes[3] += 3
    inl, _, _ = dc_post.linearity(INPUTS[JUMPS], codes[JUMPS], 10, 1.0)
    assert 2.0 < inl < 3.0
    # codes paired with the rising inputs instead would read far off the line
    inl, _, _ = dc_post.linearity(INPUTS, codes[JUMPS], 10, 1.0)
    assert inl > 100
