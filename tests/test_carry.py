# ----------------------------------------------------------------------------
# test_carry.py  carries of the array testbench on ideal capacitors
# ----------------------------------------------------------------------------

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "bench/carry.sp"
ARRAY = ROOT / "tests/cases/carry_array.spice"
PLATES = ["c128", "c64", "c32", "c16", "c8", "c4", "c2", "d1"]
ERRORS = ["e128", "e64", "e32", "e16", "e8", "e4", "e2", "ed1", "ed0"]


def run(tmp_path, array=ARRAY, **errors):
    text = array.read_text()
    for name, value in errors.items():
        text, count = re.subn(rf"\b{name}=\S+", f"{name}={value}", text, count=1)
        assert count == 1, name
    (tmp_path / "array.spice").write_text(text)
    deck = DECK.read_text().replace(".include ../circuit/cap_array.spice",
                                    ".include array.spice\n.param vdd=1.2")
    (tmp_path / "carry.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "carry.sp"], cwd=tmp_path, capture_output=True, text=True)
    figures = {}
    for match in re.finditer(r"^(\w+) = ([-+0-9.eE]+)\s*$", result.stdout, re.MULTILINE):
        figures[match.group(1)] = float(match.group(2))
    return figures, result.returncode


def expected(errors):
    """Carries in LSB from the plate errors, one LSB a 256th of the whole."""
    sizes = [128, 64, 32, 16, 8, 4, 2, 1, 1]
    plates = [size + errors.get(name, 0.0) for size, name in zip(sizes, ERRORS)]
    lsb = sum(plates) / 256
    return {plate: (plates[index] - sum(plates[index + 1:])) / lsb for index, plate in enumerate(PLATES)}


def test_ideal_array_has_no_carry_error(tmp_path):
    figures, status = run(tmp_path)
    assert status == 0
    assert figures["lsb_ff"] == pytest.approx(8.0, rel=1e-4)
    for plate in PLATES:
        assert abs(figures[f"carry_{plate}_lsb"]) < 1e-4
    assert figures["carry_error_lsb"] < 1e-4


def test_heavy_plate_reads_on_its_own_and_the_next_carry(tmp_path):
    # C16 heavy by 0.3 unit: its own carry +0.3, and C32 light against it by 0.3
    figures, _ = run(tmp_path, e16=0.3)
    assert figures["carry_c16_lsb"] == pytest.approx(0.3, abs=0.002)
    assert figures["carry_c32_lsb"] == pytest.approx(-0.3, abs=0.002)
    assert figures["carry_c8_lsb"] == pytest.approx(0.0, abs=0.002)
    assert figures["carry_error_lsb"] == pytest.approx(0.3, abs=0.002)


@pytest.mark.parametrize("errors", [dict(e32=0.15, e4=-0.25, ed0=0.1),
                                    dict(e32=-0.25, e4=0.15, ed0=-0.1, e128=-0.4, e64=0.2)])
def test_carries_follow_the_plates_in_both_orders(tmp_path, errors):
    figures, _ = run(tmp_path, **errors)
    want = expected(errors)
    for plate in PLATES:
        assert figures[f"carry_{plate}_lsb"] == pytest.approx(want[plate], abs=0.002)
    worst = max(abs(want[plate]) for plate in ("c32", "c16", "c8", "c4", "c2", "d1"))
    assert figures["carry_error_lsb"] == pytest.approx(worst, abs=0.002)


def test_trimmed_plates_stay_out_of_the_row(tmp_path):
    figures, _ = run(tmp_path, e128=0.8, e64=-0.6)
    assert figures["carry_c128_lsb"] == pytest.approx(expected(dict(e128=0.8, e64=-0.6))["c128"], abs=0.002)
    assert figures["carry_error_lsb"] < 1e-3


def test_array_that_does_not_fit_the_deck_gives_no_figure(tmp_path):
    broken = tmp_path / "broken.spice"
    broken.write_text(ARRAY.read_text().replace(" VDD VSS\n", " VSS\n", 1))
    figures, status = run(tmp_path, array=broken)
    assert status != 0
    assert "carry_error_lsb" not in figures
