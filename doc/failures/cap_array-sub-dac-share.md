# Codes 255 and 768 narrow from the sub-DAC node's fixed load

The first run of the VCM-end trim rows missed trim_dnl_vcm_high at slow_cold sample 1, which read 0.510 LSB against 0.5 with VCM at 0.5005 V (`make trim-seeds TRIM_SEEDS=2 TRIM_SEEDS_JOBS=2 TRIM_SEEDS_RUN=build/trim_seeds_test` on commit d8437c4, model). The other three samples read 0.467 to 0.488 LSB, so every sample sat close to the limit.

## Cause

A noiseless ramp of the same sample at the written words (4, 3) reads code 255 at -0.25 LSB and code 256 at +0.11 LSB with VCM at 0.5 V, and codes 767 and 768 the same way. Each 0.5 mV that VCM moves shifts codes 256 and 768 by about 0.25 LSB in opposite directions, which the trim words cannot undo, so at 0.5005 V code 255 reads -0.51 LSB. The model was rerun by a scratch script, which is not kept, on the block parameters that the sample's run stored (parameters.pickle in its folder), with one term changed at a time. With the comparator offset kept, leaving out the settling residue, the VCM leakage or the hold leakage moved codes 255 and 256 by 0.01 LSB at most. The table below has the offset set to zero.

| Model of slow_cold sample 1, comparator offset set to zero | Code 255 | Code 256 | Largest DNL |
|---|---|---|---|
| as simulated | -0.21 | +0.07 | 0.213 |
| sub-DAC merged throughout (split coupling made large) | -0.07 | -0.06 | 0.129 |
| sub-DAC node's fixed load cut from 2.49 to 1.23 fF | -0.08 | -0.06 | 0.126 |

Comparison 2, which sets code 256 and 768, is made while the sub-DAC is split. The main node's fixed load, with the top-node charge of the switch and preamp, is 3.4% of its plates, while the sub-DAC node's is 6.8% of its own (2.49 fF against 36.6 fF at slow_cold). The sub-DAC node therefore follows the step 2 move less than the main node does, and the split between codes 255 and 256 follows. Widening the merging switch to 0.6/1.2 um raised the sub-DAC node's fixed load from 1.90 to 2.49 fF (nominal extracted array at typ, the weights deck of the model's blocks). The rest of it is the switch's junctions and gate overlaps (about 1.2 fF) and the wiring of the sub-DAC line.

## Fix

Two changes to the drawing cut the sub-DAC node's fixed load at typ from 2.45 to 1.85 fF (nominal extracted array, the weights deck of the model's blocks).

- The sub-DAC's via stack lands straight on its Metal2 line at the merging switch, instead of 1.45 um below the via site with a Metal2 run up to the line (2.45 to 2.17 fF).
- Each device of the merging switch is two fingers of half the width, whose shared middle diffusion is on the sub-DAC node and whose outer diffusions are on the top plate (2.17 to 1.85 fF). The nominal settle deck at slow_cold reads the residue of the C64 move as 1.04e-3 against 0.99e-3 with single fingers.

merge_step fell from 0.191 to 0.126 LSB at tt and from 0.222 to 0.152 LSB at fast_hot on the extracted array. On the model at slow_cold sample 1 with the comparator offset set to zero, code 255 reads 0.17 LSB narrower than code 256, against 0.28 LSB before, and 0.04 LSB with the two shares matched (`signoff sim signoff/escmerge.toml trim --corner slow_cold,slow_hot --samples 2 -j 2 --out build/sim_t3`). A sub-DAC line on Metal3 was tried and raised the load, because the line then lies closer to the Metal4 tracks, so it was not kept.

The two fingers add devices to the extracted array, and the mismatch draws of ngspice follow the order of the devices. The same seed therefore draws another part after the change. The C64 residue of slow_cold seed 1 reads 5.7e-4 with the single-finger array and 2.6e-3 with the two-finger one, while the nominal residue moved by 5%. Samples of runs on different netlists compare only as sets.

The fix is partial. Matching the two shares needs about 0.6 fF more off the sub-DAC node, which is mostly the switch's gate overlap and the remaining junction, so the VCM-end trim rows still sit close to their limit at slow_cold.
