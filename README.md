# notrect

notrect is a hard-macro active AC/DC rectifier in SKY130 for a battery-less, ultrasound-powered neural implant.
A 1 mm2 piezoelectric receiver resonant near 2.1 MHz (a 1.65 kOhm Thevenin source of 4.2 V open-circuit
amplitude) drives its two terminals, and the macro charges an external 10 nF in parallel with 2.4 kOhm to VREC,
about 1.6 V and 1 mW, which also supplies the macro. Every device is a 1.8 V transistor or resistor of the kit.
The circuits are hand-written SPICE, the trim procedure, measurements and plots are Python.

## Block diagram

```
          VREC o----------+--------------------------+
                          |                          |
              NW1 --> [MP1] <-- G1           G2 --> [MP2] <-- NW2
                          |                          |
          AC1 o-----------+                          +-----------o AC2
                          |                          |
              AC2 --> [MN1]                  AC1 --> [MN2]
                          |                          |
          VSS o-----------+--------------------------+

  comparator A: sense = AC1, ref = VREC, code TA[3:0] -> buffer A -> G1
  comparator B: sense = AC2, ref = VREC, code TB[3:0] -> buffer B -> G2
  body bias A: NW1 = max(AC1, VREC)       body bias B: NW2 = max(AC2, VREC)
```

