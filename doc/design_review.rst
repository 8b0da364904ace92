Design review
=============

The plan was reviewed before any circuit was drawn, by readings that each hunted one kind of failure, and was
changed where a failing case was shown. A second reading of the plan and the specification found four more cases
(R1 to R4), which were taken into the first circuit. The first cut was then reviewed as netlists, testbenches
and waveforms (R5 to R9), and the plan of work for the drawn macro once more (P1 to P6). The drawn macro was
reviewed as netlists, layout and waveforms (D1 to D7), and the change of the comparator that answered it once more
(E1 to E7). This table keeps each case, what was done about it, and the
test or run that covers it. Where the covering part is not built yet, the row says which part brings it, and the
case stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 8 36 30 20

   * - Case
     - Severity
     - Failing case
     - Fix, or reason for none
     - Covered by
   * - DR1
     - high
     - Start-up stalls at the passive plateau (about 1.05 V at slow_cold) when the comparators cannot resolve
       there, and a t90 taken against the same run's final value still passes.
     - t90 is taken against the settled VREC of a precharged run at the same corner and codes. The startup bench
       exits non-zero unless a comparator-driven turn-on comes before t90, and prints the plateau. The comparator
       resolves below the plateau and its buffer holds the gate at VREC until then.
     - startup row at every corner, with ``first_active_turn_on_us`` and ``passive_plateau_v``
   * - DR2
     - high
     - An early turn-off leaves current flowing, the terminal jumps by 90 to 190 mV and the switch closes again,
       while VREC differs by under 2 mV between such codes.
     - The trim keeps the latest code within 1 mV of the best reading, the late edge of a flat top, since early
       codes cost little VREC. The rectifier bench counts turn-ons per cycle and prints the turn-off time against
       zero current.
     - vce row with held codes; ``tests/test_trim.py`` flat-top cases; own row ``turn_on_once``; vce and
       turn-on rows at ss, 0 C, res/cap low in ``signoff/notrect_crossing.toml``
   * - DR3
     - medium
     - Legs only move the turn-off earlier, so a sample whose offset is already early cannot be corrected.
     - Code 0 turns off late at every corner and for every sample (R5).
     - own row ``code0_late`` on the half-bridge testbench over 30 samples at every corner; pce and
       reverse_charge rows over three samples
   * - DR4
     - medium
     - Binary legs acting on a weak-inversion input compress at high codes.
     - Steps near 4 mV, each within 30% of the others, by the design of the legs.
     - own row ``trim_step_spread`` on the comparator testbench, largest over smallest step at most 1.3
   * - DR5
     - medium
     - A 2 mV settling rule leaves enough stored-energy change to move PCE by 0.5 points.
     - Settle to 0.2 mV between half-windows, count the change of stored energy, precharge from 0.39 vpk.
     - ``tests/test_measure.py`` settling and output-power cases
   * - DR6
     - high
     - Trim evaluations that carry the previous state, and an unplanned model search, overrun the CPU budget.
     - Every evaluation restarts from one precharged state over a fixed window; CPU minutes are recorded.
     - CPU minutes of each bench in the README
   * - DR7
     - medium
     - Capacitance-only extraction drops the metal resistance of the conduction paths.
     - A 3 Ohm budget for each conduction path, carried in ``notrect_routes``.
     - ron_total and vce rows with the route file; the drawn resistance of each path in ``doc/routes.rst``,
       which raised the resistors of ``notrect_routes`` to 2.6 to 4.7 Ohm a pin
   * - DR8
     - medium
     - One comparator instance in the model's trim search gives A and B the same mismatch.
     - Two comparator instances are characterised for each sample.
     - pending with the model
   * - DR9
     - low
     - The VREC and PCE targets contradicted each other.
     - Targets restated as 1.66, 1.48 and 1.83 V.
     - rectifier bench VREC at each corner
   * - DR10
     - low
     - The idle current included the 2.4 kOhm load.
     - RL and the 10 nF are removed in the idle bench.
     - iq row
   * - DR11
     - low
     - Comparator pins named inp and inn invite a comparator that shorts VREC to a low terminal.
     - Pins are sense and ref, and out falls while sense is above ref.
     - comparator bench edges
   * - R1
     - medium
     - Held codes can turn off early when hot. The legs set a threshold that scales with absolute temperature
       while the offset they cancel does not, so a high code trimmed at 27 C moves about 5 mV earlier at 70 C,
       more than one step, and three random samples rarely reach such codes.
     - The held code is stepped two codes later after the search, about 11 mV. A single comparator cannot be
       placed at its 3-sigma edge (see R5), so the rectifier testbench runs over 30 samples at fast_hot and at
       ss, 70 C with low drive instead, outside CI.
     - own rows ``turn_on_once`` and ``turn_on_every_cycle`` at every corner; ``make mismatch``
       (``doc/rectifier_mismatch.rst``)
   * - R2
     - medium
     - An idle current measured at code 0 alone hides the leg current of a part trimmed to high codes.
     - The idle bench measures both comparators at code 0 and at code 15 and takes the larger.
     - iq row, with ``iq_code0_ua`` and ``iq_code15_ua`` printed
   * - R3
     - medium
     - Rows run on extracted leaves lose the capacitance between the leaves, so the rectifier rows could pass as
       extracted without the whole macro being extracted.
     - Every testbench that instantiates the macro (idle, halfbridge, rectifier, startup) runs on the macro's own
       extraction, made by ``make extract`` and given as the cell ``notrect``. The other testbenches run on the
       leaves' extractions.
     - README, Layout
   * - R4
     - medium
     - A bias start-up ratio taken from the same transient reads 1.0 when the self-bias rests at zero current.
     - The settled value comes from a separate run forced into conduction and released, and the bench fails
       when that current is below its stated minimum.
     - comparator_start row
   * - R5
     - high
     - The comparator's offset was about three times the plan's estimate (13.5 mV sigma at code 0 at
       slow_cold), so the four-bit range covered about 2.2 sigma, and 2 of 32 comparators in 16 rectifier
       samples were held at the top of the range.
     - More area where the offset is set (self-bias pair 8/4, xmf 14/0.5, xmi1 12/0.35, xmd2 4/0.35, xmpo
       12/0.35, mirror at 0.6 um) and the range centred by xmf. Static sigma at codes 0 and 15: 6.1 and 7.4 mV at
       slow_cold and tt, 5.9 and 6.3 mV at fast_hot. The half-bridge testbench gives, for each sample, the
       turn-off of code 0 against zero current and that of code 12 (code 15 less the two later steps, less one code
       for a flat-top reading) against the 2% reverse-charge lateness, at 27 C and 4.2 V and at the corner. The
       static ``code0_late`` row on the comparator testbench is replaced by this turn-off, which includes the
       comparator's delay.
     - own rows ``code0_late``, ``end_code_in_time``, their ``_3sigma`` rows and ``turn_on_delay`` over 30
       samples at every corner in CI; ``make mismatch`` outside CI
   * - R6
     - checked
     - The start-up detector stack can tip against xms2 at ff, 0 C with res/cap high and leave the start-up
       clamps on in operation.
     - It did: st rested at 0.41 V on the first cut and 0.56 V after the resize. xms2 is 4/0.5, and st is
       0.012 V there. The idle testbench prints st of both comparators.
     - ``make crossings`` (``doc/crossings.rst``), idle testbench ``st_code0_a_v`` to ``st_code15_b_v``
   * - R7
     - medium
     - The comparator testbench drove 70 fF at the corner's vdd with a 3 mV/ns turn-off slope, and gave delays
       at code 0 only.
     - The half-bridge testbench runs the macro itself at the operating VREC from the 1.65 kOhm source, with a
       new code on each comparator every cycle, and gives the turn-off and turn-on of every code. The comparator
       testbench keeps the static thresholds at the operating VREC, with the bridge's switch as the buffer's
       load.
     - ``doc/turn_off_prediction.rst``, the half-bridge lateness of the held codes against the rectifier's
   * - R8
     - high
     - The startup testbench skipped gate-low stretches longer than half a period, so reverse conduction
       through a switch held low, which the terminal current does not show, passed the row.
     - The startup testbench fails when a gate stays below VREC/2 for longer than half a period at a VREC above
       the one at which the switch with its gate low passes 10 uA, from a DC run of the bridge in the same run.
       A short form at fixed codes (``startup_hazard``) is the command of the planted fault.
     - startup row at every corner; fault ``startup_clamps_removed``
   * - R9
     - low
     - The body-bias selector had no vss pin, so its extraction tied the substrate to a made-up ground.
     - It has a vss pin and a p-tap. The well's capacitance to the substrate now comes from the extraction.
     - LVS of the drawn macro in ``signoff/notrect_macro.toml``
   * - P1
     - high
     - Once a leaf is simulated from its layout, a fault that patches only its schematic changes nothing that
       is simulated.
     - Both circuit faults carry the same slip into ``layout/notrect.py``, and their build redraws the GDS and,
       for the start-up fault, extracts the macro again. The layout fault patches ``layout/notrect.py`` alone
       and is caught by LVS.
     - faults check of both configurations
   * - P2
     - high
     - A coverage row on code 15 misses the code that is actually held, one code later.
     - The late-side row takes code 12: code 15 less the two later steps, less one code for a flat-top reading.
     - ``end_code_in_time``
   * - P3
     - medium-high
     - An extracted macro costs about 1.7 times the schematic's CPU time.
     - The extraction holds one device per finger (378 transistors in the macro). On an earlier layout, with 364
       transistors against 154 in its schematic, it cost 2.4 times the schematic's CPU time on the rectifier
       testbench. Parallel fingers are merged before simulation
       (``layout/fingers.py``), which brings it to about the schematic's cost. The comparison run and the CPU
       time of every testbench are in the README.
     - README CPU table
   * - P4
     - medium
     - Thirty samples that must each hold show about two sigma.
     - Each coverage row has a ``_3sigma`` companion on the same figure.
     - ``code0_late_3sigma``, ``end_code_in_time_3sigma``
   * - P5
     - medium
     - mismatch_factor cannot place one comparator at its 3-sigma edge.
     - Rectifier runs over 30 samples at fast_hot and at ss, 70 C, low drive, outside CI.
     - ``make mismatch``
   * - P6
     - high
     - Found on the extraction: the selected well of each switch floats while its terminal is near VREC, and the
       terminal's edge pumps it by up to 0.3 V. It is the body of the comparator's input devices, so their
       threshold moved during turn-on. The turn-on at slow_cold took 2.6 to 3.3 ns, and the gate bounced off and
       on again within 3 ns of turning on at the held codes at tt and fast_hot.
     - A capacitor of about 1.1 pF from the selected well to vss in each comparator (ten nfet fingers of
       3.4/4 um under the resistors).
     - ``turn_on_delay`` and ``turn_on_once`` on the macro's extraction
   * - D1
     - high
     - One threshold served turn-on and turn-off. The gates glitched off at the start of conduction at fast_hot,
       each gate fell three times a cycle at ss, 70 C, low drive (VCE 87.05%), and the turn-on delay at the held
       codes reached 3.5 ns.
     - Closed. The comparator turns on at a fixed turn-on threshold V_on, seven unit currents below code 0, and arms
       the trimmed turn-off threshold a blanking time after out falls (xmt1 to xmt11, the four gated bits). A switch
       that closes again while armed restores the armed state at once.
     - ``turn_on_once``, ``turn_on_every_cycle``, ``gate_open_margin`` and ``blanking_time`` at five corners;
       ``turn_on_delay`` over 30 samples (README, run S1)
   * - D2
     - high
     - The crossings ss, 70 C, 3.78 V and ff, 0 C, 4.62 V missed VCE and reverse charge, and CI did not run them;
       nothing bounded the move of the held code from 27 C to the corner.
     - slow_hot and fast_cold are corners of the lock. The move of the turn-off lateness from the trim's
       condition to the corner is an own row at codes 0 and 13, and the rectifier's held turn-off has rows at
       every corner.
     - ``pce_crossing``, ``vce_crossing``, ``reverse_charge_crossing``, ``turn_off_move_late``,
       ``turn_off_move_early``, ``held_turn_off_late``, ``held_turn_off_in_time``; open where
       ``signoff/pending`` lists them
   * - D3
     - medium
     - The finger-by-finger comparator drew 22 + 10 uA in operation at slow_cold and cost 6 PCE points.
     - xmn1 removed, so the units alone feed xmd1 and xmf, and the pull-up at 5 x 1.8/0.35 um with the pull-down
       at four times its mirror. The rectifier testbench prints each comparator's supply current from ref and
       from sense.
     - ``pce_typ_stretch``, ``i_comp_a_ref_ua`` and the other printed currents (README, run S1)
   * - D4
     - medium
     - The review's CI run took 144 CPU-minutes, and two corners and the model add about 58.
     - Settled runs precharged at 0.385 vpk, the settled run at code 0 only on the nominal part, the parallel
       units of each trim bit merged in the simulated netlist, and the idle testbench's cases run one after
       another. Open: run S3 spent 216 CPU-minutes against 170, most of it in the trims of the rectifier and
       startup testbenches.
     - README CPU table; ``cpu_budget`` in ``signoff/pending``
   * - D5
     - high
     - The drawn contact resistance of the switches sat outside the plates where the comparator senses.
     - ``layout/notrect.py`` writes each power device's drain and source resistance, and ``layout/fingers.py``
       places it between the channel and the plates in the simulated netlist. ``notrect_routes`` keeps the pin
       straps alone, and the switch testbench places the same contacts (doc/routes.rst).
     - ``ron_total``; switch and rectifier testbenches before and after in the README
   * - D6
     - medium to low
     - The comparator's input devices and xmpo sat at their well's edge, xmpo had no dummies, and the tap row
       under the well capacitor reached vss through li alone. The bridge's tap ring and gate bars had the same
       kind of fault.
     - Comparator part closed: about 2 um of well round xmi1, xmd2 and xmpo, dummies at both ends of xmpo, mcons
       and a met1 rail on the tap row. The bridge's licon columns, tap ring and gate straps are not done yet.
     - DRC and LVS of the macro in ``signoff/notrect_macro.toml``; bridge part in ``signoff/pending``
   * - D7
     - medium
     - Set-up, plots and documents did not serve a new user (no pytest in a fresh shell, a fixed kit path, a plot
       of the first-cut comparator, run names that clash with review cases).
     - Not done yet. The runs of the blanking comparator are named S1 to S3 so that they cannot be taken for
       review cases.
     - ``signoff/pending`` (``documents``)
   * - E1
     - high
     - With the legs disarmed as soon as out rises, a switch that opens just after zero current still has its
       terminal above V_on and closes again for another blanking time.
     - The legs stay armed after the switch opens until its terminal has fallen below about half of VREC, and
       then for a short hold that a mirror of the bias sets. A switch that opens early keeps its terminal near
       VREC, so it stays armed and closes again only at the armed threshold.
     - ``arming_hold`` at five corners, ``end_code_in_time`` and ``turn_off_move_late`` over 30 samples
   * - E2
     - high
     - A shallow V_on near the held codes slows the turn-on and lets the start of conduction reach it.
     - V_on lies seven unit currents below code 0, -45 mV at slow_cold and -87 mV at fast_hot on the extraction.
     - ``turn_on_delay`` and ``gate_open_margin`` over 30 samples
   * - E3
     - high
     - The held code's window assumed 3.5 ns a step and two later steps.
     - One later step (``TRIM_LATER_STEPS = 1``); the end code of the coverage rows is 13, and the moves from the
       trim's condition to the corner are rows of their own.
     - ``end_code_in_time``, ``turn_off_move_late``, ``turn_off_move_early``
   * - E4
     - medium
     - The rectifier testbench matched the lateness to the first turn-off, so a glitch read as an early held code.
     - The lateness is taken from the last turn-off of each conduction, and the gate's highest level in each
       conduction is printed.
     - ``tests/test_measure.py`` conduction cases; ``gate_high_max_v``
   * - E5
     - medium
     - A first-order arming lag in the model would disarm 37 to 53 ns after out rises.
     - Belongs to the model, which is not built yet.
     - ``signoff/pending`` (``model``)
   * - E6
     - low
     - A delay from the bias and a capacitor spreads by more than 2.1 over the corners.
     - The window is 40 to 120 ns. The blanking capacitors are 0.5 x 0.5 um gate capacitors to ref and to vss,
       so that the capacitance stays even while arm charges.
     - ``blanking_time`` at five corners
   * - E7
     - high
     - After the drive stops, a switch at code 0 stayed on backwards and the macro drew about 1 mA, which the
       idle testbench did not reach from its operating point.
     - Code 0 lies above the level that a switch left on backwards gives the comparator at every corner (about -36
       mV at fast_hot against -42 mV), so the armed threshold opens it. The idle testbench also starts after 5 us
       of drive at codes 0, 15 and 8, on gear integration.
     - ``iq``, ``iq_after_drive`` at five corners, ``iq_macro``

