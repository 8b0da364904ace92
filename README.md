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
senses the terminal against VREC at the switch's own drain and source. Its output falls while the terminal is
above VREC and rises at the turn-off threshold, which four binary-weighted trim legs (15 unit instances) move
earlier in steps of about 5.5 mV from a late code 0. A body-bias selector ties each PMOS well to the higher of
its terminal and VREC. Until the comparator bias runs, a start-up latch holds the comparator output at VREC, so
the switch stays off and the bridge rectifies passively, and it lets go once the bias carries half its current.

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
| circuits/notrect_comparator.spice | common-gate push-pull comparator with its self-bias, start-up and trim legs |
| circuits/notrect_buffer.spice | two tapered inverters driving a PMOS gate |
| circuits/notrect_bodybias.spice | cross-coupled PMOS well selector |
| circuits/notrect_wires.spice | `notrect_routes`, the drawn resistance of the conduction paths (2.6 to 4.7 Ohm on each pin, doc/routes.rst), placed by every testbench between the pins and the outside |
| layout/notrect.py | klayout.db script that draws every leaf and the macro into build/gds/ and prints the drawn resistance of each conduction path |
| layout/fingers.py | writes the macro's extraction with each group of parallel fingers as one instance into build/simulated/, the netlist that the macro's testbenches simulate |
| layout/picture.py | draws doc/notrect_layout.png from the macro's GDS |
| benches/ | testbenches: plain decks (switch, idle, comparator, bias_start) and Python commands (halfbridge, rectifier, startup) |
| notrect/ | measurements, trim procedure, deck runner, the gm/ID sweep, and the generators of the README tables, doc/crossings.rst, doc/rectifier_mismatch.rst and doc/turn_off_prediction.rst |
| signoff/ | sign-off configurations (notrect.toml for every row, notrect_macro.toml for the drawn macro), the locked limits, the pending list, and the crossing corners in signoff/crossings/ |
| doc/ | design review table, design failures, conduction path resistance, crossing table, 30-sample rectifier runs, turn-off prediction, plots |

## Results

Every figure below is from the drawn layout, from run R5: `.ci/run` with an empty HOME in a clean clone of
commit 78e3c33 on 2026-12-23, on 8 cores, 18 minutes, ending in `SIGNOFF OPEN` for notrect.toml and
`SIGNOFF PASS` for notrect_macro.toml. "extracted" means the macro's own extraction for the rows of the idle,
halfbridge, rectifier and startup testbenches, and the leaves' extractions for the rows of the switch,
comparator and bias_start testbenches (see Layout). The table is made by `make results` (`notrect/results.py`)
from that run's `build/signoff/notrect/spec/values.csv`. Rows with mismatch are judged on their fixed-seed
samples alone, so their nominal value is not listed. The 3sigma rows are judged on the mean less and plus three
sigma of the same 30 samples.

| Row | Limit | Unit | tt | slow_cold | fast_hot | From |
|---|---|---|---|---|---|---|
| vrec_tt | ≥ 1.3 ≤ 1.9 | V | 1.578 | - | - | extracted |
| vrec | ≥ 1.3 ≤ 1.9 | V | 1.578 | 1.438 | 1.708 | extracted |
| pce | ≥ 75 | % | (3 samples 83.74 to 85.06) | (3 samples 85.58 to 86.13) | (3 samples 80.71 to 82.22) | extracted |
| vce | ≥ 90 | % | (3 samples 93.98 to 94.05) | (3 samples 92.96 to 93.02) | (3 samples 94.29 to 94.38) | extracted |
| reverse_charge | ≤ 2 | % | (3 samples 0.4941 to 0.9221) | (3 samples 0.1659 to 0.8636) | (3 samples 0.2564 to 0.3082) | extracted |
| reverse_untrimmed | stretch | % | 9.052 | 4.578 | 13.36 | extracted |
| startup | ≤ 150 | us | 28.97 | 35.61 | 26.32 | extracted |
| iq | ≤ 25 | uA | 15.45 | - | - | extracted |
| ron_total | ≤ 130 | Ohm | 67.5 | 98.09 | 58.87 | extracted |
| comparator_start | ≥ 0.9 ≤ 1.1 |  | 1 | 1 | 1 | extracted |
| trim_search | ≤ 0.5 | points | not measured | | | |
| model_pce | ≤ 3 | points | not measured | | | |
| pce_typ_stretch | ≥ 88 stretch | % | 83.8 | - | - | extracted |
| pce_stretch | ≥ 80 stretch | % | 83.8 | 85.44 | 80.93 | extracted |
| turn_on_once | ≤ 1 |  | 1 | 1 | 2 | extracted |
| turn_on_every_cycle | ≥ 1 |  | 1 | 1 | 1 | extracted |
| turn_on_delay | ≤ 2.5 | ns | (30 samples -0.853 to 1.069) | (30 samples 1.359 to 1.987) | (30 samples -0.7692 to 1.555) | extracted |
| turn_on_delay_held | ≤ 2.5 stretch | ns | 3.465 | 3.684 | 3.18 | extracted |
| code0_late | ≥ 0 | ns | (30 samples 30.37 to 43.93) | (30 samples 17.31 to 29.82) | (30 samples 43.27 to 59.47) | extracted |
| code0_late_3sigma | ≥ 0 | ns | mean ± 3 sigma 27.57 to 48.37 | mean ± 3 sigma 14.55 to 34.23 | mean ± 3 sigma 40.09 to 63.1 | extracted |
| end_code_in_time | ≥ 0 | ns | (30 samples 12.85 to 16.98) | (30 samples 11.03 to 15.16) | (30 samples 7.876 to 18.61) | extracted |
| end_code_in_time_3sigma | ≥ 0 | ns | mean ± 3 sigma 11.64 to 18.02 | mean ± 3 sigma 9.366 to 17.17 | mean ± 3 sigma 6.668 to 21.27 | extracted |
| trim_step_spread | ≤ 1.3 |  | 1.034 | 1.059 | 1.181 | extracted |

