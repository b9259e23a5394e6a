# ----------------------------------------------------------------------------
# converter.py  charge model of the escmerge conversion
# ----------------------------------------------------------------------------
"""Charge-redistribution model of both arrays through one conversion.

Each side keeps the charge of its top node, as sampled, and solves the node
voltage after every plate move from

    sum_k C_k (V - B_k) + C_fixed V + Qx(V, V_other) = Q

where Qx is the charge of the switch, preamp and wiring from a transistor
sweep. The sub-DAC is a node of its own from the end of track until it merges
before comparison 3, where the merging switch adds its own charge. Hold
leakage adds to Q between latch edges, the VCM sag moves every plate still at
VCM, and the settling residue holds back part of the last move at the latch
edge. Decisions carry the comparator's offset at the
common mode of the moment and its noise.
"""

import numpy as np

from model.parameters import Parameters, Side


BOLTZMANN = 1.380649e-23
SOURCE_RESISTANCE = 1e3

# plate states
GROUND, MID, TOP = 0, 1, 2

# fixed-point passes on Qx
PASSES = 2


# ============================================================================
# Table lookup
# ============================================================================

def interp2(xgrid, ygrid, table, x, y):
    """Bilinear interpolation on a rectangular grid, held at its edges."""
    i, tx = _cell(xgrid, x)
    j, ty = _cell(ygrid, y)
    return ((1 - tx) * ((1 - ty) * table[i, j] + ty * table[i, j + 1])
            + tx * ((1 - ty) * table[i + 1, j] + ty * table[i + 1, j + 1]))


def _cell(grid, x):
    x = np.clip(x, grid[0], grid[-1])
    steps = np.diff(grid)
    if np.allclose(steps, steps[0]):
        position = (x - grid[0]) / steps[0]
        index = np.minimum(position.astype(np.int64), len(grid) - 2)
        return index, position - index
    index = np.clip(np.searchsorted(grid, x) - 1, 0, len(grid) - 2)
    return index, (x - grid[index]) / (grid[index + 1] - grid[index])


def trim_bits(code):
    if not 0 <= int(code) <= 7:
        raise ValueError(f"trim code {code} is outside 0 to 7")
    return np.array([(int(code) >> bit) & 1 for bit in range(3)], dtype=bool)


# ============================================================================
# One side at a trim setting
# ============================================================================

class Array:
    """Capacitances of one side with both trim words applied."""

    def __init__(self, side: Side, trim128, trim64):
        on128 = trim_bits(trim128)
        on64 = trim_bits(trim64)
        self.side = side
        self.plates = np.array(side.plates, dtype=float)
        self.plates[0] += side.trim128[on128].sum()
        self.plates[1] += side.trim64[on64].sum()

        # A disabled element keeps its bottom plate at ground.
        self.fixed_main = side.main_node + side.trim128[~on128].sum() + side.trim64[~on64].sum()
        self.fixed_sub = side.sub_node
        self.coupling = side.split_coupling

        # While split, each plate couples to both nodes.
        self.sub_plates = np.array(side.sub_plates, dtype=float)
        self.main_plates = self.plates - self.sub_plates

        self.main = self.main_plates.sum() + self.fixed_main
        self.sub = self.sub_plates.sum() + self.fixed_sub
        self.total = self.plates.sum() + self.fixed_main + self.fixed_sub

        # small-signal capacitance of Qx at the middle of its grid
        grid = side.grid
        middle = len(grid) // 2
        self.slope = float((side.qx[middle + 1, middle] - side.qx[middle - 1, middle])
                           / (grid[middle + 1] - grid[middle - 1]))

    def qx(self, v, other):
        return interp2(self.side.grid, self.side.grid, self.side.qx, v, other)

    def time_constant(self, vin):
        ron = np.interp(vin, self.side.ron_grid, self.side.ron)
        return (SOURCE_RESISTANCE + ron) * (self.total + self.slope)

    def open_charge(self, vin):
        return np.interp(vin, self.side.open_grid, self.side.open_charge)

    def merge_charge(self, v):
        return np.interp(v, self.side.merge_grid, self.side.merge_charge)

    def leak(self, vin, v):
        side = self.side
        return interp2(side.leak_input, side.leak_top, side.leak, vin, v)


# ============================================================================
# Converter
# ============================================================================

