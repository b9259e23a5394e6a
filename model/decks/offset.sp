escmerge comparator offset at two common modes
* ----------------------------------------------------------------------------
* offset.sp  comparator offset by binary search, preamp and latch together
* ----------------------------------------------------------------------------
* Each trial is one clock period with the inputs on the array's load behind
* 1 kohm. Sources are altered between trials and the deck is never re-parsed
* (no alterparam or reset), so every trial sees the same mismatch draw.

.include setup.inc

VDD   vdd   0 {vdd}
VINP  inp0  0 {vcm}
VINN  inn0  0 {vcm}
RINP  inp0  topp 1k
RINN  inn0  topn 1k
XLDP  topp 0 cparasitic c=2.053e-12
XLDN  topn 0 cparasitic c=2.053e-12
VCLKS clks  0 pulse(0 {vdd} 31.25n 200p 200p 31.05n 62.5n)
RCLK  clks  clk 50
XPRE  topp topn prep pren vdd 0 preamp
XLAT  prep pren clk outp outn vdd 0 latch
XWOP  outp 0 cparasitic c=5f
XWON  outn 0 cparasitic c=5f
.nodeset v(outp)=0 v(outn)={vdd}

.save v(outp) v(outn)

.control
set num_threads=1
set numdgt=12

* Search window (plus and minus span) and halvings, 40 mV / 2^11 = 20 uV
let span = 0.02
let halvings = 11

let index = 0
foreach level 0.25 0.55
  * trial 0 and 1 at the window's ends, then the halvings
  let trial = 0
  let low = -span
  let high = span
  while trial < halvings + 2
    if trial = 0
      let difference = span
    else
      if trial = 1
        let difference = -span
      else
        let difference = (low + high)/2
      end
    end
    alter vinp dc = $level + $&difference/2
    alter vinn dc = $level - $&difference/2

    * A run that stops early is repeated once with its step held under 0.2 ns.
    tran 1n 62n
    let reached = time[length(time) - 1]
    if reached < 0.999*62n
      echo "repeated with a 0.2 ns step limit"
      tran 0.1n 62n 0 0.2n
    end
    unlet outp_end
    meas tran outp_end find v(outp) at=61n
    unlet outn_end
    meas tran outn_end find v(outn) at=61n
    let decision = outp_end - outn_end
    set decision = "$&decision"
    setplot const
    let decision = $decision

    * A window end without a full decision leaves its record out, which fails
    * the deck. Inside the search such a trial goes by the sign of the outputs.
    if abs(decision) < 0.5
      echo "offset: no decision"
    end
    if trial = 0
      if abs(decision) >= 0.5
        let rec_window_high_{$&index} = decision
        print rec_window_high_{$&index}
      end
    else
      if trial = 1
        if abs(decision) >= 0.5
          let rec_window_low_{$&index} = decision
          print rec_window_low_{$&index}
        end
      else
        if decision > 0
          let high = difference
        else
          let low = difference
        end
      end
    end
    let trial = trial + 1
  end
  let rec_offset_{$&index} = (low + high)/2
  print rec_offset_{$&index}
  let index = index + 1
end
.endc

.end
