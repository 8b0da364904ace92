Design failures
===============

Each failure met while the circuit was brought up and drawn, with its cause and the fix. Figures are from the
schematic at the corner named, from the runs named in each entry, unless the entry names the macro's extraction.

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
review). On the macro's extraction a second later step was needed (see "Turn-on slowed and bouncing on the
extraction").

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

Comparator offset three times the plan's estimate
-------------------------------------------------

The first cut's comparator had a threshold sigma of 13.5 mV at code 0 and 14.1 mV at code 15 at slow_cold over 30
samples of its own testbench, against the 4 to 6 mV that the plan assumed. Its four-bit range covered about 2.2
sigma on the early side at slow_cold. A static sweep with the well held at ref, 30 samples at slow_cold, gave 11.1
and 14.3 mV. Taking the mismatch off every device but one group at a time (the kit's mismatch term is divided by
the instance's area) gave the sources in mV at codes 0 and 15: the pull-down mirror xmnm/xmno 6.4 and 6.5, xmf 4.7
and 4.4, xmd2 3.3 and 3.3, xmi1 3.0 and 2.9, the self-bias pair xmb1/xmb2 2.6 and 9.1, xmpo 1.7 and 1.8. xmd1
hardly counts, because its offset moves g1 and the current of xmf together and cancels at g1b.

Cause: small LVT devices where the offset is set, a mirror at gm/ID 13 on 0.3 um of length, and a range whose
shift at code 15 was all on one side, so that the self-bias pair's current error scaled the whole shift.

Fix, in three attempts, each measured with the same static sweep and with the half-bridge testbench
(``signoff sim signoff/notrect.toml halfbridge --corner slow_cold``):

1. Every offset device four times larger, lengths doubled on the signal path (xmi1 12/0.7, xmd2 4/0.7, xmpo
   8/0.7, mirror at 1.2 um, bias pair 4/2): sigma 4.1 and 4.7 mV, but the turn-on delay at slow_cold grew to 3.5 to
   5.8 ns, because the mirror and g2 nodes became slow.
2. Lengths back to 0.35 um on the signal path except xmd2 at 0.7 um, bias pair 8/4, xmf 24/1, mirror at 0.6 um:
   sigma 4.6 and 5.6 mV and fast, but the comparator drew 21 uA in operation against 11 uA, and the rectifier's PCE
   at slow_cold fell from 90.1 to 90.7% to 85.9 to 86.3% (three samples). xmpo at 0.35 um against xmd2 at 0.7 um
   passed far more current than their width ratio while the terminal sat above VREC.
3. xmd2 and xmpo at the same length (4/0.35 and 12/0.35), xmi1 12/0.35, mirror 1/0.6 and 3/0.6, bias pair 8/4,
   and xmf 14/0.5 to centre the range: sigma 6.1 and 7.4 mV at slow_cold, 6.1 and 7.4 at tt, 5.9 and 6.3 at
   fast_hot, 10.9 uA in operation, and PCE 90.7 to 91.0% at slow_cold over three samples. Over 30 samples the
   half-bridge testbench holds every sample at every corner (README). This is the circuit kept.

Start-up detector left on at ff, 0 C with res/cap high
------------------------------------------------------

The crossing run on the first cut (``make crossings``) showed the start-up node st resting at 0.41 V at ff, 0 C with
res/cap high, and 0.56 V once the self-bias pair was resized, while the bias ran. At that level the start-up
clamps xms3 to xms5 conduct in operation and the idle current rose to 15.5 uA.

Cause: xms2 (1/0.5) was too weak against the leak of the four series start-up devices when the bias current is low
and the PMOS are fast.

Fix: xms2 is 4/0.5. st is 0.012 V at that crossing and the idle current 11.9 uA
(``signoff sim signoff/crossings/notrect_crossings.toml idle --corner ff_cold_reshigh``).

Static thresholds that depended on the run's history
----------------------------------------------------

With the comparator testbench moved to the operating VREC and the body-bias selector on the well, the static
threshold of code 0 at slow_cold read between -55.7 and -29.7 mV depending on how the well was set before the
ramp, and the steps between codes ranged from 2.8 to 4.5 mV.

Cause: near the threshold neither selector device conducts, so the well floats and drifts during a slow ramp. In
the macro it is set to VREC in every negative half cycle.

Fix: the comparator testbench holds the well at VREC and reads static thresholds only (steps 3.59 to 3.64 mV at
slow_cold). The half-bridge testbench keeps the selector and gives the turn-off and turn-on times of every code in
the macro's own waveform.

Turn-on delay at the codes that are held
----------------------------------------

The half-bridge testbench measures the turn-on delay from the terminal rising through VREC to the switch's gate at
half swing. At code 0 it met 2.5 ns over 30 samples at every corner (2.35 ns at slow_cold) before the start-up
latch, but over the codes that the trim can hold it reaches 3.9 ns at slow_cold on the schematic (run R4). The first cut had 2.8 ns at its held code there.
The turn-on threshold equals the turn-off threshold, so a code that turns off in time at the slow sense slope of
turn-off also raises the threshold that the fast edge of turn-on must cross.

Attempts, each at slow_cold on the half-bridge testbench and compared at equal turn-off lateness:

1. Buffer input stage with a high trip point (xm2 4 um, xm1 0.42 um): 0.15 to 0.3 ns earlier. Kept.
2. Pull-down mirror ratio doubled (xmno 6/0.6): no gain at equal lateness.
3. Sense-side branch at 6 uA instead of 4 uA: 0.3 ns later.

The row ``turn_on_delay_held`` reports it as a stretch figure. VCE, which the delay costs, is met at slow_cold
(92.96 to 93.37% over three samples on the schematic).

Trim steps compressed at fast_hot
---------------------------------

After the resize the comparator testbench gives steps from 2.89 to 4.70 mV at fast_hot, a spread of 1.63 against
the 1.3 of the own row ``trim_step_spread`` (``signoff sim signoff/notrect.toml comparator --corner fast_hot``). At
tt and slow_cold the spread is 1.01.

Cause: at 70 C on the ff process xmd1 needs little gate voltage, so g1 sits close to ref, and at high codes g1b
rises within about 0.1 V of ref. xmf then leaves saturation and its current, and with it the shift of g1b, falls
at every further code.

Attempts, each with a static sweep of sense against ref with the well held at ref, nominal, at tt and fast_hot:

1. xmd1 at 0.5 um of length for more gate voltage, xmf 14/0.5: spread 2.46 at fast_hot, since the larger gate
   voltage also raised the current of xmf and the range moved up with it.
2. xmf at 1 um of length (24/1 and 28/1): spread 1.09 to 1.13, but the range moved down by 40 to 55 mV, past the
   late end that the coverage rows allow.
3. xmd1 at 0.5 um with xmf 22/1: spread 1.38, range at tt from -62 to 0 mV, about 20 mV later than the centred
   range. A version written finger by finger as drawn, with xmpo widened to centre it again, reached 1.25 to
   1.29 but then failed ``end_code_in_time`` at fast_hot in 9 of 30 samples.

4. The comparator written finger by finger as drawn, with xmno at four fingers instead of six, so that xmi1 trips
   at a higher current density: spread 1.18 at fast_hot, 1.03 at tt and 1.06 at slow_cold on the comparator
   testbench. This is the circuit kept (next entry).

The drain headroom of xmf at code 15 is the source-gate voltage of xmi1 at its trip current less the code 15
threshold, so it is set by the trip current and not by the length of xmd1. Widening xmpo instead gives the same
headroom but slows the turn-on at slow_cold, and at fast_hot one of 30 samples then glitched its gate off for
0.15 ns on the terminal's fast edge.

Drawn comparator fingers moved the trim range
---------------------------------------------

The extraction of the drawn comparator (``signoff extract signoff/notrect_macro.toml notrect_comparator``) turned
off 22 mV later at code 0 than its schematic at tt, and at fast_hot its steps fell from 3.4 mV at code 0 to
1.4 mV at code 15. With the leaves simulated from their extraction the half-bridge testbench at tt gave code 0
only 7.4 ns late, against 34 ns on the schematic. A schematic written finger by finger, each drawn finger a
repeated instance, reproduces the extraction within 0.01 mV.

Cause: the kit's models give a 1 um finger more current than its share of one wide device, because the
narrow-width terms and the bins depend on the instance's w. xmf in fourteen 1 um fingers delivered about seven
trim units more than one 14 um device. Writing nf= on the schematic does not reproduce it.

Fix: the comparator is written finger by finger as drawn and centred again on that schematic. xr1 is 86 um and
xrb 42 um, which scales the step to about 5.5 mV at tt. Because xr1 carries almost no current at code 0, this
moves the early end of the range and leaves code 0 in place, where the turn-on delay at slow_cold needs it. xmf is
six fingers of 1/1.35 um. The extraction reproduces the schematic's static thresholds within 0.01 mV at tt and
fast_hot. Over 30 samples the half-bridge testbench gives, in ns (worst sample and 3 sigma), on the schematic and
on the macro's own extraction with its fingers merged (``make extract``, then ``signoff sim signoff/notrect.toml
halfbridge --corner X --samples 30``):