class Converter:
    def __init__(self, parameters: Parameters):
        self.parameters = parameters

    # ------------------------------------------------------------------------
    # Node solution
    # ------------------------------------------------------------------------

    def _sag(self, states_p, states_n):
        """VCM sag from the off VCM switches of every plate at ground or VREF."""
        drivers = self.parameters.drivers
        current = 0.0
        for states in (states_p, states_n):
            current = current + drivers.vcm_leak_ground @ (states == GROUND)
            current = current + drivers.vcm_leak_vref @ (states == TOP)
        return -drivers.vcm_source * current

    def _plate_charge(self, plates, states, sag):
        """Sum of C_k B_k over the plates given, per conversion."""
        params = self.parameters
        return (plates @ (states == MID)) * (params.vcm + sag) + (plates @ (states == TOP)) * params.vref

    def _solve(self, arrays, charges, states, sag, merged, guess):
        """Top-node voltages of both sides for their charges and plate states.

        While split, the sub-DAC node is eliminated through its coupling to the
        main node, which leaves one equation per side. The fixed-point step
        carries Qx's small-signal slope on the left, so two passes leave an
        error far below a microvolt.
        """
        drive = []
        linear = []
        for side in range(2):
            array = arrays[side]
            main, sub = charges[side]
            if merged:
                drive.append(main + sub + self._plate_charge(array.plates, states[side], sag))
                linear.append(array.total + array.slope)
            else:
                share = array.coupling / (array.sub + array.coupling)
                drive.append(main + self._plate_charge(array.main_plates, states[side], sag)
                             + share * (sub + self._plate_charge(array.sub_plates, states[side], sag)))
                linear.append(array.main + array.coupling * (1 - share) + array.slope)

        voltage = list(guess)
        for _ in range(PASSES):
            new_p = (drive[0] - arrays[0].qx(voltage[0], voltage[1]) + arrays[0].slope * voltage[0]) / linear[0]
            new_n = (drive[1] - arrays[1].qx(voltage[1], voltage[0]) + arrays[1].slope * voltage[1]) / linear[1]
            voltage = [new_p, new_n]
        return voltage

    # ------------------------------------------------------------------------
    # Comparator
    # ------------------------------------------------------------------------

    def _decide(self, v_p, v_n, rng):
        comparator = self.parameters.comparator
        common = 0.5 * (v_p + v_n)
        low, high = comparator.offset_cm
        offset = comparator.offset[0] + (common - low) * (comparator.offset[1] - comparator.offset[0]) / (high - low)
        difference = v_p - v_n
        if rng is not None:
            difference = difference + rng.normal(0.0, comparator.noise, difference.shape)
        return difference > offset

    # ------------------------------------------------------------------------
    # Conversion
    # ------------------------------------------------------------------------

    def convert(self, vinp, vinn, slope_p=0.0, slope_n=0.0, trim128=4, trim64=4,
                res8=False, rng=None):
        """Codes for held inputs vinp, vinn (V) moving at slope_p, slope_n (V/s).

        rng draws kT/C and comparator noise; without it the conversion is noiseless.
        In 8-bit mode the code is DOUT[9:2].
        """
        params = self.parameters
        vinp, vinn = np.broadcast_arrays(np.asarray(vinp, dtype=float), np.asarray(vinn, dtype=float))
        count = vinp.size
        inputs = (vinp.ravel(), vinn.ravel())
        slopes = (np.broadcast_to(slope_p, vinp.shape).ravel(), np.broadcast_to(slope_n, vinp.shape).ravel())
        arrays = (Array(params.p, trim128, trim64), Array(params.n, trim128, trim64))

        # ====================================================================
        # Track and hold
        # ====================================================================

        # The node lags a moving input by its time constant at the sampling edge.
        held = []
        for side in range(2):
            value = inputs[side] - arrays[side].time_constant(inputs[side]) * slopes[side]
            if rng is not None:
                kt = BOLTZMANN * (params.temp + 273.15)
                value = value + rng.normal(0.0, np.sqrt(kt / arrays[side].total), count)
            held.append(value)

        # charge of each node, taken against ground, when the switch and the
        # merging switch open together
        charges = []
        for side, other in ((0, 1), (1, 0)):
            array = arrays[side]
            v = held[side]
            main = (array.main_plates.sum() * (v - params.vcm) + array.fixed_main * v
                    + array.qx(v, held[other]) + array.open_charge(inputs[side]))
            sub = array.sub_plates.sum() * (v - params.vcm) + array.fixed_sub * v
            charges.append([main, sub])

        # ====================================================================
        # Successive approximation
        # ====================================================================

        states = [np.full((9, count), MID, dtype=np.int8), np.full((9, count), MID, dtype=np.int8)]
        residue = np.concatenate(([0.0], np.asarray(params.drivers.residue, dtype=float)))
        decisions = 8 if res8 else 10
        code = np.zeros(count, dtype=np.int64)
        merged = False
        high_p = None
        voltage = list(held)
        before = list(held)

        for step in range(1, decisions + 1):
            sag = self._sag(*states)
            voltage = self._solve(arrays, charges, states, sag, merged, voltage)

            # Leakage up to this latch edge is taken at the node's value after the
            # move, and moves the node by its charge over the linear capacitance.
            interval = params.period * (0.5 if step == 1 else 1.0)
            for side in range(2):
                leaked = arrays[side].leak(inputs[side], voltage[side]) * interval
                charges[side][0] = charges[side][0] + leaked
                voltage[side] = voltage[side] + leaked / (arrays[side].total if merged else arrays[side].main)

            # part of the last move still to settle
            seen = [voltage[side] - residue[step - 1] * (voltage[side] - before[side]) for side in range(2)]
            decision = self._decide(seen[0], seen[1], rng)
            code = code | (decision.astype(np.int64) << (10 - step))
            before = list(voltage)

            if step == 1:
                high_p = decision
                states[0][:, high_p] = GROUND
                states[1][:, ~high_p] = GROUND
                continue
            if step == decisions:
                break

            # sub-DAC merges at its step 2 levels before comparison 3, and the
            # closing switch adds its own charge at the merged node's voltage
            if not merged:
                merged = True
                sag = self._sag(*states)
                at_merge = self._solve(arrays, charges, states, sag, merged, voltage)
                for side in range(2):
                    charges[side][0] = charges[side][0] + arrays[side].merge_charge(at_merge[side])

            # each move raises the node found lower
            plate = step - 2
            raise_n = decision
            up_n = raise_n & high_p
            back_n = raise_n & ~high_p
            back_p = ~raise_n & high_p
            up_p = ~raise_n & ~high_p
            states[1][plate, up_n] = TOP
            states[1][plate, back_n] = MID
            states[0][plate, back_p] = MID
            states[0][plate, up_p] = TOP

        if res8:
            code = code >> 2
        return code.reshape(vinp.shape)
