comparator thresholds, blanking time and delays, at the operating vrec

* the ideal bridge's vrec for the corner's drive
.param vop={0.39*vpk}

* supply through the vrec route
vsup supply 0 {vop}
rsup supply ref 10
vmeter ref refpin 0

* Sense through the piezo source resistance and the terminal capacitance: on at 1.05 us, the turn-off
* threshold on a slow falling ramp, the turn-on threshold on a slow rising ramp from the disarmed state,
* then a falling ramp at the rectifier's slope for the turn-off delay.
* The legs disarm only once the terminal falls below half of ref, so after each turn-off sense falls to 0 at
* the rectifier's 50 mV/ns, as after the end of a conduction, and the hold is timed from that crossing.
.param fall={(vop-0.06)/50e6}
vsense drive 0 pwl(
+ 0 0 1u 0
+ 1.05u {vop+0.12} 2u {vop+0.12}
+ 5u {vop-0.06} 5.2u {vop-0.16} {5.2e-6+fall} 0 5.6u 0 6u {vop-0.16}
+ 10.667u {vop+0.12} 11.2u {vop+0.12}
+ 11.3385u {vop-0.06} 11.4u {vop-0.06} {11.4e-6+fall} 0 12u 0)
rsense drive sense 1.65k
csense sense 0 1p

* The well is held at vrec, where the selector sets it in every negative half cycle of the macro. With the
* selector alone the well floats near the threshold and the reading depends on the run's history. The
* switch's terminals are held at vrec so that it never conducts.
vwell nw refpin 0
xbridge refpin 0 refpin 0 gate refpin nw refpin notrect_bridge
bdiff diff 0 v=v(sense)-v(ref)

vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0

xcomp sense refpin 0 nw t0 t1 t2 t3 out notrect_comparator
xbuffer out gate refpin 0 notrect_buffer

* thresholds of every code; turn-on threshold, blanking, hold and delays at codes 0 and 15
.control
set num_threads=1
save v(diff) v(gate) v(supply) i(vmeter) v(out) v(sense) v(xcomp.armed)
op
setplot const
let supplyv = op1.v(supply)
let half = supplyv / 2
let thresholds = vector(16)
let failed = 0
let code = 0
while code < 16
  let bit0 = code % 2
  let bit1 = floor(code / 2) % 2
  let bit2 = floor(code / 4) % 2
  let bit3 = floor(code / 8) % 2
  alter vt0 dc = $&bit0 * $&supplyv
  alter vt1 dc = $&bit1 * $&supplyv
  alter vt2 dc = $&bit2 * $&supplyv
  alter vt3 dc = $&bit3 * $&supplyv
  let whole = 0
  if code = 0 or code = 15
    let whole = 1
    * steps of 0.5 ns, since the hold is only a few ns long
    tran 2n 12u 0 0.5n
  else
    tran 2n 5u 0 2n
  end

  * idle current at code 0 and code 15, where the legs draw the most from g1
  if whole = 1
    let quiescent = -1
    meas tran quiescent avg i(vmeter) from=0.5u to=1u
    if quiescent > 0
      let iq = quiescent * 1e6
      echo iq_code{$&code}_ua = $&iq
    end
  end

  let crossing = -1
  meas tran crossing when v(gate)=$&half rise=1 from=2u
  if crossing < 0
    echo threshold of code $&code not found
    let const.failed = 1
  else
    meas tran threshold find v(diff) at=$&crossing
    let const.thresholds[code] = threshold * 1000
    let value = threshold * 1000
    echo threshold_code{$&code}_mv = $&value
  end

  if whole = 1
    * blanking time from the turn-on at 1.05 us, hold from the terminal falling through half of ref after the
    * turn-off at the rectifier's slope
    let t_fall = -1
    let t_arm = -1
    let t_rise = -1
    let t_fallen = -1
    let t_disarm = -1
    meas tran t_fall when v(out)=$&half fall=1 from=1u
    meas tran t_arm when v(xcomp.armed)=$&half rise=1 from=1u
    meas tran t_rise when v(out)=$&half rise=1 from=11u
    meas tran t_fallen when v(sense)=$&half fall=1 from=11u
    meas tran t_disarm when v(xcomp.armed)=$&half fall=1 from=11u
    if t_fall > 0 and t_arm > t_fall and t_rise > 0 and t_fallen > t_rise and t_disarm > t_fallen
      let blank = (t_arm - t_fall) * 1e9
      let hold = (t_disarm - t_fallen) * 1e9
      echo t_blank_code{$&code}_ns = $&blank
      echo t_hold_code{$&code}_ns = $&hold
    else
      echo blanking or hold of code $&code not found
      let const.failed = 1
    end

    * turn-on threshold on the rising ramp, disarmed
    let t_on = -1
    meas tran t_on when v(gate)=$&half fall=1 from=6u
    if t_on < 0
      echo turn-on threshold of code $&code not found
      let const.failed = 1
    else
      meas tran v_on find v(diff) at=$&t_on
      let value = v_on * 1000
      echo v_on_code{$&code}_mv = $&value

      * turn-on delay: the 1.05 us edge crossing v_on to the gate at half swing
      let t_cross = -1
      let t_gate = -1
      meas tran t_cross when v(diff)=$&v_on rise=1 from=1u
      meas tran t_gate when v(gate)=$&half fall=1 from=1u
      let delay = (t_gate - t_cross) * 1e9
      echo t_on_delay_code{$&code}_ns = $&delay
    end

    * turn-off delay on the falling ramp at 1.3 mV/ns, from the static threshold
    let t_cross = -1
    let t_gate = -1
    let level = threshold
    meas tran t_cross when v(diff)=$&level fall=1 from=11u
    meas tran t_gate when v(gate)=$&half rise=1 from=11u
    if t_cross > 0 and t_gate > 0
      let delay = (t_gate - t_cross) * 1e9
      echo t_off_delay_code{$&code}_ns = $&delay
    else
      echo turn-off delay of code $&code not found
      let const.failed = 1
    end
  end
  let const.code = code + 1
end

setplot const
if failed = 0
  let steps = thresholds[1,15] - thresholds[0,14]
  let smallest = vecmin(steps)
  let largest = vecmax(steps)
  echo step_min_mv = $&smallest
  echo step_max_mv = $&largest
  let spread = largest / smallest
  echo step_spread = $&spread
end
rusage everything
.endc

.end
