escmerge analog power at 1 MS/s
* ----------------------------------------------------------------------------
* power.sp  whole converter, eight conversions, power per source
* ----------------------------------------------------------------------------
* VCM counts by the magnitude of its current because it sinks about as much
* charge as it sources.

.include ../circuit/sample_switch.spice
.include ../circuit/cap_array.spice
.include ../circuit/plate_driver.spice
.include ../circuit/preamp.spice
.include ../circuit/latch.spice
.include $ROOT/circuit/escmerge.spice

.param tclk=62.5n res8=0
.param trim128=4 trim64=4
.csparam vdd_c={vdd} vref_c={vref} vcm_c={vcm}

.include $ROOT/bench/dcinputs.inc
.include $ROOT/bench/dcsteps.inc
.include $ROOT/bench/fixture.inc
.csparam tfrom_c={tstart} tto_c={tstart+8*tconv}

.save vdd#branch vrefs#branch vcms#branch

.control
tran 1n $&tstop_c

let icm = abs(vcms#branch)
meas tran ivdd avg vdd#branch   from=$&tfrom_c to=$&tto_c
meas tran iref avg vrefs#branch from=$&tfrom_c to=$&tto_c
meas tran icmm avg icm          from=$&tfrom_c to=$&tto_c

let vdd_uw  = -ivdd*vdd_c*1e6
let vref_uw = -iref*vref_c*1e6
let vcm_uw  = icmm*vcm_c*1e6
let total   = vdd_uw + vref_uw + vcm_uw
echo "vdd_uw = $&vdd_uw"
echo "vref_uw = $&vref_uw"
echo "vcm_uw = $&vcm_uw"
echo "total_uw = $&total"
.endc

.end
