# ----------------------------------------------------------------------------
# orders.py  the letter's merging order on the extracted parasitic
# ----------------------------------------------------------------------------
"""The letter's merging order against the one built here, on a linear node.

In the letter the comparator node holds a 2 Cu main DAC after sampling, and a
sub-DAC of 2, 4 ... 128 Cu joins it before each of comparisons 3 to 9. A sub-DAC
takes its plate levels from the earlier decisions while it is split, so with no
parasitic its merge brings the node exactly to the next trial level. With a
fixed Cp on the comparator node, a node of C_conn moves by C_conn / (C_conn + Cp)
of each step, and each merge gives

    D = ((C_conn + Cp) D_conn + C_s D_s) / (C_conn + C_s + Cp)

where D is the node's deviation from the sampled input and D_s the sub-DAC's.
The threshold of a comparison on C_conn is T C_conn / (C_conn + Cp) against
T C_all / (C_all + Cp) once the whole array is connected.

The letter is "Variable resolution SAR ADC architecture with 99.6% reduction in
switching energy over conventional scheme" (IEICE Electronics Express, vol. 12,
no. 5), section 2.
"""

import numpy as np

UNITS = 256

# ============================================================================
# Connected capacitance at each comparison, in Cu
# ============================================================================

LETTER_CONNECTED = [2, 2] + [2 ** (decision - 1) for decision in range(3, 10)] + [UNITS]
BUILT_CONNECTED = [252, 252] + [UNITS] * 8


def threshold_errors(connected, cp_units):
    """Threshold error of comparisons 2 to 10 at full scale, in LSB.

    The first comparison is made at zero, so it has none.
    """
    alpha_all = UNITS / (UNITS + cp_units)
    return [512 * abs(alpha_all - size / (size + cp_units)) / alpha_all for size in connected[1:]]


# ============================================================================
# Letter's order
# ============================================================================

def letter_convert(vdiff, cp_units, vcm=0.5):
    """Codes of the letter's order on a linear node of Cp (in Cu), noiseless."""
    vdiff = np.asarray(vdiff, dtype=float)
    count = vdiff.size
    deviation = np.zeros((2, count))
    ideal = np.zeros((2, count))
    previous = np.zeros((2, count))
    code = np.zeros(count, dtype=np.int64)
    connected = 2

    for decision in range(1, 11):

        # merge of the sub-DAC preset to the next trial level
        if 3 <= decision <= 9:
            size = 2 ** (decision - 2)
            preset = ideal + connected / size * (ideal - previous)
            deviation = ((connected + cp_units) * deviation + size * preset) / (connected + size + cp_units)
            connected += size

        result = (vdiff + deviation[0] - deviation[1]) > 0
        code |= result.astype(np.int64) << (10 - decision)
        previous = ideal.copy()

        # main DAC of the higher side to ground
        if decision == 1:
            for side, mask in ((0, result), (1, ~result)):
                ideal[side] -= vcm * mask
                deviation[side] -= vcm * mask * connected / (connected + cp_units)

        # next trial level, raising the lower side
        elif decision < 10:
            step = vcm * 2 ** (9 - decision) / UNITS
            ideal[0] += step * ~result
            ideal[1] += step * result

            # the LSB's dummy capacitor moves on the whole node
            if decision == 9:
                deviation[0] += step * ~result * UNITS / (UNITS + cp_units)
                deviation[1] += step * result * UNITS / (UNITS + cp_units)

    return code


def ramp_figures(codes, vdiff):
    """Codes reached and largest distance from the best-fit line, in LSB."""
    reached = np.unique(codes)
    fit = np.polyfit(vdiff, codes, 1)
    inl = np.max(np.abs(codes - np.polyval(fit, vdiff)))
    return len(reached), float(inl)