The nominal runs of R5 held codes 8/8 at tt and slow_cold and 9/9 at fast_hot. At tt and slow_cold each switch
turns on once a cycle. At fast_hot the held codes turn off early at 70 C and one switch turns on twice in a cycle
(`turn_on_once`, pending with the drift of the held code). doc/turn_off_prediction.rst compares the rectifier's
turn-off with the half-bridge testbench's. The start-up testbench's first comparator-driven turn-on comes at 6.6,
10.0 and 5.1 us at tt, slow_cold and fast_hot, and no gate stays low for over half a period above the VREC at which
a switch with its gate low passes 10 uA (0.590, 0.722 and 0.405 V). PCE is 81 to 86%, below the stretch rows'
88% and 80% in places, because the comparator written finger by finger draws about 2.4 times the operating current
of the earlier one (doc/failures.rst). The plots below are from run R2 of the first cut's comparator and are kept
until `make plots` is run on a whole run of this one.

![rectifier waveforms at tt](doc/rectifier_tt.png)

![comparator threshold against code](doc/thresholds.png)

Outside CI, `make crossings` ran each testbench once at seven crossings of the specification's ranges, on the
macro's extraction (doc/crossings.rst, commit 9af96ae, the same circuits as R5). The short start-up testbench passes
at every crossing. The held code's drift with temperature misses at four: VCE 87.64% with three turn-ons a cycle
at ss, 70 C, low drive, two turn-ons at ff, 70 C with res/cap high, and 2.67% and 2.43% reverse charge at ff, 0 C,
high drive. These are listed in `signoff/pending`.

## Trim coverage

The comparator, written finger by finger as drawn, has a static offset sigma of 5.3 mV at code 0 and 6.4 mV at
code 15 at tt (30 samples of its extraction, a sweep of sense against ref with the well held at ref). The half-bridge
testbench shows over 30 fixed-seed samples at every corner that every sample can be trimmed. It runs the macro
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

A negative turn-on delay means that the gate reaches half swing before the terminal crosses VREC, because code 0
lies about 46 mV below zero at tt. The short reverse current that this causes is part of the rectifier rows'
reverse charge.

The rectifier testbench over 30 samples at fast_hot and at ss, 70 C, low drive (`make mismatch`, outside CI) is in
doc/rectifier_mismatch.rst, run on the macro's extraction at commit 4ac9f63 (the circuits of R5), 68 minutes on 8
cores. The held code drifts early from 27 C to 70 C: at fast_hot 25 of 30 samples turn on more than once a cycle and
3 miss 90% VCE (87.5% worst), and at ss, 70 C, low drive every sample turns on more than once and 27 miss 90% VCE
(80.8% worst). Reverse charge stays at or below 0.52%. The three fixed-seed samples of CI meet VCE. That case is
open (signoff/pending); doc/failures.rst records the attempts on it.

## Trim

The rectifier and startup testbenches first run the trim procedure at 27 C and 4.2 V drive with the corner's
process and mismatch sample, then hold the codes at the corner. Each evaluation starts from VREC precharged to
0.39 vpk and reads the mean VREC of cycles 10 to 30. Comparator A is searched with B at code 0, then B with A held,
at most eight readings each: codes 0, 5, 10 and 15, then single steps from the best reading. Among the codes read
within 0.3 mV of the best reading the lowest (latest turn-off) is kept, and the held code is then stepped one code
later to cover part of the legs' drift with temperature. The comparator's blanking time removes the bounce at turn-on
that a second step used to cover. The untrimmed figures use code 0 on both comparators.

## Layout

`layout/notrect.py` draws every leaf and the macro with klayout.db into build/gds/ (`make layout`). The bridge is
placed in the middle, and halves A and B mirror each other on either side. Each half's buffer and body-bias
selector sit on the bridge's vrec plate. Each comparator has its own p-tap guard ring and senses its terminal and
VREC at its own switch's plates. Its matched devices (xmb1/xmb2, xmf with xmd1, xmi1/xmd2, xmnm/xmno, xmb3/xmb4)
are interdigitated or common-centroid with dummies at both ends, and the 15 trim units form one row with a dummy
sink at each end. Above its resistors each comparator carries a capacitor of about 1.1 pF from its selected well
to vss (design review P6).

