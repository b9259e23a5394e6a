# ----------------------------------------------------------------------------
# trim.py  production trim of TRIM128 and TRIM64
# ----------------------------------------------------------------------------
"""Production trim as the tester runs it.

The tester converts a slow differential ramp at the current words, builds the
code-density histogram and fits the transition levels with the merged
switching sequence. From the fit it predicts the largest |DNL| for every pair
of words and writes the best pair, then measures the histogram and a coherent
near-Nyquist sine again. Every record taken after a write starts with one
conversion that is thrown away, because a word that changes during a
conversion corrupts it on silicon (the model itself has no memory).

A histogram is refused with a ValueError when it is not exactly 1024 finite,
non-negative whole counts, when it holds no hits at all, when code 0 or code
1023 has no hits (the ramp did not reach full scale), or when any code from 1
to 1022 has no hits. A missing inner code is what two transitions in the wrong
order look like on a ramp, and the trim cannot be solved on a converter that
is not monotonic, so it is refused as well.
"""

import inspect
from dataclasses import dataclass

import numpy as np

CODES = 1024
INNER = slice(1, CODES - 1)
NOMINAL_WORD = 4
WORDS = tuple(range(8))

# A ramp step for a full scale down to 0.9 VREF still gives the asked hits per
# code, which leaves room under the 0.955 gain budget.
ALPHA_MIN = 0.9
RAMP_SPAN = 1.02
SINE_SAMPLES = 8192
SINE_CYCLES = 4093
SINE_BACKOFF_DB = 0.5
SAMPLE_RATE = 1e6

# Predicted maxima closer than this count as equal for the tie-break.
TIE_LSB = 1e-3


# ============================================================================
# Trim banks
# ============================================================================

@dataclass
class TrimBanks:
    """Trim elements and plate totals of both arrays, in one capacitance unit.

    Rows are the P and the N side; columns of the element arrays are T0, T1,
    T2, enabled by bits 0, 1 and 2 of the word. plates is the moving
    capacitance of each side (all nine plates) with both banks at code 0.
    """

    trim128: np.ndarray
    trim64: np.ndarray
    plates: np.ndarray

    def __post_init__(self):
        self.trim128 = np.asarray(self.trim128, dtype=float).reshape(2, 3)
        self.trim64 = np.asarray(self.trim64, dtype=float).reshape(2, 3)
        self.plates = np.asarray(self.plates, dtype=float).reshape(2)
        values = np.concatenate([self.trim128.ravel(), self.trim64.ravel(), self.plates])
        if not np.all(np.isfinite(values)) or np.any(values <= 0):
            raise ValueError("trim banks need positive, finite capacitances")

    def enabled(self, word):
        """Enabled capacitance of each bank on each side, shape (2,)."""
        return self.trim128 @ word_bits(word), self.trim64 @ word_bits(word)

    def moving(self, t128, t64):
        """Moving capacitance of each side at the given words."""
        return self.plates + self.enabled(t128)[0] + self.enabled(t64)[1]


def word_bits(word):
    if isinstance(word, bool) or int(word) != word or not 0 <= word <= 7:
        raise ValueError(f"trim word {word!r} is outside 0 to 7")
    return np.array([(int(word) >> bit) & 1 for bit in range(3)], dtype=float)


def banks_from_parameters(parameters):
    """TrimBanks in farads from a model.parameters.Parameters set."""
    return TrimBanks(
        trim128=np.stack([parameters.p.trim128, parameters.n.trim128]),
        trim64=np.stack([parameters.p.trim64, parameters.n.trim64]),
        plates=np.array([np.sum(parameters.p.plates), np.sum(parameters.n.plates)]),
    )


# ============================================================================
# Tester records
# ============================================================================

def ramp(vref=1.0, hits=256, span=RAMP_SPAN):
    """Differential ramp from -span*vref to +span*vref, returned with its step."""
    step = 2 * vref * ALPHA_MIN / CODES / hits
    count = int(np.ceil(2 * span * vref / step)) + 1
    return -span * vref + step * np.arange(count), step


