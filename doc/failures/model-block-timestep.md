# Block transients of the model stopped on a time step too small

Two of the model's block decks stopped in trim samples. At slow_hot seed 13 one step of the offset search stopped at 32.0 ns, just after the latch edge, with "Timestep too small" at node topp. At slow_cold seed 13 the switch deck's transient stopped at 99 ns at node inop, where the input steps while the switch tracks. Each run left the whole sample without a value (`signoff sim signoff/escmerge.toml trim --corner slow_hot` and `--corner slow_cold`, 20 samples each, on the working tree).

Every transient of the block decks now checks the time it reached, and a run that stopped early is repeated once with its step held under 0.2 ns. Only a stop that the repeat clears is accepted, and a second stop fails the deck. Both samples then gave their figures (slow_hot seed 13, DNL after trim 0.32 LSB and SNDR 58.7 dB, on the same working tree), and the later CI runs had no sample without a value.
