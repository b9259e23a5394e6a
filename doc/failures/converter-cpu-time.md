# Whole-converter testbenches over their CPU budget

With the global `reltol=1e-4`, one conversion of the whole converter took about 28 s of CPU at typical, twice the time the budget assumes. Relaxing the whole-converter testbenches to `reltol=1e-3` halved it and moved the top-plate difference at every latch edge by less than 8 uV. At slow_cold that run then stopped on a time step too small during reset, 74 ns into the run, and tightening `vntol` to 1e-7 cleared it.

The convert testbench still takes about 110 s of CPU at slow_cold against its 1 min budget. The plate drivers hold 414 of the 559 MOS devices, and a scratch run with 13-device drivers (decode of the unused code left out) took 57 s. A leaner safe decode saves only four devices per driver, so the overrun is left open.
