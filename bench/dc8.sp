escmerge DC-input set, 8-bit mode
* ----------------------------------------------------------------------------
* dc8.sp  DC-input set, 8-bit mode
* ----------------------------------------------------------------------------

.include ../circuit/sample_switch.spice
.include ../circuit/cap_array.spice
.include ../circuit/plate_driver.spice
.include ../circuit/preamp.spice
.include ../circuit/latch.spice
.include $ROOT/circuit/escmerge.spice

.param tclk=62.5n res8=1
.param trim128=4 trim64=4

.include $ROOT/bench/dcjumps.inc
.include $ROOT/bench/dcread.inc
.include $ROOT/bench/fixture.inc

.end