def convert_record(converter, vdiff, t128, t64, rng, vcm=0.5, slope=None, discard=True):
    """Codes of a record of differential inputs at the given words.

    With discard, one conversion of the record's first input is made right
    after the write and thrown away before the record is counted.
    """
    word_bits(t128)
    word_bits(t64)
    vdiff = np.asarray(vdiff, dtype=float)
    if discard:
        vdiff = np.concatenate([vdiff[:1], vdiff])
        if slope is not None:
            slope = np.concatenate([slope[:1], slope])
    options = dict(trim128=t128, trim64=t64, rng=rng)
    if slope is not None and "slope_p" in inspect.signature(converter.convert).parameters:
        options.update(slope_p=0.5 * slope, slope_n=-0.5 * slope)
    codes = np.asarray(converter.convert(vcm + 0.5 * vdiff, vcm - 0.5 * vdiff, **options))
    if codes.shape != vdiff.shape:
        raise ValueError(f"converter returned {codes.shape} codes for {vdiff.shape} inputs")
    return codes[1:] if discard else codes


def histogram(codes):
    """Hits per code, 1024 bins."""
    codes = np.asarray(codes)
    if codes.size == 0:
        raise ValueError("no codes to count")
    if not np.issubdtype(codes.dtype, np.integer):
        if not np.all(np.isfinite(codes)) or np.any(codes != np.round(codes)):
            raise ValueError("codes are not whole numbers")
        codes = codes.astype(np.int64)
    if codes.min() < 0 or codes.max() >= CODES:
        raise ValueError(f"codes outside 0 to {CODES - 1}")
    return np.bincount(codes.ravel(), minlength=CODES)


# ============================================================================
# Code density
# ============================================================================

@dataclass
class Linearity:
    """Code-density figures of one ramp histogram.

    transitions[k] is the level from code k to k+1 (k = 0 to 1022), in LSB
    from the first one. inl is taken at the code centres against the line
    through the end transitions. dnl and inl are nan at the end codes.
    """

    counts: np.ndarray
    transitions: np.ndarray
    dnl: np.ndarray
    inl: np.ndarray
    hits_per_code: float

    @property
    def dnl_lsb(self):
        return worst(self.dnl[INNER])

    @property
    def inl_lsb(self):
        return worst(self.inl[INNER])


def read_histogram(path):
    """Histogram from a text file of 1024 counts, one a line, # for comments."""
    try:
        counts = np.loadtxt(path, ndmin=1)
    except ValueError as error:
        raise ValueError(f"{path}: garbled histogram ({error})") from None
    if counts.size == 0:
        raise ValueError(f"{path}: empty histogram")
    return check_histogram(counts)


def check_histogram(counts):
    """The histogram as integer counts, or ValueError with the reason."""
    try:
        counts = np.asarray(counts, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"histogram is not numeric: {error}") from None
    if counts.ndim != 1 or counts.size != CODES:
        raise ValueError(f"histogram has {counts.size} bins, not {CODES} (truncated or garbled)")
    if not np.all(np.isfinite(counts)) or np.any(counts < 0) or np.any(counts != np.round(counts)):
        raise ValueError("histogram counts must be finite, non-negative whole numbers")
    if counts.sum() == 0:
        raise ValueError("histogram is empty")
    ends = [code for code in (0, CODES - 1) if counts[code] == 0]
    if ends:
        raise ValueError(f"end code {ends} has no hits: the ramp did not cover full scale")
    missing = np.flatnonzero(counts[INNER] == 0) + 1
    if missing.size:
        raise ValueError(f"missing codes {missing[:8].tolist()}: transitions out of order, "
                         "the converter is not monotonic and cannot be trimmed")
    return counts.astype(np.int64)


def linearity(counts):
    """Transitions, DNL and endpoint INL from a ramp histogram (end codes excluded)."""
    counts = check_histogram(counts)
    inner = counts[INNER].astype(float)
    width = inner / inner.mean()

    transitions = np.concatenate([[0.0], np.cumsum(width)])
    dnl = np.full(CODES, np.nan)
    dnl[INNER] = width - 1
    inl = np.full(CODES, np.nan)
    inl[INNER] = transitions[:-1] + 0.5 * width - np.arange(CODES - 2) - 0.5
    return Linearity(counts, transitions, dnl, inl, float(inner.mean()))


def worst(values):
    """Largest magnitude of finite values, never of an empty or all-nan set."""
    values = np.asarray(values, dtype=float)
    values = values[np.isfinite(values)]
    if values.size == 0:
        raise ValueError("no finite values to take the worst of")
    return float(np.max(np.abs(values)))


