# ----------------------------------------------------------------------------
# test_trim.py  production trim procedure on synthetic converters
# ----------------------------------------------------------------------------

import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import trim  # noqa: E402

CASES = ROOT / "tests/cases"
SYNTHETIC = tomllib.loads((CASES / "trim_synthetic.toml").read_text())
NOMINAL = np.array([127, 63, 32, 16, 8, 4, 2, 1, 1], dtype=float)
VREF = 1.0
VCM = 0.5


# ============================================================================
# Synthetic converter
# ============================================================================

class Synthetic:
    """Two linear arrays with the merged switching sequence.

    plates are in Cu with both banks at code 0, and each top node holds
    total Cu, disabled trim elements and parasitics included.
    """

    def __init__(self, plates_p, plates_n, elements, total, noise=0.0, residue=0.0):
        self.plates = np.array([plates_p, plates_n], dtype=float)
        self.elements = np.array(elements, dtype=float)
        self.total = total
        self.noise = noise
        self.residue = residue

    @classmethod
    def from_case(cls, case, noise=0.0):
        plates = [NOMINAL.copy(), NOMINAL.copy()]
        plates[0][:2] += (case["c128_p"], case["c64_p"])
        plates[1][:2] += (case["c128_n"], case["c64_n"])
        return cls(*plates, SYNTHETIC["elements"], SYNTHETIC["total"], noise)

    def banks(self):
        elements = np.stack([self.elements, self.elements])
        return trim.TrimBanks(elements, elements, self.plates.sum(axis=1))

    def convert(self, vinp, vinn, trim128=4, trim64=4, rng=None):
        moving = self.plates.copy()
        moving[:, 0] += self.elements @ trim.word_bits(trim128)
        moving[:, 1] += self.elements @ trim.word_bits(trim64)
        step = 0.5 * VREF * moving / self.total
        top = [np.array(vinp, dtype=float), np.array(vinn, dtype=float)]
        last = [np.zeros_like(top[0]), np.zeros_like(top[1])]

        # each comparison sees the last plate move short by the residue
        def decide():
            difference = (top[0] - self.residue * last[0]) - (top[1] - self.residue * last[1])
            if self.noise:
                difference = difference + rng.normal(0.0, self.noise, difference.shape)
            return difference > 0

        def move(side, amount):
            top[side] = top[side] + amount
            last[side] = amount

        # higher side drops every plate, then each move raises the lower node
        high_p = decide()
        code = high_p.astype(np.int64) << 9
        top[0] = top[0] - high_p * step[0].sum()
        top[1] = top[1] - ~high_p * step[1].sum()
        for plate in range(9):
            decision = decide()
            code |= decision.astype(np.int64) << (8 - plate)
            if plate < 8:
                move(1, decision * step[1, plate])
                move(0, ~decision * step[0, plate])
        return code


def ideal(noise=0.0):
    return Synthetic(NOMINAL, NOMINAL, SYNTHETIC["elements"], SYNTHETIC["total"], noise)


def ideal_counts():
    counts = np.full(trim.CODES, 256)
    counts[[0, -1]] = 1000
    return counts


def quantize(vdiff, lsb=2 * VREF / trim.CODES):
    return np.clip(np.floor(vdiff / lsb) + 512, 0, trim.CODES - 1).astype(np.int64)


# ============================================================================
# Solver on known weight errors
# ============================================================================

@pytest.mark.parametrize("case", SYNTHETIC["converter"], ids=lambda case: case["name"])
def test_procedure_returns_exact_words(case):
    converter = Synthetic.from_case(case)
    result = trim.run_trim(converter, np.random.default_rng(11), banks=converter.banks())
    assert result.words == tuple(case["words"])
    assert result.dnl_lsb == pytest.approx(case["largest_dnl"], abs=0.02)
    assert result.predicted_dnl_lsb == pytest.approx(result.dnl_lsb, abs=0.01)
    assert result.hits_per_code >= 256
    assert result.end_codes == 0


