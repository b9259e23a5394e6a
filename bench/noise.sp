escmerge comparator input-referred noise estimate
* ----------------------------------------------------------------------------
* noise.sp  comparator input-referred noise, preamp and latch
* ----------------------------------------------------------------------------
* ngspice has no periodic noise analysis, so this is an estimate. The preamp is
* taken at the operating point of a decision (0.5 V common mode, latch in reset
* while the preamp settles). Its output noise is integrated from 1 kHz to 100 GHz
* and divided by its low-frequency gain. The latch's own noise is taken as 2kT/C
* of the node that its input pair integrates on (DP alone, since RP joins only
* once the cross-coupled PMOS conducts), which bounds an integrating input pair
* from above, and is referred to the input through the preamp gain.

.include ../circuit/preamp.spice
.include ../circuit/latch.spice

.options sparse

* ----------------------------------------------------------------------------
* Sources
* ----------------------------------------------------------------------------
* The input resistors are noiseless because the sampled kT/C of the array is
* budgeted on its own.

VDD  vdd  0 {vdd}
VINP inp0 0 {vcm} ac 0.5
VINN inn0 0 {vcm} ac -0.5
RINP inp0 inp 1k noisy=0
RINN inn0 inn 1k noisy=0

VCLK clk0 0 0
RCLK clk0 clk 50

* Temperature as a voltage, for kT
BTEMP temp 0 v=temper

* Probe on the latch's integrating nodes, zero in DC
IPROBE 0 xlatch.dp dc 0 ac 0
IPROBR 0 xlatch.rp dc 0 ac 0

* ----------------------------------------------------------------------------
* Comparator
* ----------------------------------------------------------------------------

XPRE   inp inn prep pren vdd 0 preamp
XLATCH prep pren clk outp outn vdd 0 latch
XWOP   outp 0 cparasitic c=5f
XWON   outn 0 cparasitic c=5f

.nodeset v(outp)=0 v(outn)={vdd}

.control
op

* Gain, bandwidth and input capacitance
ac dec 20 1k 100g
let gain = mag(v(prep)-v(pren))
meas ac gain_lf find gain at=1k
meas ac f3 when gain=gain_lf/sqrt(2)
let cin = imag(-i(vinp))/(2*pi*frequency)
meas ac cin_f find cin at=1meg

* Latch integrating capacitance
alter iprobe ac = 1
ac lin 1 1meg 1meg
let cdp = imag(1/v(xlatch.dp))/(2*pi*1e6)
alter iprobe ac = 0
alter iprobr ac = 1
ac lin 1 1meg 1meg
let crp = imag(1/v(xlatch.rp))/(2*pi*1e6)
alter iprobr ac = 0

* Preamp output noise over the whole band, and to 10 GHz as a convergence check
noise v(prep,pren) vinp dec 20 1k 100g
let out_full = onoise_total
set out_full = "$&out_full"
noise v(prep,pren) vinp dec 20 1k 10g
let out_10g = onoise_total
set out_10g = "$&out_10g"

let g = ac1.gain_lf
let kt = 1.380649e-23*(op1.temp + 273.15)
let cint = abs(ac2.cdp)
let pre_uv = $out_full/g*1e6
let latch_uv = sqrt(2*kt/cint)/g*1e6
let total_uv = sqrt(pre_uv^2 + latch_uv^2)
let band_ratio = $out_10g/$out_full
let f3_mhz = ac1.f3/1e6
let cin_ff = ac1.cin_f*1e15
let cint_ff = cint*1e15

echo "preamp_gain      = $&g"
echo "preamp_f3_mhz    = $&f3_mhz"
echo "cin_ff           = $&cin_ff"
let crp_ff = abs(ac3.crp)*1e15
echo "latch_cint_ff    = $&cint_ff"
echo "latch_crp_ff     = $&crp_ff"
echo "preamp_noise_uv  = $&pre_uv"
echo "latch_noise_uv   = $&latch_uv"
echo "band_ratio_10g   = $&band_ratio"
echo "input_noise_uv   = $&total_uv"
.endc

.end
