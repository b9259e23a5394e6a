# Comparator noise above the design target

The first preamplifier (4/0.3 um pair, 5.6 uA tail at slow_hot) read 0.43 mV rms at the input at slow_hot with the output noise integrated over the whole band. The pair sits in moderate inversion, and the PSP model gives a drain noise of about 1.35 times 2qI there, so the estimate is set by the tail current and the bandwidth, not by the gain. The fix was a 10/0.2 um pair on a 12 uA tail at slow_hot (18.9 uW at typical), which gives 0.29 mV for the preamplifier alone with the pole still at 2.5 ns. The latch term was then lowered by one array unit on each integrating node. The total stays near 0.32 mV at slow_hot, above the 0.3 mV design target and under the specification's 0.4 mV.
