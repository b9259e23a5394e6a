# convert stopped on a time step too small at ff_hot_wcs

At the crossing ff_hot_wcs (ff, 1.32 V, 105 C, passives wcs), the convert testbench stopped at 418.4 ns with `Timestep too small` (step 1.25e-21 s, trouble with node vref), 2 ns after a falling CLK edge, in the first conversion. Every later measure then failed. The run used the converter fixture's `reltol=1e-3`, as every whole-converter testbench of commit 460b1d9 does. fast_hot, which differs only in the passive corner, runs through in sign-off.

A scratch copy of the deck that `signoff sim` wrote, with only the fixture's option changed to `reltol=1e-4` and run by ngspice directly, ran through: error 3.5 LSB, common-mode error 3.5 LSB, C128 settled error 1.88 mV and VCM deviation 2.82 mV.

Cause: not found. Like the slow_cold stops in the design failure note on dc8 and dc10, the stop lies at a clock edge and depends on the solver tolerance, so it is taken as a stop of the solver, not of the circuit.

Fix: the whole-converter testbenches must run at `reltol=1e-4` or tighter in any case (finding R28 of the design review). `make crossings` is to be run again once the fixture does, and ff_hot_wcs checked.
