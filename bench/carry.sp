escmerge DAC array carries
* ----------------------------------------------------------------------------
* carry.sp  each plate against the sum of the plates below it
* ----------------------------------------------------------------------------

.include ../circuit/cap_array.spice

* Trim code 4 on both banks, sub-DAC merged
VDD  vdd  0 {vdd}
VHI  hi   0 {vdd}
VLO  lo   0 0

* The top plate is held at VCM by a source whose current gives each weight.
VTOP  top  0 dc 0.5 ac 0
VB128 b128 0 dc 0.5 ac 0
VB64  b64  0 dc 0.5 ac 0
VB32  b32  0 dc 0.5 ac 0
VB16  b16  0 dc 0.5 ac 0
VB8   b8   0 dc 0.5 ac 0
VB4   b4   0 dc 0.5 ac 0
VB2   b2   0 dc 0.5 ac 0
VBD1  bd1  0 dc 0.5 ac 0
VBD0  bd0  0 dc 0.5 ac 0

XA top b128 b64 b32 b16 b8 b4 b2 bd1 bd0 hi lo lo hi lo lo hi vdd 0 cap_array

.control
set noaskquit
set numdgt=8
let w = 2*pi*1e6

* ----------------------------------------------------------------------------
* Weight of each plate, its source driven and the rest held
* ----------------------------------------------------------------------------
foreach net b128 b64 b32 b16 b8 b4 b2 bd1 bd0
  alter v$net acmag = 1
  ac lin 1 1meg 1meg
  let c = mag(i(vtop))/w
  set c_$net = "$&c"
  alter v$net acmag = 0
end

let c_b128 = $c_b128
let c_b64  = $c_b64
let c_b32  = $c_b32
let c_b16  = $c_b16
let c_b8   = $c_b8
let c_b4   = $c_b4
let c_b2   = $c_b2
let c_bd1  = $c_bd1
let c_bd0  = $c_bd0

* ----------------------------------------------------------------------------
* Carries in LSB, one LSB being a 256th of the moving capacitance
* ----------------------------------------------------------------------------
let below_d1   = c_bd0
let below_c2   = below_d1 + c_bd1
let below_c4   = below_c2 + c_b2
let below_c8   = below_c4 + c_b4
let below_c16  = below_c8 + c_b8
let below_c32  = below_c16 + c_b16
let below_c64  = below_c32 + c_b32
let below_c128 = below_c64 + c_b64
let lsb        = (below_c128 + c_b128)/256

let carry_d1   = (c_bd1 - below_d1)/lsb
let carry_c2   = (c_b2 - below_c2)/lsb
let carry_c4   = (c_b4 - below_c4)/lsb
let carry_c8   = (c_b8 - below_c8)/lsb
let carry_c16  = (c_b16 - below_c16)/lsb
let carry_c32  = (c_b32 - below_c32)/lsb
let carry_c64  = (c_b64 - below_c64)/lsb
let carry_c128 = (c_b128 - below_c128)/lsb

* worst of the plates that no trim word moves
let worst = abs(carry_c32)
foreach name carry_c16 carry_c8 carry_c4 carry_c2 carry_d1
  if abs($name) > worst
    let worst = abs($name)
  end
end

let lsb_ff = lsb*1e15
echo "lsb_ff = $&lsb_ff"
echo "carry_c128_lsb = $&carry_c128"
echo "carry_c64_lsb = $&carry_c64"
echo "carry_c32_lsb = $&carry_c32"
echo "carry_c16_lsb = $&carry_c16"
echo "carry_c8_lsb = $&carry_c8"
echo "carry_c4_lsb = $&carry_c4"
echo "carry_c2_lsb = $&carry_c2"
echo "carry_d1_lsb = $&carry_d1"
echo "carry_error_lsb = $&worst"
.endc
.end
