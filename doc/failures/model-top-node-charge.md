# Top-node charge of the model from an AC grid

The first charge testbench of the model took the small-signal capacitance matrix of the two top nodes (switches open, preamp, latch in reset, wire loads) from two AC runs at 1 MHz on every point of the 15 x 15 grid and integrated it by the trapezoid rule. It took 48 s of CPU at typ, because every AC run solves its own operating point and the open switch needs gmin stepping for each. The grid was also too coarse for the preamp: near equal inputs its gain puts a Miller peak on the diagonal (C_PP 28.7 fF at 0.5/0.5 V against 12.4 and 17.7 fF one step away, C_PN -20 fF), which a 0.1 V trapezoid misplaces by about 0.3 fC.

The charge is now the integral of the forcing sources' current along one transient walk of the grid (0.5 ns ramp, 3 ns hold per point), less the DC current of a DC sweep of the same deck at the same voltages. It takes 4.5 to 6.5 s of CPU. The walk is not exactly path independent. Rows walked upward and downward across the diagonal differ by about 0.4 fC at typ (0.2 mV on the 2 pF node), because the preamp settles slowly near balance. Taking the leakage from the current at the end of each hold was tried as well and failed, because that current still held 30 to 50 nA of displacement near the diagonal.

The walk also left the two sides unequal. With nominal devices the two halves are one circuit, so Qx of P at (a, b) must equal Qx of N at (b, a), but the tables differed by 0.68 fC at 0.25 V on both inputs at slow_cold (0.52 fC at typ) and by nothing at 0.5 V. The comparison's common mode falls to about 0.26 V after step 2 and returns toward VCM by the last bits, so this difference moved whole groups of transitions. In 20 trim samples at slow_cold (`signoff sim signoff/escmerge.toml trim --corner slow_cold`) the largest DNL after trim read 0.47 to 0.70 LSB, with codes 191, 447, 703 and 959 the narrowest, although the predicted DNL was 0.39 to 0.52 LSB. On the model alone, with the nominal slow_cold parameters, the noiseless DNL after trim at words (6, 5) read 0.50 LSB with the tables as measured, 0.26 LSB with the mean of the two tables on both sides, and 0.26 LSB with no Qx at all. Both sides now take the mean of the two tables, and the preamp's own mismatch stays in the offset.
