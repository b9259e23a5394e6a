escmerge DC-input set at 2 MS/s
* ----------------------------------------------------------------------------
* dc10_2msps.sp  DC-input set, 10-bit at 2 MS/s
* ----------------------------------------------------------------------------

.include ../circuit/sample_switch.spice
.include ../circuit/cap_array.spice
.include ../circuit/plate_driver.spice
.include ../circuit/preamp.spice
.include ../circuit/latch.spice
.include $ROOT/circuit/escmerge.spice

.param tclk=31.25n res8=0
.param trim128=4 trim64=4

.include $ROOT/bench/dcjumps.inc
.include $ROOT/bench/dcread.inc
.include $ROOT/bench/fixture.inc

.end
