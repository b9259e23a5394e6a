escmerge DAC residue settling
* ----------------------------------------------------------------------------
* settle.sp  DAC residue settling with VREF and VCM loaded
* ----------------------------------------------------------------------------
* Both arrays with their plate drivers take the first three moves of an input
* just above +0.25 V (step 2, C128 on the H side, C64 on the L side). Each move is
* judged at the next latch edge, 31.25 ns after it, against its value 400 ns
* later in a second run whose VCM is held at its source. A sag of VCM, such as the
* leakage of the off VCM switches, is then counted in the residue.

.include ../circuit/cap_array.spice
.include ../circuit/plate_driver.spice

.param tmove2=100n tmove3=600n tmove4=1100n
.param tedge=31.25n twait=400n

* Supplies and references through their source impedance
VDD   vdd   0 {vdd}
VREFS vrefs 0 {vref}
RREF  vrefs vref 100
VCMS  vcms  0 {vcm}
RCM   vcms  vcm 1k

* Plate controls as the logic's output bridges drive them
VHI  hi  0 {vdd}
VLO  lo  0 0
VSTEP2 step2 0 pulse(0 {vdd} {tmove2} 200p 200p 10u 20u)
VSTEP4 step4 0 pulse(0 {vdd} {tmove4} 200p 200p 10u 20u)

* P side is H: every capacitor to ground at step 2, C128 back to VCM at step 3
XDP128 lo    step2s3 bp128 vref vcm vdd 0 plate_driver wcm=8u
XDP64  lo    step2   bp64  vref vcm vdd 0 plate_driver wcm=4u
XDP32  lo    step2   bp32  vref vcm vdd 0 plate_driver wcm=2u
XDP16  lo    step2   bp16  vref vcm vdd 0 plate_driver wcm=2u
XDP8   lo    step2   bp8   vref vcm vdd 0 plate_driver wcm=2u
XDP4   lo    step2   bp4   vref vcm vdd 0 plate_driver wcm=2u
XDP2   lo    step2   bp2   vref vcm vdd 0 plate_driver wcm=2u
XDPD1  lo    step2   bpd1  vref vcm vdd 0 plate_driver wcm=2u
XDPD0  lo    step2   bpd0  vref vcm vdd 0 plate_driver wcm=2u
VS23 step2s3 0 pwl(0 0 {tmove2} 0 {tmove2+200p} {vdd} {tmove3} {vdd} {tmove3+200p} 0)

* N side is L: C64 to VREF at step 4
XDN128 lo    lo    bn128 vref vcm vdd 0 plate_driver wcm=8u
XDN64  step4 lo    bn64  vref vcm vdd 0 plate_driver wcm=4u
XDN32  lo    lo    bn32  vref vcm vdd 0 plate_driver wcm=2u
XDN16  lo    lo    bn16  vref vcm vdd 0 plate_driver wcm=2u
XDN8   lo    lo    bn8   vref vcm vdd 0 plate_driver wcm=2u
XDN4   lo    lo    bn4   vref vcm vdd 0 plate_driver wcm=2u
XDN2   lo    lo    bn2   vref vcm vdd 0 plate_driver wcm=2u
XDND1  lo    lo    bnd1  vref vcm vdd 0 plate_driver wcm=2u
XDND0  lo    lo    bnd0  vref vcm vdd 0 plate_driver wcm=2u

* Arrays, merged, trim code 4
XAP topp bp128 bp64 bp32 bp16 bp8 bp4 bp2 bpd1 bpd0 hi lo lo hi lo lo hi vdd 0 cap_array
XAN topn bn128 bn64 bn32 bn16 bn8 bn4 bn2 bnd1 bnd0 hi lo lo hi lo lo hi vdd 0 cap_array

* Comparator input and switch junctions, estimated
XLP topp 0 cparasitic c=25f
XLN topn 0 cparasitic c=25f

* Sampled input of +0.26 V differential
.ic v(topp)={vcm+0.13} v(topn)={vcm-0.13}

.save v(topp) v(topn) v(vcm)
.csparam tmove2_c={tmove2} tmove3_c={tmove3} tmove4_c={tmove4}
.csparam tedge_c={tedge} twait_c={twait} lsb_c={2*vref/1024} vcm_c={vcm}

.control
let tmoves = vector(3)
let tmoves[0] = tmove2_c
let tmoves[1] = tmove3_c
let tmoves[2] = tmove4_c

* Loaded run, read at each latch edge
tran 1n 1600n
let k = 0
foreach step 2 3 4
  let tlatch = tmoves[k] + tedge_c
  meas tran edge_p$step find v(topp) at=$&tlatch
  meas tran edge_n$step find v(topn) at=$&tlatch
  let tstart = tmoves[k] - 1n
  meas tran before_p$step find v(topp) at=$&tstart
  meas tran before_n$step find v(topn) at=$&tstart
  let k = k + 1
end
let tlatch = tmove3_c + tedge_c
meas tran vcm3 find v(vcm) at=$&tlatch
let tlatch = tmove4_c + tedge_c
meas tran vcm4 find v(vcm) at=$&tlatch

* Reference run, VCM at its source, read after the wait
alter rcm = 1m
tran 1n 1600n
let residue = 0
let fraction = 0
let k = 0
foreach step 2 3 4
  let tsettled = tmoves[k] + tedge_c + twait_c
  meas tran settled_p find v(topp) at=$&tsettled
  meas tran settled_n find v(topn) at=$&tsettled
  let edge = tran1.edge_p$step - tran1.edge_n$step
  let step_lsb = abs(edge - (settled_p - settled_n))/lsb_c
  let before = tran1.before_p$step - tran1.before_n$step
  let step_fraction = abs(edge - (settled_p - settled_n))/abs(settled_p - settled_n - before)
  echo "step $step residue $&step_lsb LSB, $&step_fraction of the move"
  if step_lsb > residue
    let residue = step_lsb
  end
  if step_fraction > fraction
    let fraction = step_fraction
  end
  let k = k + 1
end

let vcm_dev_c128 = (tran1.vcm3 - vcm_c)*1000
let vcm_dev_c64 = (tran1.vcm4 - vcm_c)*1000
echo "residue_lsb = $&residue"
echo "residue_fraction = $&fraction"
echo "vcm_dev_c128_mv = $&vcm_dev_c128"
echo "vcm_dev_c64_mv = $&vcm_dev_c64"
.endc

.end