=========================  ============  ============  ============  ==========================
Row                        tt            slow_cold     fast_hot      Netlist
=========================  ============  ============  ============  ==========================
turn_on_delay              1.77          2.33          1.65          schematic
code0_late                 25.5 / 22.9   20.7 / 15.2   36.7 / 32.1   schematic
end_code_in_time           11.4 / 9.9    9.8 / 9.1     8.7 / 8.2     schematic
turn_on_delay              2.30          3.35          2.27          extraction
code0_late                 25.1 / 19.2   7.2 / 1.4     29.5 / 24.0   extraction
end_code_in_time           12.6 / 10.8   9.4 / 7.8     12.1 / 10.2   extraction
=========================  ============  ============  ============  ==========================

The extraction's wiring on the comparator's signal nodes (m 17 fF, g2 15 fF, out 13 fF) slows the turn-on at
slow_cold by about 0.9 ns, past the 2.5 ns of the own row (next entries). The idle current is 15.5 uA at tt and
23.6 uA at fast_hot on the drawn macro.

Turn-on slowed and bouncing on the extraction
---------------------------------------------

On the macro's extraction (``make extract``, ``signoff sim signoff/notrect.toml halfbridge --corner slow_cold
--samples 30``) the turn-on delay at code 0 was 2.63 to 3.35 ns at slow_cold, every sample past the 2.5 ns of the
own row, against 1.77 to 2.33 ns on the schematic. In the rectifier testbench at tt and fast_hot the held codes
turned on, off and on again within 3 ns at the start of conduction, so the own row ``turn_on_once`` read 3, and
at tt VCE fell to 88.6% (``signoff sim --samples 0 signoff/notrect.toml rectifier --corner tt``).

