escmerge fine DC steps through mid-scale
* ----------------------------------------------------------------------------
* dc_mid.sp  eight inputs 0.6 LSB apart through codes 511/512
* ----------------------------------------------------------------------------

.include ../circuit/sample_switch.spice
.include ../circuit/cap_array.spice
.include ../circuit/plate_driver.spice
.include ../circuit/preamp.spice
.include ../circuit/latch.spice
.include $ROOT/circuit/escmerge.spice

* 0.6 LSB is 1.172 mV; the eight inputs run from -4.1 to +4.1 mV
.param tclk=62.5n res8=0
.param trim128=4 trim64=4
.param vstep=1.172m vfirst={-3.5*vstep}

.include $ROOT/bench/dcsteps.inc
.include $ROOT/bench/dcread.inc
.include $ROOT/bench/fixture.inc

.end
