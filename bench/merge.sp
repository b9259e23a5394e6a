escmerge sub-DAC merge step
* ----------------------------------------------------------------------------
* merge.sp  top-plate step when the sub-DAC merges, H side against L side
* ----------------------------------------------------------------------------

.include ../circuit/cap_array.spice

.param tstep=10n tmerge=50n

VDD  vdd   0 {vdd}
VHI  hi    0 {vdd}
VLO  lo    0 0

* MERGE through the logic's own edge; the arrays buffer it themselves
VM   merge 0 pwl(0 0 {tmerge} 0 {tmerge+200p} {vdd})

* Step 2 on the H side: every bottom plate, main and sub-DAC, VCM to ground
VSTP hplate 0 pwl(0 0.5 {tstep} 0.5 {tstep+200p} 0)
VCMP lplate 0 0.5

* Comparator input load of about 22 fF on each top plate
XLH  toph 0 cap_cmim w=3.83u l=3.83u
XLL  topl 0 cap_cmim w=3.83u l=3.83u

XH toph hplate hplate hplate hplate hplate hplate hplate hplate hplate merge lo lo hi lo lo hi vdd 0 cap_array
XL topl lplate lplate lplate lplate lplate lplate lplate lplate lplate merge lo lo hi lo lo hi vdd 0 cap_array

* Both top plates and both split sub-DAC nodes hold the sampled VCM.
.ic v(toph)=0.5 v(topl)=0.5 v(xh.sub)=0.5 v(xl.sub)=0.5

.control
tran 0.1n 100n

meas tran h_before find v(toph) at=45n
meas tran h_after  find v(toph) at=95n
meas tran l_before find v(topl) at=45n
meas tran l_after  find v(topl) at=95n

let lsb        = 2/1024
let h_step     = (h_after - h_before)/lsb
let l_step     = (l_after - l_before)/lsb
let difference = h_step - l_step
echo "merge_h_lsb = $&h_step"
echo "merge_l_lsb = $&l_step"
echo "merge_error_lsb = $&difference"
.endc
.end