def end_transitions(counts, start, step):
    """Levels (V) of the transitions 0 to 1 and 1022 to 1023 on a rising ramp."""
    counts = check_histogram(counts)
    below = np.cumsum(counts)
    return (float(start + step * (below[0] - 0.5)),
            float(start + step * (below[CODES - 2] - 0.5)))


# ============================================================================
# Merged-switching fit
# ============================================================================

def _bit(code, bit):
    return (code >> bit) & 1


UPPER, LOWER, STEP_UPPER, STEP_LOWER, MIDDLE = 0, 9, 18, 26, 34
LAST_UPPER, LAST_LOWER = 35, 42
BEND, BEND_CODES, BEND_SPAN = 49, (256, 512, 768), 64
COLUMNS = 55


def level_matrix():
    """Transition levels against the tester's view of both arrays.

    In the upper half (DOUT[9] set) the level of a code whose lowest set bit
    is m is u_m plus the step S_k of every higher decision k that is set. In
    the lower half it is v_m less the step of every higher decision that is
    clear. With B(m) the moving capacitance of a side from D0 up to the plate
    that decision m moves and o_m the comparator offset at that decision,
    u_m = o_m + B_P(m), v_m = o_m - B_N(m) and S_k = C_P + C_N of the plate
    that decision k moves. The halves get their own steps, because their top
    nodes sit at other voltages and the node charge is not linear.

    The comparison of decision m comes right after the move of decision m + 1,
    which has not quite settled then, so that step counts there by R_{m+1}
    more than at every later comparison. R_k (k = 2 to 8) is a column of its
    own in each half. R_1 is left out, because its transitions are exactly
    those of S_1.

    Within BEND_SPAN codes of codes 256, 512 and 768 the levels bend toward
    that code in proportion to their nearness, by up to 0.3 LSB on the model
    at slow_cold and slow_hot, which no sum of steps follows. Each side of
    each of those codes has a bend column that is 1 next to it and falls to 0
    at BEND_SPAN codes away.

    Columns are u_0..u_8, v_0..v_8, S_1..S_8 of each half, the level of code
    512, R_2..R_8 of each half, and the bends below and above codes 256, 512
    and 768.
    """
    matrix = np.zeros((CODES - 1, COLUMNS))
    for code in range(1, CODES):
        row = matrix[code - 1]
        if code == CODES // 2:
            row[MIDDLE] = 1
            continue
        upper = _bit(code, 9)
        lowest = (code & -code).bit_length() - 1
        row[(UPPER if upper else LOWER) + lowest] = 1
        for k in range(lowest + 1, 9):
            if upper and _bit(code, k):
                row[STEP_UPPER + k - 1] = 1
            elif not upper and not _bit(code, k):
                row[STEP_LOWER + k - 1] = -1
        last = lowest + 1
        if 2 <= last <= 8:
            if upper and _bit(code, last):
                row[LAST_UPPER + last - 2] = 1
            elif not upper and not _bit(code, last):
                row[LAST_LOWER + last - 2] = -1
        for index, centre in enumerate(BEND_CODES):
            distance = code - centre
            if -BEND_SPAN <= distance < 0:
                row[BEND + 2 * index] = (BEND_SPAN + distance) / BEND_SPAN
            elif 0 <= distance < BEND_SPAN:
                row[BEND + 2 * index + 1] = (BEND_SPAN - distance) / BEND_SPAN
    return matrix


LEVELS = level_matrix()


def trim_shift(delta128, delta64):
    """Change of the fit parameters for enabled-capacitance changes (LSB).

    delta128 and delta64 hold the change of each side's bank, P then N. C128
    sits in B(8) and moves after decision 8, C64 sits in B(7) and B(8) and
    moves after decision 7.
    """
    shift = np.zeros(COLUMNS)
    shift[UPPER + 8] += delta128[0] + delta64[0]
    shift[UPPER + 7] += delta64[0]
    shift[LOWER + 8] -= delta128[1] + delta64[1]
    shift[LOWER + 7] -= delta64[1]
    for step in (STEP_UPPER, STEP_LOWER):
        shift[step + 7] += delta128[0] + delta128[1]
        shift[step + 6] += delta64[0] + delta64[1]
    return shift


