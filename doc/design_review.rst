Design review
=============

The plan was reviewed before any circuit was drawn, by readings that each hunted one kind of failure, and was
changed where a failing case was shown. A second reading of the plan and the specification found four more cases
(R1 to R4), which were taken into the first circuit. This table keeps each case, what was done about it, and the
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
     - The trim keeps the lowest code among readings within 0.3 mV of the best. The rectifier bench counts
       turn-ons per cycle and prints the turn-off time against zero current.
     - vce row with held codes; ``tests/test_trim.py`` flat-top cases; own row ``turn_on_once``
   * - DR3
     - medium
     - Legs only move the turn-off earlier, so a sample whose offset is already early cannot be corrected.
     - Code 0 lies late at every corner, from -11 mV at slow_cold to -53 mV at fast_hot.
     - own row ``code0_late`` on the comparator testbench at every corner; pce and reverse_charge rows over three
       samples
   * - DR4
     - medium
     - Binary legs acting on a weak-inversion input compress at high codes.
     - Steps near 4 mV, each within 30% of the others, by the design of the legs.
     - comparator testbench ``step_min_mv`` and ``step_max_mv``, 3.4 to 5.5 mV over the three corners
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
     - ron_total and vce rows with the route file; the comparison with the macro's extraction is pending with
       the layout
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
     - The held code is stepped one code later after the search, about 5 mV. A fast_hot run with a forced
       3-sigma offset, failing on any repeated turn-on, is not built yet.
     - own rows ``turn_on_once`` and ``turn_on_every_cycle`` at every corner; the forced-offset run is pending
   * - R2
     - medium
     - An idle current measured at code 0 alone hides the leg current of a part trimmed to high codes.
     - The idle bench measures both comparators at code 0 and at code 15 and takes the larger.
     - iq row, with ``iq_code0_ua`` and ``iq_code15_ua`` printed
   * - R3
     - medium
     - Rows run on extracted leaves lose the capacitance between the leaves, so the rectifier rows could pass as
       extracted without the whole macro being extracted.
     - The rectifier and startup rows will run on the macro's own extraction. The leaf fallback is not used.
     - pending with the layout
   * - R4
     - medium
     - A bias start-up ratio taken from the same transient reads 1.0 when the self-bias rests at zero current.
     - The settled value comes from a separate run forced into conduction and released, and the bench fails
       when that current is below its stated minimum.
     - comparator_start row