Cause: the selected well nw is the body of xmi1 and xmd2. While the terminal is near VREC neither selector device
conducts, the terminal's edge pumps the well up to 0.34 V above VREC, and the well falls again by 0.2 V within
3 ns of the switch turning on. The body effect moved the input devices' threshold with it. The schematic's
10 fF well estimate hid this, because the extraction adds the large drain junction of MP1 that couples the
terminal into the well. The wiring on m, g2 and out (17, 15 and 13 fF) adds about 0.6 ns at slow_cold.

Fix: a capacitor of about 1.1 pF from nw to vss in each comparator, ten nfet fingers of 3.4/4 um under the
resistors, with a p-tap row that keeps the n row within 15 um of a substrate tie. An ideal 1 pF to vrec gave
1.35 to 2.17 ns. On the extraction the turn-on delay at slow_cold is then 1.35 to 2.09 ns over 30 samples,
and the held codes at tt turn on once a cycle. The cell grew from 29.85 to 34.6 um in height, and the macro to
7495 um2.

With the capacitor alone the flat top of VREC against code still put comparator A at code 10 at tt, which bounced
(two turn-ons a cycle). The held code is now stepped two codes later (``TRIM_LATER_STEPS``), which holds codes 8 to
9 there, and in run R5 each switch turns on once a cycle at tt and slow_cold. At fast_hot the held codes still
turn on two or three times a cycle, because they drift early from 27 C to 70 C (next entries).

Start-up latch released early at slow_cold on the extraction
------------------------------------------------------------

On the macro's extraction the short start-up testbench failed at slow_cold (``signoff sim signoff/notrect.toml
startup_hazard --corner slow_cold``): g1 stayed below VREC/2 for 5832 ns from 11.07 us, up to a VREC of 0.870 V,
against the 0.722 V at which a switch with its gate low passes 10 uA. It passed at tt and fast_hot, and on the
schematic at every corner.

Cause: at ss, 0 C the start-up node st reached only about 0.45 V while VREC was 0.55 V, so xms8 held ready low
only weakly, and xms9 (0.42/0.15 um, gate at vss) pulled ready up with VREC from about 0.55 V. ready released the
hold on out through xms5 while the bias was still dead, and the output fell. The extraction adds about 7 fF of
wiring from st to vss and nb, against the 9 fF of xms10 that lifts st at power-up.

Fix: xms9 is 1 um long, so that it needs more VREC before it outpulls xms8, and xms10 is 1/3 um, about 27 fF.
The short start-up testbench then finds no stretch above the hazard VREC at any corner (the longest after the
bias runs is 290 ns up to 0.529 V at slow_cold), and the full startup testbench gives t90 of 35.6 us at slow_cold
with the first comparator-driven turn-on at 10.0 us (run R5).


Operating current of the finger-by-finger comparator
----------------------------------------------------

With the comparator written finger by finger and centred again, PCE on the rectifier testbench fell from 90.6% to
about 84% at tt and from 88.4% to about 81% at fast_hot, below the stretch rows' 88% and 80% and above the
specification's 75%. The idle current rose only from 12.8 to 15.5 uA.

Cause: the narrow fingers carry more current than the wide devices they replace, and the larger step needed a
larger bias current. A transient of one comparator and buffer at slow_cold with the terminal and VREC waveforms of
the rectifier (code 6) draws 22.1 uA from ref and 10.0 uA from sense, against 10.1 and 2.7 uA for the comparator
of run R4. For both comparators that is about 60 uW of the 1 mW delivered. Most of it flows in xmi1 (twelve
1 um fingers, about 15 uA at threshold) and in the output stage while the switch conducts.

Fix: not made yet. xmi1 and the output mirror must be narrowed in fingers, and the range centred again on the
extraction. The candidate of "Held code late at 70 C on the fast process with a trim current from the units
alone" drew 10.1 + 4.5 uA and reached PCE of 87 to 90%, but was not adopted.

Held codes early at 70 C on the slow process
--------------------------------------------

``make mismatch`` on commit 15cd17b (``doc/rectifier_mismatch.rst``) trimmed 30 samples at 27 C and 4.2 V and held
the codes at ss, 70 C with 3.78 V drive. Every sample turned on two to four times a cycle, and 24 of them missed
90% VCE (85.1% worst). At fast_hot 6 of 30 samples turned on up to three times, with VCE met (94.7%).

Cause: the static threshold of the held code moves with temperature, by 1.4 to 2.0 codes early from 27 C to 70 C
and 1.4 codes late at 0 C at every process (half-bridge testbench on the finger-by-finger comparator before its
final centring, nominal, against DC thresholds at the same VREC). The shift of the turn-off delay adds 0.1 to 0.25
codes in the same direction, and the slope of sense against ref at zero current changes by under 1%, because the
switch's gate drive sits near its zero-temperature-coefficient point. Two terms carry the static shift. The
current left in xr1 at code 0 rises from 38 to 180 nA at tt, because xmf and xmd1 of different lengths change their
ratio from 1.04 to 1.12 and xmn1 (l=2) outgrows the 15 units (l=4). The unit current times xr1 also rises 7.6%,
because the unit current is PTAT over a resistor of the same type as xr1.

Attempt: mirror fingers equal to those of the devices they must track (xmd1 as xmf, xmn1 as 15 units) and xrb in
n-diffusion (res_generic_nd, whose coefficient in ngspice is 1.45e-3/K against 0.55e-3/K for res_high_po) halve
the drift, to 1.0 to 1.3 codes hot and 0.9 to 1.25 codes cold over 10 samples. At ss, 70 C, low drive 7 of 20
held codes were still early. The residual comes from the input pair's own threshold, about +0.075 mV/K. The
diffusion xrb no longer shares a corner with xr1, so the step changes with the resistor corner and code 15 at
ff fell below the code that ff, 0 C, high drive needs. This is not adopted, and the layout script draws no
diffusion resistor yet.