@dataclass
class Solution:
    """Words chosen from one histogram and what the fit predicts for them."""

    words: tuple
    measured_words: tuple
    predicted_dnl_lsb: float
    predicted: np.ndarray       # largest |DNL| for every pair, [t128, t64]
    parameters: np.ndarray      # columns of level_matrix (LSB)
    residual_lsb: float         # rms residual of the transition fit
    element_scale: float        # LSB per unit of the bank capacitances


def solve(counts, measured_words, banks):
    """Trim words that minimise the predicted largest |DNL|.

    The transitions of the histogram measured at measured_words are fitted by
    least squares with the merged switching sequence (level_matrix), and the
    banks' elements are converted to LSB with the fitted moving capacitance of
    both sides, u_8 - v_8, against banks.moving at the measured words, which
    holds for any unit and any top-node load. For every pair of words the
    fitted parameters are shifted by the change of the enabled elements and
    the DNL is predicted with the LSB held at its measured size. Predicted maxima within TIE_LSB are equal. Among equal pairs the one
    with the smaller largest |DNL| on the codes that the words move wins, then
    the smaller |TRIM128 - 4| + |TRIM64 - 4|, then the lower TRIM128, then the
    lower TRIM64.
    """
    t128, t64 = measured_words
    measured = linearity(counts)
    parameters, *_ = np.linalg.lstsq(LEVELS, measured.transitions, rcond=None)
    fitted = LEVELS @ parameters
    residual = float(np.sqrt(np.mean((fitted - measured.transitions) ** 2)))

    moving = parameters[UPPER + 8] - parameters[LOWER + 8]
    scale = moving / banks.moving(t128, t64).sum()
    old128, _ = banks.enabled(t128)
    _, old64 = banks.enabled(t64)

    # predicted largest |DNL| for each pair
    widths = {}
    for new128 in WORDS:
        for new64 in WORDS:
            shift = trim_shift(scale * (banks.enabled(new128)[0] - old128),
                               scale * (banks.enabled(new64)[1] - old64))
            widths[new128, new64] = np.diff(fitted + LEVELS @ shift)
    moved = np.ptp(np.array(list(widths.values())), axis=0) > 1e-9
    predicted = np.zeros((8, 8))
    on_moved = np.zeros((8, 8))
    for (new128, new64), width in widths.items():
        predicted[new128, new64] = worst(width - 1)
        on_moved[new128, new64] = worst(width[moved] - 1)

    a, b = choose(predicted, on_moved)
    return Solution((a, b), (t128, t64), float(predicted[a, b]), predicted,
                    parameters, residual, float(scale))


def choose(predicted, on_moved):
    """Pair (TRIM128, TRIM64) with the smallest predicted largest |DNL|.

    Both arguments are 8 x 8 arrays indexed [TRIM128, TRIM64], over all codes
    and over the codes that the words move.
    """
    predicted = np.asarray(predicted, dtype=float)
    on_moved = np.asarray(on_moved, dtype=float)
    if predicted.shape != (8, 8) or on_moved.shape != (8, 8) or not (
            np.all(np.isfinite(predicted)) and np.all(np.isfinite(on_moved))):
        raise ValueError("predictions must be finite 8 x 8 arrays")

    # Ties within TIE_LSB go to the best on the moved codes, then nearest code 4,
    # then the lower TRIM128 and the lower TRIM64.
    ties = predicted <= predicted.min() + TIE_LSB
    ties &= on_moved <= on_moved[ties].min() + TIE_LSB
    _, a, b = min((abs(a - NOMINAL_WORD) + abs(b - NOMINAL_WORD), a, b)
                  for a in WORDS for b in WORDS if ties[a, b])
    return a, b


# ============================================================================
# Sine and SNDR
# ============================================================================

def sine(low, high, samples=SINE_SAMPLES, cycles=SINE_CYCLES, backoff_db=SINE_BACKOFF_DB,
         rate=SAMPLE_RATE):
    """Coherent sine centred between two levels (V), backoff_db below them.

    Returns the differential input, its slope (V/s) and the amplitude (V).
    """
    if not low < high:
        raise ValueError(f"end transitions {low}, {high} are not in order")
    if np.gcd(samples, cycles) != 1:
        raise ValueError(f"{cycles} cycles in {samples} samples is not coherent")
    amplitude = 0.5 * (high - low) * 10 ** (-backoff_db / 20)
    phase = 2 * np.pi * cycles * np.arange(samples) / samples
    frequency = cycles * rate / samples
    vdiff = 0.5 * (high + low) + amplitude * np.sin(phase)
    slope = 2 * np.pi * frequency * amplitude * np.cos(phase)
    return vdiff, slope, amplitude