@pytest.mark.parametrize("case", SYNTHETIC["converter"], ids=lambda case: case["name"])
def test_solver_from_other_words(case):
    # The same part measured at other words must lead to the same words. Words
    # far from the best leave some cases with missing codes, which are refused.
    converter = Synthetic.from_case(case)
    for words in ((3, 4), (5, 5)):
        measured, _ = trim.measure(converter, *words, np.random.default_rng(12))
        solution = trim.solve(measured.counts, words, converter.banks())
        assert solution.words == tuple(case["words"])


@pytest.mark.parametrize("case", SYNTHETIC["converter"], ids=lambda case: case["name"])
def test_words_hold_with_comparator_noise(case):
    converter = Synthetic.from_case(case, noise=400e-6)
    result = trim.run_trim(converter, np.random.default_rng(16), banks=converter.banks())
    assert result.words == tuple(case["words"])


def test_first_conversion_after_write_is_discarded():
    class Settling(Synthetic):
        words = None

        def convert(self, vinp, vinn, trim128=4, trim64=4, rng=None):
            codes = super().convert(vinp, vinn, trim128, trim64, rng)
            if (trim128, trim64) != self.words:
                codes[0] = 700
                self.words = (trim128, trim64)
            return codes

    plain = ideal()
    settling = Settling(plain.plates[0], plain.plates[1], plain.elements, plain.total)
    for words in ((4, 4), (5, 3)):
        expected, _ = trim.measure(plain, *words, None)
        measured, _ = trim.measure(settling, *words, None)
        assert np.array_equal(measured.counts, expected.counts)


def test_nonmonotonic_converter_is_refused():
    converter = Synthetic.from_case(SYNTHETIC["nonmonotonic"][0])
    with pytest.raises(ValueError, match="missing codes \\[127, 383, 639, 895\\]"):
        trim.run_trim(converter, np.random.default_rng(13), banks=converter.banks())


def test_choice_follows_values_in_both_orders():
    predicted = np.full((8, 8), 1.0)
    predicted[3, 4], predicted[5, 4] = 0.2, 0.25
    assert trim.choose(predicted, predicted) == (3, 4)
    predicted[3, 4], predicted[5, 4] = 0.25, 0.2
    assert trim.choose(predicted, predicted) == (5, 4)


def test_tie_break():
    predicted = np.full((8, 8), 1.0)
    predicted[3, 4] = predicted[5, 4] = predicted[2, 4] = 0.2
    assert trim.choose(predicted, predicted) == (3, 4)
    predicted[4, 4] = 0.2 + trim.TIE_LSB / 2
    assert trim.choose(predicted, predicted) == (4, 4)

    # equal overall, the moved codes decide
    on_moved = predicted.copy()
    on_moved[2, 4] = 0.1
    assert trim.choose(predicted, on_moved) == (2, 4)


# ============================================================================
# Histogram checks
# ============================================================================

def test_swapped_transitions_are_refused():
    with pytest.raises(ValueError, match="missing codes \\[700\\]"):
        trim.read_histogram(CASES / "trim_hist_swapped.txt")


def test_truncated_histogram_is_refused():
    with pytest.raises(ValueError, match="1000 bins"):
        trim.read_histogram(CASES / "trim_hist_truncated.txt")


def test_garbled_and_empty_files_are_refused():
    with pytest.raises(ValueError, match="garbled"):
        trim.read_histogram(CASES / "trim_hist_garbled.txt")
    with pytest.warns(UserWarning), pytest.raises(ValueError, match="empty"):
        trim.read_histogram(CASES / "trim_hist_empty.txt")


@pytest.mark.parametrize("code", [0, 1023])
def test_short_ramp_is_refused(code):
    counts = ideal_counts()
    counts[code] = 0
    with pytest.raises(ValueError, match="did not cover full scale"):
        trim.linearity(counts)


def test_bad_counts_are_refused():
    for counts in ([], np.zeros(1024), ideal_counts() - 300, ideal_counts() + 0.5,
                   np.where(np.arange(1024) == 5, np.nan, ideal_counts()), "1024 counts"):
        with pytest.raises(ValueError):
            trim.linearity(counts)


def test_bad_codes_are_refused():
    for codes in ([], [0, 1024], [-1, 5], [1.5, 3.0], [np.nan]):
        with pytest.raises(ValueError):
            trim.histogram(np.array(codes))


