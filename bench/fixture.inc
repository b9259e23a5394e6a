* ----------------------------------------------------------------------------
* fixture.inc  converter instance with its sources, for whole-converter benches
* ----------------------------------------------------------------------------
* The including deck sets tclk, res8 (0 or 1) and the input sources inps, inns.

* Solver options
* reltol stays at the sign-off setting of 1e-4, and trtol gets its default back
* from the sign-off configuration's xtrtol. The failure notes on the time step
* and the solver tolerance hold the runs behind each option.
.options vntol=1e-7                               $ reset stopped at slow_cold without it
.options rshunt=1e12                              $ DC path for the held top plates, 0.5 pA at 0.5 V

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

* Held nodes start at VCM
* Reset holds both switches open and MERGE is low until the logic's first clock,
* so the top plates and the sub-DAC nodes float at the operating point, which
* then failed or needed ngspice's transient fallback at some corners. Reset
* merges the sub-DAC and the first track sets every plate.
.ic v(xadc.xarp.sub)={vcm} v(xadc.xarn.sub)={vcm} v(xadc.topp)={vcm} v(xadc.topn)={vcm}

.save v(drdy) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(d9)
