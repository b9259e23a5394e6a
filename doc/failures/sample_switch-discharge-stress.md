# Sampling switch gate pull-down overstressed at high input

The switch pulls its boosted gate to ground through MPDC (gate at VDD) and MPD, with CASC held at VDD while tracking. The boost capacitor stays connected through MGT during the discharge, so MPDC drains the gate, the boost capacitor and, through MI, the input together. MPD takes CASC to about 0.3 V within 50 ps while the gate is still near 2.6 V (input at VDD, fast_hot), and MPDC sees 2.1 V across drain and source. The sfdr bench reads a stress margin of -0.76 V from this device at fast_hot. The same discharge drags the bottom plate to -0.39 V at -0.1 V input (MXS, MXN, MBN and the well of MCH) and pulls the input by 50 mV before the switch opens. A cascode with its gate at VDD cannot hold its source above VDD minus a threshold, so no sizing of MPD fixes it.

Three further versions were simulated on the ramp and a short tone at fast_hot, none of them kept:

- A capacitor from HOLD to PGATE (15 fF, MXN lengthened to 1 um) to turn MGT off first, with the cascode gate on PGATE above a second cascode. It left the gate high in hold at low input, because the kick alone cannot turn MGT off and MXN pulls PGATE back before MXP latches it (-0.66 V, MPDC gate-source at the next track edge).
- The same capacitor with the original pull-down. The kick couples through MGT and raises the gate, the boost capacitor and the input by 37 mV while the switch conducts, and PGATE reaches only 2.1 V against 2.7 V on BOOST (-0.92 V, MPDC).
- A first pull-down whose cascode gate is BOOST, so its source follows the boost capacitor, above a second cascode at VDD, with the original pair moved onto HOLDD to finish the discharge. Forward bias dropped below 0.01 V over the limit, but the follower sits only 0.3 V under BOOST while the lower cascode cannot hold its source above 0.9 V, so the lower cascode sees 1.7 V (-0.48 V). A lower-threshold lower cascode (1/0.5 um) and a weaker switch (0.3/0.5 um) gave -0.39 V, with the HOLDD pair at -0.29 V.

The fix is still open. The lower cascode of the follower stack needs a gate above VDD during the first 100 ps, or the gate must first fall by about 0.5 V into a supply before any cascode source is released.
