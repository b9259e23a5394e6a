# ----------------------------------------------------------------------------
# parameters.py  block figures that the converter model takes
# ----------------------------------------------------------------------------
"""Parameters of the escmerge converter model, all in SI units.

Every field is filled from a block simulation at the bench's own corner and
mismatch seed (model.blocks). Plate order is C128, C64, C32, C16, C8, C4, C2,
D1, D0 throughout.
"""

from dataclasses import dataclass, field

import numpy as np

PLATES = ("c128", "c64", "c32", "c16", "c8", "c4", "c2", "d1", "d0")
MAIN = slice(0, 6)
SUB = slice(6, 9)

# C128 and C64 are drawn one unit short, so the main DAC holds 250 units at trim code 0.
MAIN_UNITS = 250


@dataclass
class Side:
    """One capacitor array with the top-node load it sees."""

    # plate capacitance to the top node with both trim banks at code 0
    plates: np.ndarray
    # trim elements T0, T1, T2 of the C128 and the C64 bank
    trim128: np.ndarray
    trim64: np.ndarray
    # While split, the sub-DAC node couples to every bottom plate (its own three
    # and, through wiring, the main DAC's) and to the main top node. Each of
    # plates is the sum of a plate's coupling to both nodes.
    sub_plates: np.ndarray
    split_coupling: float
    # main and sub-DAC top nodes to fixed nodes (supplies, ground), trim
    # elements and the split coupling excluded
    main_node: float
    sub_node: float

    # charge on the top node outside the array (switch, preamp, wiring),
    # qx[i, j] at this side's top node on grid[i] and the other side's on grid[j],
    # zero at (vcm, vcm)
    grid: np.ndarray
    qx: np.ndarray

    # charge that the opening switch leaves on the top node, against the input
    open_grid: np.ndarray
    open_charge: np.ndarray

    # switch on-resistance while tracking, against the input
    ron_grid: np.ndarray
    ron: np.ndarray

    # current into the held top node, leak[i, j] at input leak_input[i] and
    # top node leak_top[j]
    leak_input: np.ndarray
    leak_top: np.ndarray
    leak: np.ndarray

    # charge that the merging switch puts on the merged node as it closes,
    # against the node's voltage
    merge_grid: np.ndarray = field(default_factory=lambda: np.array([0.0, 1.0]))
    merge_charge: np.ndarray = field(default_factory=lambda: np.zeros(2))


@dataclass
class Comparator:
    """Preamp and latch, referred to the input."""

    # decision is P when v(topp) - v(topn) > offset at the comparator common mode
    offset_cm: np.ndarray        # common modes of the two offset runs (0.25 and 0.55 V)
    offset: np.ndarray           # offset at each of them
    noise: float                 # rms input-referred noise, the .noise estimate


@dataclass
class Drivers:
    """Plate drivers, references and their settling."""

    # fraction of a move still to settle at the next latch edge, for the
    # moves of steps 2 to 10 (step 2 is the whole H side); negative where the
    # node overshoots its settled value
    residue: np.ndarray
    # current that each plate's driver draws from VCM with its plate at
    # ground and at VREF (VCM switch off), positive out of VCM
    vcm_leak_ground: np.ndarray
    vcm_leak_vref: np.ndarray
    vcm_source: float = 1e3


@dataclass
class Parameters:
    p: Side
    n: Side
    comparator: Comparator
    drivers: Drivers
    vref: float
    vcm: float
    vdd: float
    temp: float                  # degrees C, for kT/C
    period: float = 62.5e-9      # CLK period; 16 periods a conversion
    sources: dict = field(default_factory=dict)   # figure name to the run that made it