def test_ramp_short_of_full_scale_is_refused():
    converter = ideal()
    vdiff = np.linspace(-0.5, 0.5, 300000)
    counts = trim.histogram(trim.convert_record(converter, vdiff, 4, 4, None))
    with pytest.raises(ValueError, match="did not cover full scale"):
        trim.linearity(counts)


# ============================================================================
# Known answers of the measurement
# ============================================================================

def test_wide_code_reads_half_lsb():
    counts = ideal_counts()
    counts[300] = 384
    result = trim.linearity(counts)
    assert result.dnl[300] == pytest.approx(0.5, abs=0.005)
    assert result.dnl_lsb == pytest.approx(0.5, abs=0.005)
    assert np.nanmax(np.abs(np.delete(result.dnl, 300))) < 0.001
    # endpoint line through a 0.5 LSB step after code 300
    assert result.inl_lsb == pytest.approx(0.5 * (1 - 301 / 1022), abs=0.001)


def test_worst_code_in_both_orders():
    for wide, narrow in ((100, 900), (900, 100)):
        counts = ideal_counts()
        counts[wide], counts[narrow] = 384, 64
        result = trim.linearity(counts)
        assert result.dnl_lsb == pytest.approx(0.75, abs=0.005)
        assert result.dnl[narrow] == pytest.approx(-0.75, abs=0.005)
    assert trim.worst([0.3, -0.5]) == trim.worst([-0.5, 0.3]) == 0.5
    with pytest.raises(ValueError):
        trim.worst([np.nan])


def test_ideal_quantizer_sndr():
    vdiff, _, amplitude = trim.sine(-VREF, VREF, backoff_db=0.0)
    codes = quantize(vdiff * (1 - 1e-6))
    sndr_db, tone_dbfs = trim.sndr(codes, trim.SINE_CYCLES)
    assert sndr_db == pytest.approx(6.02 * 10 + 1.76, abs=0.1)
    assert tone_dbfs == pytest.approx(0.0, abs=0.01)
    assert amplitude == pytest.approx(VREF)


def test_sndr_refuses_bad_records():
    for codes in ([], np.full(64, np.nan), np.full(8192, 512)):
        with pytest.raises(ValueError):
            trim.sndr(np.array(codes), trim.SINE_CYCLES)
    with pytest.raises(ValueError, match="not coherent"):
        trim.sndr(np.zeros(8192), 4096)


# ============================================================================
# Noise and clipping
# ============================================================================

def test_ideal_converter_with_noise_reads_low_dnl():
    measured, _ = trim.measure(ideal(noise=400e-6), 4, 4, np.random.default_rng(14))
    assert measured.hits_per_code >= 256
    assert measured.dnl_lsb < 0.5


def test_full_volt_tone_clips_and_procedure_tone_does_not():
    converter = ideal()
    vdiff, _, _ = trim.sine(-VREF, VREF, backoff_db=0.0)
    codes = trim.convert_record(converter, vdiff, 4, 4, None, discard=False)
    assert np.count_nonzero((codes == 0) | (codes == 1023)) > 0

    result = trim.run_trim(converter, np.random.default_rng(15), banks=converter.banks())
    assert result.end_codes == 0
    assert result.full_scale[1] < VREF
    assert result.sndr_db > 60.0


# ============================================================================
# Unsettled last move
# ============================================================================

RESIDUE = 4e-3
RESIDUE_CODES = [64, 320, 576, 832, 191, 447, 703, 959]


def residue_fit(residue, columns=None):
    converter = Synthetic(NOMINAL, NOMINAL, SYNTHETIC["elements"], SYNTHETIC["total"], residue=residue)
    measured, _ = trim.measure(converter, 4, 4, None)
    levels = trim.LEVELS if columns is None else trim.LEVELS[:, :columns]
    parameters, *_ = np.linalg.lstsq(levels, measured.transitions, rcond=None)
    predicted = np.diff(levels @ parameters) - 1
    return measured, parameters, predicted


