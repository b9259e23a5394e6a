# convert stopped on a time step too small at ff_hot_wcs

At the crossing ff_hot_wcs (ff, 1.32 V, 105 C, passives wcs), the convert testbench stopped at 418.4 ns with `Timestep too small` (step 1.25e-21 s, trouble with node vref), 2 ns after a falling CLK edge, in the first conversion. Every later measure then failed. The run used the converter fixture's `reltol=1e-3`, as every whole-converter testbench of commit 460b1d9 did. fast_hot, which differs only in the passive corner, ran through in sign-off.

A scratch copy of the deck that `signoff sim` wrote, with only the fixture's option changed to `reltol=1e-4` and run by ngspice directly, ran through: error 3.5 LSB, common-mode error 3.5 LSB, C128 settled error 1.88 mV and VCM deviation 2.82 mV.

Cause: not found. Like the slow_cold stops in the design failure note on dc8 and dc10, the stop lies at a clock edge and depends on the solver tolerance, so it is taken as a stop of the solver, not of the circuit.

Fix: the fixture no longer sets reltol, so every whole-converter testbench runs at the sign-off setting of `reltol=1e-4` (finding R28 of the design review). `make crossings` on commit b1f7cf4, with the drawn array and the VCM switches sized per capacitor, ran convert through at ff_hot_wcs: error 4.5 LSB, common-mode error 4.5 LSB, C128 settled error 0.100 mV and VCM deviation 0.249 mV.
