escmerge charge of the merging switch
* ----------------------------------------------------------------------------
* merge.sp  charge of the merging switch as it closes
* ----------------------------------------------------------------------------
* Both arrays at trim code 4 with every bottom plate at VCM. The top node and
* the sub-DAC node of each array are held together at each level of the grid
* by sources of their own, and MERGE rises through the cell's buffer with the
* logic bridge's 200 ps edge. The charge that the sources take while the
* switch closes is the charge that the switch puts on the merged node. MERGE
* falls again before the next level.

.include setup.inc

VDD   vdd   0 {vdd}
VHI   hi    0 {vdd}
VLO   lo    0 0
VCMB  cmb   0 {vcm}

* Levels (VTOPP, VSUBP, VTOPN, VSUBN), MERGE and read windows, written by model/blocks.py
.include merge_steps.inc

XAP topp cmb cmb cmb cmb cmb cmb cmb cmb cmb merge lo lo hi lo lo hi vdd 0 cap_array
XAN topn cmb cmb cmb cmb cmb cmb cmb cmb cmb merge lo lo hi lo lo hi vdd 0 cap_array

.save vtopp#branch vsubp#branch vtopn#branch vsubn#branch

.control
set num_threads=1
set numdgt=12

* A run that stops early is repeated once with its step held under 0.2 ns.
tran 0.1n $&merge_stop
let reached = time[length(time) - 1]
if reached < 0.999*merge_stop
  echo "repeated with a 0.2 ns step limit"
  tran 0.1n $&merge_stop 0 0.2n
end

* Charge taken by each side's two sources over the closing of the switch
let k = 0
while k < merge_count
  let start = k*merge_cycle + merge_rise - merge_before
  let stop = k*merge_cycle + merge_rise + merge_after
  foreach side p n
    unlet charge_top
    unlet charge_sub
    meas tran charge_top integ vtop{$side}#branch from=$&start to=$&stop
    meas tran charge_sub integ vsub{$side}#branch from=$&start to=$&stop
    let rec_merge_{$side}_{$&k} = charge_top + charge_sub
    print rec_merge_{$side}_{$&k}
  end
  let k = k + 1
end
.endc

.end