One more later step would cover the hot side, but the cold side is then late by the same amount: the crossing
run on the schematic (``make crossings`` on commit c5eb09d) gave 4.37% reverse charge at ff, 0 C with high drive
(5.04% with res/cap high), while ss, 70 C with low drive gave VCE 87.85% with three turn-ons a cycle. The held
code is now stepped two codes later for the bounce at turn-on (entry above), and on the macro's extraction
(commit 9af96ae, ``doc/crossings.rst``) the crossings give 2.67% and 2.43% reverse charge at ff, 0 C, high drive,
VCE 87.64% with three turn-ons at ss, 70 C, low drive, and two turn-ons at ff, 70 C with res/cap high, while
fast_hot itself turns on two or three times a cycle in run R5. The drift must be cut at its cause, and the case
stays in ``signoff/pending``.

Held code late at 70 C on the fast process with a trim current from the units alone
-------------------------------------------------------------------------------------

A further attempt on the drift of the held code (previous entry), made on a copy of the comparator and not
adopted. Static thresholds below come from a sweep of sense against ref with the well held at ref, nominal, at
the operating VREC, at 0, 27 and 70 C on each process; the other figures from the half-bridge and rectifier
testbenches on the macro's extraction (``make extract`` on the copy, ``signoff sim ... --samples 0`` or
``--samples 3``/``30`` as named).

Analysis. With the units, xmd1 and xmf alone drawing from ref (xmn1 removed), xmf carries a fixed share of the
15 unit currents and xr1 carries (k - k0) units at code k, so its gate shift follows the unit current and no
mirror of unequal lengths. The remaining static drift is then the unit current's own coefficient times (k - k0),
about 0.06 codes per code from 27 C to 70 C, plus that of the threshold with no current in xr1. Sweeping the
output ratios showed that the latter grows with that threshold, about 0.14 mV per mV, as a difference of gate
voltages at two current densities does, plus about 7 mV when xmd1 (l=1.35) and xmi1 (l=0.35) differ in length.
With xmd1, xmf and xmi1 all 1/0.35 um fingers that added part fell to about -4 mV, so the pair and the lever
can cancel at the held codes.

Candidate: xmd1 12 and xmf 6 fingers of 1/0.35 um (k0 = 10), xmn1 removed, xmno 8 fingers (xmi1 trips at a
quarter of the pull-up current), xmpo 5 fingers of 1.8/0.35 um, xr1 72 um. Static drift of the thresholds in
codes at tt, at codes 0, 3, 6, 9, 12 and 15 (positive is early):

=========  ===========================================  ===========================================
Circuit    27 to 70 C                                   27 to 0 C
=========  ===========================================  ===========================================
kept       +1.06 +1.26 +1.46 +1.65 +1.82 +1.94          -0.67 -0.80 -0.93 -1.06 -1.19 -1.31
candidate  -0.72 -0.48 -0.26 -0.06 +0.08 +0.12          +0.39 +0.24 +0.09 -0.05 -0.19 -0.31
=========  ===========================================  ===========================================

ss gave the same within 0.1 codes and ff within 0.25 codes at codes 0 to 6; at ff, 70 C the steps compress
from code 9 (-0.86, -1.59 and -2.61 codes at codes 9, 12 and 15). The comparator's operating current fell from
18.3 + 15.8 uA to 10.1 + 4.5 uA (ref + sense, one comparator and buffer at slow_cold, code 6, with the rectifier's
terminal waveform, xmpo then in 2 um fingers), and the idle current of the drawn macro to 16.4 uA at fast_hot
(23.6 uA kept). The copy was drawn (DRC and LVS clean in ``signoff/notrect_macro.toml``). Its idle testbench
first read 1.2 mA at fast_hot: its operating point had both switches of one diagonal on, carrying VREC over
1.65 kOhm backwards, which code 0 tolerates because that current times the switch's resistance stays above its
threshold. A supply ramp in place of the operating point gave 16.4 uA; the kept testbench still starts from an
operating point.

On the extraction the half-bridge testbench, nominal, shows the drift that the rectifier sees: at fast_hot every
code turns off about 6 ns later at 70 C than at 27 C (zero-lateness code 8.8 at 27 C, 10.0 at 70 C), and at
slow_cold codes 0 to 5 turn off 1.6 to 4.3 ns earlier at 0 C. With the held code stepped two codes later the
rectifier testbench, nominal, turned on once a cycle at every corner with PCE of 89.5, 90.2 and 87.3% at tt,
slow_cold and fast_hot, but its reverse charge at fast_hot was 2.94%, 14.7 to 20.3 ns late. With one later step:

1. Nominal and three samples: reverse charge 0.63% (tt), 0.22 to 0.34% (slow_cold, a turn-off only 0.1 ns
   after zero current), 1.35 to 1.98% (fast_hot), one turn-on a cycle everywhere. Over 30 samples at slow_cold
   the half-bridge testbench's turn-on delay at code 0 reached 2.503 ns (sample 25, against 2.5 ns).
