comparator static threshold of every code and quiescent current, at the operating vrec

* the ideal bridge's vrec for the corner's drive
.param vop={0.39*vpk}

* supply through the vrec route
vsup supply 0 {vop}
rsup supply ref 10
vmeter ref refpin 0

* sense through the piezo source resistance and the terminal capacitance
vsense drive 0 pwl(
+ 0 0 1u 0
+ 1.05u {vop+0.12} 3u {vop+0.12}
+ 9u {vop-0.06})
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

* idle until 1 us with sense low, on from 1 us, then a 30 mV/us ramp from +120 to -60 mV
.control
set num_threads=1
save v(diff) v(gate) v(supply) i(vmeter)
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
  tran 2n 9u 0 2n

  * idle current at code 0 and code 15, where the legs draw the most from g1
  if code = 0 or code = 15
    let quiescent = -1
    meas tran quiescent avg i(vmeter) from=0.5u to=1u
    if quiescent > 0
      let iq = quiescent * 1e6
      echo iq_code{$&code}_ua = $&iq
    end
  end

  let crossing = -1
  meas tran crossing when v(gate)=$&half rise=1 from=3u
  if crossing < 0
    echo threshold of code $&code not found
    let const.failed = 1
  else
    meas tran threshold find v(diff) at=$&crossing
    let const.thresholds[code] = threshold * 1000
    let value = threshold * 1000
    echo threshold_code{$&code}_mv = $&value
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
