escmerge whole-converter DC conversions
* ----------------------------------------------------------------------------
* convert.sp  whole converter, DC inputs, 10-bit
* ----------------------------------------------------------------------------
* Four conversions after reset: -0.25, +0.01 and +0.25 V on VCM, then +0.25 V
* with the input common mode 50 mV above VCM. The first three are judged
* against the ideal 2 Vpp line, the fourth is printed on its own.

.include ../circuit/sample_switch.spice
.include ../circuit/cap_array.spice
.include ../circuit/plate_driver.spice
.include ../circuit/preamp.spice
.include ../circuit/latch.spice
.include $ROOT/circuit/escmerge.spice

.param tclk=62.5n tconv={16*tclk} tstart=250n res8=0
.param trim128=4 trim64=4
.param vd1=-0.25 vd2=0.01 vd3=0.25 vd4=0.25 cm4=0.05
.csparam vref_c={vref}
.csparam vcm_c={vcm}
.csparam tclk_c={tclk}

* ----------------------------------------------------------------------------
* Inputs, each held from the previous conversion's hold to the next
* ----------------------------------------------------------------------------

.param tc2={tstart+tconv-300n} tc3={tstart+2*tconv-300n} tc4={tstart+3*tconv-300n}
VINP inps 0 pwl(0 {vcm+vd1/2} {tc2} {vcm+vd1/2} {tc2+5n} {vcm+vd2/2} {tc3} {vcm+vd2/2}
+ {tc3+5n} {vcm+vd3/2} {tc4} {vcm+vd3/2} {tc4+5n} {vcm+cm4+vd4/2})
VINN inns 0 pwl(0 {vcm-vd1/2} {tc2} {vcm-vd1/2} {tc2+5n} {vcm-vd2/2} {tc3} {vcm-vd2/2}
+ {tc3+5n} {vcm-vd3/2} {tc4} {vcm-vd3/2} {tc4+5n} {vcm+cm4-vd4/2})
.include $ROOT/bench/fixture.inc
.save v(vcm) v(xadc.bp128) v(xadc.bn128)

.control
tran 1n 4.15u

compose vdiff values -0.25 0.01 0.25 0.25
let lsb       = 2*vref_c/1024
let error     = 0
let cm_error  = 0
let plate_mv  = 0
let vcm_mv    = 0
let missing   = 0
let k = 0

foreach edge 1 2 3 4
  let tready = -1
  meas tran tready when v(drdy)=0.6 rise=$edge
  if tready < 0
    let missing = missing + 1
    let tready = 0
  end

  * Result bits read 10 ns after DRDY
  let code = 0
  let weight = 1
  foreach bit 0 1 2 3 4 5 6 7 8 9
    let tread = tready + 10n
    meas tran level find v(d$bit) at=$&tread
    if level > 0.6
      let code = code + weight
    end
    let weight = 2*weight
  end
  let vin = vdiff[k]
  let err = abs(code - 511.5 - vin/lsb)
  echo "conversion $edge: input $&vin V, code $&code, error $&err LSB"
  if k < 3
    if err > error
      let error = err
    end
  else
    let cm_error = err
  end

  * VCM at every latch edge, R5 to R14 (DRDY rises on F15)
  foreach period 5 6 7 8 9 10 11 12 13 14
    let tedge = tready - (15 - $period)*tclk_c - tclk_c/2
    meas tran vnow find v(vcm) at=$&tedge
    if abs(vnow - vcm_c)*1000 > vcm_mv
      let vcm_mv = abs(vnow - vcm_c)*1000
    end
  end

  * C128 bottom plates at R6 and R7, each against its level before the next move
  let tstep = tready - 9*tclk_c - 1n
  let tlate = tready - tclk_c - tclk_c/2
  foreach pair 6 7
    if $pair = 6
      let tedge = tready - 9*tclk_c - tclk_c/2
      let tend  = tstep
    else
      let tedge = tready - 8*tclk_c - tclk_c/2
      let tend  = tlate
    end
    meas tran p_now find v(xadc.bp128) at=$&tedge
    meas tran n_now find v(xadc.bn128) at=$&tedge
    meas tran p_end find v(xadc.bp128) at=$&tend
    meas tran n_end find v(xadc.bn128) at=$&tend
    if abs(p_now - p_end)*1000 > plate_mv
      let plate_mv = abs(p_now - p_end)*1000
    end
    if abs(n_now - n_end)*1000 > plate_mv
      let plate_mv = abs(n_now - n_end)*1000
    end
  end
  let k = k + 1
end

if missing > 0
  echo "convert: $&missing DRDY edges missing"
  let error = 1e6
  let cm_error = 1e6
end
echo "error_lsb = $&error"
echo "cm_error_lsb = $&cm_error"
echo "c128_settle_mv = $&plate_mv"
echo "vcm_deviation_mv = $&vcm_mv"
.endc

.end