2. xmpo at 1.6 um fingers to place code 0 one code later: 2.72 ns in that sample.
3. xmd1 13 and xmf 5 fingers (k0 = 10.8) instead: turn-on delay 1.51 to 2.31 ns, code0_late at least 7.5 ns
   and end_code_in_time at least 8.1 ns over 30 samples at slow_cold, but reverse charge at fast_hot 1.61 to
   2.25% over three samples (2.17% nominal), held codes 15 ns late at 70 C.

Cause of what is left: about 4 mV of the 6 mV that the held code moves late at ff, 70 C is static (the
compression and the lever at the held codes 7 to 8). The rest is taken to be the turn-off delay, which was not
measured apart; the output stage now carries 21 uA at threshold instead of 80 uA. The trim at 27 C cannot see it, and at slow_cold
the same held code turns off almost at zero current, so one more or one less later step moves the miss from one
corner to the other.

Not adopted: the specification's reverse charge fails at fast_hot, which the kept circuit meets. The next step is
an output stage that keeps its turn-off delay over temperature at the lower current (the pull-up and the
pull-down mirror scaled together, which keeps the threshold), then the lever placed again at the held codes.

Switch held low above the hazard VREC during start-up
-----------------------------------------------------

With the gate-low check of design review R8 the startup testbench failed at every corner on the first cut. Its
switches stayed below VREC/2 for 241 to 248 ns, just over half a period, just above the VREC at which a switch
with its gate low passes 10 uA (0.590 V at tt, 0.721 V at slow_cold, 0.406 V at fast_hot), for example g2 for
248 ns from 9.33 us up to 0.649 V at tt (``signoff sim signoff/notrect.toml startup_hazard --corner tt``).

Cause: while the bias was dead the comparator output rested near vss, because the start-up node reached only 0.15
to 0.36 V against the leak of the four long series devices, so the clamps barely conducted. Once the bias ran, the
buffer's regular-threshold devices at 0.5 to 0.7 V turned the gate 35 to 144 ns after the comparator, so the first
comparator-driven pulses outlasted the conduction. A hold that keeps the switch off longer stalls passive start-up
instead, at 0.63 V at slow_cold, because the input device then draws 50 to 500 uA from a terminal that rises 1 V
above VREC.

Attempts, each with the short start-up testbench at the three corners:

1. A latch with the pull-down mirror cleared from an inverter on the well: the hold worked, but 300 to 370 ns
   stretches followed its release at 0.55 V at tt.
2. A passive hold released near the settled bias: start-up stalled at 0.63 V at slow_cold before the release.
3. The old detector with a stronger kick and new clamps: st reached 0.08 to 0.38 V, and an 827 ns stretch at
   0.597 V remained at tt.
4. A latch of st and ready that powers up holding, kicks pb, clears m and holds out at ref through xms5, and lets
   go when nb carries half the current that pb draws (xms0 to xms11), with low-threshold helpers in the buffer
   (xm1b, xm4b): the short and full startup testbenches pass at every corner (t90 30.4, 37.6 and 27.1 us, the
   longest stretch above the hazard VREC 201 to 213 ns). This is the circuit kept.

Its cost is in the buffer's xm1b, which lowers the first stage's trip point by 100 mV at slow_cold: the turn-on
delay at code 0 rose from 2.44 to 2.54 ns at slow_cold, 2 of 30 samples past the 2.5 ns of the own row, which
stands in ``signoff/pending``. A helper inverter of its own instead of xm1b and xm4b gave 2.50 ns, 1 of 30 over,
on the schematic, and is not drawn. The planted fault ``startup_clamps_removed`` removes the kick xms3 and the
clamps xms4 and xms5, because either alone covers for the other.

Armed state lost to chatter at the end of conduction
----------------------------------------------------

On the first blanking comparator the half-bridge testbench at tt on the schematic gave codes 6 and up a last
turn-off about 41 ns after zero current (``signoff sim build/design/sch.toml halfbridge --corner tt``, a design copy
of the configuration on the schematic). Code 6 opened 2.5 ns early, closed again, opened at zero current, closed
again and then stayed on until 248 ns.

Cause: each reclosure during the hold only charged arm at the bias current, so the open spells of the chatter
around zero current added up past the hold. The legs disarmed, and the last closure started a whole blanking time.

Fix: a series pair of PMOS (xmt10, xmt11) pulls arm to ref while the legs are armed and the switch is closed, so
every reclosure within the hold restores the armed state. The same run then gave codes 5 to 7 a last turn-off
1.3 to 1.8 ns before zero current, as the chatter of an early code ends, and codes 0 to 4 17 to 2.4 ns late.

Hold started before the switch opened
-------------------------------------

The comparator testbench gave thresholds that were not monotonic in code at fast_hot, on the schematic and on the
extraction (code 6 below code 5, code 12 below code 11; ``signoff sim signoff/notrect.toml comparator --corner
fast_hot``). On the slow ramp the gate rose, fell 1 ns later and chattered.

Cause: the inverter that starts the hold (xmta, xmtb) tripped below the buffer. On a slow ramp the hold ran out
and the legs disarmed while out was still below the buffer's trip point, so the threshold fell to V_on and the
switch never opened on the first approach.

Fix: xmta is 3 um wide, which puts its trip point above the buffer's. The thresholds are monotonic at every corner
(step spread 1.27 at fast_hot on the extraction).

Legs disarmed while an early code's terminal stayed high
--------------------------------------------------------

In run S1 code 13 turned off 20 to 51 ns past the 2% lateness in 7 of 30 samples at tt and at every corner, and
the hold read 9.33 ns at slow_cold against 3.82 ns at fast_cold, past the 8 ns of ``arming_hold``.

