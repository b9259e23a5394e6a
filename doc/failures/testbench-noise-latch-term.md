# Latch noise term divided by too much capacitance

The noise testbench took the latch's own noise as 2kT/C over the capacitance of DP and RP together (16 to 18 fF). The first integration of the StrongARM charges DP alone, because RP joins only once the cross-coupled PMOS conducts, so that sum does not bound the latch's noise from above as the testbench claims. The design review (R31) put the error at 123 uV instead of 178 uV for the latch term at slow_hot, using the least DP capacitance of 8.6 fF (one array unit and its wire).

The testbench now divides by the DP capacitance alone, taken from the same AC probe, and prints the RP capacitance beside it. The probe reads 11.2 fF at typ and 12.1 fF at slow_hot, because it also counts the junctions and gate overlaps on DP. The estimate rose from 318 to 329 uV rms at slow_hot (`signoff sim` of noise on the schematic), still under the specification's 400 uV, with a latch term of 150 uV.