def test_residue_terms_follow_the_codes_after_c64():
    # C64 moves by 64 LSB, so a residue of 4e-3 narrows or widens the codes
    # after it by about 0.26 LSB, which the fit must predict code by code.
    measured, parameters, predicted = residue_fit(RESIDUE)
    dnl = measured.dnl[1:-1]
    for code in RESIDUE_CODES:
        assert abs(dnl[code - 1]) > 0.15
        assert predicted[code - 1] == pytest.approx(dnl[code - 1], abs=0.02)
    assert np.max(np.abs(predicted - dnl)) < 0.03

    # The last move counts short at the next comparison, so R_7 is the residue
    # of C64's step in both halves (64 LSB on each side), taken off.
    for half in (trim.LAST_UPPER, trim.LAST_LOWER):
        assert parameters[half + 7 - 2] == pytest.approx(-RESIDUE * 128, rel=0.1)


def test_fit_without_residue_terms_misses_those_codes():
    measured, _, predicted = residue_fit(RESIDUE, columns=trim.MIDDLE + 1)
    dnl = measured.dnl[1:-1]
    assert max(abs(predicted[code - 1] - dnl[code - 1]) for code in RESIDUE_CODES) > 0.1


def test_residue_terms_vanish_on_a_settled_converter():
    _, parameters, _ = residue_fit(0.0)
    assert np.max(np.abs(parameters[trim.LAST_UPPER:])) < 0.02


# ============================================================================
# Bends near the major carries
# ============================================================================

BENDS = {trim.BEND + 2: -0.30, trim.BEND + 3: 0.25, trim.BEND + 5: -0.15}


def bent_counts(bends, hits=1024):
    """Histogram of a converter whose levels bend by the given column amplitudes."""
    levels = np.arange(1, trim.CODES, dtype=float)
    for column, amplitude in bends.items():
        levels += amplitude * trim.LEVELS[:, column]
    counts = np.full(trim.CODES, 4 * hits)
    counts[trim.INNER] = np.round(hits * np.diff(levels))
    return counts


def test_bend_terms_follow_the_codes_near_the_carries():
    measured = trim.linearity(bent_counts(BENDS))
    parameters, *_ = np.linalg.lstsq(trim.LEVELS, measured.transitions, rcond=None)
    predicted = np.diff(trim.LEVELS @ parameters) - 1
    dnl = measured.dnl[1:-1]
    assert np.max(np.abs(predicted - dnl)) < 0.01
    # A bend shares its nearest code with that code's own column and some of
    # its slope with the small steps, so its size is fitted only roughly.
    for column, amplitude in BENDS.items():
        assert parameters[column] == pytest.approx(amplitude, abs=0.05)
    # below 512 the levels bend down and above it up, so codes 511 and 512 both widen
    assert dnl[511 - 1] > 0.2 and dnl[512 - 1] > 0.2

    # the fit without the bend columns misses codes 511 and 512 by most of the bend
    parameters, *_ = np.linalg.lstsq(trim.LEVELS[:, :trim.BEND], measured.transitions, rcond=None)
    predicted = np.diff(trim.LEVELS[:, :trim.BEND] @ parameters) - 1
    assert max(abs(predicted[code - 1] - dnl[code - 1]) for code in (511, 512)) > 0.15


# ============================================================================
# Nominal header of the solver's weights run
# ============================================================================

def bench_trim():
    sys.path.insert(0, str(ROOT / "bench"))
    import trim as bench  # noqa: E402  bench/trim.py, not model.trim
    sys.path.remove(str(ROOT / "bench"))
    sys.modules.pop("trim", None)
    return bench


def test_nominal_header_is_typical_without_mismatch():
    header = bench_trim().nominal_header((CASES / "trim_header_slow_cold.spice").read_text())
    sections = [line.split()[2] for line in header.splitlines() if line.startswith(".lib")]
    assert sections == ["mos_tt", "mos_tt", "res_typ", "cap_typ", "hbt_typ", "dio_tt"]
    assert ".temp 27" in header.splitlines()
    assert ".param vdd=1.2" in header.splitlines()
    assert "mismatch" not in header and "-40" not in header and "1.08" not in header
    assert ".param vcm=0.5" in header.splitlines()


@pytest.mark.parametrize("case, reason", [("trim_header_no_temp.spice", "0 .temp"),
                                          ("trim_header_unknown_lib.spice", "no typical section")])
def test_garbled_header_is_refused(case, reason):
    with pytest.raises(ValueError, match=reason):
        bench_trim().nominal_header((CASES / case).read_text())
