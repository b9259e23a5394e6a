escmerge DAC residue settling
* ----------------------------------------------------------------------------
* settle.sp  DAC residue settling with VREF and VCM loaded
* ----------------------------------------------------------------------------
* Both arrays with their plate drivers take the first three moves of an input
* just above +0.25 V (step 2, C128 on the H side, C64 on the L side). Each move is
* judged at the next latch edge, 31.25 ns after it, against its value after a
* further 400 ns.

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
XDCM  vcm 0 cap_cmim w=44u l=44u                 $ on-chip VCM decoupling of the top level

* Plate controls as the logic's output bridges drive them
VHI  hi  0 {vdd}
VLO  lo  0 0
VSTEP2 step2 0 pulse(0 {vdd} {tmove2} 200p 200p 10u 20u)
VSTEP4 step4 0 pulse(0 {vdd} {tmove4} 200p 200p 10u 20u)

* P side is H: every capacitor to ground at step 2, C128 back to VCM at step 3
XDP128 lo    step2s3 bp128 vref vcm vdd 0 plate_driver
XDP64  lo    step2   bp64  vref vcm vdd 0 plate_driver
XDP32  lo    step2   bp32  vref vcm vdd 0 plate_driver
XDP16  lo    step2   bp16  vref vcm vdd 0 plate_driver
XDP8   lo    step2   bp8   vref vcm vdd 0 plate_driver
XDP4   lo    step2   bp4   vref vcm vdd 0 plate_driver
XDP2   lo    step2   bp2   vref vcm vdd 0 plate_driver
XDPD1  lo    step2   bpd1  vref vcm vdd 0 plate_driver
XDPD0  lo    step2   bpd0  vref vcm vdd 0 plate_driver
VS23 step2s3 0 pwl(0 0 {tmove2} 0 {tmove2+200p} {vdd} {tmove3} {vdd} {tmove3+200p} 0)

* N side is L: C64 to VREF at step 4
XDN128 lo    lo    bn128 vref vcm vdd 0 plate_driver
XDN64  step4 lo    bn64  vref vcm vdd 0 plate_driver
XDN32  lo    lo    bn32  vref vcm vdd 0 plate_driver
XDN16  lo    lo    bn16  vref vcm vdd 0 plate_driver
XDN8   lo    lo    bn8   vref vcm vdd 0 plate_driver
XDN4   lo    lo    bn4   vref vcm vdd 0 plate_driver
XDN2   lo    lo    bn2   vref vcm vdd 0 plate_driver
XDND1  lo    lo    bnd1  vref vcm vdd 0 plate_driver
XDND0  lo    lo    bnd0  vref vcm vdd 0 plate_driver

* Arrays, merged, trim code 4
XAP topp bp128 bp64 bp32 bp16 bp8 bp4 bp2 bpd1 bpd0 hi lo lo hi lo lo hi vdd 0 cap_array
XAN topn bn128 bn64 bn32 bn16 bn8 bn4 bn2 bnd1 bnd0 hi lo lo hi lo lo hi vdd 0 cap_array

* Comparator input and switch junctions, estimated
XLP topp 0 cparasitic c=25f
XLN topn 0 cparasitic c=25f

* Sampled input of +0.26 V differential
.ic v(topp)={vcm+0.13} v(topn)={vcm-0.13}

.save v(topp) v(topn) v(vcm)
.tran 1n 1600n

.meas tran d2ep find v(topp) at={tmove2+tedge}
.meas tran d2en find v(topn) at={tmove2+tedge}
.meas tran d2sp find v(topp) at={tmove2+tedge+twait}
.meas tran d2sn find v(topn) at={tmove2+tedge+twait}
.meas tran d3ep find v(topp) at={tmove3+tedge}
.meas tran d3en find v(topn) at={tmove3+tedge}
.meas tran d3sp find v(topp) at={tmove3+tedge+twait}
.meas tran d3sn find v(topn) at={tmove3+tedge+twait}
.meas tran d4ep find v(topp) at={tmove4+tedge}
.meas tran d4en find v(topn) at={tmove4+tedge}
.meas tran d4sp find v(topp) at={tmove4+tedge+twait}
.meas tran d4sn find v(topn) at={tmove4+tedge+twait}
.meas tran vcm3 find v(vcm) at={tmove3+tedge}
.meas tran vcm4 find v(vcm) at={tmove4+tedge}

.param lsb={2*vref/1024}
.meas tran residue_step2_lsb param='abs((d2ep-d2en)-(d2sp-d2sn))/lsb'
.meas tran residue_c128_lsb  param='abs((d3ep-d3en)-(d3sp-d3sn))/lsb'
.meas tran residue_c64_lsb   param='abs((d4ep-d4en)-(d4sp-d4sn))/lsb'
.meas tran residue_lsb       param='max(residue_step2_lsb, max(residue_c128_lsb, residue_c64_lsb))'
.meas tran vcm_dev_c128_mv   param='(vcm3-vcm)*1000'
.meas tran vcm_dev_c64_mv    param='(vcm4-vcm)*1000'
.end
