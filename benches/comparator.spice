comparator thresholds, delays and quiescent current with the buffer as load

* supply through the vrec route
vsup supply 0 {vdd}
rsup supply ref 10
vmeter ref refpin 0

* sense through the piezo source resistance and the terminal capacitance
vsense drive 0 pwl(
+ 0 {vdd-0.3} 1.5u {vdd-0.3}
+ 1.508u {vdd+0.1} 2.5u {vdd+0.1}
+ 2.5667u {vdd-0.1} 3u {vdd-0.1}
+ 4u {vdd+0.08} 5u {vdd+0.08}
+ 125u {vdd-0.04})
rsense drive sense 1.65k
csense sense 0 1p

* well selector as in the macro
xwell sense refpin nw notrect_bodybias
bdiff diff 0 v=v(sense)-v(ref)

vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0

xcomp sense refpin 0 nw t0 t1 t2 t3 out notrect_comparator
xbuffer out gate ref 0 notrect_buffer
* gate of the pmos switch, from the bridge's gate charge at tt
cgate gate 0 70f

* idle until 1.5 us with sense 0.3 V below ref, turn-on at 1.5 us (50 mV/ns),
* turn-off at 2.5 us (3 mV/ns), then a 1 mV/us ramp from +80 to -40 mV from 5 us
.control
set num_threads=1
save v(diff) v(gate) v(supply) i(vmeter)
op
setplot const
let supplyv = op1.v(supply)
let half = supplyv / 2
let thresholds = vector(16)
let failed = 0
let level = 0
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

  * threshold on the slow ramp
  tran 20n 125u 0 20n
  let crossing = -1
  meas tran crossing when v(gate)=$&half rise=1 from=4.5u
  if crossing < 0
    echo threshold of code $&code not found
    let const.failed = 1
  else
    meas tran threshold find v(diff) at=$&crossing
    let const.thresholds[code] = threshold * 1000
    let value = threshold * 1000
    echo threshold_code{$&code}_mv = $&value
  end

  * idle current and both delays at code 0, with a fine time step
  if code = 0
    let const.level = threshold
    tran 10p 2.7u 0 50p
    let quiescent = -1
    meas tran quiescent avg i(vmeter) from=1u to=1.5u
    if quiescent > 0
      let iq = quiescent * 1e6
      echo iq_ua = $&iq
    end
    let delay = -1
    meas tran delay trig v(diff) val=0 rise=1 from=1.4u targ v(gate) val=$&half fall=1 from=1.4u
    if delay > -1e-6
      let ton = delay * 1e9
      echo t_on_ns = $&ton
    end
    if const.failed = 0
      let delay = -1
      meas tran delay trig v(diff) val=$&level fall=1 from=2.4u targ v(gate) val=$&half rise=1 from=2.4u
      if delay > -1e-6
        let toff = delay * 1e9
        echo t_off_ns = $&toff
      end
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
end
rusage everything
.endc

.end
