# Off VCM switches sagged VCM at fast_hot

Every plate driver had the same 10/0.5 um VCM switch, sized for C128. After step 2 the nine plates of the H side sit at ground, and each off switch then holds 0.5 V with its gate at 0 V. At fast_hot each one leaked 0.3 uA from VCM, so VCM sagged by 2.5 to 2.8 mV behind its 1 kohm source. The L side, still on VCM, carried the sag into comparison 2, which moved the 767/768 transition by more than an LSB: inputs 1.4 mV apart read 766 768 768 768 769 769 770 771 at fast_hot, and code 767 never occurred. The settle testbench passed because its settled reference, 400 ns later in the same run, carried the same sag.

A single switch in a scratch deck gave the off current at fast_hot (Vds = 0.5 V, Vgs = 0) and the on-resistance at slow_cold (gate at 1.08 V, both sides at 0.5 V). The off current per um rises with width at every length (16 nA/um at 2/0.5 um, 30 nA/um at 10/0.5 um), so one wide switch was also the leakiest way to reach its resistance. The product of on-resistance and off current, which sets the sag for a given settling time, is listed below for widths of 2 to 8 um.

| Length | Off current at fast_hot | Ron x W at slow_cold | Ron x Ioff |
|---|---|---|---|
| 0.13 um | 2.2 to 3.5 nA/um | 45 to 21 kohm um | 0.07 to 0.10 mV |
| 0.2 um | 6.7 to 11 nA/um | 14 to 8.4 kohm um | 0.09 mV |
| 0.3 um | 12 to 20 nA/um | 8.9 to 6.2 kohm um | 0.11 to 0.13 mV |
| 0.5 um | 16 to 27 nA/um | 8.6 to 6.5 kohm um | 0.14 to 0.17 mV |

The switch is now 0.2 um long, and its width follows its capacitor through the subcircuit parameter wcm: 8 um for C128 (1.05 kohm at slow_cold, about 1 ns), halving down to 0.5 um for C8, and 0.3 um for C4 and the sub-DAC. The leaking width on the H side fell from 90 um to 16.7 um. The 0.13 um length would leak slightly less but needs about twice the width for C128.

The settle testbench now takes its reference from a second run with VCM held at its source, so a sag counts in the residue, and a project row holds the VCM deviation that convert prints at every latch edge to 0.5 mV at every corner. The figures before the fix in the table below are those of the design review (R29) on the first circuit. The figures after it come from `signoff sim` runs of each testbench at one corner on the schematic.

| Run (schematic) | Before | After |
|---|---|---|
| convert, vcm_deviation_mv at fast_hot | 2.79 | 0.249 |
| convert, vcm_deviation_mv at typ | | 0.026 |
| settle, VCM at C128's latch edge, fast_hot | -2.51 mV | -0.17 mV |
| settle, residue_lsb at fast_hot (new reference) | | 0.108 |
| dc_768 at fast_hot | 766 768 768 768 769 769 770 771 | 766 766 767 768 769 769 770 771 |
