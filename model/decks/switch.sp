escmerge sampling switch on-resistance, hold leakage and opening charge
* ----------------------------------------------------------------------------
* switch.sp  sampling switch on-resistance, hold leakage and opening charge
* ----------------------------------------------------------------------------
* One pair (XRP, XRN) gives the hold leakage from a DC sweep with SAMPLE low,
* then the on-resistance in a transient: SAMPLE rises, the input pin steps
* through the grid, and the top pin is forced a little above it. A second pair
* (XOP, XON) tracks each input through 1 kohm onto the array's load and opens,
* and the held voltage a little later gives the charge left on the load. The
* two pairs draw their own mismatch.

.include setup.inc

VDD   vdd   0 {vdd}

* Input steps (VINR, VTOPR, VINO, VSMO), grids and read times, written by model/blocks.py
.include switch_steps.inc

* On-resistance and leakage pair, pins forced
VAMPP topr  toprp 0
VAMPN topr  toprn 0
VSMR  smrs  0 dc 0 pulse(0 {vdd} {ron_start} 200p 200p 1 2)
RSMR  smrs  smr 50
XRP   inr toprp smr vdd 0 sample_switch
XRN   inr toprn smr vdd 0 sample_switch

* Opening pair on the array's load
RINOP ino   inop 1k
RINON ino   inon 1k
* Input routing to the pin, estimated. Without it the input node has only the
* switch junctions behind 1 kohm, and the transient stopped there when the
* bootstrap loop snapped on late at slow_cold.
XWIP  inop  0 cparasitic c=5f
XWIN  inon  0 cparasitic c=5f
RSMO  smos  smo 50
XOP   inop topop smo vdd 0 sample_switch
XON   inon topon smo vdd 0 sample_switch
XLOP  topop 0 cparasitic c={load}
XLON  topon 0 cparasitic c={load}

.save v(topr) v(inr) v(topop) v(topon) vampp#branch vampn#branch

.control
set num_threads=1
set numdgt=12
set wr_singlescale
option numdgt=12

* Leakage into the held top pin over the grid of tops and inputs
dc vtopr $&leak_top_low $&leak_top_high $&leak_top_step vinr $&leak_in_low $&leak_in_high $&leak_in_step
wrdata leak.txt v(topr) v(inr) vampp#branch vampn#branch

* A run that stops early is repeated once with its step held under 0.2 ns.
tran 1n $&switch_stop
let reached = time[length(time) - 1]
if reached < 0.999*switch_stop
  echo "repeated with a 0.2 ns step limit"
  tran 0.1n $&switch_stop 0 0.2n
end

* On-resistance, 1 ns before each input step ends
let k = 0
while k < ron_count
  let at = ron_start + (k + 1)*ron_step - 1e-9
  foreach side p n
    unlet current
    meas tran current find vamp{$side}#branch at=$&at
    let rec_ron_{$side}_{$&k} = ron_delta/current
    print rec_ron_{$side}_{$&k}
  end
  let k = k + 1
end

* Held voltage after each opening
let k = 0
while k < open_count
  let at = k*open_cycle + open_read
  foreach side p n
    unlet held
    meas tran held find v(topo{$side}) at=$&at
    let rec_held_{$side}_{$&k} = held
    print rec_held_{$side}_{$&k}
  end
  let k = k + 1
end
.endc

.end
