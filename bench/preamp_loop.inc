* ----------------------------------------------------------------------------
* preamp_loop.inc  preamp threshold from both sides, loop gain of its load
* ----------------------------------------------------------------------------
* The including deck sets the parameter cm, drives the preamp's INP from the
* source vinp (INN at cm) and names the preamp outputs prep and pren.
*
* At each common mode the threshold is found by DC sweeps from below and from
* above. A latched preamp settles its operating point on one side, which the
* two sweeps show as hysteresis. The loop gain of the cross-coupled load is
* L = Z12 Z21 / (Z11 Z22) from the output impedances at the threshold, and it
* reaches one where the outputs would latch. It holds only where the
* hysteresis is zero, because a latched preamp reads a small L on its branch.

* Output test currents, zero except in the impedance runs
IOUTP 0 prep dc 0 ac 0
IOUTN 0 pren dc 0 ac 0

.control
let hysteresis = vector(2)
let loop_gains = vector(2)
let index = 0

foreach level 0.25 0.55
  alterparam cm = $level
  reset

* Sweeps of 40 mV in 50 uV steps, up and then down
  let start = $level - 0.02
  let stop = $level + 0.02
  dc vinp $&start $&stop 50u
  let outdiff = v(prep) - v(pren)
  if vecmax(outdiff) < 0
    echo "preamp loop: no threshold within the sweep at $level V"
    quit 1
  end
  if vecmin(outdiff) > 0
    echo "preamp loop: no threshold within the sweep at $level V"
    quit 1
  end
  meas dc rising when outdiff=0 cross=1
  set rising = "$&rising"
  dc vinp $&stop $&start -50u
  let outdiff = v(prep) - v(pren)
  if vecmax(outdiff) < 0
    echo "preamp loop: no threshold within the sweep at $level V"
    quit 1
  end
  if vecmin(outdiff) > 0
    echo "preamp loop: no threshold within the sweep at $level V"
    quit 1
  end
  meas dc falling when outdiff=0 cross=1
  set falling = "$&falling"

* Impedances at the threshold of the rising sweep
  alter vinp dc = $rising
  alter ioutp ac = 1
  ac lin 1 1k 1k
  let zp = real(v(prep))
  let zn = real(v(pren))
  set z11 = "$&zp"
  set z21 = "$&zn"
  alter ioutp ac = 0
  alter ioutn ac = 1
  ac lin 1 1k 1k
  let zp = real(v(prep))
  let zn = real(v(pren))
  set z12 = "$&zp"
  set z22 = "$&zn"
  alter ioutn ac = 0

  setplot const
  let hysteresis[index] = abs($rising - $falling)*1000
  let loop_gains[index] = $z12*$z21/($z11*$z22)
  let index = index + 1
end

let preamp_hysteresis_mv = vecmax(hysteresis)
let preamp_loop_gain = vecmax(loop_gains)
echo "preamp_hysteresis_mv = $&preamp_hysteresis_mv"
echo "preamp_loop_gain = $&preamp_loop_gain"
.endc
