escmerge sampling switch SFDR and stress
* ----------------------------------------------------------------------------
* sfdr.sp  switch pair on both DAC arrays, coherent tone
* ----------------------------------------------------------------------------

.include ../circuit/sample_switch.spice
.include ../circuit/cap_array.spice
.include ../circuit/plate_driver.spice
.include $ROOT/bench/plate_widths.inc

* fin = 31/64 MHz, 0.95 V differential peak
.param fin=484375 amp=0.475 ramp=0

* Supplies and references through their source impedance
VDD   vdd   0 {vdd}
VDDS  vdds  0 {vdd}                               $ switch pair alone
VREFS vrefs 0 {vref}
RREF  vrefs vref 100
VCMS  vcms  0 {vcm}
RCM   vcms  vcm 1k

* Inputs through 1 kohm
* The second run sets amp to 0 and ramp to 1, so INP sweeps -0.1 V to VDD and INN the reverse.
VSINP sinp 0     sin({vcm} {amp}  {fin} 0 0 0)
VSINN sinn 0     sin({vcm} {-amp} {fin} 0 0 0)
VRMPP srcp sinp  pwl(0 {-0.6*ramp} 1u {-0.6*ramp} 15u {(vdd-0.5)*ramp} 16u {(vdd-0.5)*ramp})
VRMPN srcn sinn  pwl(0 {(vdd-0.5)*ramp} 1u {(vdd-0.5)*ramp} 15u {-0.6*ramp} 16u {-0.6*ramp})
RINP  srcp inp   1k
RINN  srcn inn   1k

* Sample clock as the logic bridge drives it
VSMP  smps  0 pulse(0 {vdd} 0.1u 200p 200p 250n 1u)
RSMP  smps  sample 50

* Logic levels
VHI   hi    0 {vdd}
VLO   lo    0 0

* Switch pair
XSWP  inp   topp  sample vdds 0 sample_switch
XSWN  inn   topn  sample vdds 0 sample_switch

* Arrays, merged, trim code 4
XAP topp bp128 bp64 bp32 bp16 bp8 bp4 bp2 bpd1 bpd0 hi lo lo hi lo lo hi vdd 0 cap_array
XAN topn bn128 bn64 bn32 bn16 bn8 bn4 bn2 bnd1 bnd0 hi lo lo hi lo lo hi vdd 0 cap_array

* Bottom plates held at VCM (code 00)
XDP128 lo lo bp128 vref vcm vdd 0 plate_driver wcm={wcm128}
XDP64  lo lo bp64  vref vcm vdd 0 plate_driver wcm={wcm64}
XDP32  lo lo bp32  vref vcm vdd 0 plate_driver wcm={wcm32}
XDP16  lo lo bp16  vref vcm vdd 0 plate_driver wcm={wcm16}
XDP8   lo lo bp8   vref vcm vdd 0 plate_driver wcm={wcm8}
XDP4   lo lo bp4   vref vcm vdd 0 plate_driver wcm={wcm4}
XDP2   lo lo bp2   vref vcm vdd 0 plate_driver wcm={wcm2}
XDPD1  lo lo bpd1  vref vcm vdd 0 plate_driver wcm={wcmd1}
XDPD0  lo lo bpd0  vref vcm vdd 0 plate_driver wcm={wcmd0}
XDN128 lo lo bn128 vref vcm vdd 0 plate_driver wcm={wcm128}
XDN64  lo lo bn64  vref vcm vdd 0 plate_driver wcm={wcm64}
XDN32  lo lo bn32  vref vcm vdd 0 plate_driver wcm={wcm32}
XDN16  lo lo bn16  vref vcm vdd 0 plate_driver wcm={wcm16}
XDN8   lo lo bn8   vref vcm vdd 0 plate_driver wcm={wcm8}
XDN4   lo lo bn4   vref vcm vdd 0 plate_driver wcm={wcm4}
XDN2   lo lo bn2   vref vcm vdd 0 plate_driver wcm={wcm2}
XDND1  lo lo bnd1  vref vcm vdd 0 plate_driver wcm={wcmd1}
XDND0  lo lo bnd0  vref vcm vdd 0 plate_driver wcm={wcmd0}

