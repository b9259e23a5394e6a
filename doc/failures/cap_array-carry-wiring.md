# Carries of the small plates light from the wiring of the middle rows

The first run of the carry testbench missed carry_error at tt. On the array drawn with the row placement of the note on bottom-plate coupling, with the merging switch already widened (commit 0ce6e2c), `signoff sim signoff/cap_array.toml weights carry --corner tt --samples 10 -j 2 --out build/sim_w0` read 0.159 to 0.248 LSB over the ten samples against 0.2. The nominal extracted array at tt (`--samples 0`) read every plate light against the plates below it, C32 by 0.197 LSB, C16 by 0.148, C8 by 0.067, C4 by 0.034 and C2 by 0.021, while D1 read 0.014 heavy against D0.

## Cause

Each smaller bottom net carried more wiring capacitance to the top plate per unit than C128. The table below gives the coupling of each net to the top plate and to the sub-DAC node from the extracted netlists at tt, per unit of its capacitor. Before is commit 0ce6e2c and after is the drawing described below, with the two-finger merging switch of the note on the sub-DAC node's fixed load.

| Net | Units | Before (fF per unit) | After (fF per unit) |
|---|---|---|---|
| B128 | 127 | 0.342 | 0.354 |
| B64 | 63 | 0.351 | 0.370 |
| B32 | 32 | 0.352 | 0.348 |
| B16 | 16 | 0.365 | 0.349 |
| B8 | 8 | 0.405 | 0.357 |
| B4 | 4 | 0.438 | 0.405 |
| B2 | 2 | 0.463 | 0.460 |
| BD1 | 1 | 0.603 | 0.589 |
| BD0 | 1 | 0.492 | 0.427 |

Scratch drawings located the excess. Tracks of the one-capacitor rows moved from the row centre to 1.4 um off it changed no net by more than 0.03 fF, so the gaps between plates are not the cause. Leaving out both via stacks took 0.15 to 0.25 fF off each net from C32 to D0. The two via sites hold no plate, so a Metal4 track that passes under a via site, and a unit beside one, see the top plate's stripe or the sub-DAC island directly. C16, C8 and two units of C4 sat in the middle rows beside the via sites, and C32 filled the rows next to them.

## Fix

Three changes to `tools/draw_cap_array.py` were made.

- C16, C8 and the middle-row units of C4 moved to rows 3 and 12, and C32 to rows 4 and 11. Units of C128 and C64 now surround the via sites, where the trim absorbs the extra wiring.
- The sub-DAC units of row 7 (D1 and one unit of C2) take their bottom plates from the lowest tracks of row 8 through a Metal4 jog down their own column, so no sub-DAC track passes the sub-DAC's via site.
- Each via site carries a plate like a unit's, notched around the via stack and tied to the C128 or C64 track beneath it.

The nominal carries at tt then read C32 -0.107, C16 -0.103, C8 -0.088, C4 -0.040, C2 -0.012 and D1 +0.020 LSB (`signoff sim signoff/cap_array.toml weights carry --corner tt,slow_cold,fast_hot --samples 0 -j 2 --out build/sim_w5n`). Over ten samples at each of tt, slow_cold and fast_hot, carry_error reads 0.084 to 0.159 LSB, weight_error 0.046 to 0.137 LSB and merge_step 0.105 to 0.152 LSB (`signoff sim signoff/cap_array.toml merge weights carry --corner tt,slow_cold,fast_hot -j 2 --out build/sim_w5`). All figures are from the extracted array.

C4 and the sub-DAC still carry 0.05 to 0.24 fF per unit more than C128. The sub-DAC island's TopMetal1 reaches over the gap between rows 7 and 8, and the C4 tracks cross the most columns of other capacitors, so the carries of C32 to C8 still read 0.09 to 0.11 LSB light.
