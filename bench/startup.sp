escmerge first conversion from zero boost charge
* ----------------------------------------------------------------------------
* startup.sp  first conversion after reset, from an uncharged start
* ----------------------------------------------------------------------------
* Every capacitor starts empty (uic), except the two sub-DAC nodes, which the
* converter fixture starts at VCM. Reset is held for two clock periods and
* the first conversion must follow a full track. The earliest such result is
* registered on F15, 14.5 periods after a track that starts at or after the
* reset release, so an earlier DRDY counts as early.

.include ../circuit/sample_switch.spice
.include ../circuit/cap_array.spice
.include ../circuit/plate_driver.spice
.include ../circuit/preamp.spice
.include ../circuit/latch.spice
.include $ROOT/circuit/escmerge.spice

.param tclk=62.5n res8=0 vdiff=0.3
.param trim128=4 trim64=4
.csparam vref_c={vref} vdiff_c={vdiff} tclk_c={tclk} trelease_c={2*tclk+25n}

VINP inps 0 {vcm+vdiff/2}
VINN inns 0 {vcm-vdiff/2}
.include $ROOT/bench/fixture.inc

.control
tran 1n 1.6u uic

let tready = -1
meas tran tready when v(drdy)=0.6 rise=1
if tready < 0
  echo "startup: no DRDY"
  let error = 1e6
  let early = 1
else
  let code = 0
  let weight = 1
  let tread = tready + 10n
  foreach bit 0 1 2 3 4 5 6 7 8 9
    meas tran level find v(d$bit) at=$&tread
    if level > 0.6
      let code = code + weight
    end
    let weight = 2*weight
  end
  let error = abs(code - 511.5 - vdiff_c/(2*vref_c/1024))
  let early = 0
  if tready < trelease_c + 14.5*tclk_c
    let early = 1
  end
  let periods = (tready - trelease_c)/tclk_c
  echo "first DRDY $&periods periods after reset release, code $&code"
end
echo "error_lsb = $&error"
echo "early_drdy = $&early"
.endc

.end
