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
earlier in steps of 3.4 to 5.5 mV from a late code 0. A body-bias selector ties each PMOS well to the higher of
its terminal and VREC. Until the comparator bias runs, a start-up branch holds the comparator output at VREC, so
the switch stays off and the bridge rectifies passively.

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
| layout/lvs_netlists.py | writes the circuits without their wire-load estimates into build/lvs/, for LVS of the drawn macro |
| layout/picture.py | draws doc/notrect_layout.png from the macro's GDS |
| benches/ | testbenches: plain decks (switch, idle, comparator, bias_start) and Python commands (halfbridge, rectifier, startup) |
| notrect/ | measurements, trim procedure, deck runner, the gm/ID sweep, and the generators of the README tables, doc/crossings.rst, doc/rectifier_mismatch.rst and doc/turn_off_prediction.rst |
| signoff/ | sign-off configurations (notrect.toml for every row, notrect_macro.toml for the drawn macro), the locked limits, the pending list, and the crossing corners in signoff/crossings/ |
| doc/ | design review table, design failures, conduction path resistance, crossing table, 30-sample rectifier runs, turn-off prediction, plots |

## Results

Every figure below is from the schematic (no block is drawn yet), from run R2: `make check` in a clean clone of
commit bb3b240 on 2026-12-22, on 8 cores, 12.2 minutes. The table is made by `make results`
(`notrect/results.py`) from that run's `build/signoff/notrect/spec/values.csv`. Rows with mismatch are judged on
their three fixed-seed samples alone, so their nominal value is not listed.

| Row | Limit | Unit | tt | slow_cold | fast_hot | From |
|---|---|---|---|---|---|---|
| vrec_tt | ≥ 1.3 ≤ 1.9 | V | 1.643 | - | - | schematic |
| vrec | ≥ 1.3 ≤ 1.9 | V | 1.643 | 1.478 | 1.783 | schematic |
| pce | ≥ 75 | % | (3 samples 89.81 to 90.38) | (3 samples 90.07 to 90.69) | (3 samples 87.8 to 88.3) | schematic |
| vce | ≥ 90 | % | (3 samples 95.11 to 95.17) | (3 samples 93.39 to 93.86) | (3 samples 95.42 to 95.45) | schematic |
| reverse_charge | ≤ 2 | % | (3 samples 0.2523 to 0.3488) | (3 samples 0.5295 to 0.6519) | (3 samples 0.3955 to 0.6848) | schematic |
| reverse_untrimmed | stretch | % | 10.04 | 6.913 | 13.94 | schematic |
| startup | ≤ 150 | us | 31.09 | 36.32 | 27.31 | schematic |
| iq | ≤ 25 | uA | 13.99 | - | - | schematic |
| ron_total | ≤ 130 | Ohm | 57.63 | 88.03 | 49.41 | schematic |
| comparator_start | ≥ 0.9 ≤ 1.1 |  | 1 | 1 | 1 | schematic |
| trim_search | ≤ 0.5 | points | not measured | | | |
| model_pce | ≤ 3 | points | not measured | | | |
| pce_typ_stretch | ≥ 88 stretch | % | 90.88 | - | - | schematic |
| pce_stretch | ≥ 80 stretch | % | 90.88 | 91.1 | 88.74 | schematic |
| turn_on_once | ≤ 1 |  | 1 | 1 | 1 | schematic |
| turn_on_every_cycle | ≥ 1 |  | 1 | 1 | 1 | schematic |
| turn_on_delay | ≤ 2.5 | ns | 0.986 | 1.871 | 0.2514 | schematic |
| code0_late | ≤ 0 | mV | -36.91 | -11.15 | -53.31 | schematic |

The nominal runs of R2 held codes 9/9 at tt and slow_cold and 8/9 at fast_hot. Their switches turned off 4.2 to 4.8
ns (tt), 8.0 to 8.8 ns (slow_cold) and 5.3 to 10.7 ns (fast_hot) after zero current, with one turn-on of each switch
in every cycle, and delivered 1125, 911 and 1325 uW. Over the nine mismatch samples the earliest turn-off was 3.3 ns
after zero current. Start-up became active (first comparator-driven turn-on) at a VREC of 0.61 V at tt, 0.72 V at
slow_cold and 0.51 V at fast_hot, below the passive plateau. The comparator testbench gives trim steps of 4.8 to
5.1 mV at tt, 3.4 to 3.5 mV at slow_cold and 4.8 to 5.5 mV at fast_hot, and a turn-off threshold at code 15 of
+37, +40 and +26 mV. `make plots` draws the figures below from the same run.

![rectifier waveforms at tt](doc/rectifier_tt.png)

![comparator threshold against code](doc/thresholds.png)

## Trim

The rectifier and startup testbenches first run the trim procedure at 27 C and 4.2 V drive with the corner's
process and mismatch sample, then hold the codes at the corner. Each evaluation starts from VREC precharged to
0.39 vpk and reads the mean VREC of cycles 10 to 30. Comparator A is searched with B at code 0, then B with A held,
at most eight readings each: codes 0, 5, 10 and 15, then single steps from the best reading. Among the codes read
within 0.3 mV of the best reading the lowest (latest turn-off) is kept, and the held code is then stepped one code
later. That step covers the flat top of VREC against code, on which the best reading can turn off early, and part
of the legs' drift with temperature. The untrimmed figures use code 0 on both comparators.

## Sign-off

`signoff` (installed on the design machines as `/usr/local/bin/signoff`) is the sign-off tool this project needs.
It runs every testbench at the corners of `signoff/notrect.limits.toml` and holds each figure to its limit. Only a
run that ends in `SIGNOFF PASS` is signed off. The current verdict is `SIGNOFF OPEN`: every figure that is not met
yet, and every part not built yet, stands in `signoff/pending` with its reason.

## Use

| Command | What it runs |
|---|---|
| `make` | the rectifier testbench at the typical corner, printing its figures |
| `make check` | the unit tests and `signoff run` on every configuration in `signoff/` (the test command of CI) |
| `make gmid` | gm/ID against current density for the comparator's devices at tt and slow_cold |
| `make bench BENCH=switch CORNER=slow_cold` | one testbench at one corner |

CI (`.ci/run`) installs numpy, scipy, matplotlib and pytest in a virtual environment, runs `make check` and prints
`signoff/pending`. ngspice 45, signoff and the sky130A PDK come with the machine.

## CPU time

CPU time of each testbench in run R2, from the `cpu_s` figure that the command testbenches print (their own and
their ngspice runs' CPU time) and, for the plain decks, ngspice's elapsed time on one thread.

| Testbench | Runs | CPU minutes |
|---|---|---|
| bias_start | 3 | 0.2 |
| comparator | 3 | 2.4 |
| idle | 1 | 0.1 |
| rectifier | 12 | 67.7 |
| startup | 3 | 13.8 |
| switch | 3 | 0.0 |
| all | 25 | 84.2 |

The whole signoff run took 84 CPU-minutes against the plan's 120 for everything, and the behavioural model's
trim_model testbench (about 40 CPU-minutes in the plan) is still to come. A rectifier run is one settled run at code
0, 11 to 15 trim evaluations of 30 cycles and one settled run at the held codes, which needed 40 to 110 cycles to
settle.
