# Held top plate droops past a quarter LSB at fast_hot

The hold bench read 0.263 LSB of droop at fast_hot with the first main switch of 0.8/0.13 um. The worst case is mid-scale after step 2: the main DAC has gone from VCM to ground, so the held top plate sits near 10 mV while the input stays at 0.5 V, and the switch's subthreshold and junction leakage at 105 C charges the plate over the 750 ns conversion. The ends of the range droop far less (0.03 LSB near ground, 0.003 LSB near VREF), because the plate and the input are then close.

The fix narrows the switch to 0.65/0.13 um. Leakage scales with width, and the hold bench at fast_hot now reads 0.217 LSB. The on-resistance at slow_cold rises to about 2.4 kohm on the 2 pF array, which still settles within the 250 ns track; the sfdr bench at slow_cold went from 86.3 to 88.7 dB, because the smaller switch also couples less of its gate charge back into the held plate. The length stays at the minimum, where this device leaks least.
