escmerge VCM leakage of the plate drivers
* ----------------------------------------------------------------------------
* vcm_leak.sp  current that each off VCM switch draws from VCM
* ----------------------------------------------------------------------------

.include setup.inc

.csparam vdd_c={vdd}

VDD   vdd   0 {vdd}
VREF  vref  0 {vref}
VCM   vcm   0 {vcm}
VUP   up    0 0
VDN   dn    0 {vdd}

* One driver of each width, each with its own ammeter in VCM
VAM0 vcm cm0 0
XD0  up dn plate0 vref cm0 vdd 0 plate_driver wcm={wcm128}
VAM1 vcm cm1 0
XD1  up dn plate1 vref cm1 vdd 0 plate_driver wcm={wcm64}
VAM2 vcm cm2 0
XD2  up dn plate2 vref cm2 vdd 0 plate_driver wcm={wcm32}
VAM3 vcm cm3 0
XD3  up dn plate3 vref cm3 vdd 0 plate_driver wcm={wcm16}
VAM4 vcm cm4 0
XD4  up dn plate4 vref cm4 vdd 0 plate_driver wcm={wcm8}
VAM5 vcm cm5 0
XD5  up dn plate5 vref cm5 vdd 0 plate_driver wcm={wcm4}
VAM6 vcm cm6 0
XD6  up dn plate6 vref cm6 vdd 0 plate_driver wcm={wcm2}
VAM7 vcm cm7 0
XD7  up dn plate7 vref cm7 vdd 0 plate_driver wcm={wcmd1}
VAM8 vcm cm8 0
XD8  up dn plate8 vref cm8 vdd 0 plate_driver wcm={wcmd0}

.control
set num_threads=1
set numdgt=12

* Plates at ground, then at VREF
op
foreach plate 0 1 2 3 4 5 6 7 8
  let rec_ground_{$plate} = i(vam{$plate})
  print rec_ground_{$plate}
end
alter vdn dc = 0
alter vup dc = vdd_c
op
foreach plate 0 1 2 3 4 5 6 7 8
  let rec_vref_{$plate} = i(vam{$plate})
  print rec_vref_{$plate}
end
.endc

.end
