* ----------------------------------------------------------------------------
* fixture.inc  converter instance with its sources, for whole-converter benches
* ----------------------------------------------------------------------------
* The including deck sets tclk, res8 (0 or 1) and the input sources inps, inns.

* Solver tolerance
* reltol stays at the sign-off setting of 1e-4. At 1e-3 the solver's error on a
* 0.5 V node is a quarter LSB, and decisions near mid-scale followed the solver.
* With the default vntol the slow_cold run stopped on a time step too small
* during reset, so vntol is tightened. rshunt puts 1e12 ohm from every node to
* ground, which gives the held top plates a DC path (0.5 pA at 0.5 V, under
* 1 uV of droop on 2 pF over a conversion). dc_768 at slow_cold on the extracted
* array stopped at a latch edge without it and ran through with it, and at typ
* eight inputs 0.25 mV apart through 767/768 read the same codes either way.
.options vntol=1e-7 rshunt=1e12
* ngspice cuts the truncation-error tolerance trtol from 7 to 1 whenever a
* deck holds XSPICE devices, as the logic and its bridges are here. The
* sign-off configuration sets xtrtol=7 in ngspice's start-up file for every run,
* which gives trtol its default back. On the schematic, a scratch copy of the
* convert deck cut to one conversion at typ took 2124 time points instead of
* 3064 and 130 rejected instead of 644. The convert testbench (signoff sim at
* typ) took 66 s of CPU instead of 160 s with the same codes, and C128's
* settled error and the VCM deviation moved by under 5 uV. With trtol=1, dc8
* and dc10 stopped on a time step too small at a latch edge at slow_cold.

* Supplies and references through their source impedance
VDD   vdd   0 {vdd}
VREFS vrefs 0 {vref}
RREF  vrefs vref 100
VCMS  vcms  0 {vcm}
RCM   vcms  vcm  1k

* Inputs
RINP  inps inp 1k
RINN  inns inn 1k

* Clock, reset and static pins
VCLK  clks 0 pulse(0 {vdd} 10n 200p 200p {tclk/2-200p} {tclk})
RCLK  clks clk 50
VRST  rst_n 0 pwl(0 0 {2*tclk+25n} 0 {2*tclk+25.2n} {vdd})
VRES8 res8  0 {res8*vdd}

* Trim words from the testbench's trim128 and trim64, bit by bit
VT128_0 t128_0 0 {vdd*(trim128 - 2*floor(trim128/2))}
VT128_1 t128_1 0 {vdd*(floor(trim128/2) - 2*floor(trim128/4))}
VT128_2 t128_2 0 {vdd*floor(trim128/4)}
VT64_0  t64_0  0 {vdd*(trim64 - 2*floor(trim64/2))}
VT64_1  t64_1  0 {vdd*(floor(trim64/2) - 2*floor(trim64/4))}
VT64_2  t64_2  0 {vdd*floor(trim64/4)}

XADC vdd 0 vref vcm inp inn clk rst_n res8 t128_0 t128_1 t128_2 t64_0 t64_1 t64_2
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 drdy escmerge

* Sub-DAC start
* MERGE is low until the logic's first clock, so each sub-DAC node floats at the
* operating point. Without this initial condition none was found for convert at
* ff, 1.32 V and -40 C, nor for dc8, dc10 and dc10_2msps at slow_hot. Reset
* merges the sub-DAC, and the first track sets it again. Under uic (startup)
* it only starts the two 32 fF nodes at VCM.
.ic v(xadc.xarp.sub)={vcm} v(xadc.xarn.sub)={vcm}

.save v(drdy) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(d9)
