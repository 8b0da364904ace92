Design failures
===============

Each failure met while the first circuit was brought up, with its cause and the fix. Figures are from the
schematic at the corner named, from the runs named in each entry.

Comparator bias dead after a slow VREC ramp
-------------------------------------------

Seen at slow_cold in the bias_start testbench, before the start-up branch existed: after VREC was ramped from 0
to 1.3 V over 100 us the self-biased reference stayed at its zero-current state, and the bias ended at 4.5e-5 of
the value that a forced and released run settles to.

Cause: the self-biased loop (xmb1 to xmb4 with xrb) has a stable state with no current, and a slow supply ramp
gives no kick out of it.

Fix: a start-up branch (xms0 to xms3) pulls the PMOS mirror gate down while the NMOS bias line is low and turns
itself off once the bias runs. The ratio is 1.000 at tt, slow_cold and fast_hot afterwards
(``signoff sim signoff/notrect.toml bias_start --corner CORNER``).

Turn-off delay dropped when it was negative
-------------------------------------------

The comparator testbench first printed ``t_off_ns`` only for a positive delay. With the real body-bias selector
on the well, the gate rose about 2.2 ns before the sense voltage reached the threshold read on the slow ramp, so
the figure was left out at tt.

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
``notrect/rectifier.py``). One step costs about 0.5% of reverse charge at tt. The same margin covers part of the
threshold drift with temperature (case R1 in the design review).
