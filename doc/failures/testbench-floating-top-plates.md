# convert and sfdr reached their operating point only through the transient fallback

signoff noted on convert and sfdr that an operating point converged only by ngspice's transient fallback (the design review's R43). In both testbenches the sampling switches are open at time zero: sfdr samples first at 0.1 us, and in the whole converter reset holds the switches open until the first track. Each top plate then has no DC path except the leakage of its off switch and junctions (and, in the converter fixture, the 1e12 ohm of rshunt), so its operating point is set by picoamperes. Dynamic gmin stepping, true gmin stepping and source stepping all failed, and the transient fallback found a start.

Runs on scratch copies of the decks that `signoff sim` wrote, cut to the operating point and a first time step, extracted array:

| Deck, corner | Start | Operating point |
|---|---|---|
| sfdr, typ (tone run) | as written | transient fallback |
| sfdr, typ (tone run) | `.ic` of VCM on both top plates | dynamic gmin stepping |
| convert, typ, slow_cold, slow_hot | as written (sub-DAC nodes at VCM) | dynamic gmin stepping |
| convert, fast_hot | as written (sub-DAC nodes at VCM) | transient fallback |
| convert, fast_hot | `.ic` of VCM, or of the first input, on both top plates as well | dynamic gmin stepping |

Fix: sfdr starts both top plates at VCM, and the converter fixture starts the two top plates at VCM beside the two sub-DAC nodes, so every whole-converter testbench does. The first track sets every plate, so neither start reaches a sample or a conversion. With `signoff sim signoff/escmerge.toml sfdr --corner typ` sfdr read 98.92 dB before and 98.90 dB after, the stress margin -0.7504 V both times and the switch power 0.1961 uW both times. convert at typ read the same figures as before (error 4.5 LSB, C128 settled error 0.0401 mV, VCM deviation 0.0489 mV), and at fast_hot 5.5 LSB, 0.0512 mV and 0.2475 mV (`--corner typ,fast_hot`). None of these runs logged the transient fallback. The other corners of sfdr and the DC-input sets were not rerun for this note.
