# hold and convert found no operating point at -40 C and 1.32 V

At the crossing ff_cold_high (ff, 1.32 V, -40 C, passives bcs), the hold testbench found no operating point for its case with a 0.95 V input, and the convert testbench none at all. ngspice's dynamic and true gmin stepping failed, then source stepping, then its transient operating point, and the transient stopped with `Timestep too small` at its initial time point. The other hold cases (0.05 V, and 0.5 V with step 2) ran. The same hold case failed at tt with `signoff sim signoff/escmerge.toml hold --corner typ --at temp=-40 --at vdd=1.32`, and ran at fast_hot with `--at temp=-10` and at slow_cold with `--at vdd=1.32`. The startup testbench, which starts from `uic`, ran at every crossing.

Cause: both testbenches start with the sampling switches open, so each top plate has no DC path except the leakage of its off switch and of the junctions on it. That leakage is smallest at -40 C, and the operating point of such a node is poorly conditioned. An initial condition on the held top plate alone was enough for hold, which points to that node. For convert it was not enough at `reltol=1e-4`, so other nodes of the whole converter take part, and they were not found.

The following were run on scratch copies of the decks that `signoff sim` wrote, by ngspice directly:

| Deck | Change | Result |
|---|---|---|
| hold, tt, 1.32 V, -40 C | `.nodeset v(top)=0.95` | no operating point |
| hold, tt, 1.32 V, -40 C | `gmin=1e-15` | no operating point |
| hold, tt, 1.32 V, -40 C | `.ic v(top)={vin}` | every case ran, droop 0.003 LSB |
| hold, ff_cold_high | `.ic v(top)={vin}` | every case ran, droop 0.010 LSB |
| convert, ff_cold_high, reltol=1e-3 | `.ic` of 0.5 V on both top plates | operating point found, then `Timestep too small` at 1.885 us, at a rising CLK edge |
| convert, ff_cold_high, reltol=1e-4 | none | no operating point |
| convert, ff_cold_high, reltol=1e-4 | `.ic` of 0.5 V on both top plates | no operating point |
| convert, ff_cold_high, reltol=1e-4 | `uic` on the transient | ran through, error 4.5 LSB, VCM deviation 0.035 mV |

Note that when a hold case fails the deck still prints `droop_lsb = 1`, because the `droops` vector starts as 0, 1, 2 and the failed case never writes its slot. signoff voids such a run for its ngspice errors, so the figure was not judged.

Fix: not made yet. The hold deck needs `.ic v(top)={vin}`, and the convert deck either starts from `uic`, as the startup testbench does, or gets node sets for the nodes that float in reset. The crossing then stays as a project row of hold and convert at fast_hot with `at = {temp = -40}`.
