notrect idle current, input idle and after a burst of drive, codes 0, 15 and 8
.include ../circuits/notrect.spice
.include ../circuits/notrect_wires.spice

vsup vdd 0 {vdd}
xroutes ac1 ac2 vdd 0 ac1m ac2m vrecm vssm notrect_routes
xdut ac1m ac2m vrecm vssm t0 t1 t2 t3 t0 t1 t2 t3 notrect

* both comparators at one code, each bit at vdd or vss
et0 t0 0 vdd 0 0
et1 t1 0 vdd 0 0
et2 t2 0 vdd 0 0
et3 t3 0 vdd 0 0

* 5 us of drive that then stops: the second sine starts 10.5 periods late and cancels the first, so the
* drive ends at a zero crossing without a step
vsine sine cancel sin(0 {vpk} 2.1meg)
vcancel cancel 0 sin(0 {vpk} 2.1meg 5u)
edrive piezo ac2 sine 0 0
rpiezo piezo ac1 1.65k

* Trapezoidal integration rings undamped on the buffers once the drive stops at an early code, which
* reads as +-300 uA on the supply and slows the run; gear integration damps it.
.option method=gear

* One macro runs each case in turn. Five macros in one transient share every time step, and the chatter of
* the burst at code 15 then sets the step of all five, which cost ten times the sum of the single runs.
.control
set num_threads=1
save i(vsup) v(xdut.g1) v(xdut.g2) v(xdut.xcompa_st) v(xdut.xcompb_st)
compose codes values 0 15 0 15 8
compose drives values 0 0 1 1 1
let currents = vector(5) * 0
let failed = 0
let case = 0

foreach name code0 code15 drive0 drive15 drive8
  setplot const
  let code = codes[case]
  let drive = drives[case]
  let bit0 = code % 2
  let bit1 = floor(code / 2) % 2
  let bit2 = floor(code / 4) % 2
  let bit3 = floor(code / 8) % 2
  alter et0 gain = $&bit0
  alter et1 gain = $&bit1
  alter et2 gain = $&bit2
  alter et3 gain = $&bit3
  alter edrive gain = $&drive

  * a transient, since a failed operating point can leave the bias dead unnoticed
  tran 10n 20u
  let supply = -1
  meas tran supply avg i(vsup) from=15u to=20u
  let current = -supply * 1e6
  let const.currents[const.case] = current
  echo iq_{$name}_ua = $&current

  * gates and start-up nodes at the end of the run
  meas tran g1 find v(xdut.g1) at=20u
  meas tran g2 find v(xdut.g2) at=20u
  meas tran st_a max v(xdut.xcompa_st) from=15u to=20u
  meas tran st_b max v(xdut.xcompb_st) from=15u to=20u
  echo g1_{$name}_v = $&g1
  echo g2_{$name}_v = $&g2
  echo st_{$name}_a_v = $&st_a
  echo st_{$name}_b_v = $&st_b
  if supply = -1
    let const.failed = 1
  end
  destroy all
  let const.case = const.case + 1
end

* the idle figure takes the worst of codes 0 and 15, from the start and after the drive
setplot const
if failed = 0
  let worst = max(max(currents[0], currents[1]), max(currents[2], currents[3]))
  let worst_drive = max(max(currents[2], currents[3]), currents[4])
  echo iq_ua = $&worst
  echo iq_drive_ua = $&worst_drive
else
  echo a supply current was not measured
end
rusage everything
.endc
.end