Cause: an early code chatters at the end of conduction. Its last open spell comes when the current is small and
the terminal rises slowly, so it outlasted the timed hold. The legs disarmed with the terminal still above V_on,
and the switch closed again for a whole blanking time. A hold set by the bias alone also spread by 2.4 times over
the corners.

Fix: the legs disarm only once the terminal has fallen below about half of ref. An inverter on sense (xmte,
xmtf) gates xmt12 in series with xmt3. After an early turn-off the terminal stays near ref, so arm keeps its
charge and the switch closes again only at the armed threshold. xmt13 holds arm low while the legs are disarmed
and the switch is open. Without it arm floated once the terminal rose past the inverter, and leakage armed the
legs during the comparator testbench's slow ramp (V_on read -23 mV instead of -65 mV at tt on the schematic).
The timed part of the hold is now short: the capacitors on arm are 0.5 x 0.5 um, xmt6 is 0.84 x 0.5 um and xmt9
has two fingers. The inverter trips at 91 to 96% of half ref, so the terminal's own fall adds a part that does
not spread with the corner. The comparator testbench lets the terminal fall at 50 mV/ns after each turn-off,
times the hold from its crossing of half of ref, and takes 0.5 ns steps in the runs of codes 0 and 15.

On the extraction (``signoff sim signoff/notrect.toml comparator --corner X``) the hold is 4.68 ns at tt, 7.18 ns
at slow_cold, 5.63 ns at slow_hot, 4.12 ns at fast_cold and 3.73 ns at fast_hot, and the blanking time 58.5 to
84.2 ns. V_on and V_off of codes 0 and 15 moved by at most 0.2 mV. Over 30 samples (``signoff sim
signoff/notrect.toml halfbridge --corner X --samples 30``) code 13 turns off in time at all five corners, with
``end_code_in_time`` at least 6.35 ns (3 sigma 3.65 ns at slow_cold). The idle testbench draws 20.0 uA at
fast_hot with both gates at VREC (``signoff sim signoff/notrect.toml idle --corner fast_hot``), and the rectifier
testbench at tt, nominal, holds codes 4/4 with one turn-on a cycle, PCE 88.75% and VCE 94.42% (``signoff sim
signoff/notrect.toml rectifier --corner tt --samples 0``).

Still open: the last turn-off of code 13 is the end of its chatter, whose period is a few ns, so it moves from
the trim condition to the corner by up to 8.2 ns late and 7.8 ns early at slow_cold. ``turn_off_move_late`` misses
in 9 to 19 and ``turn_off_move_early`` in 7 to 14 of 30 samples at fast_cold, fast_hot, slow_cold and slow_hot.
The previous drawn comparator gave 62.6 ns late in 20 samples and 59.7 ns early in 15 at fast_cold on the same
testbench, against 5.40 ns in 16 and 4.74 ns in 7 now. Code 0 moves by up to 2.29 ns late at fast_cold, as before
(2.23 ns). ``turn_on_delay`` reads up to 2.94 ns at slow_cold (2.62 ns in run S1), while the comparator
testbench's turn-on delay at slow_cold is 3.08 ns before the change and 3.09 ns after, both at 0.5 ns steps, so
the rise is not explained yet.

Supply current ringing after the drive stops
--------------------------------------------

The idle testbench with the burst at code 15 ran for over nine minutes at fast_hot and read a supply current that
changed sign from one time point to the next, between +273 and -312 uA.

Cause: trapezoidal integration rings undamped on the buffers' nodes once the drive stops at an early code. Nothing
in the circuit oscillates: with gear integration the same run settles at 20.1 uA and both gates rest at VREC.

Fix: the idle testbench sets ``method=gear``.

Blanking time on the extraction
-------------------------------

The first drawn version of the blanking delay gave 121.8 ns at tt on the extraction against 77.4 ns on the
schematic, past the 120 ns of the own row, because the wiring of arm nearly doubled its capacitance.

Fix: the gate capacitors on arm are 0.9 x 0.9 um instead of 1.4 x 1.4 um. The extraction gives 80 ns at tt, 99.6 ns
at slow_cold and 68 ns at fast_hot.

Code 0 between the idle hazard and the late margin
--------------------------------------------------

A switch left on backwards after the drive stops gives its comparator -I R, about -44 mV at tt, -61 mV at
slow_cold and -42 mV at fast_hot with the contacts of design review D5 (a DC run of the switch, the 1.65 kOhm
source and MN2 at the corner's VREC). Code 0 must lie above that for the armed threshold to open the switch (E7),
and low enough to turn off after zero current at 3 sigma (``code0_late_3sigma``). Code 0 of the first blanking
comparator lay at -37 mV at tt and -58 mV at fast_hot.

Cause: code 0 spread by 32 mV from ss to ff at equal temperature, because the pair's own threshold (xmi1 at
0.35 um against xmd1 at 0.7 um) moved with the process, and the step is larger at ff.

Fix: xmd1, xmf and xmi1 at one length (0.7 um) cut the spread from ss to ff to about 22 mV, and xmf at 6 of 19
shares puts code 0 at -14 mV at slow_cold, -25 mV at tt and -36 mV at fast_hot (schematic, comparator testbench).
The margin left at fast_hot is about 6 mV, and at slow_cold ``code0_late`` holds over 30 samples on the schematic
with its 3 sigma bound near zero (``signoff sim build/design/sch2.toml halfbridge --corner slow_cold --samples
30``, before xr1 was lengthened from 72 to 76 um for that bound).

Simulation time of the gated legs
---------------------------------

