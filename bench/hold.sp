escmerge sampling switch hold droop
* ----------------------------------------------------------------------------
* hold.sp  held top-plate droop over one conversion, one side
* ----------------------------------------------------------------------------

.include ../circuit/sample_switch.spice
.include ../circuit/cap_array.spice
.include ../circuit/plate_driver.spice
.include $ROOT/bench/plate_widths.inc

* Case set by the control block: DC input and whether step 2 drops the main DAC
* The switch opens at 1.2503 us. The droop is read from 1.32 us, after the last plate
* move, to 2.0003 us, the end of the 750 ns conversion.
.param vin=0.05 step=0
.param tmove=1.29u

* Supplies and references through their source impedance
VDD   vdd   0 {vdd}
VREFS vrefs 0 {vref}
RREF  vrefs vref 100
VCMS  vcms  0 {vcm}
RCM   vcms  vcm 1k

* Input through 1 kohm
VIN   src   0 {vin}
RIN   src   in 1k

* One track period after 1 us of hold, so the boost capacitor starts charged
VSMP  smps  0 pulse(0 {vdd} 1u 200p 200p 250n 10u)
RSMP  smps  sample 50

* Step 2 moves every bottom plate VCM to ground 40 ns after the switch opens
VHI   hi    0 {vdd}
VLO   lo    0 0
VDN   dn    0 pwl(0 0 {tmove} 0 {tmove+200p} {vdd*step})

XSW   in top sample vdd 0 sample_switch
XA    top b128 b64 b32 b16 b8 b4 b2 bd1 bd0 hi lo lo hi lo lo hi vdd 0 cap_array
XD128 lo dn b128 vref vcm vdd 0 plate_driver wcm={wcm128}
XD64  lo dn b64  vref vcm vdd 0 plate_driver wcm={wcm64}
XD32  lo dn b32  vref vcm vdd 0 plate_driver wcm={wcm32}
XD16  lo dn b16  vref vcm vdd 0 plate_driver wcm={wcm16}
XD8   lo dn b8   vref vcm vdd 0 plate_driver wcm={wcm8}
XD4   lo dn b4   vref vcm vdd 0 plate_driver wcm={wcm4}
XD2   lo dn b2   vref vcm vdd 0 plate_driver wcm={wcm2}
XDD1  lo dn bd1  vref vcm vdd 0 plate_driver wcm={wcmd1}
XDD0  lo dn bd0  vref vcm vdd 0 plate_driver wcm={wcmd0}

* Comparator input, estimated
XL    top 0 cparasitic c=10f

* Held top plate
* The switch is open at the operating point, so the top plate floats on leakage
* alone. At ff, 1.32 V and -40 C no operating point was found without this
* initial condition. The track period at 1 us sets the plate again.
.ic v(top)={vin}

.save v(top) v(in)

.control
let lsb = 2*1.0/1024
* A case that fails leaves its slot at -1, and the figure is then withheld.
let droops = -1*unitvec(3)

* ----------------------------------------------------------------------------
* Cases: low end, high end, mid-scale after step 2
* ----------------------------------------------------------------------------
alterparam vin=0.05
alterparam step=0
reset
tran 10n 2.05u
meas tran ref_low find v(top) at=1.32u
meas tran end_low find v(top) at=2.0003u
let droop_low_lsb = abs(end_low - ref_low)/lsb
let droops[0] = droop_low_lsb
echo "droop_low_lsb = $&droop_low_lsb"

alterparam vin=0.95
alterparam step=0
reset
tran 10n 2.05u
meas tran ref_high find v(top) at=1.32u
meas tran end_high find v(top) at=2.0003u
let droop_high_lsb = abs(end_high - ref_high)/lsb
let droops[1] = droop_high_lsb
echo "droop_high_lsb = $&droop_high_lsb"

alterparam vin=0.5
alterparam step=1
reset
tran 10n 2.05u
meas tran ref_mid find v(top) at=1.32u
meas tran end_mid find v(top) at=2.0003u
let droop_mid_lsb = abs(end_mid - ref_mid)/lsb
let droops[2] = droop_mid_lsb
echo "droop_mid_lsb = $&droop_mid_lsb"

if vecmin(droops) < 0
  echo "hold: a case gave no droop"
else
  let droop_lsb = vecmax(droops)
  echo "droop_lsb = $&droop_lsb"
end
.endc
.end
