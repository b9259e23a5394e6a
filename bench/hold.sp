escmerge sampling switch hold droop
* ----------------------------------------------------------------------------
* hold.sp  held top-plate droop over one conversion, one side
* ----------------------------------------------------------------------------

.include ../circuit/sample_switch.spice
.include ../circuit/cap_array.spice
.include ../circuit/plate_driver.spice
.include $ROOT/bench/plate_widths.inc

* Case set by the control block: DC input and the plates that move 40 ns after
* the switch opens. step takes every plate VCM to ground (step 2 on the H side);
* raise takes the main DAC VCM to VREF, the L side's later moves in one, so the
* top plate sits about 0.47 V above the input; nudge takes C8, C4 and D1 to
* VREF, 24 mV. The switch opens at 1.2503 us. The droop is read from 1.32 us,
* after the move, to 2.0003 us, the end of the 750 ns conversion.
.param vin=0.05 step=0 raise=0 nudge=0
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

* Plate moves
VHI   hi    0 {vdd}
VLO   lo    0 0
VDN   dn    0 pwl(0 0 {tmove} 0 {tmove+200p} {vdd*step})
VUP   up    0 pwl(0 0 {tmove} 0 {tmove+200p} {vdd*raise})
VUPS  ups   0 pwl(0 0 {tmove} 0 {tmove+200p} {vdd*max(raise, nudge)})
VUPN  upn   0 pwl(0 0 {tmove} 0 {tmove+200p} {vdd*nudge})

XSW   in top sample vdd 0 sample_switch
XA    top b128 b64 b32 b16 b8 b4 b2 bd1 bd0 hi lo lo hi lo lo hi vdd 0 cap_array
XD128 up  dn b128 vref vcm vdd 0 plate_driver wcm={wcm128}
XD64  up  dn b64  vref vcm vdd 0 plate_driver wcm={wcm64}
XD32  up  dn b32  vref vcm vdd 0 plate_driver wcm={wcm32}
XD16  up  dn b16  vref vcm vdd 0 plate_driver wcm={wcm16}
XD8   ups dn b8   vref vcm vdd 0 plate_driver wcm={wcm8}
XD4   ups dn b4   vref vcm vdd 0 plate_driver wcm={wcm4}
XD2   lo  dn b2   vref vcm vdd 0 plate_driver wcm={wcm2}
XDD1  upn dn bd1  vref vcm vdd 0 plate_driver wcm={wcmd1}
XDD0  lo  dn bd0  vref vcm vdd 0 plate_driver wcm={wcmd0}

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
let droops = -1*unitvec(5)

* ----------------------------------------------------------------------------
* Cases: low end, high end, mid-scale after step 2, the L side raised about
* 0.47 V above an input near 0 V, and the L side held 25 mV below ground above
* an input of -0.05 V (common mode 50 mV below VCM)
* ----------------------------------------------------------------------------
alterparam vin=0.05
alterparam step=0
alterparam raise=0
alterparam nudge=0
reset
tran 10n 2.05u
meas tran ref_low find v(top) at=1.32u
meas tran end_low find v(top) at=2.0003u
let droop_low_lsb = abs(end_low - ref_low)/lsb
let across_low_mv = (ref_low - 0.05)*1000
let droops[0] = droop_low_lsb
echo "droop_low_lsb = $&droop_low_lsb"
echo "across_low_mv = $&across_low_mv"

alterparam vin=0.95
alterparam step=0
alterparam raise=0
alterparam nudge=0
reset
tran 10n 2.05u
meas tran ref_high find v(top) at=1.32u
meas tran end_high find v(top) at=2.0003u
let droop_high_lsb = abs(end_high - ref_high)/lsb
let across_high_mv = (ref_high - 0.95)*1000
let droops[1] = droop_high_lsb
echo "droop_high_lsb = $&droop_high_lsb"
echo "across_high_mv = $&across_high_mv"

alterparam vin=0.5
alterparam step=1
alterparam raise=0
alterparam nudge=0
reset
tran 10n 2.05u
meas tran ref_mid find v(top) at=1.32u
meas tran end_mid find v(top) at=2.0003u
let droop_mid_lsb = abs(end_mid - ref_mid)/lsb
let across_mid_mv = (ref_mid - 0.5)*1000
let droops[2] = droop_mid_lsb
echo "droop_mid_lsb = $&droop_mid_lsb"
echo "across_mid_mv = $&across_mid_mv"

alterparam vin=0.05
alterparam step=0
alterparam raise=1
alterparam nudge=0
reset
tran 10n 2.05u
meas tran ref_low_raised find v(top) at=1.32u
meas tran end_low_raised find v(top) at=2.0003u
let droop_low_raised_lsb = abs(end_low_raised - ref_low_raised)/lsb
let across_low_raised_mv = (ref_low_raised - 0.05)*1000
let droops[3] = droop_low_raised_lsb
echo "droop_low_raised_lsb = $&droop_low_raised_lsb"
echo "across_low_raised_mv = $&across_low_raised_mv"

alterparam vin=-0.05
alterparam step=0
alterparam raise=0
alterparam nudge=1
reset
tran 10n 2.05u
meas tran ref_below_ground find v(top) at=1.32u
meas tran end_below_ground find v(top) at=2.0003u
let droop_below_ground_lsb = abs(end_below_ground - ref_below_ground)/lsb
let across_below_ground_mv = (ref_below_ground + 0.05)*1000
let droops[4] = droop_below_ground_lsb
echo "droop_below_ground_lsb = $&droop_below_ground_lsb"
echo "across_below_ground_mv = $&across_below_ground_mv"

if vecmin(droops) < 0
  echo "hold: a case gave no droop"
else
  let droop_lsb = vecmax(droops)
  echo "droop_lsb = $&droop_lsb"
end
.endc
.end