A trim evaluation of the blanking comparator on the schematic took 50.6 s against 24.4 s for the single-threshold
comparator (30 cycles, tt, one process alone). Most of the difference is the 22 unit legs of each comparator.

Fix: ``layout/fingers.py`` writes the parallel units of each trim bit as one leg with ``m`` and ``mult``, as it
does for parallel fingers, which took the evaluation to about 32 s. The rest is the blanking delay and the gating
logic.

Trim held an early code on a flat top
-------------------------------------

In run S1 the rectifier testbench at tt, sample 3, held code 9 on comparator A. That switch turned on three times a
cycle and VCE read 90.81% at the testbench's 1 ns steps, which under-resolve the terminal spike of a code that
chatters. An early held code can fail VCE: at ss, 0 C, res/cap low codes 8/4 read 84.99% (entry "Early held code
at ss, 0 C with res/cap low", run T2). The other eight samples and every nominal corner held codes 2 to 4 with one
turn-on a cycle.

Cause: with the armed turn-off an early code chatters only until the current reaches zero, because a switch that
closes again within the hold is restored at the armed threshold, and then stays open. It costs little VREC, so
the mean VREC no longer falls clearly past the best code. Comparator A of that sample read 1624.66 mV at code 5,
1621.66 mV at code 9, 1625.15 mV at code 10 and 1624.53 mV at code 11, and the search kept code 10.

Fix: the search's 1 mV window, in the entry "Early held code at ss, 0 C with res/cap low". Of the readings above,
code 5 then lies within the window of the best one, so the search keeps code 5 or a lower code (a later
turn-off).

Idle testbench past its time-out
--------------------------------

The CI run of the blanking comparator failed on notrect_macro.toml, because the idle testbench at fast_hot had not
finished after 30 minutes on the extraction with every finger on its own. In notrect.toml the same deck took 748 s
at fast_cold.

Cause: the deck ran five macros in one transient. They share every time step, so the chatter of the burst at code
15 set the step of all five. Run one at a time at fast_cold, the five cases took 2.9, 3.0, 11.6, 35.4 and 13.7 s.

Fix: the deck runs one macro through the five cases in turn from its control section, with the codes and the drive
switched by controlled sources. It reads the same currents (15.617 uA at fast_cold) in 84 s, and 4.4 minutes at
fast_hot on the extraction with single fingers (``signoff sim signoff/notrect.toml idle --corner fast_cold`` and
``signoff sim signoff/notrect_macro.toml idle --corner fast_hot``).

CPU time over the budget
------------------------

The whole sign-off spent 315 CPU-minutes in run S1 against the 170 that a 2-core machine can spend in CI. The
rectifier and startup testbenches hold 200 of them, and in both the trim's 10 to 13 evaluations of 30 cycles take
about three quarters of a run. A trim evaluation takes 26 s at tt (its deck from the rectifier testbench at codes
0/0, run by ngspice alone on build/simulated/notrect.spice, as are the figures of attempt 4), of which about two thirds is the evaluation of
the 207 transistors, each with the kit's body-resistance network, at about 490 time points a cycle that the 1 ns
step limit sets.

Attempts, each on figures that must not move:

1. Settled runs precharged at 0.385 vpk: 80 instead of 130 cycles at tt, figures unchanged (README, CPU time).
2. The parallel units of each trim bit merged in the simulated netlist: a trim evaluation 50.6 s to about 32 s, and
   the same figures within 0.005 PCE points at slow_hot (README, Layout).
3. The idle testbench runs its five cases one after another: 748 s to 84 s at fast_cold, same figures.
4. A step limit of 2 ns instead of 1 ns: a trim evaluation 26.2 s to 18.9 s, but the readings moved by 0.3 to 0.7
   mV at codes 0 to 5 and by 2.7 to 4.7 mV at codes 10 and 15, against the trim's 0.3 mV window. Not kept.
   KLU as the linear solver saved 7% and moved a reading by 0.1 mV; device bypass saved 14% and moved it by up to
   2.4 mV. Neither was kept.

The rest is set by the plan's procedures: the trim window of 30 cycles, a trim in every rectifier and startup run,
and 155 half-bridge runs. The item stands in ``signoff/pending`` (``cpu_budget``).

Held turn-off read 226 ns late at fast_hot
------------------------------------------

After the terminal-qualified disarm, the rectifier testbench at fast_hot, nominal, gave a held turn-off up to 226
ns late (``held_in_time_ns`` -211 ns) with one turn-on a cycle and 0.70% reverse charge, while its waveforms showed
every turn-off 7.0 to 7.7 ns after zero current (``python notrect/mismatch.py``, its run at fast_hot).

Cause: the measurement. When one switch opens 7 ns late, its reverse current of about 0.24 mA, more than a tenth of
the peak, rang through zero about 40 ns before the other switch closed. That zero was taken for the end of the
other switch's conduction, and its real turn-off 226 ns later was matched to it.

Fix: a zero of the current ends a conduction only if the switch turned on within half a period before it. The
same waveforms then give 7.0 to 7.7 ns (``tests/test_measure.py`` has the case).

Turn-on delay at the slow corners on the extraction
---------------------------------------------------

The half-bridge testbench gives a turn-on delay of up to 2.94 ns at slow_cold and 2.81 ns at slow_hot over 30
samples in run S3, against the 2.5 ns of ``turn_on_delay`` and the plan's 1.7 ns. The comparator testbench reads
0.61 ns at slow_cold on the schematic and 2.29 ns on the leaf's extraction at its old 2 ns steps.

Cause, from the comparator testbench at slow_cold, code 0 alone, on the leaf extraction of the comparator before the
terminal-qualified disarm, with the extracted capacitors of some nets of the comparator taken out (ngspice runs of
that deck outside signoff, 0.05 ns steps for the stage timing): every capacitor out gives 0.68 ns against 2.35 ns.
Taking out those on out alone gives 2.05 ns, on m alone 2.33 ns, and on both 0.65 ns, while those on g1, g1b, g2,
sense, nw, the bias lines, the legs and the blanking delay each move it by less than 0.05 ns. The wiring of m
(18 fF, from xmi1 to the mirror) and of out (23.5 fF, across the leaf to the hold inverter and the pin) together
set the delay, and the slow stage is out falling: 2.4 ns from the terminal's crossing of V_on to out at half swing,
against 0.5 ns from there to the gate.

Fix: not made. The next attempt is a layout one: the mirror beside xmi1's drains, and the hold inverter xmta/xmtb
beside the output stage so that out stays short and outb carries the long route. A deeper V_on (more units steered
by the armed state alone) would also cut the delay, by about 0.2 ns for each 10 mV at slow_cold, where the terminal
rises at about 50 mV/ns.

Extra turn-ons over mismatch at ss, 70 C, low drive
---------------------------------------------------

In run S5 (``make mismatch``) 10 of 30 samples at ss, 70 C, 3.78 V with res/cap high turned a switch on two or
three times a cycle, and sample 20 (codes 0/7, three turn-ons) reached 89.52% VCE against 90%. Their held
turn-offs lay 0.9 to 6.2 ns late on average. At fast_hot every sample turned on once.

Cause: the trim, as in the entry "Early held code at ss, 0 C with res/cap low". Sample 20's comparator B read
within 0.8 mV over the codes read from 3 to 10 (run T6), and the former 0.3 mV window kept code 8 on that flat
top, an early code that chatters, although the switch's turn-off lay late on average.

Fix: the trim's 1 mV window. Run T8 (``python3 notrect/mismatch.py --corners ss_hot_low``, the same 30 samples):
every sample holds codes 0 to 6 with one turn-on a cycle, VCE 92.74 to 92.84% and the held turn-off 2.1 to 8.9 ns
late; sample 20 holds 0/2.


Early held code at ss, 0 C with res/cap low
-------------------------------------------

At ss, 0 C, 3.78 V with res/cap low (the crossing ss_cold_reslow) the trim readings of comparator A lie within 0.6
mV from code 4 to code 11, and codes 7 and 8 turn switch A off before its current ends (code 5 turns it on once a
cycle). The search kept the lowest code within 0.3 mV of the best reading. In run T1 (``signoff sim
signoff/notrect_crossing.toml rectifier``, 0.5 ns steps, the former search) it kept 4/4 and held 3/3, with VCE
93.57% and one turn-on a cycle, but a reading of code 5 lower by 0.13 mV would have made it keep code 8 and hold 7.
Over the readings of every code of comparator A (run T2) with a scatter of up to 0.3 mV added to each (40 draws in
``tests/test_trim.py``), it keeps an early code (6 to 10) in 12 of the 40.

The codes that an early reading leads to fail VCE. Run T2 is the rectifier testbench's own trim readings and
settled runs at fixed codes at that crossing (0 C, 3.78 V, 0.5 ns steps unless named), run outside signoff with
signoff's ngspice settings:

=========== ===================== ======== ======== ===================
Codes A/B   Turn-ons of A a cycle VCE (%)  PCE (%)  Reverse charge (%)
=========== ===================== ======== ======== ===================
8/4         3                     84.99    88.26    0.22
7/3         2                     86.09    88.12    0.34
5/4         1                     93.61    88.21    0.21
=========== ===================== ======== ======== ===================

Cause: an early code opens the switch with current still flowing forward. The terminal then rises above VREC until
the comparator closes the switch again, and that spike sets the peak differential voltage. PCE hardly moves, so
the mean VREC does not show it, while a late code costs reverse charge that VREC does show. At the 1 ns steps of
notrect.toml the differences between the readings of codes 3 to 10 move by up to 0.46 mV against those at 0.5 ns,
more than the former window, and the spike is under-resolved: VCE at 8/4 reads 89.19% at 1 ns, 84.99% at 0.5 ns and
81.63% at 0.25 ns (run T2).

Fix (attempt 1): the search keeps the latest code whose reading lies within 1 mV of the best one, about twice the
scatter of the flat top and above the step's effect on the readings, and walks down to that late edge before it
reads beside the best (``notrect/trim.py``). A late code within the window costs at most 1 mV of VREC. Over the same
40 draws the search keeps code 3 or 4. In run T3 (as T1, with this search) the crossing holds codes 2/2 with one
turn-on a cycle, VCE 93.54%, PCE 87.78%, reverse charge 0.82% and the held turn-off 8.6 ns late, 6.7 ns inside the
2% lateness; a settled run at 2/2 with 0.25 ns steps reads VCE 93.54% (run T2). The crossing is a row of
``signoff/notrect_crossing.toml`` in CI. At ss, 70 C, low drive, sample 20, which held 0/7 with three turn-ons and
89.52% VCE in run S5, now holds 0/2 with one turn-on a cycle, VCE 92.82% and PCE 88.01% (run T6, the rectifier
testbench on that sample alone at 1 ns, outside signoff with signoff's ngspice settings); its comparator B read
within 0.8 mV from code 3 to code 10.
