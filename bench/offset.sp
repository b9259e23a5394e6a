escmerge comparator offset against input common mode
* ----------------------------------------------------------------------------
* offset.sp  comparator offset at 0.25 V and 0.55 V common mode
* ----------------------------------------------------------------------------
* The offset is the input difference at which preamp and latch together change
* their decision. A binary search runs one clock period of transient for each
* step, so the latch's own offset and kickback are included at the input.
* The preamp's cross-coupled load is positive feedback, so its threshold is
* also approached from both sides, with the latch in reset as its load.

.include ../circuit/preamp.spice
.include ../circuit/latch.spice

.param cm    = 0.25
.param vdiff = 0

* ----------------------------------------------------------------------------
* Sources
* ----------------------------------------------------------------------------

VDD  vdd  0 {vdd}
VINP inp0 0 {cm + vdiff/2}
VINN inn0 0 {cm - vdiff/2}
RINP inp0 inp 1k
RINN inn0 inn 1k

VCLK clk0 0 pulse(0 {vdd} 31.25n 200p 200p 31.05n 62.5n)
RCLK clk0 clk 50

* ----------------------------------------------------------------------------
* Comparator
* ----------------------------------------------------------------------------

XPRE   inp inn prep pren vdd 0 preamp
XLATCH prep pren clk outp outn vdd 0 latch
XWOP   outp 0 cparasitic c=5f
XWON   outn 0 cparasitic c=5f

.nodeset v(outp)=0 v(outn)={vdd}
.save v(outp) v(outn) v(prep) v(pren)

.include $ROOT/bench/preamp_loop.inc

.control
let offsets = vector(2)
let index = 0

foreach level 0.25 0.55
  alterparam cm = $level

* Search from +-20 mV in 13 halvings (5 uV)
  let low = -0.02
  let high = 0.02
  repeat 13
    let middle = (low + high)/2
    alterparam vdiff = $&middle
    reset
    tran 1n 62n
    meas tran outp_end find v(outp) at=61n
    meas tran outn_end find v(outn) at=61n
    let difference = outp_end - outn_end
    set difference = "$&difference"
    setplot const
    let difference = $difference
    if abs(difference) < 0.5
      echo "offset search: no decision at $&middle V"
      quit 1
    end
    if difference > 0
      let high = middle
    else
      let low = middle
    end
  end
  let offsets[index] = (low + high)/2*1000
  let index = index + 1
end

let offset_lo = offsets[0]
let offset_hi = offsets[1]
let shift = abs(offset_hi - offset_lo)
echo "offset_lo_mv = $&offset_lo"
echo "offset_hi_mv = $&offset_hi"
echo "shift_mv     = $&shift"
let offset_max = vecmax(abs(offsets))
echo "offset_max_mv = $&offset_max"
.endc

.end
