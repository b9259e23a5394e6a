escmerge plate driver settling with both arrays
* ----------------------------------------------------------------------------
* settle.sp  residue of each plate move at the next latch edge
* ----------------------------------------------------------------------------
* Both merged arrays at trim code 4 with their 18 drivers, the open switches
* and the comparator (latch in reset) on the top nodes, VREF and VCM through
* their source impedances. The top plates start 0.161 V either side of VCM, an
* input near code 682 (1010101010), whose decisions alternate, and the moves
* of steps 2 to 10 follow 70 ns apart. Each is read at the next latch edge and
* at the end of its 70 ns, where it has settled, so the residue holds no DC sag
* of VCM (the model takes that from the VCM leakage).

.include setup.inc

* Move times and the delay from a move to the next latch edge
.param t2=20n  t3=90n  t4=160n t5=230n t6=300n
.param t7=370n t8=440n t9=510n t10=580n tstop=650n
.param sampled=0.161
.csparam t2_c={t2} t3_c={t3} t4_c={t4} t5_c={t5} t6_c={t6}
.csparam t7_c={t7} t8_c={t8} t9_c={t9} t10_c={t10} tstop_c={tstop}
.csparam latch_delay=31.25n spacing=70n

* Supplies and references through their source impedance
VDD   vdd   0 {vdd}
VREFS vrefs 0 {vref}
RREF  vrefs vref 100
VCMS  vcms  0 {vcm}
RCM   vcms  vcm 1k
VHI   hi    0 {vdd}
VLO   lo    0 0

* Open switches and comparator on the top nodes
VINPS inps  0 {vcm + sampled}
VINNS inns  0 {vcm - sampled}
RINP  inps  inp 1k
RINN  inns  inn 1k
VSMPS smps  0 0
RSMP  smps  sample 50
XSWP  inp topp sample vdd 0 sample_switch
XSWN  inn topn sample vdd 0 sample_switch
XWTP  topp 0 cparasitic c=3f
XWTN  topn 0 cparasitic c=3f
VCLKS clks  0 0
RCLK  clks  clk 50
XPRE  topp topn prep pren vdd 0 preamp
XLAT  prep pren clk outp outn vdd 0 latch
XWOP  outp 0 cparasitic c=5f
XWON  outn 0 cparasitic c=5f
.nodeset v(outp)=0 v(outn)={vdd}

* Plate controls
* Step 2 takes the P side (H) to ground as a whole. Later steps alternate: P
* C128, C32, C8 and C2 return to VCM at steps 3, 5, 7 and 9, and N C64, C16, C4
* and D1 go to VREF at steps 4, 6, 8 and 10.
VPUP0 pup0 0 0
VPUP1 pup1 0 0
VPUP2 pup2 0 0
VPUP3 pup3 0 0
VPUP4 pup4 0 0
VPUP5 pup5 0 0
VPUP6 pup6 0 0
VPUP7 pup7 0 0
VPUP8 pup8 0 0
VPDN0 pdn0 0 pwl(0 0 {t2} 0 {t2+200p} {vdd} {t3} {vdd} {t3+200p} 0)
VPDN1 pdn1 0 pwl(0 0 {t2} 0 {t2+200p} {vdd})
VPDN2 pdn2 0 pwl(0 0 {t2} 0 {t2+200p} {vdd} {t5} {vdd} {t5+200p} 0)
VPDN3 pdn3 0 pwl(0 0 {t2} 0 {t2+200p} {vdd})
VPDN4 pdn4 0 pwl(0 0 {t2} 0 {t2+200p} {vdd} {t7} {vdd} {t7+200p} 0)
VPDN5 pdn5 0 pwl(0 0 {t2} 0 {t2+200p} {vdd})
VPDN6 pdn6 0 pwl(0 0 {t2} 0 {t2+200p} {vdd} {t9} {vdd} {t9+200p} 0)
VPDN7 pdn7 0 pwl(0 0 {t2} 0 {t2+200p} {vdd})
VPDN8 pdn8 0 pwl(0 0 {t2} 0 {t2+200p} {vdd})
VNUP0 nup0 0 0
VNUP1 nup1 0 pwl(0 0 {t4} 0 {t4+200p} {vdd})
VNUP2 nup2 0 0
VNUP3 nup3 0 pwl(0 0 {t6} 0 {t6+200p} {vdd})
VNUP4 nup4 0 0
VNUP5 nup5 0 pwl(0 0 {t8} 0 {t8+200p} {vdd})
VNUP6 nup6 0 0
VNUP7 nup7 0 pwl(0 0 {t10} 0 {t10+200p} {vdd})
VNUP8 nup8 0 0
VNDN0 ndn0 0 0
VNDN1 ndn1 0 0
VNDN2 ndn2 0 0
VNDN3 ndn3 0 0
VNDN4 ndn4 0 0
VNDN5 ndn5 0 0
VNDN6 ndn6 0 0
VNDN7 ndn7 0 0
VNDN8 ndn8 0 0