* Comparator input, estimated
XLP topp 0 cparasitic c=10f
XLN topn 0 cparasitic c=10f

* Held top plates
* Both switches are open at the operating point, so each top plate has no DC
* path. Without this start the operating point was found only by ngspice's
* transient fallback. The first track at 0.1 us sets both plates.
.ic v(topp)={vcm} v(topn)={vcm}

.save v(vdd) v(inp) v(inn) v(topp) v(topn) v(sample) v(vdds) i(vdds)
+ v(xswp.gate) v(xswp.boost) v(xswp.bottom) v(xswp.pgate) v(xswp.casc)
+ v(xswp.hold) v(xswp.holdd) v(xswp.holdbd) v(xswp.sampleb) v(xswp.samplei)
+ v(xswn.gate) v(xswn.boost) v(xswn.bottom) v(xswn.pgate) v(xswn.casc)
+ v(xswn.hold) v(xswn.holdd) v(xswn.holdbd) v(xswn.sampleb) v(xswn.samplei)

.control
set wr_vecnames
set wr_singlescale

* ----------------------------------------------------------------------------
* Tone: 2 settling periods, then 64 samples
* Each sample is read 20 ns and 700 ns after SAMPLE falls (350.3 ns into its period).
* ----------------------------------------------------------------------------
tran 20n 66.2u

let tk    = vector(64)
let early = vector(64)
let late  = vector(64)
let k = 0
while k < 64
  let ts = 350.3n + (k + 2)*1u
  let te = ts + 20n
  let tl = ts + 700n
  meas tran hp find v(topp) at=$&te
  meas tran hn find v(topn) at=$&te
  let early[k] = hp - hn
  meas tran hp find v(topp) at=$&tl
  meas tran hn find v(topn) at=$&tl
  let late[k] = hp - hn
  let tk[k] = ts
  let k = k + 1
end

* Switch pair supply current over the 64 samples
meas tran ivdds avg i(vdds) from=2u to=66u
meas tran vsupply avg v(vdds) from=2u to=66u
let switch_power_uw = -ivdds*vsupply*1e6
echo "switch_power_uw = $&switch_power_uw"

wrdata sfdr_stress_tone.txt v(vdds) v(inp) v(inn) v(topp) v(topn) v(sample)
+ v(xswp.gate) v(xswp.boost) v(xswp.bottom) v(xswp.pgate) v(xswp.casc)
+ v(xswp.hold) v(xswp.holdd) v(xswp.holdbd) v(xswp.sampleb) v(xswp.samplei)
+ v(xswn.gate) v(xswn.boost) v(xswn.bottom) v(xswn.pgate) v(xswn.casc)
+ v(xswn.hold) v(xswn.holdd) v(xswn.holdbd) v(xswn.sampleb) v(xswn.samplei)

setplot new
let time  = tran1.tk
let early = tran1.early
let late  = tran1.late
wrdata sfdr_held.txt time early late

* ----------------------------------------------------------------------------
* Stress: slow ramps over -0.1 V to VDD, one input up and one down
* ----------------------------------------------------------------------------
alterparam amp=0
alterparam ramp=1
reset
tran 20n 17u
wrdata sfdr_stress_ramp.txt v(vdds) v(inp) v(inn) v(topp) v(topn) v(sample)
+ v(xswp.gate) v(xswp.boost) v(xswp.bottom) v(xswp.pgate) v(xswp.casc)
+ v(xswp.hold) v(xswp.holdd) v(xswp.holdbd) v(xswp.sampleb) v(xswp.samplei)
+ v(xswn.gate) v(xswn.boost) v(xswn.bottom) v(xswn.pgate) v(xswn.casc)
+ v(xswn.hold) v(xswn.holdd) v(xswn.holdbd) v(xswn.sampleb) v(xswn.samplei)
.endc
.end
