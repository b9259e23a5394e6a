# The model's settling residue had the wrong sign and reused C64's figure

The settle deck of the model read the moves of steps 2 to 4 and gave every later move the fraction of C64's move, because a run of all nine moves cost about 9 s of CPU more and every smaller plate had a VCM switch at least as wide for its capacitance. It took the fraction as (edge - settled) / move, positive where the top plates overshoot their settled value at the latch edge, while the converter model subtracts the fraction from the move as the part still to come. A measured overshoot therefore entered the model as a lag of the same size, and a lag as an overshoot.

The settle deck now runs the move of every step from 2 to 10, alternating between the sides as the decisions of an input near code 682 do, and the model takes (settled - edge) / move for each, so a lag reads positive and an overshoot negative. A model test converts +0.3 V with half of step 2's move still to come and checks that comparison 2 then sees the P side higher. The residues of the model's settle deck at slow_cold on the extracted array, seed 1, with the VCM switches of the settling fix (2 um floor, no VCM decoupling), are listed below (`signoff sim signoff/escmerge.toml ramp --corner slow_cold -j 2`). The second column comes from a scratch copy of the same run's cells with the merging switch widened from 0.3/0.6 um to 0.6/1.2 um (NMOS/PMOS).

| Step, move | Merging switch 0.3/0.6 um | 0.6/1.2 um, scratch |
|---|---|---|
| 2, P side to ground | 7.4e-6 | 7.2e-6 |
| 3, P C128 to VCM | -7.3e-6 | -7.3e-6 |
| 4, N C64 to VREF | -1.3e-5 | -5.8e-6 |
| 5, P C32 to VCM | -1.5e-4 | -5.1e-5 |
| 6, N C16 to VREF | -5.2e-4 | -5.7e-6 |
| 7, P C8 to VCM | -7.4e-4 | -1.4e-5 |
| 8, N C4 to VREF | -1.3e-3 | -4.8e-5 |
| 9, P C2 to VCM | 9.9e-2 | 2.9e-3 |
| 10, N D1 to VREF | 1.4e-1 | 3.3e-3 |

The moves of C2 and D1 reach the top plate only through the merging switch, whose devices sit near threshold at slow_cold with the top plate near VCM, so a tenth of each was still to come at the latch edge with the narrow switch. The same switch slows the sub-DAC node's share of every main-DAC move, which is why the later main-DAC moves overshoot more. The widened merging switch of the drawn array takes both down by a factor of 30 or more. The sign of the early moves (sub-microvolt readings) is not significant, since the measures resolve 0.1 uV.

The ramp bench at slow_cold read dnl_lsb 0.3982 and inl_lsb 0.5264 with the old deck and old widths, and 0.3908 and 0.5491 with the nine moves, the corrected sign and the new widths on the narrow merging switch.

The trim bench at slow_cold over seeds 1 to 33 on this tree, with the narrow merging switch (`signoff sim signoff/escmerge.toml trim --corner slow_cold --samples 33 -j 2`), read trim_dnl 0.235 to 0.550 LSB with 5 of 33 seeds over 0.5 LSB, and those five read residues of 0.11 to 0.15 at step 9 and 0.19 to 0.23 at step 10. At slow_hot and fast_hot every residue of the model's settle deck read under 1e-5 (`signoff sim signoff/escmerge.toml ramp --corner slow_hot,fast_hot -j 2`).
