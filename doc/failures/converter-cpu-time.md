# Whole-converter testbenches over their CPU budget

With the global `reltol=1e-4`, one conversion of the whole converter took about 28 s of CPU at typical, twice the time the budget assumes. Relaxing the whole-converter testbenches to `reltol=1e-3` halved it and moved the top-plate difference at every latch edge by less than 8 uV. At slow_cold that run then stopped on a time step too small during reset, 74 ns into the run, and tightening `vntol` to 1e-7 cleared it.

The convert testbench then still took about 110 s of CPU at slow_cold against its 1 min budget. The plate drivers hold 414 of the 557 MOS devices, and a scratch run with 13-device drivers (decode of the unused code left out) took 57 s. A leaner decode that still sends code 11 to VCM saves only four devices per driver, and one that derives the VCM gate from the other two gates would open the VCM switch only after the VREF or ground switch has closed (worked out on paper, not simulated), so the drivers are kept.

## Profile of one conversion

The convert deck at typ, cut to reset and one conversion (1.3 us), was run alone with ngspice's `rusage all` on one thread. It took 3064 accepted and 644 rejected time points, 3.9 Newton iterations a point, and spent 87% of its analysis time loading the device models; factor and solve took under 10%. The time therefore scales with the number of MOS devices and the iterations, not with the time step cap or the matrix.

Two changes were tried on that deck, and neither is kept:

- A maximum time step of 5 ns instead of the 1 ns print step (`tran 1n 4.15u 0 5n`) cut the whole convert run at typ from 160 s to 149 s of CPU (7%), and moved no printed figure by more than 0.04 mV. The time step is set by the clock and latch edges, not by the cap.
- The default `vntol` instead of 1e-7 changed neither the time points nor the iterations.

## trtol

ngspice lowers trtol from 7 to 1 whenever a deck holds XSPICE devices, which is what made the 644 rejected points. With `set xtrtol=7` before the tran, the same conversion took 2124 accepted and 130 rejected time points, 3.3 iterations a point and 24 s instead of 42 s. The whole convert testbench at typ took 66 s instead of 160 s, with the same codes, and C128's settled error and the VCM deviation moved by under 5 uV. The sign-off configuration now sets it for every run. `method=trap` on top of it took the same time and is not used. The power row at typ moved from 22.2 to 23.7 uW, the only figure that moved by more than a code step; it is the integral of spiky supply currents over the time points, and the higher figure is kept.

## Still over

Single runs with trtol at 7 (`signoff sim`, one bench at one corner) took 66 s for convert at typ and 79 s at slow_cold against 1 min, and 129 s for dc10_2msps at slow_cold against 2 min. dc10 at slow_cold (161 s), dc8 at fast_hot (137 s), power at typ (139 s) and startup at slow_cold (30 s) are within their budgets. The overruns stay open.

## Back at reltol 1e-4

The whole-converter testbenches went back to `reltol=1e-4`, because decisions near mid-scale followed the solver at 1e-3 (see the note on the solver tolerance). To win back part of the time the plate driver was cut from 23 to 15 MOS devices. The logic never sends code 11, which its testbench checks, so the decode no longer gives that code to VCM. It gives it to VREF alone: the VREF gate is an inverter of UP, and the ground and VCM gates are two-input NOR gates, so no code turns on two switches. The converter now holds 413 MOS devices, 270 of them in the drivers.

The convert deck at typ, run alone with ngspice's `rusage all`, then took 10493 accepted and 2292 rejected time points and 102 s of analysis time, 91% of it loading the device models. 64% of the accepted points lie within 4 ns after a clock edge. Most of the rest are set by the 1 ns print step, and a 5 ns maximum step cut the run by 10% but moved C128's settled error from 0.028 to 0.124 mV and the VCM deviation from 0.026 to 0.122 mV, so it is not used. A 13-device driver that left code 11 undecoded (VREF and ground both on) took 104 s instead of 110 s in the same scratch deck and is not used either.

The user CPU times of single `signoff sim` runs at 1e-4 with the 15-device driver are listed below next to the last runs at 1e-3. Other simulations shared the machine during these runs.

| Testbench | Corner | At 1e-3, 23-device driver | At 1e-4, 15-device driver | Budget |
|---|---|---|---|---|
| convert | typ | 66 s | 114 s | 1 min |
| convert | slow_cold | 79 s | 112 s | 1 min |
| convert | slow_hot | | 120 s | 1 min |
| convert | fast_hot | | 111 s | 1 min |
| dc10 | slow_cold | 161 s | 247 s | 4 min |
| dc8 | fast_hot | 137 s | 214 s | 4 min |
| dc10_2msps | slow_cold | 129 s | 221 s | 2 min |
| power | typ | 139 s | 224 s | 3 min |
| startup | slow_cold | 30 s | 42 s | |
| dc_mid | typ | | 232 s | |
| dc_768 | fast_hot | | 232 s | |

convert stays about twice over its budget, power and dc10_2msps are over theirs, and dc10 at slow_cold is 7 s over. Taking the decode into the logic, which would send one enable per switch so that each gate needs only a skewed inverter, leaves 9 devices a driver and 305 in the converter. The same scratch deck with that decode made of XSPICE gates ahead of such drivers took 92 s instead of 110 s with the same codes, so that step alone would not reach the budget either, and it is not taken. The overruns stay open.
