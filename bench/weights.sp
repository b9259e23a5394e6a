escmerge DAC array weights
* ----------------------------------------------------------------------------
* weights.sp  capacitor weights and top-node load of one array
* ----------------------------------------------------------------------------

.include ../circuit/cap_array.spice

* Trim code 4 on both banks, sub-DAC merged
VDD  vdd  0 {vdd}
VHI  hi   0 {vdd}
VLO  lo   0 0

* The top plate is held at VCM by a source whose current gives each weight.
VTOP top  0 dc 0.5 ac 0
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
let w = 2*pi*1e6

* ----------------------------------------------------------------------------
* Weight of each capacitor, its plate driven and the rest held
* ----------------------------------------------------------------------------
foreach net b128 b64 b32 b16 b8 b4 b2 bd1 bd0
  alter v$net acmag = 1
  ac lin 1 1meg 1meg
  let c = mag(i(vtop))/w
  set c_$net = "$&c"
  alter v$net acmag = 0
end

* ----------------------------------------------------------------------------
* Whole top node, every bottom plate held
* ----------------------------------------------------------------------------
alter vtop acmag = 1
ac lin 1 1meg 1meg
let c_node = mag(i(vtop))/w
let c_b128 = $c_b128
let c_b64  = $c_b64
let c_b32  = $c_b32
let c_b16  = $c_b16
let c_b8   = $c_b8
let c_b4   = $c_b4
let c_b2   = $c_b2
let c_bd1  = $c_bd1
let c_bd0  = $c_bd0

let c_main = c_b128 + c_b64 + c_b32 + c_b16 + c_b8 + c_b4
let unit   = c_main/252
let c_dac  = c_main + c_b2 + c_bd1 + c_bd0
let cp     = c_node - c_dac

* Weight errors in units of one Cu, which is one LSB at 10 bits
let e128 = c_b128/unit - 128
let e64  = c_b64/unit - 64
let e32  = c_b32/unit - 32
let e16  = c_b16/unit - 16
let e8   = c_b8/unit - 8
let e4   = c_b4/unit - 4
let worst = abs(e128)
foreach name e64 e32 e16 e8 e4
  if abs($name) > worst
    let worst = abs($name)
  end
end

let unit_ff  = unit*1e15
let cp_ff    = cp*1e15
let sub_err  = (c_b2 + c_bd1 + c_bd0)/unit - 4
echo "unit_ff = $&unit_ff"
echo "cp_top_ff = $&cp_ff"
echo "error128_lsb = $&e128"
echo "error64_lsb = $&e64"
echo "error32_lsb = $&e32"
echo "error16_lsb = $&e16"
echo "error8_lsb = $&e8"
echo "error4_lsb = $&e4"
echo "sub_error_lsb = $&sub_err"
echo "weight_error_lsb = $&worst"
.endc
.end
