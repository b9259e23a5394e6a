escmerge top-node charge of switches and comparator
* ----------------------------------------------------------------------------
* charge.sp  top-node charge outside the arrays, both sides
* ----------------------------------------------------------------------------
* Both open switches, the preamp with the latch in reset as its load, and the
* wire loads. Each top node is forced by a source that walks the whole grid in
* one transient, one grid step at a time. The charge is the integral of each
* source's current less the DC current that flows at the same voltages, which
* a DC sweep of the same deck gives first.

.include setup.inc

VDD   vdd   0 {vdd}
VINS  ins   0 {vcm}
RINP  ins   inp 1k
RINN  ins   inn 1k
VSMPS smps  0 0
RSMP  smps  sample 50

* Grid walk (VTOPP, VTOPN) and its limits, written by model/blocks.py
.include charge_walk.inc

XSWP  inp topp sample vdd 0 sample_switch
XSWN  inn topn sample vdd 0 sample_switch
XWTP  topp 0 cparasitic c=3f
XWTN  topn 0 cparasitic c=3f

* Comparator, latch in reset
VCLKS clks  0 0
RCLK  clks  clk 50
XPRE  topp topn prep pren vdd 0 preamp
XLAT  prep pren clk outp outn vdd 0 latch
XWOP  outp 0 cparasitic c=5f
XWON  outn 0 cparasitic c=5f
.nodeset v(outp)=0 v(outn)={vdd}

.save v(topp) v(topn) vtopp#branch vtopn#branch

.control
set num_threads=1
set numdgt=12
set wr_singlescale
option numdgt=12

dc vtopp $&grid_low $&grid_high $&grid_step vtopn $&grid_low $&grid_high $&grid_step
wrdata leak.txt v(topp) v(topn) vtopp#branch vtopn#branch

* A run that stops early is repeated once with its step held under 0.2 ns.
tran 1n $&walk_stop
let reached = time[length(time) - 1]
if reached < 0.999*walk_stop
  echo "repeated with a 0.2 ns step limit"
  tran 0.1n $&walk_stop 0 0.2n
end
wrdata walk.txt v(topp) v(topn) vtopp#branch vtopn#branch
.endc

.end
