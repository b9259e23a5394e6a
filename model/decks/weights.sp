escmerge array weights and trim elements
* ----------------------------------------------------------------------------
* weights.sp  plate, trim and node capacitances of both arrays
* ----------------------------------------------------------------------------
* The top plate (and the sub-DAC node with it) is driven by 1 V of AC while
* every other node is held. The current into each plate's source is that
* plate's capacitance to the top node, and the current out of the top source
* is the whole node. Both arrays are in one deck, so each draws its own
* mismatch.

.include setup.inc

.csparam frequency=1e6 vdd_c={vdd}

VDD   vdd   0 {vdd}
VMRG  merge 0 {vdd}
VT128_0 t128_0 0 0
VT128_1 t128_1 0 0
VT128_2 t128_2 0 0
VT64_0  t64_0  0 0
VT64_1  t64_1  0 0
VT64_2  t64_2  0 0

* P array
* The sub-DAC node is an internal net (sub) of the drawn cell and of the schematic.
VTOPP   topp    0 {vcm} ac 0
VSUBP   xap.sub 0 {vcm} ac 0
VPB128  pb128   0 {vcm}
VPB64   pb64    0 {vcm}
VPB32   pb32    0 {vcm}
VPB16   pb16    0 {vcm}
VPB8    pb8     0 {vcm}
VPB4    pb4     0 {vcm}
VPB2    pb2     0 {vcm}
VPBD1   pbd1    0 {vcm}
VPBD0   pbd0    0 {vcm}
XAP topp pb128 pb64 pb32 pb16 pb8 pb4 pb2 pbd1 pbd0 merge
+ t128_0 t128_1 t128_2 t64_0 t64_1 t64_2 vdd 0 cap_array

* N array
VTOPN   topn    0 {vcm} ac 0
VSUBN   xan.sub 0 {vcm} ac 0
VNB128  nb128   0 {vcm}
VNB64   nb64    0 {vcm}
VNB32   nb32    0 {vcm}
VNB16   nb16    0 {vcm}
VNB8    nb8     0 {vcm}
VNB4    nb4     0 {vcm}
VNB2    nb2     0 {vcm}
VNBD1   nbd1    0 {vcm}
VNBD0   nbd0    0 {vcm}
XAN topn nb128 nb64 nb32 nb16 nb8 nb4 nb2 nbd1 nbd0 merge
+ t128_0 t128_1 t128_2 t64_0 t64_1 t64_2 vdd 0 cap_array

.control
set num_threads=1
set numdgt=12
let w = 2*pi*frequency

* Merged, trim codes 0, 1, 2 and 4 on both banks
alter vtopp acmag = 1
alter vsubp acmag = 1
alter vtopn acmag = 1
alter vsubn acmag = 1
foreach code 0 1 2 4
  foreach bank 128 64
    foreach bit 0 1 2
      let level = vdd_c*(floor($code/2^$bit) - 2*floor($code/2^($bit + 1)))
      alter vt{$bank}_{$bit} dc = level
    end
  end
  ac lin 1 $&frequency $&frequency
end
foreach bank 128 64
  foreach bit 0 1 2
    alter vt{$bank}_{$bit} dc = 0
  end
end

* Split, trim code 0: main top node, then the sub-DAC node
alter vmrg dc = 0
alter vsubp acmag = 0
alter vsubn acmag = 0
ac lin 1 $&frequency $&frequency
alter vtopp acmag = 0
alter vtopn acmag = 0
alter vsubp acmag = 1
alter vsubn acmag = 1
ac lin 1 $&frequency $&frequency

* Records, one AC plot per run
setplot const
let run = 0
foreach tag merged0 merged1 merged2 merged4 main sub
  setplot const
  let run = run + 1
  setplot ac$&run
  foreach side p n
    foreach port b128 b64 b32 b16 b8 b4 b2 bd1 bd0
      let rec_{$tag}_{$side}_{$port} = imag(i(v{$side}{$port}))/w
      print rec_{$tag}_{$side}_{$port}
    end
    let rec_{$tag}_{$side}_top = -imag(i(vtop{$side}))/w
    print rec_{$tag}_{$side}_top
    let rec_{$tag}_{$side}_sub = -imag(i(vsub{$side}))/w
    print rec_{$tag}_{$side}_sub
  end
end
.endc

.end
