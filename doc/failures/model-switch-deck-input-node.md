# The model's switch deck stopped at node inop at slow_cold seed 33

The trim bench lost its sample at slow_cold seed 33, because the model's switch deck stopped with `Timestep too small` at node inop, and its repeat with a 0.2 ns step limit stopped there too. The deck run alone with the sample's header (seed 33) reproduced it: the first transient stopped at 641.9 ns and the repeat at 282.7 ns, each about 7 ns after SAMPLE rose for a track of the opening pair (inputs of 0.7 and 0.3 V).

The waveforms of the stopped run show the cause. At slow_cold with this draw the bootstrap loop of the switch turns on late: MXS, a PMOS, pulls PGATE down only to its threshold (about 0.63 V), so MGT is nearly off and GATE creeps up for about 6 ns, until MXN takes over and the loop snaps on. MI then charges the boost capacitor's bottom plate from the input node at once. In the deck that node (inop, behind 1 kohm) had only the junctions of the switch, a time constant of a few picoseconds, and the solver could not follow it. The late turn-on costs 7 ns of a 250 ns track and does not reach the held value, but it is a thin margin of the switch at slow_cold and is reported to the switch's owner.

Fix: the deck gives each input of the opening pair an estimated wire load of 5 fF for the routing to the pin, which the specification asks of every schematic simulation and which the deck lacked. Scratch copies with 5, 20 and 100 fF all ran through without a repeat, and the deck with 5 fF ran seed 33 through. The added instances change the order of the mismatch draw, so seed 1 at slow_cold moved its on-resistance by 0.1% and its opening charge from -0.755 to -0.723 fC at 0 V. The trim bench at slow_cold then gave a value for every seed from 1 to 33 (`signoff sim signoff/escmerge.toml trim --corner slow_cold --samples 33 -j 2`); two decks of other seeds were repeated once with the 0.2 ns step limit and cleared it (the switch deck of seed 12 and the offset deck of seed 8).