The power stage is a bridge of two comparator-driven PMOS high-side switches and two cross-coupled NMOS low-side
switches. Each PMOS switch is driven by a self-biased common-gate push-pull comparator, sized by gm/ID
(`make gmid` prints the kit's gm/ID against current density), through a two-stage tapered buffer. The comparator
senses the terminal against VREC at the switch's own drain and source plates. Its output falls while the terminal
is above VREC and rises at the turn-off threshold. A body-bias selector ties each PMOS well to the higher of its
terminal and VREC. Until the comparator bias runs, a start-up latch holds the comparator output at VREC, so the
switch stays off and the bridge rectifies passively, and it lets go once the bias carries half its current.

The comparator has two thresholds. While the switch is off it works at a fixed turn-on threshold V_on, about
-65 mV at tt, so the gate starts to fall before the terminal crosses VREC and the disturbed start of conduction
cannot reach the threshold. A blanking time after out falls (about 67 ns at tt) a delay of the bias current into a
small capacitor arms the four binary-weighted trim legs, and the trimmed turn-off threshold V_off(code) applies.
The legs move it earlier in steps of about 5.6 mV from a late code 0. When the switch opens, the legs stay armed
until its terminal has fallen below about half of VREC, and then for a hold of about 5 ns before they disarm, so
that the terminal has left V_on behind. After an early turn-off the terminal stays near VREC, so the legs stay
armed and the switch closes again only at V_off, and a switch that closes again restores the armed state at once. The trim legs are 22 unit instances: 15 steered by the
trim bits gated with the armed state, and 7 steered by the armed state alone, which move the threshold late while
disarmed. The delay draws no static current while the switch is off and powers up disarmed under the start-up
latch.

## Ports

| Pin | Direction | Description |
|---|---|---|
| ac1, ac2 | inout | piezo terminals |
| vrec | output | rectified output to the external storage capacitor and load, and the macro's supply |
| vss | ground | ground and substrate |
| ta0..ta3, tb0..tb3 | input | static trim codes of comparators A and B, tied to vrec for 1 and vss for 0, bit 0 the smallest leg |

## Files

| File | Content |
|---|---|
| circuits/notrect.spice | the macro, wiring of the leaves |
| circuits/notrect_bridge.spice | MP1, MP2 and the cross-coupled MN1, MN2 |
| circuits/notrect_comparator.spice | common-gate push-pull comparator with its self-bias, start-up latch, blanking delay and trim legs |
| circuits/notrect_buffer.spice | two tapered inverters driving a PMOS gate |
| circuits/notrect_bodybias.spice | cross-coupled PMOS well selector |
| circuits/notrect_wires.spice | `notrect_routes`, the macro's pin straps (0.11 to 0.16 Ohm, doc/routes.rst), placed by every testbench between the pins and the outside |
| layout/notrect.py | klayout.db script that draws every leaf and the macro into build/gds/ and prints the drawn resistance of each conduction path |
| layout/fingers.py | writes the macro's extraction with each group of parallel fingers and the parallel units of each trim bit as one instance, and with the power devices' contacts between channel and plates, into build/simulated/, the netlist that the macro's testbenches simulate |
| layout/picture.py | draws doc/notrect_layout.png from the macro's GDS |
| benches/ | testbenches: plain decks (switch, idle, comparator, bias_start) and Python commands (halfbridge, rectifier, startup) |
| notrect/ | measurements, trim procedure, deck runner, the gm/ID sweep, and the generators of the README tables, doc/crossings.rst, doc/rectifier_mismatch.rst and doc/turn_off_prediction.rst |
| signoff/ | sign-off configurations (notrect.toml for every row, notrect_macro.toml for the drawn macro), the locked limits, the pending list, and the crossing corners in signoff/crossings/ |
| doc/ | design review table, design failures, conduction path resistance, crossing table, 30-sample rectifier runs, turn-off prediction, plots |
| tests/ | unit tests of the measurement, trim and netlist code, their inputs in tests/cases/ and the planted faults in tests/faults/ |
| .ci/run | the CI script: a virtual environment with the Python packages, then `make check`, then `signoff/pending` |

## Results

Every figure below is from the drawn layout, from run S6: `.ci/run` in a clean clone of commit 9bf6f09 with an
empty HOME on 2026-12-24, 61 minutes on 8 cores that also carried design runs of the rectifier testbench.
notrect.toml ended in `SIGNOFF OPEN` (26 of 34 rows met, the other 8 in `signoff/pending`, both faults caught),
notrect_crossing.toml in `SIGNOFF PASS` and notrect_macro.toml in `SIGNOFF PASS` (DRC, LVS, PEX, iq_macro 12.7 to
20.0 uA, the layout fault). The block testbenches (switch, comparator, bias_start, idle, halfbridge) give the same
figures as in run S3 on commit d7f60d4, since only the trim search changed between them.
The earlier run S1, named below where it is compared, was `make signoff` in the working tree at commit c775cb8 on
2026-12-23, 48 minutes on 8 cores shared with two design runs, on the comparator before the terminal-qualified
disarm.
"extracted" means the macro's own extraction, with fingers and trim units merged (build/simulated/notrect.spice),
for the rows of the idle, halfbridge, rectifier and startup testbenches, and the leaves' extractions for the rows
of the switch, comparator and bias_start testbenches (see Layout). The table is made by `make results`
(`notrect/results.py`) from that run's `build/signoff/notrect/spec/values.csv`. Rows with mismatch are judged on
their fixed-seed samples alone, so their nominal value is not listed. The 3sigma rows are judged on the mean less
and plus three sigma of the same 30 samples.

| Row | Limit | Unit | tt | slow_cold | fast_hot | slow_hot | fast_cold | From |
|---|---|---|---|---|---|---|---|---|
| vrec_tt | ≥ 1.3 ≤ 1.9 | V | 1.619 | - | - | - | - | extracted |
| vrec | ≥ 1.3 ≤ 1.9 | V | 1.619 | 1.463 | 1.765 | 1.456 | 1.779 | extracted |
| pce | ≥ 75 | % | (3 samples 88.33 to 89.04) | (3 samples 88.5 to 89.35) | (3 samples 86.26 to 87.15) | - | - | extracted |
| vce | ≥ 90 | % | (3 samples 94.37 to 94.41) | (3 samples 93.3 to 93.35) | (3 samples 94.68 to 94.74) | - | - | extracted |
| reverse_charge | ≤ 2 | % | (3 samples 0.5159 to 1.026) | (3 samples 0.7163 to 0.8434) | (3 samples 0.5926 to 0.8938) | - | - | extracted |
| reverse_untrimmed | stretch | % | 3.886 | 2.244 | 6.486 | 2.273 | 6.638 | extracted |
| startup | ≤ 150 | us | 29.68 | 35.61 | 27.07 | 31.57 | 28.02 | extracted |
| iq | ≤ 25 | uA | 12.68 | - | - | - | - | extracted |
| ron_total | ≤ 130 | Ohm | 65.88 | 96.57 | 57.24 | 99.46 | 47.95 | extracted |
| comparator_start | ≥ 0.9 ≤ 1.1 |  | 1 | 1 | 1 | 1 | 1 | extracted |
| pce_crossing | ≥ 75 | % | - | - | - | 87.85 | 88.55 | extracted |
| vce_crossing | ≥ 90 | % | - | - | - | 92.81 | 95.57 | extracted |
| reverse_charge_crossing | ≤ 2 | % | - | - | - | 0.5521 | 0.9875 | extracted |
| trim_search | ≤ 0.5 | points | not measured | | | | | |
| model_pce | ≤ 3 | points | not measured | | | | | |
| pce_typ_stretch | ≥ 88 stretch | % | 88.51 | - | - | - | - | extracted |
| pce_stretch | ≥ 80 stretch | % | 88.51 | 88.93 | 86.69 | 87.85 | 88.55 | extracted |
| turn_on_once | ≤ 1 |  | 1 | 1 | 1 | 1 | 1 | extracted |
| turn_on_every_cycle | ≥ 1 |  | 1 | 1 | 1 | 1 | 1 | extracted |
| iq_after_drive | ≤ 40 | uA | 12.68 | 9.416 | 20 | 11.01 | 15.62 | extracted |
| held_turn_off_late | ≥ 0 | ns | 9.029 | 7.446 | 7.037 | 6.182 | 8.958 | extracted |
| held_turn_off_in_time | ≥ 0 | ns | 5.602 | 7.519 | 7.649 | 8.865 | 5.606 | extracted |
| turn_on_delay | ≤ 2.5 | ns | (30 samples 0.3394 to 1.816) | (30 samples 1.823 to 2.943) | (30 samples -0.8052 to 1.27) | (30 samples 1.663 to 2.81) | (30 samples -0.8052 to 0.9887) | extracted |
| turn_on_delay_3sigma | ≤ 2.5 | ns | mean ± 3 sigma 0.2416 to 2.222 | mean ± 3 sigma 1.474 to 2.998 | mean ± 3 sigma -2.084 to 2.358 | mean ± 3 sigma 1.287 to 2.87 | mean ± 3 sigma -1.864 to 2.335 | extracted |
| turn_on_delay_held | ≤ 2.5 stretch | ns | 1.272 | 2.314 | 0.6124 | 2.07 | 0.645 | extracted |
| code0_late | ≥ 0 | ns | (30 samples 8.2 to 26.37) | (30 samples 4.441 to 20.89) | (30 samples 12.55 to 33.87) | (30 samples 4.545 to 20.85) | (30 samples 12.55 to 33.87) | extracted |
| code0_late_3sigma | ≥ 0 | ns | mean ± 3 sigma 4.608 to 30.67 | mean ± 3 sigma 1.008 to 24.26 | mean ± 3 sigma 9.062 to 38.3 | mean ± 3 sigma 1.196 to 24.4 | mean ± 3 sigma 9.062 to 38.3 | extracted |
| end_code_in_time | ≥ 0 | ns | (30 samples 9.386 to 16.31) | (30 samples 6.349 to 14.48) | (30 samples 11.2 to 15.87) | (30 samples 8.415 to 15.99) | (30 samples 9.727 to 15.71) | extracted |
| end_code_in_time_3sigma | ≥ 0 | ns | mean ± 3 sigma 6.145 to 18.3 | mean ± 3 sigma 3.652 to 17.04 | mean ± 3 sigma 8.961 to 18.7 | mean ± 3 sigma 4.844 to 17.68 | mean ± 3 sigma 8.1 to 18.11 | extracted |
| gate_open_margin | ≥ 0 | V | (30 samples 0.9471 to 0.9587) | (30 samples 0.6773 to 0.6978) | (30 samples 1.002 to 1.014) | (30 samples 0.8509 to 0.8687) | (30 samples 1.002 to 1.014) | extracted |
| gate_open_margin_3sigma | ≥ 0 | V | mean ± 3 sigma 0.9466 to 0.9643 | mean ± 3 sigma 0.672 to 0.6936 | mean ± 3 sigma 0.9983 to 1.018 | mean ± 3 sigma 0.8458 to 0.8662 | mean ± 3 sigma 0.9983 to 1.018 | extracted |
| turn_off_move_late | ≤ 2 | ns | - | (30 samples -0.1626 to 8.178) | (30 samples 0.9457 to 4.462) | (30 samples -0.2055 to 6.752) | (30 samples 0.899 to 5.399) | extracted |
| turn_off_move_late_3sigma | ≤ 2 | ns | - | mean ± 3 sigma -4.328 to 10.93 | mean ± 3 sigma -0.4514 to 4.278 | mean ± 3 sigma -4.014 to 7.931 | mean ± 3 sigma -1.296 to 6.293 | extracted |
| turn_off_move_early | ≥ -3 | ns | - | (30 samples -7.754 to -0.1452) | (30 samples -5.236 to 0.9915) | (30 samples -6.802 to -0.0552) | (30 samples -4.744 to 1.026) | extracted |
| turn_off_move_early_3sigma | ≥ -3 | ns | - | mean ± 3 sigma -8.639 to 3.618 | mean ± 3 sigma -6.553 to 3.804 | mean ± 3 sigma -8.813 to 3.576 | mean ± 3 sigma -6.364 to 4.037 | extracted |
| blanking_time | ≥ 40 ≤ 120 | ns | 66.81 | 84.2 | 58.51 | 71.57 | 61.54 | extracted |
| arming_hold | ≥ 3 ≤ 8 | ns | 4.68 | 7.18 | 3.73 | 5.63 | 4.12 | extracted |
| trim_step_spread | ≤ 1.3 |  | 1.044 | 1.034 | 1.266 | 1.039 | 1.057 | extracted |

| Comparator (comparator testbench, run S6, extracted leaf) | tt | slow_cold | fast_hot | slow_hot | fast_cold |
|---|---|---|---|---|---|
| V_on (mV) | -65.0 | -45.0 | -86.7 | -53.6 | -78.8 |
| V_off, code 0 / code 15 (mV) | -24.9 / 61.1 | -14.4 / 53.7 | -36.0 / 68.5 | -17.1 / 62.6 | -34.1 / 61.8 |
| blanking time (ns) | 66.8 | 84.2 | 58.5 | 71.6 | 61.5 |
| hold after the terminal falls through VREC/2 (ns) | 4.68 | 7.18 | 3.73 | 5.63 | 4.12 |
| turn-on delay from V_on (ns) | 2.44 | 3.09 | 1.91 | 3.11 | 1.91 |
| turn-off delay (ns) | 7.46 | 10.32 | 6.32 | 9.13 | 6.22 |

The comparator testbench takes 0.5 ns steps in its runs of codes 0 and 15 since run S1, which moved its turn-on
delay at slow_cold from 2.29 to 3.08 ns on the same circuit (doc/failures.rst).

The nominal corners held codes 3/3 (tt, slow_cold, slow_hot) or 4/4 (fast_hot, fast_cold) and the samples codes 2
to 5, and every run, nominal or sample, turned each switch on once a cycle. The held turn-off lay 6.2 to 9.7 ns
after zero current at the nominal corners and 5.3 to 10.2 ns over every run, against a 2% lateness of about 15.3
ns. PCE is 86.3 to 89.3%, above the stretch rows' 88% at tt and 80% everywhere. Comparator A and B each drew about
15 to 19 uA from VREC and 8 to 10 uA from the terminal in operation at tt (rectifier testbench, samples 1 and 2),
against the plan's 10 uA. After 5 us of drive that stops, the macro draws 9.4 to 20.0 uA at every corner with both
gates at VREC. Every sample of the rectifier rows turned on once a cycle (VCE 93.3 to 94.7%). The start-up
testbench's t90 is 27.1 to 35.6 us.

Still missed, each in `signoff/pending`: the turn-on delay at slow_cold and slow_hot (2.94 and 2.81 ns against
2.5 ns over 30 samples), and the move of code 13's last turn-off from the trim's condition to the corner (up to
8.2 ns late and 7.8 ns early against 2 and 3 ns), because code 13 chatters at the end of conduction for most
samples.

The plots below are from run S6, extracted (`python3 notrect/plots.py` on its run folder, `--source "extracted,
run S6"`): the rectifier's last three cycles at tt at the held codes, and the turn-off threshold of every code from
the comparator testbench.

![rectifier waveforms at tt](doc/rectifier_tt.png)

![comparator threshold against code](doc/thresholds.png)

Run T7 is `make crossings` (doc/crossings.rst): every testbench but startup, once and nominal, at seven crossings of
process, temperature, drive and passives, 24 minutes with six runs at a time on the circuits of run S3 and the
trim's 1 mV window. Every row of the specification is met at every crossing. The rectifier held codes 2 to 4 with
one turn-on a cycle, PCE 86.0 to 89.3%, VCE 92.8 to 95.6%, reverse charge 0.53 to 1.40% and the held turn-off 6.0 to
11.9 ns after zero current, 3.4 ns or more inside the 2% lateness (ff, 0 C, 4.62 V, res/cap high). One own row
misses at ff, 70 C, 4.62 V with res/cap high: the largest step of the comparator's trim is 1.396 times the smallest
(`trim_step_spread`, at most 1.3). The earlier run S4 at these crossings, under the former 0.3 mV window, held 3/3
at ss, 0 C, res/cap low, as did that search at 0.5 ns steps (run T1), but a reading of code 5 lower by 0.13 mV would
have made it hold code 7 on comparator A, and the codes that an early reading leads to (7/3, 8/4) turn switch A on
two or three times a cycle and read VCE 86.09% and 84.99%, against 90% (runs T1 and T2, doc/failures.rst). Under the
1 mV window that crossing holds 2/2 with VCE 93.54% (run T3), and it is a row of CI in
`signoff/notrect_crossing.toml`.

## Trim coverage

The half-bridge testbench shows over 30 fixed-seed samples at every corner that every sample can be trimmed. It runs the macro
itself from the 1.65 kOhm source at the operating VREC (0.39 vpk), with a new code on each comparator every cycle,
once at the trim's own condition (27 C, 4.2 V) and once at the corner. Each switch's turn-off is taken against
the zero of its current, and the last turn-off of a conduction counts. The switch's threshold is its gate drive
at which MP1 passes 10 uA with 50 mV from its terminal to VREC, from a DC run of the bridge in the same testbench
under each condition. Every row runs at all five corners.

| Row | Figure | Limit |
|---|---|---|
| code0_late | code 0 turns off after zero current, under both conditions | at least 0 ns, every sample and at 3 sigma |
| end_code_in_time | code 13 (code 15 less the later step, less one code for a flat-top reading) turns off no later than the 2% reverse-charge lateness (about 15.2 ns at every corner, from the drive and VREC) | at least 0 ns of margin, every sample and at 3 sigma |
| turn_on_delay | terminal rising through VREC to the gate at half swing, code 0 | at most 2.5 ns, every sample and at 3 sigma |
| gate_open_margin | VREC less the switch's threshold less the gate's highest level in the first 10 ns after the switch closes, every code run | at least 0 V, every sample and at 3 sigma |
| turn_off_move_late | largest move of the last turn-off later from the trim's condition to the corner, codes 0 and 13 | at most 2 ns, every sample and at 3 sigma, not at tt |
| turn_off_move_early | largest move earlier, as a signed move | at least -3 ns, every sample and at 3 sigma, not at tt |

A negative turn-on delay means that the gate reaches half swing before the terminal crosses VREC, because the
turn-on threshold lies 45 to 87 mV below zero. The short reverse current that this causes is part of the rectifier
rows' reverse charge.

Run T8 is `make mismatch` at ss, 70 C, low drive with res/cap high (the lock's slow_hot) alone (`python3
notrect/mismatch.py --corners ss_hot_low`, doc/rectifier_mismatch.rst), the rectifier testbench over 30 samples
under the trim's 1 mV window, 38 minutes on 8 cores. Every sample held codes 0 to 6 with one turn-on a cycle, VCE
92.74 to 92.84%, PCE 87.12 to 88.30%, reverse charge 0.48 to 0.78% and the held turn-off 2.1 to 8.9 ns after zero
current. Under the former 0.3 mV window (run S5) 10 of these samples had turned a switch on two or three times a
cycle and sample 20 had reached only 89.52% VCE (codes 0/7); it now holds 0/2 with 92.82%. fast_hot has not been
run over 30 samples under the 1 mV window; in run S5 every sample there met every row with one turn-on a cycle.
This stands in `signoff/pending` (`mismatch_extracted`).

## Trim

The rectifier and startup testbenches first run the trim procedure at 27 C and 4.2 V drive with the corner's process
and mismatch sample, then hold the codes at the corner. Each evaluation starts from VREC precharged to 0.39 vpk and
reads the mean VREC of cycles 10 to 30. Comparator A is searched with B at code 0, then B with A at the code kept
for A before the later step, at most eight readings each (`notrect/trim.py`). A search reads codes 0, 5, 10 and 15,
and then takes each next code by the first of three rules that applies: the code just below the lowest code read
within 1 mV of the best reading, if it is unread (a walk down to the late edge); the unread code midway between that
lowest code and the best reading; a code beside the best reading. It keeps the lowest code read within 1 mV of the
best reading (the latest turn-off), and the held code is then stepped one code later (N = 1) for the move of the
held code with temperature. The window is wide because a late code costs reverse charge, which the mean VREC shows,
while an early code chatters at the end of conduction and costs a terminal spike that fails VCE but hardly moves
VREC (doc/failures.rst, "Early held code at ss, 0 C with res/cap low"). The settled runs at the held codes start
from 0.385 vpk. The untrimmed figures use code 0 on both comparators and are run on the nominal part alone.

## Layout

`layout/notrect.py` draws every leaf and the macro with klayout.db into build/gds/ (`make layout`). The bridge is
placed in the middle, and halves A and B mirror each other on either side. Each half's buffer and body-bias
selector sit on the bridge's vrec plate. Each comparator has its own p-tap guard ring and senses its terminal and
VREC at its own switch's plates. Its matched devices (xmb1/xmb2, xmf with xmd1, xmi1/xmd2, xmnm/xmno, xmb3/xmb4)
are interdigitated or common-centroid with dummies at both ends, and the 22 trim units form one row with a dummy
sink at each end. The input devices and xmpo sit about 2 um inside their wells, and xmpo has a dummy at each end
(design review D6). The blanking delay and the gating logic sit in the switch band beside the trim row. Above its resistors each comparator carries a capacitor of about 1.1 pF from its selected well
to vss (design review P6).

| Pin | Layer | Place |
|---|---|---|
| ac1, vrec, ac2 | met4 | bottom edge, over the bridge |
| vss | met3 | bottom edge, on the bridge's vss plate |
| ta0..ta3 | met2 | left edge |
| tb0..tb3 | met2 | right edge |

The macro is 213.61 x 38.45 um (8213 um2 as signoff measures it with implants, run S3), 3% over the target of 8000 um2, because the blanking delay, the
gating logic and seven more trim units grew the comparator. It is DRC clean in KLayout's and Magic's
decks and matches its schematic in LVS, both in `signoff/notrect_macro.toml`, where the idle testbench also runs on
its extraction at tt, slow_cold and fast_hot. The comparator is written finger by finger as drawn, and its extraction gives static thresholds 0.28 to 0.58 mV
below the schematic's at tt (comparator testbench, nominal). The extraction holds capacitance only, so the drawn
resistance of the conduction paths is added from the geometry (doc/routes.rst): the contacts and strips of each
power device between its channel and its plates, by `layout/fingers.py` in the simulated netlist, and the pin
straps in `notrect_routes`.

The rows of `signoff/notrect.toml` run on the drawn layout. Each leaf has its layout key, so signoff extracts it,
and the switch, comparator and bias_start testbenches simulate those extractions. The macro's own extraction is written by `make extract`,
which every sign-off target runs first, and is given to every testbench that instantiates the macro as the cell
`notrect` (the `[[cell]]` entry). Before it is simulated, `layout/fingers.py` writes each group of parallel fingers
(same nets, model, width and length) as one instance with `m` and `mult` set to the finger count. `m` multiplies
the device and `mult` divides the kit's threshold mismatch by the square root of the count, so the group draws the
spread of its summed fingers, though not the same sample as the fingers drawn one by one. The parallel units of
each trim bit, and the seven units steered by the armed state, are written the same way as one leg each, and
`layout/fingers.py` also places the contact resistance of the power devices (design review D5). This cuts the
transistors from 540 to 211 instances.

| Testbench | Netlist |
|---|---|
| switch, comparator, bias_start | the leaves' extractions (signoff) |
| idle, halfbridge, rectifier | the macro's extraction, fingers and trim units merged, with the contacts (build/simulated/notrect.spice) |
| startup, startup_hazard | the macro's extraction as above, and the extractions of the bridge and body-bias leaves for the DC run that gives the hazard VREC |

In the run folders of R5 the rectifier testbench's cells.spice includes build/simulated/notrect.spice, and its decks
include no circuits/notrect.spice.

The merging was compared on the final drawn comparator at slow_hot, where VCE is tightest, with one settled run at
codes 4/4 (the codes that the nominal part holds there in run S3) on each netlist: build/simulated/notrect.spice,
and the macro's extraction at commit d7f60d4 with every finger and trim unit on its own and the same contacts placed
(`Bench.settled(4, 4, supply=True)` of notrect/rectifier.py, precharged at 0.385 vpk, run outside signoff with the
run S3 header of slow_hot). Both settled after 60 cycles.

| Figure | Fingers one by one | Fingers and units merged |
|---|---|---|
| VREC (V) | 1.45741 | 1.45741 |
| PCE (%) | 87.913 | 87.912 |
| VCE (%) | 92.835 | 92.832 |
| reverse charge (%) | 0.3304 | 0.3306 |
| turn-off lateness (ns) | 3.582 to 3.795 | 3.582 to 3.808 |
| turn-ons a cycle | 1 | 1 |
| comparator A supply, ref / sense (uA) | 13.86 / 8.07 | 13.85 / 8.07 |

The contacts were moved inside the macro on the single-threshold comparator of run R5, with everything else
unchanged (`signoff sim signoff/notrect.toml switch --corner slow_cold` and `--corner tt`, and `signoff sim
--samples 0 signoff/notrect.toml rectifier --corner tt`, extracted). ron_p and ron_n are taken from plate to plate,
so after the move they include the contacts. ron_total falls by 1.6 Ohm because the single resistor on each pin
had carried the larger of the PMOS and NMOS sides for both.

| Figure | Contacts at the pins | Contacts inside the macro |
|---|---|---|
| ron_total, slow_cold (Ohm) | 98.09 | 96.57 |
| ron_total, tt (Ohm) | 67.50 | 65.88 |
| ron_p / ron_n, tt (Ohm) | 37.78 / 13.67 | 46.64 / 18.85 |
| rectifier tt, held codes | 8 / 8 | 8 / 8 |
| VREC (V) | 1.5784 | 1.5806 |
| PCE (%) | 83.80 | 84.00 |
| VCE (%) | 93.98 | 94.13 |
| reverse charge (%) | 0.652 | 0.591 |
| turn-off lateness (ns) | 6.93 to 7.67 | 6.47 to 7.34 |
| untrimmed reverse charge (%) | 9.05 | 7.53 |

![macro layout](doc/notrect_layout.png)

## Sign-off

`signoff` (installed on the design machines as `/usr/local/bin/signoff`) is the sign-off tool this project needs.
`signoff/notrect.toml` holds every row of the specification and the project's own rows, and includes the locked
`signoff/notrect.limits.toml`. `signoff/notrect_macro.toml` holds the drawn macro (DRC, LVS, extraction and its
idle current). `signoff/notrect_crossing.toml` holds the rectifier testbench at ss, 0 C, 3.78 V with res/cap low,
at steps of at most 0.5 ns, with the specification's VCE limit and the one-turn-on rows at the codes that the trim
holds there. Only a run that ends in `SIGNOFF PASS` is signed off. The current verdict of notrect.toml is
`SIGNOFF OPEN`: every figure that is not met yet, and every part not built yet, stands in `signoff/pending` with
its reason.

## Use

| Command | What it runs |
|---|---|
| `make` | the rectifier testbench at the typical corner, printing its figures |
| `make check` | the unit tests, the layout, and `signoff run` on every configuration in `signoff/` (the test command of CI) |
| `make layout` | the GDS of every leaf and the macro |
| `make extract` | the layout, the macro's extraction (`signoff extract`) and its copy with merged fingers in build/simulated/ |
| `make gmid` | gm/ID against current density for the comparator's devices at tt and slow_cold |
| `make bench BENCH=switch CORNER=slow_cold` | one testbench at one corner |
| `make startup_hazard` | the start-up from zero charge at fixed codes with its gate-low check alone, at tt (the command of the planted start-up fault) |
| `make crossings` | every testbench but startup, once and nominal, at the seven crossings in signoff/crossings/, into doc/crossings.rst |
| `make mismatch` | the rectifier testbench over 30 samples at fast_hot and at ss, 70 C, low drive, into doc/rectifier_mismatch.rst |
| `make results` and `make plots` | the README tables, doc/turn_off_prediction.rst and the figures from the last whole run |

CI (`.ci/run`) installs numpy, scipy, matplotlib, pytest and klayout in a virtual environment, runs `make check`
and prints `signoff/pending`. ngspice 45, Magic, Netgen, signoff and the sky130A PDK come with the machine.

## CPU time

CPU time of each testbench of notrect.toml in run S6, from the `cpu_s` figure that the command testbenches print
(their own and their ngspice runs' CPU time) and, for the plain decks, ngspice's elapsed time on one thread.

| Testbench | Runs | CPU minutes |
|---|---|---|
| bias_start | 5 | 1.5 |
| comparator | 5 | 12.6 |
| halfbridge | 155 | 38.0 |
| idle | 5 | 5.1 |
| rectifier | 14 | 161.6 |
| startup | 5 | 52.2 |
| switch | 5 | 0.0 |
| all | 194 | 271.1 |

`.ci/run` took 301 CPU-minutes of user and system time in run S6, against 216 in run S3 and the 170 that a 2-core
machine can spend in CI's 120 minutes (`cpu_budget` in `signoff/pending`). Beside the testbenches above it holds
the rectifier testbench of notrect_crossing.toml at 0.5 ns steps (17.7 minutes), the macro's idle testbench on the
extraction with single fingers (8.3 minutes at three corners), the planted faults (2.9 minutes), the extraction and
the package installation. Run S6 shared the machine with up to eight design runs of the rectifier testbench, and
the half-bridge testbench, whose circuit and deck did not change, took 38.0 minutes against 31.7 in run S3, so part
of the rise is the load. The trim also reads more codes: 11 to 15 a run under the 1 mV window, where the former
window read 10 to 13. The idle testbench runs one macro through its five cases in turn (`signoff sim
signoff/notrect.toml idle --corner fast_cold` gave the same figures to 0.001 uA as five macros in one transient, in
84 s instead of 748 s). A rectifier run is one settled run at code 0 on the nominal part alone, the trim
evaluations of 30 cycles and one settled run at the held codes, and the trim is about three quarters of it.
doc/failures.rst lists what else was tried.

The settled runs started from 0.375 vpk in run S1 and needed 120 to 130 cycles, because the blanking comparator
settles at 0.382 to 0.387 vpk. They start from 0.385 vpk since. The rectifier testbench at tt, nominal, gave
(`signoff sim --samples 0 signoff/notrect.toml rectifier --corner tt`, extracted, against the same run of S1):

| Figure | 0.375 vpk (run S1) | 0.385 vpk |
|---|---|---|
| held codes | 4 / 4 | 4 / 4 |
| VREC (V) | 1.62321 | 1.62320 |
| PCE (%) | 88.612 | 88.611 |
| VCE (%) | 94.420 | 94.418 |
| reverse charge (%) | 0.4684 | 0.4656 |
| turn-off lateness (ns) | 5.326 to 5.746 | 5.336 to 5.747 |
| untrimmed reverse charge (%) | 3.910 | 3.918 |
| cycles of the settled run | 130 | 80 |

The settling rule and the trim window are unchanged.