def sndr(codes, cycles):
    """SNDR (dB) and tone level (dBFS) of a coherent record.

    The window is rectangular and only DC is excluded. The signal is the one
    bin at the record's cycle count, which must also be the largest. dBFS is
    against a sine of 512 codes peak, the nominal 2 Vpp (+-VREF) full scale.
    """
    codes = np.asarray(codes, dtype=float)
    samples = codes.size
    if samples < 16 or not np.all(np.isfinite(codes)):
        raise ValueError("sine record is empty or garbled")
    if not 0 < cycles < samples // 2 or np.gcd(samples, cycles) != 1:
        raise ValueError(f"{cycles} cycles in {samples} samples is not coherent")

    power = np.abs(np.fft.rfft(codes)) ** 2
    power[1:(samples + 1) // 2] *= 2
    power[0] = 0
    if np.argmax(power) != cycles:
        raise ValueError(f"largest bin {np.argmax(power)} is not the tone at {cycles}")
    signal = power[cycles]
    rest = power.sum() - signal
    if rest <= 0:
        raise ValueError("record holds no noise, so SNDR is undefined")
    amplitude = 2 * np.sqrt(power[cycles] / 2) / samples
    return float(10 * np.log10(signal / rest)), float(20 * np.log10(amplitude / (CODES / 2)))


# ============================================================================
# Procedure
# ============================================================================

@dataclass
class TrimResult:
    """Figures measured after the write, with the solver's own."""

    words: tuple                # (TRIM128, TRIM64) written
    dnl_lsb: float              # largest |DNL| after trim
    inl_lsb: float              # largest |INL| after trim, endpoint
    sndr_db: float
    tone_dbfs: float
    end_codes: int              # codes 0 and 1023 in the sine record
    full_scale: tuple           # transitions 0/1 and 1022/1023 (V, differential)
    amplitude: float            # sine peak (V, differential)
    hits_per_code: float
    dnl_before_lsb: float
    predicted_dnl_lsb: float
    solution: Solution
    before: "Linearity"         # records kept for the datasheet's curves
    after: "Linearity"
    sine_codes: np.ndarray


def measure(converter, t128, t64, rng, vref=1.0, vcm=0.5, hits=256):
    """Histogram of a tester ramp at the given words, first conversion discarded."""
    vdiff, step = ramp(vref, hits)
    counts = histogram(convert_record(converter, vdiff, t128, t64, rng, vcm))
    result = linearity(counts)
    if result.hits_per_code < hits:
        raise ValueError(f"ramp gave {result.hits_per_code:.0f} hits per code, under {hits}")
    return result, end_transitions(counts, vdiff[0], step)


def verify(converter, words, rng, vref=1.0, vcm=0.5, hits=256):
    """Histogram and sine at written words: (Linearity, full scale, sine figures)."""
    measured, full_scale = measure(converter, *words, rng, vref, vcm, hits)
    vdiff, slope, amplitude = sine(*full_scale)
    codes = convert_record(converter, vdiff, *words, rng, vcm, slope=slope, discard=False)
    sndr_db, tone_dbfs = sndr(codes, SINE_CYCLES)
    end_codes = int(np.count_nonzero((codes == 0) | (codes == CODES - 1)))
    return measured, full_scale, (sndr_db, tone_dbfs, end_codes, amplitude), codes


def run_trim(converter, rng, banks=None, words=(NOMINAL_WORD, NOMINAL_WORD),
             vref=1.0, vcm=0.5, hits=256):
    """Ramp at the current words, solve, write, discard, verify.

    banks defaults to the converter's own parameters (converter.parameters).
    """
    if banks is None:
        banks = banks_from_parameters(converter.parameters)

    before, _ = measure(converter, *words, rng, vref, vcm, hits)
    solution = solve(before.counts, words, banks)

    after, full_scale, (sndr_db, tone_dbfs, end_codes, amplitude), codes = verify(
        converter, solution.words, rng, vref, vcm, hits)
    return TrimResult(solution.words, after.dnl_lsb, after.inl_lsb, sndr_db, tone_dbfs,
                      end_codes, full_scale, amplitude, after.hits_per_code,
                      before.dnl_lsb, solution.predicted_dnl_lsb, solution,
                      before, after, codes)
