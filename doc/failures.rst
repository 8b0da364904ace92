Design failures
===============

Each failure met while the first circuit was brought up, with its cause and the fix. Figures are from the
schematic at the corner named, from the runs named in each entry.

Comparator bias dead after a slow VREC ramp
-------------------------------------------

Seen in a standalone ngspice run of the bias_start testbench at slow_cold with the start-up branch taken out:
after VREC was ramped from 0 to 1.3 V over 100 us the self-biased reference stayed at its zero-current state, and
the bias ended at 4.5e-5 of the value that a forced and released run settles to.

Cause: the self-biased loop (xmb1 to xmb4 with xrb) has a stable state with no current, and a slow supply ramp
gives no kick out of it.

Fix: a start-up branch (xms0 to xms3, later with xms4 to xms7) pulls the PMOS mirror gate down while the NMOS
bias line is low and turns itself off once the bias runs. The ratio is 1.00 at tt, slow_cold and fast_hot in
run R2 (README).

Turn-off delay dropped when it was negative
-------------------------------------------

The comparator testbench first printed ``t_off_ns`` only for a positive delay. With the real body-bias selector
on the well, the gate rose about 2.2 ns before the sense voltage reached the threshold read on the slow ramp, so
the figure was left out at tt (``signoff sim signoff/notrect.toml comparator --corner tt``).

Cause: the well is coupled up by the terminal edge and the dynamic turn-off point differs from the static one.
A negative delay is a real result and not a failed measurement.

Fix: the testbench rejects only a measurement that did not run and prints negative delays.

Trimmed code turning off early
------------------------------

In the first rectifier run at tt with three mismatch samples (``signoff sim signoff/notrect.toml rectifier
--corner tt``), sample 3 was trimmed to code 7 on comparator A. Its switch turned off 1.0 ns before zero current
and turned on twice in one cycle, while VCE still read 94.7%.

Cause: VREC against code is flat at its top, and the highest reading fell on a code that turns off slightly
early. Code 6 read 0.33 mV below it, just outside the 0.3 mV window that keeps the later code.

Fix: the held code is stepped one code later after the search (``TRIM_LATER_STEPS`` in
``notrect/rectifier.py``). In the same testbench at tt, run again, the nominal part moved from code 6 to code 5
and its reverse charge from 0.18% to 0.47%, and every sample turned off 3.2 ns or more after zero current with
one turn-on a cycle. The same margin covers part of the threshold drift with temperature (case R1 in the design
review).

Switch gate held low while the comparator bias was dead
-------------------------------------------------------

The first startup testbench run at tt (``signoff sim signoff/notrect.toml startup --corner tt``) passed its row (t90 of 36 us), but the gate waveforms showed G1 below VREC/2 for
9.9 us without a break, from VREC of 0.54 V to 0.9 V. In that time MP1 conducted from VREC back into a low terminal
on every cycle, which is the start-up hazard of DR1. The first-turn-on detector had also taken the start of that
stretch for an active turn-on.

Cause: the self-biased reference started only near 0.9 V at tt, because its start-up pull-up was two long
regular-threshold PMOS that pass almost nothing below about 0.8 V. With the bias dead, the sense-side input device
charged the pull-down mirror whenever the terminal rose, and nothing pulled the output up again.

Fix: the start-up pull-up is four long LVT PMOS in series, so the loop starts near 0.5 V, and the start-up node
now also clamps the pull-down mirror and turns the pull-up on while the bias is dead (xms4, xms5). The first
comparator-driven turn-on then comes at a VREC of 0.61 V at tt and 0.72 V at slow_cold (run R2 in the README).
The long series stack keeps the leak into xms2 small. The idle testbench gives 14.0 uA at tt and 21.5 uA at
fast_hot, against 13.9 and 21.2 uA before, where two LVT devices in series gave 28 uA at fast_hot. The detector now counts only gate pulses shorter than half a period.

Code 0 not late at slow_cold
----------------------------

In run R1 (``make check`` in a clean clone of commit 0851d49), with the real body-bias selector on the well, the
comparator testbench gave code 0 a static threshold of +4.2 mV at slow_cold (-18.9 mV at tt, -35.6 mV at fast_hot), where the design target is about -15 mV at every
corner (DR3). With an ideal max() on the well it read -14.2 mV. Near the threshold neither selector device conducts, so
the well floats and the input devices see a different body voltage.

Cause: the code 0 offset came from a balance of xmf against the 15 leg units at code 0 that left almost no current
in xr1, so the floating well alone could move code 0 past zero.

Fix: xmf was narrowed from 1.6 to 1.15 um, so it supplies about 0.6 uA less than the 15 legs draw and xr1 carries
that current the other way at code 0. Code 0 now reads -36.9 mV at tt, -11.2 mV at slow_cold and -53.3 mV at
fast_hot, and code 15 +37, +40 and +26 mV (run R2 in the README). The comparator's own row ``code0_late`` holds
code 0 below zero at every corner. The turn-on delay at slow_cold fell from 2.42 to 1.87 ns with it. At fast_hot
the nominal part and its samples were held at codes 6 to 9, so six or more codes, about 30 mV, remain above them.
