# Sampling switch gate pull-down overstressed at high input

The first switch pulls its boosted gate to ground through MPDC (gate at VDD) and MPD, with CASC held at VDD while tracking. When the switch opens with the input at VDD, the gate starts near 2.5 V while MPD has already taken CASC toward ground, so MPDC sees 1.9 V across drain and source for about 100 ps. The sfdr bench reads a stress margin of -0.75 V at typical from this device, and the inverters that drive the gate see a few tens of millivolts of edge overshoot as well. A weaker MPD cannot fix it, because a cascode with its gate at VDD holds CASC near VDD minus a threshold at best, which still leaves about 1.6 V at a 1.32 V supply.

A second version dropped the gate and lifted PGATE with two coupling capacitors at the hold edge, so the cascode would start from a lower gate voltage. It lowered the worst device to -0.38 V but moved the overstress to MXN, MGT and the delay inverters, and was not kept. The fix is still open. The gate must first fall to about the input level through a path that returns its charge to a supply and not to the input, or the cascode gate must follow the input during the discharge.