| Pin | Layer | Place |
|---|---|---|
| ac1, vrec, ac2 | met4 | bottom edge, over the bridge |
| vss | met3 | bottom edge, on the bridge's vss plate |
| ta0..ta3 | met2 | left edge |
| tb0..tb3 | met2 | right edge |

The macro is 215.05 x 34.85 um (7495 um2, against a target of 8000 um2). It is DRC clean in KLayout's and Magic's
decks and matches its schematic in LVS, both in `signoff/notrect_macro.toml`, where the idle testbench also runs on
its extraction at every corner. The comparator is written finger by finger as drawn, so its schematic and its
extraction give the same static thresholds within 0.01 mV. The drawn resistance of the conduction paths is in
doc/routes.rst and is carried by `notrect_routes`, because the extraction holds capacitance only.

The rows of `signoff/notrect.toml` run on the drawn layout. Each leaf has its layout key, so signoff extracts it,
and the switch, comparator and bias_start testbenches simulate those extractions. The macro's own extraction is written by `make extract`,
which every sign-off target runs first, and is given to every testbench that instantiates the macro as the cell
`notrect` (the `[[cell]]` entry). Before it is simulated, `layout/fingers.py` writes each group of parallel fingers
(same nets, model, width and length) as one instance with `m` and `mult` set to the finger count. `m` multiplies
the device and `mult` divides the kit's threshold mismatch by the square root of the count, so the group draws the
spread of its summed fingers, though not the same sample as the fingers drawn one by one. This cuts the
transistors from 378 to 179 instances.

| Testbench | Netlist |
|---|---|
| switch, comparator, bias_start | the leaves' extractions (signoff) |
| idle, halfbridge, rectifier | the macro's extraction, fingers merged (build/simulated/notrect.spice) |
| startup, startup_hazard | the macro's extraction, fingers merged, and the extractions of the bridge and body-bias leaves for the DC run that gives the hazard VREC |

In the run folders of R5 the rectifier testbench's cells.spice includes build/simulated/notrect.spice, and its decks
include no circuits/notrect.spice.

The merging was compared on the rectifier testbench at tt, nominal, on an earlier centring of the same drawn
comparator (`signoff sim --samples 0 signoff/notrect.toml rectifier --corner tt`, with the cell's netlist set to
build/extracted/notrect.spice and to build/simulated/notrect.spice):

| Figure | Fingers one by one | Fingers merged |
|---|---|---|
| held codes | 8 / 6 | 8 / 6 |
| VREC (V) | 1.5704 | 1.5703 |
| PCE (%) | 82.623 | 82.627 |
| reverse charge (%) | 0.1992 | 0.1992 |
| VCE (%) | 89.67 | 90.29 |
| most turn-ons a cycle | 3 | 3 |
| CPU (s) | 1185 | 496 |

![macro layout](doc/notrect_layout.png)

## Sign-off

`signoff` (installed on the design machines as `/usr/local/bin/signoff`) is the sign-off tool this project needs.
`signoff/notrect.toml` holds every row of the specification and the project's own rows, and includes the locked
`signoff/notrect.limits.toml`. `signoff/notrect_macro.toml` holds the drawn macro (DRC, LVS, extraction and its
idle current). Only a run that ends in `SIGNOFF PASS` is signed off. The current verdict of notrect.toml is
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

CPU time of each testbench in run R5, from the `cpu_s` figure that the command testbenches print (their own and
their ngspice runs' CPU time) and, for the plain decks, ngspice's elapsed time on one thread.

| Testbench | Runs | CPU minutes |
|---|---|---|
| bias_start | 3 | 0.4 |
| comparator | 3 | 3.2 |
| halfbridge | 93 | 9.3 |
| idle | 1 | 0.1 |
| rectifier | 12 | 90.7 |
| startup | 3 | 18.2 |
| switch | 3 | 0.0 |
| all | 118 | 121.9 |

The whole of R5 took 124 CPU-minutes (user time of `.ci/run`), which includes the faults check (82 s of wall time),
notrect_macro.toml (about 0.5 minutes) and the unit tests. That is within the 150 CPU-minutes that CI can spend
on a 2-core machine, but above the 110 that were meant to leave room for the model's testbenches. A rectifier
run is one settled run at code 0, 11 to 15 trim evaluations of 30 cycles and one settled run at the held codes.

The rows run on the macro's extraction, which holds one device per finger (378 transistors). On an earlier layout,
with 364 transistors against 154 in its schematic, it cost 2.4 times the schematic's CPU time on the rectifier
testbench. `layout/fingers.py` merges each group of
parallel fingers before simulation (see Layout for the comparison run), which brings a rectifier run back to
about the schematic's cost per cycle. A rectifier run took 373 to 555 CPU-seconds in R5, with eight runs at once on
8 cores, against 331 for the nominal run at tt on the schematic in R4. The rectifier testbench's total rose from
72.9 to 90.7 CPU-minutes, because its settled run at the held codes now takes 120 to 150 cycles to meet the
settling rule, against 70 in that run of R4. The settling rule and the trim window are unchanged.
