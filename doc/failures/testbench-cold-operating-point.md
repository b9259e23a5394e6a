# hold and convert found no operating point at -40 C and 1.32 V

At the crossing ff_cold_high (ff, 1.32 V, -40 C, passives bcs), the hold testbench found no operating point for its case with a 0.95 V input, and the convert testbench none at all. ngspice's dynamic and true gmin stepping failed, then source stepping, then its transient operating point, and the transient stopped with `Timestep too small` at its initial time point. The other hold cases (0.05 V, and 0.5 V with step 2) ran. The same hold case failed at tt with `signoff sim signoff/escmerge.toml hold --corner typ --at temp=-40 --at vdd=1.32`, and ran at fast_hot with `--at temp=-10` and at slow_cold with `--at vdd=1.32`. On the later tree, with the drawn array and the VCM switches sized per capacitor, the 0.05 V case failed there too. The startup testbench, which starts from `uic`, ran at every crossing.

When a hold case failed, the deck still printed `droop_lsb = 1`, because the `droops` vector started as 0, 1, 2 and the failed case never wrote its slot. signoff voided such a run for its ngspice errors, so the figure was not judged.

Cause: both testbenches start with floating nodes. In hold the sampling switch is open at the operating point, so the top plate has no DC path except the leakage of its off switch and of the junctions on it, which is smallest at -40 C. In convert the same holds for both top plates, and in addition the logic keeps MERGE low until its first clock, so the sub-DAC node of each array is split from its top plate and floats as well. An initial condition on the top plates alone did not help convert, while one on the two sub-DAC nodes alone did, which points to those nodes. At the locked corners the same decks often reached their operating point only through ngspice's transient fallback (the hold case at 0.95 V at typ, all three hold cases at slow_cold, and convert at every corner).

The first runs were made on scratch copies of the decks that `signoff sim` wrote, by ngspice directly:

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
| convert, ff_cold_high, drawn array | `.nodeset` on the latch outputs, the top plates and the sub-DAC nodes | no operating point |
| convert, ff_cold_high, drawn array | `.ic` of VCM on the two sub-DAC nodes | operating point found by gmin stepping |

Fix: the hold deck starts its top plate at the case's input with `.ic v(top)={vin}`, and the convert deck starts both sub-DAC nodes at VCM. Reset merges the sub-DAC and the first track sets every top plate again, so neither condition reaches a conversion. The hold deck now fills its droops with -1 and prints no `droop_lsb` when a case leaves its slot unwritten, so the row then has no value and fails. A scratch run at ff_cold_high without the initial condition printed `hold: a case gave no droop` and no figure. The convert mend stays in that deck and out of the converter fixture, because the startup testbench includes the fixture and starts from `uic`, where an initial condition would charge the sub-DAC before the first conversion.

Both decks were run before and after the change at the locked corners with `signoff sim signoff/escmerge.toml BENCH --corner CORNER`, on the drawn array. Every code of convert is the same, and its figures moved by at most 0.2 uV.

| convert | Codes, before and after | c128_settle_mv, before, after | vcm_deviation_mv, before, after |
|---|---|---|---|
| typ | 379 517 644 644 | 0.0401, 0.0402 | 0.0490, 0.0488 |
| slow_cold | 379 517 644 644 | 0.1291, 0.1293 | 0.2197, 0.2198 |
| slow_hot | 379 517 644 644 | 0.1148, 0.1148 | 0.1108, 0.1108 |
| fast_hot | 378 517 645 645 | 0.0513, 0.0514 | 0.2474, 0.2473 |

hold_droop did not move where both decks found a true operating point, and it fell where the old deck had started from the transient fallback. After the fallback the held top plate drifted by about 70 uV over the conversion at typ, while no node around it moved by more than 50 nV. The drift stayed at 0.035 to 0.042 LSB with reltol=1e-5 and with a 1 ns step limit, while the mended deck read 0.004 to 0.005 LSB under the same changes and also when the plate started at VCM instead of the input. The old figures at typ and slow_cold are therefore taken as artefacts of the fallback.

| hold | Before | After | Operating points found by the transient fallback, before |
|---|---|---|---|
| typ | 0.0351 LSB | 0.0055 LSB | 2 of 3 |
| slow_cold | 0.0341 LSB | 0.0027 LSB | 3 of 3 |
| slow_hot | 0.0097 LSB | 0.0103 LSB | 1 of 3 |
| fast_hot | 0.18616 LSB | 0.18617 LSB | 0 of 3 |

At ff_cold_high hold now reads 0.009 LSB and convert 5.5 LSB, with a VCM deviation of 0.023 mV (`make crossings`). The case stays in sign-off as the rows hold_droop_cold and convert_cold, which run fast_hot at -40 C.

## Again at slow_hot on the extracted array

The clean-clone CI run after the array was drawn lost dc8, dc10 and dc10_2msps at slow_hot: ngspice's gmin and source stepping failed again and again at the operating point, and the transient then stopped with `Too many iterations without convergence` before its first time point, after about 680 s of CPU each. A scratch copy of the dc8 deck at slow_hot ran through with the same `.ic` on both sub-DAC nodes that convert had (codes 36 172 308 440 580 712 848 984), with and without the fixture's `rshunt=1e12`, and failed as before without it. The `.ic` therefore moved from convert into the converter fixture, so every whole-converter testbench starts its sub-DAC nodes at VCM. Under `uic` (the startup testbench) the condition only starts the two 32 fF sub-DAC nodes at VCM.
