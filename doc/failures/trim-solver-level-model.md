# Trim words one step off from the solver's level model

With VCM at 0.5005 V, trim_dnl_vcm_high missed at slow_hot samples 3 and 8, which read 0.503 and 0.510 LSB against 0.5 (`signoff sim signoff/escmerge.toml trim --corner slow_cold,slow_hot --samples 8 -j 2 --out build/sim_t4` on commit e7aaf53, model). At both samples the solver wrote (4, 4), while (4, 3) gives 0.336 and 0.364 LSB on a noiseless ramp.

## Cause

The solver fits the transition levels of the ramp with the merged switching sequence and predicts the DNL of every pair of words from that fit. Code by code against a noiseless ramp at the written words, its prediction missed in two places.

- Codes 64, 320, 576 and 832 and codes 191, 447, 703 and 959 read up to 0.39 LSB narrow at slow_cold seed 13, where the fit predicted 0.03 to 0.07 LSB. Each of them is decided by the comparison right after the C64 move, which has not settled by then, so the C64 step counts short there and in full at every later comparison.
- The levels within 64 codes of codes 256, 512 and 768 bend toward those codes by up to 0.3 LSB. The fit spread that bend over its linear terms and read codes 255 and 768 about 0.12 LSB wider than they are, and codes 511 and 512 about 0.3 LSB narrower.

## Fix

The level model of `model/trim.py` has two groups of columns more. One gives the step of each decision from 2 to 8 a term of its own at the comparison that follows it, in each half. The other gives each side of codes 256, 512 and 768 a bend that is 1 next to the code and falls to 0 at 64 codes away. Over slow_cold seeds 1, 5, 9 and 13 of the model (block parameters simulated on the array of commit d8437c4, the solver rerun on noiseless ramps from a scratch script that is not kept), the largest error of the predicted DNL at the written words fell from 0.30 to 0.34 LSB to 0.03 LSB, and the rms residual of the fit from 0.07 to 0.08 LSB to 0.013 to 0.017 LSB. The same draws then wrote (4, 3) at slow_hot samples 3 and 8, which read 0.332 and 0.401 LSB with VCM at 0.5005 V (`--out build/sim_t5` on commit 0403109).
