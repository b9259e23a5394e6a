# dc8 and dc10 stopped on a time step too small at slow_cold

In the clean-clone CI run of the commit that narrowed the sampling switch, dc8 and dc10 stopped at slow_cold with `Timestep too small` (step 1.25e-21 s), dc8 at 4.074 us and dc10 at 6.886 us. Both times lie about 1 ns after a rising CLK edge, while the latch regenerates. The rows dc8_inl and dc10_inl then had no value at that corner.

The failure depends on the history of the time step: the same dc8 deck run alone with two more saved nodes, or cut off at 4.2 us, ran through. Run alone to its end, it failed again. On that deck, `rshunt=1e12`, `abstol=1e-10` and `reltol=1e-4` each ran through, and `itl4=100`, `vntol=1e-6` and `chgtol=1e-15` did not.

Cause: ngspice lowers the truncation-error tolerance trtol from 7 to 1 whenever a deck holds XSPICE devices. With trtol at 1 one conversion rejected 644 of 3708 time points, and each rejection at a latch edge cuts the step again. Fix: the sign-off configuration sets `xtrtol=7` in ngspice's start-up file for every run, which gives trtol its default back (see the solver note in the converter fixture). A conversion then rejects 130 time points, and dc8 at slow_cold ran through with the same eight codes as with `reltol=1e-4`. None of the options above is kept.

## Again on the extracted array

With reltol at 1e-4 and the extracted array, dc_768 at slow_cold stopped with `Timestep too small` at 6.07 us, at a latch edge of the seventh conversion (`signoff sim signoff/escmerge.toml dc_768 --corner slow_cold`, the array before its merging switch was narrowed). A second run after the merging switch was narrowed ran through, so the stop again depends on the history of the time step. On a scratch copy of the stopped deck, `abstol=1e-10` stopped earlier (4.21 us, at node vref), and `rshunt=1e12` ran through with the same codes for the five conversions that the stopped run had made. A scratch copy of dc_768 at typ with eight inputs 0.25 mV apart through 767/768 read the same eight codes with and without `rshunt=1e12`. The converter fixture now sets it for every whole-converter testbench. It gives the held top plates a DC path of 0.5 pA at 0.5 V, under 1 uV of droop on 2 pF over a conversion.
