comparator bias after a slow vrec ramp against its forced and released value

.param ramp=100u kick=0

* vrec from zero through the supply route
vsup supply 0 pwl(0 0 {ramp} {vdd})
rsup supply ref 10
vmeter ref refpin 0

* terminal held low, so the ref pin carries only the bias branches
rsense sense 0 1.65k
xwell sense refpin nw 0 notrect_bodybias

xcomp sense refpin 0 nw 0 0 0 0 out notrect_comparator
xbuffer out gate ref 0 notrect_buffer
* gate of the pmos switch, from the bridge's gate charge at tt
cgate gate 0 70f

* the bias node is forced only in the second run, where kick is set
.ic v(xcomp.nb)={kick}

* the settled bias must exceed 1 uA, otherwise the forced run is dead too and the ratio means nothing
.control
set num_threads=1
save i(vmeter) v(supply)
setplot const
let ramped = -1
let settled = -1

tran 20n 150u 0 20n
meas tran current avg i(vmeter) from=140u to=150u
let const.ramped = current

alterparam ramp=1n
alterparam kick=0.7
reset
tran 20n 50u 0 20n
meas tran current avg i(vmeter) from=40u to=50u
let const.settled = current

if ramped > 0
  let ramp_ua = ramped * 1e6
  echo i_ramp_ua = $&ramp_ua
end
if settled > 1e-6
  let settled_ua = settled * 1e6
  echo i_settled_ua = $&settled_ua
  if ramped > 0
    let ratio = ramped / settled
    echo current_ratio = $&ratio
  end
else
  echo settled bias below 1 uA, run void
  meas tran void when v(supply)=100
end
rusage everything
.endc

.end
