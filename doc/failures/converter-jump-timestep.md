# A DC-input set with jumps stopped on a time step too small

The design review (R42) saw a whole-converter DC set stop with `Timestep too small` at typ in the conversion after a jump from +0.4871 to -0.1816 V, while the same inputs in rising order converted. The DC-input sets of dc10, dc8 and dc10_2msps now run in alternating order (-0.9, +0.9, -0.64, +0.64 V and so on), so that every conversion follows a jump across the range.

## Runs

Scratch decks made from the dc10 deck (typ header, extracted array) with the review's two inputs and one more conversion (+0.4871, -0.1816, +0.4871 V) converted at typ (770, 415, 770), slow_cold (769, 415, 769) and fast_hot (771, 415, 771). A scratch deck of three conversions at -0.9, +0.9 and -0.64 V converted at typ. dc10 in the alternating order converted at typ (`signoff sim signoff/escmerge.toml dc10 --corner typ`) with the same eight codes as a copy of its deck in rising order.

dc8 in the alternating order stopped at typ (`signoff sim signoff/escmerge.toml dc8 --corner typ -j 1`) at 6.948 us with `Timestep too small ... cause unrecorded`, in the seventh conversion, which followed a jump from +0.386 to -0.129 V. The stop lies 0.4 ns after a rising CLK edge, the edge after comparison 8, while the StrongARM latch regenerates on a residue of 0.9 mV across the top plates (RP and RN 24 mV apart and rising). The input had settled 600 ns before, no node of the latch or the logic was near a bridge threshold, and the time steps before the stop were about 50 ps. ngspice names no node, so the step was cut on convergence, not on the truncation error of a node.

The same deck, run by ngspice directly, stopped at exactly the same time with 15 more nodes saved. Each of the following changes alone let it run through with the same eight codes (32, 988, 168, 852, 304, 716, 440, 580):

| Change to the scratch deck | Result |
|---|---|
| 5 fF of wire load on each input pin | ran through |
| 5 fF of wire load on each comparator output (CMPP, CMPN) | ran through |
| 1 aF from VDD to ground, which changes no node | ran through |
| `.save all` | ran through |
| both top plates started at VCM (the fix of the note on the floating top plates) | ran through |

Cause: the stop is the solver's, at a latch regeneration, and depends only on the history of the time step. A jump does not cause it; it changes the history, as any other change to the deck does. No node floats, and neither the input step, the sub-DAC node nor a bridge edge takes part at the time of the stop. The same class of stop is recorded at slow_cold in the note on dc8 and dc10.

## Mend

No change to the circuit or the testbench removes the class, because a change that clears one stop moves the history of every later step. The command testbenches (dc10 and dc_768, through bench/dcrun.py) now run a deck that stopped on a time step too small once more with its step held under 0.5 ns, print a comment line that says so, keep the stopped log beside the run, and fail if the second run leaves a conversion out. dc8 and dc10_2msps were plain decks, which signoff voids on any ngspice error, so they now run through the same command (`bench/dcset.py`) and get the same repeat. In the alternating order, dc8 ran through at typ, slow_cold, slow_hot and fast_hot and dc10_2msps at typ, slow_cold and slow_hot without a repeat (`signoff sim signoff/escmerge.toml dc8 --corner slow_cold,slow_hot,fast_hot` and the like, extracted array).