* Drivers and arrays, merged, trim code 4
XDP0 pup0 pdn0 pb128 vref vcm vdd 0 plate_driver wcm={wcm128}
XDP1 pup1 pdn1 pb64  vref vcm vdd 0 plate_driver wcm={wcm64}
XDP2 pup2 pdn2 pb32  vref vcm vdd 0 plate_driver wcm={wcm32}
XDP3 pup3 pdn3 pb16  vref vcm vdd 0 plate_driver wcm={wcm16}
XDP4 pup4 pdn4 pb8   vref vcm vdd 0 plate_driver wcm={wcm8}
XDP5 pup5 pdn5 pb4   vref vcm vdd 0 plate_driver wcm={wcm4}
XDP6 pup6 pdn6 pb2   vref vcm vdd 0 plate_driver wcm={wcm2}
XDP7 pup7 pdn7 pbd1  vref vcm vdd 0 plate_driver wcm={wcmd1}
XDP8 pup8 pdn8 pbd0  vref vcm vdd 0 plate_driver wcm={wcmd0}
XAP topp pb128 pb64 pb32 pb16 pb8 pb4 pb2 pbd1 pbd0 hi lo lo hi lo lo hi vdd 0 cap_array
XDN0 nup0 ndn0 nb128 vref vcm vdd 0 plate_driver wcm={wcm128}
XDN1 nup1 ndn1 nb64  vref vcm vdd 0 plate_driver wcm={wcm64}
XDN2 nup2 ndn2 nb32  vref vcm vdd 0 plate_driver wcm={wcm32}
XDN3 nup3 ndn3 nb16  vref vcm vdd 0 plate_driver wcm={wcm16}
XDN4 nup4 ndn4 nb8   vref vcm vdd 0 plate_driver wcm={wcm8}
XDN5 nup5 ndn5 nb4   vref vcm vdd 0 plate_driver wcm={wcm4}
XDN6 nup6 ndn6 nb2   vref vcm vdd 0 plate_driver wcm={wcm2}
XDN7 nup7 ndn7 nbd1  vref vcm vdd 0 plate_driver wcm={wcmd1}
XDN8 nup8 ndn8 nbd0  vref vcm vdd 0 plate_driver wcm={wcmd0}
XAN topn nb128 nb64 nb32 nb16 nb8 nb4 nb2 nbd1 nbd0 hi lo lo hi lo lo hi vdd 0 cap_array

.ic v(topp)={vcm + sampled} v(topn)={vcm - sampled} v(xap.sub)={vcm + sampled} v(xan.sub)={vcm - sampled}
.save v(topp) v(topn)

.control
set num_threads=1
set numdgt=12

* A run that stops early is repeated once with its step held under 0.2 ns.
tran 1n $&tstop_c
let reached = time[length(time) - 1]
if reached < 0.999*tstop_c
  echo "repeated with a 0.2 ns step limit"
  tran 0.1n $&tstop_c 0 0.2n
end
let top_difference = v(topp) - v(topn)

* Before each move, at the next latch edge, and settled
compose moves values $&t2_c $&t3_c $&t4_c $&t5_c $&t6_c $&t7_c $&t8_c $&t9_c $&t10_c
let k = 0
while k < length(moves)
  let before = moves[k] - 1e-9
  let edge = moves[k] + latch_delay
  let settled = moves[k] + spacing - 1e-9
  unlet reading
  meas tran reading find top_difference at=$&before
  let rec_before_{$&k} = reading
  print rec_before_{$&k}
  unlet reading
  meas tran reading find top_difference at=$&edge
  let rec_edge_{$&k} = reading
  print rec_edge_{$&k}
  unlet reading
  meas tran reading find top_difference at=$&settled
  let rec_settled_{$&k} = reading
  print rec_settled_{$&k}
  let k = k + 1
end
.endc

.end
