# ----------------------------------------------------------------------------
# test_model.py  converter model against known answers
# ----------------------------------------------------------------------------

import tomllib
from pathlib import Path

import numpy as np
import pytest

from model.converter import Converter
from model.orders import BUILT_CONNECTED, LETTER_CONNECTED, letter_convert, threshold_errors
from model.parameters import Comparator, Drivers, Parameters, Side

CASES = Path(__file__).parent / "cases"


def ideal_side(case, external=0.0):
    unit = case["unit"]
    grid = np.linspace(-0.2, 1.2, 15)
    return Side(
        plates=np.array(case["plates"], dtype=float) * unit,
        trim128=np.array(case["elements"], dtype=float) * unit,
        trim64=np.array(case["elements"], dtype=float) * unit,
        sub_plates=np.array(case["plates"], dtype=float) * unit * np.array([0, 0, 0, 0, 0, 0, 1, 1, 1]),
        split_coupling=0.0, main_node=0.0, sub_node=0.0,
        grid=grid, qx=external * (grid[:, None] - case["vcm"]) + 0 * grid[None, :],
        open_grid=np.array([0.0, 1.0]), open_charge=np.zeros(2),
        ron_grid=np.array([0.0, 1.0]), ron=np.full(2, 2e3),
        leak_input=np.array([0.0, 1.0]), leak_top=np.array([-0.2, 1.2]), leak=np.zeros((2, 2)))


def ideal(external=0.0, offset=0.0):
    case = tomllib.loads((CASES / "model_ideal.toml").read_text())
    return Parameters(
        p=ideal_side(case, external), n=ideal_side(case, external),
        comparator=Comparator(offset_cm=np.array([0.25, 0.55]), offset=np.full(2, offset), noise=0.0),
        drivers=Drivers(residue=np.zeros(9), vcm_leak_ground=np.zeros(9), vcm_leak_vref=np.zeros(9)),
        vref=case["vref"], vcm=case["vcm"], vdd=1.2, temp=case["temp"])


def differential(vdiff):
    return 0.5 + vdiff / 2, 0.5 - vdiff / 2


# Inputs a quarter LSB off every transition, both signs
VDIFF = (np.arange(-512, 512) + 0.25) / 512


# ============================================================================
# Transfer
# ============================================================================

def test_ideal_array_reads_the_ideal_code():
    codes = Converter(ideal()).convert(*differential(VDIFF))
    assert np.array_equal(codes, np.floor((VDIFF + 1) * 512).astype(int))


def test_parasitic_scales_the_full_scale():
    # 16 fF on an array of 256 units of 8 fF: alpha = 256 / 258
    codes = Converter(ideal(external=16e-15)).convert(*differential(VDIFF * 256 / 258))
    assert np.array_equal(codes, np.floor((VDIFF + 1) * 512).astype(int))


def test_offset_moves_every_transition():
    codes = Converter(ideal(offset=0.01)).convert(*differential(VDIFF + 0.01))
    assert np.array_equal(codes, np.floor((VDIFF + 1) * 512).astype(int))


def test_eight_bit_mode_reads_the_upper_bits():
    vdiff = (np.arange(-128, 128) + 0.25) / 128
    codes = Converter(ideal()).convert(*differential(vdiff), res8=True)
    assert np.array_equal(codes, np.floor((vdiff + 1) * 128).astype(int))


def test_trim_word_moves_the_weight_of_c128():
    # T2 off takes one unit from C128, so code 768 opens 1 LSB late and 767 widens
    model = Converter(ideal())
    codes = model.convert(*differential(VDIFF), trim128=0)
    nominal = np.floor((VDIFF + 1) * 512).astype(int)
    assert not np.array_equal(codes, nominal)
    with pytest.raises(ValueError):
        model.convert(*differential(VDIFF), trim128=8)


def test_a_lagging_move_is_seen_short_of_its_end():
    # +0.3 V reads 665 (bit 8 clear). With half of step 2's drop still to come
    # at the latch edge, P looks 0.25 V higher at comparison 2 and bit 8 sets;
    # an overshoot of the same size keeps it clear.
    parameters = ideal()
    assert Converter(parameters).convert(*differential(0.3)) == 665
    parameters.drivers.residue = np.array([0.5, 0, 0, 0, 0, 0, 0, 0, 0])
    assert Converter(parameters).convert(*differential(0.3)) >= 768
    parameters.drivers.residue = np.array([-0.5, 0, 0, 0, 0, 0, 0, 0, 0])
    assert Converter(parameters).convert(*differential(0.3)) & 256 == 0


def test_merge_charge_shifts_the_comparisons_after_the_merge():
    # Charge on P's merged node worth +2 LSB of input moves every transition
    # that comparisons 3 to 10 decide by 2 codes; the first two are decided
    # before the merge, so the code's top two bits keep the input's.
    parameters = ideal()
    total = parameters.p.plates.sum()
    lsb = 2.0 / 1024
    nominal = np.floor((VDIFF + 1) * 512).astype(int)
    for sign in (1, -1):
        parameters.p.merge_grid = np.array([-0.2, 1.2])
        parameters.p.merge_charge = np.full(2, sign * 2 * total * lsb)
        codes = Converter(parameters).convert(*differential(VDIFF))
        inside = (nominal % 256 >= 2) & (nominal % 256 <= 253)
        assert np.array_equal(codes[inside], nominal[inside] + 2 * sign)
        assert np.array_equal(codes >> 8, nominal >> 8)


def test_equal_merge_charge_on_both_sides_changes_nothing():
    parameters = ideal()
    for side in (parameters.p, parameters.n):
        side.merge_grid = np.array([-0.2, 1.2])
        side.merge_charge = np.full(2, 5e-15)
    codes = Converter(parameters).convert(*differential(VDIFF))
    assert np.array_equal(codes, np.floor((VDIFF + 1) * 512).astype(int))


# ============================================================================
# Merging orders
# ============================================================================

def test_letter_order_is_exact_without_parasitic():
    codes = letter_convert(VDIFF, 0.0)
    assert np.array_equal(codes, np.floor((VDIFF + 1) * 512).astype(int))


def test_letter_order_loses_codes_on_a_parasitic():
    vdiff = np.linspace(-0.999, 0.999, 100001)
    assert len(np.unique(letter_convert(vdiff, 2.0))) < 256


def test_threshold_error_of_a_split_comparison():
    # comparison 2 on 2 units with 2 units of Cp sees half its threshold
    errors = threshold_errors(LETTER_CONNECTED, 2.0)
    assert errors[0] == pytest.approx(512 * (256 / 258 - 0.5) / (256 / 258))
    assert threshold_errors(BUILT_CONNECTED, 0.0) == [0.0] * 9
