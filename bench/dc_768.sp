escmerge fine DC steps through codes 767/768
* ----------------------------------------------------------------------------
* dc_768.sp  eight inputs 0.7 LSB apart through codes 767/768
* ----------------------------------------------------------------------------
* On the extracted array the full scale is 0.963 to 0.968 V over the corners,
* so the 767/768 transition lies near +0.482 V, and the eight inputs run from
* 0.4776 to 0.4874 V. The second comparison tests this input against VCM
* itself, so a sag of VCM moves this transition by the whole of the sag.

.include ../circuit/sample_switch.spice
.include ../circuit/cap_array.spice
.include ../circuit/plate_driver.spice
.include ../circuit/preamp.spice
.include ../circuit/latch.spice
.include $ROOT/circuit/escmerge.spice

.param tclk=62.5n res8=0
.param vstep=1.4m vfirst=0.4776

.include $ROOT/bench/dcsteps.inc
.include $ROOT/bench/dcread.inc
.include $ROOT/bench/fixture.inc

.end
