Conduction path resistance
==========================

Each comparator senses its terminal and VREC at the plates of its own switch, so the resistance between a power
device's channel and its plates is part of what the comparator sees. The extraction that sign-off simulates holds
capacitance only, and this resistance is therefore added to the simulated netlist from the drawn geometry. The
diffusion contacts dominate it, because licon is 185 Ohm a cut on n-diffusion and 585 Ohm on p-diffusion and the
bridge's 5 um strips carry one column each.

Contacts and strips
-------------------

``layout/notrect.py`` computes the resistance from each plate's end on the bridge edge, where the comparator, buffer
and body-bias selector connect, to the channel of MP1, MP2, MN1 and MN2. It takes the plate metals in parallel, the
plate's via stack, the met1 teeth, the mcons, the li over each strip and the licon columns, with the sheet and
contact resistances of the kit's Magic technology file (sky130A.tech, extraction section): li 12.8 Ohm/sq, met1
and met2 0.125 Ohm/sq, met3 and met4 0.047 Ohm/sq, licon as above, mcon 9.3 Ohm, via 4.5 Ohm, via2 and via3 3.41
Ohm a cut. ``make layout`` prints the parts and writes the totals to ``build/contacts.txt``.

``layout/fingers.py`` reads that file when it writes ``build/simulated/notrect.spice``. Each device's merged
instance gets its own drain and source nets (``mp1_ac1``, ``mp1_vrec`` and so on), and a
``sky130_fd_pr__res_generic_m4`` of 4 um width, sized at the kit's nominal 0.046 Ohm/sq, joins each of them to its
plate net. The comparators' sense and ref inputs, the buffers, the body-bias selectors, MN1's and MN2's gates and
every wiring capacitor stay on the plate nets. The extraction itself and the schematics used for LVS hold no such
resistors. A contact file that is missing, garbled, or names a device that is not found exactly once in the
extraction stops ``make extract``.

Values are in Ohm at tt. Mirrored devices are equal.

.. list-table::
   :header-rows: 1

   * - Device
     - Plate
     - Plate, vias, teeth, mcon, li
     - licon
     - Total
   * - MP1, MP2
     - ac1, ac2
     - 0.35
     - 4.18
     - 4.53
   * - MP1, MP2
     - vrec
     - 0.36
     - 3.80
     - 4.16
   * - MN1, MN2
     - ac1, ac2
     - 0.55
     - 2.20
     - 2.75
   * - MN1, MN2
     - vss
     - 0.51
     - 1.89
     - 2.40

Pin straps
----------

Only the macro's own pin straps lie outside the tap points. They are carried by ``notrect_routes`` in
``circuits/notrect_wires.spice``, one element on each pin, which every testbench places between the macro's pins and
the outside. The ac1, ac2 and vrec pins are met4 straps from the bottom edge to their plates with via3 arrays onto
the plates. The vss pin is the met3 plate itself, so ``notrect_routes`` joins it with a 0 V source.

.. list-table::
   :header-rows: 1

   * - Pin
     - Strap (Ohm)
   * - ac1, ac2
     - 0.111
   * - vrec
     - 0.158
   * - vss
     - 0

A path through a PMOS switch thus holds 8.69 Ohm of contacts and strips and 0.27 Ohm of pin straps, and a path
through an NMOS switch 5.15 and 0.11 Ohm.

Switch testbench
----------------

The switch testbench simulates the extractions of the bridge and body-bias leaves, in which each terminal is one
net. ``make layout`` also writes ``build/simulated/notrect_contacts.spice`` from the same contact file, with one
subcircuit for each device (``notrect_contacts_mp1`` and so on). The testbench places MP1's and MN2's between
``notrect_routes`` and the bridge leaf, since those two carry its current, and keeps the body-bias selectors and
gate ties on the plate side. ``ron_total`` is taken pin to pin, and ``ron_p`` and ``ron_n`` plate to plate, so
they include the contacts and strips of their switch.

Before this split one resistor on each pin carried the larger of the PMOS and NMOS sides, so the NMOS path was
modelled about 2 Ohm high. With every device's own values the switch testbench gives:

.. list-table::
   :header-rows: 1

   * - Corner
     - ``ron_total``, resistance on the pins (Ohm)
     - ``ron_total``, split (Ohm)
     - ``ron_p``, split (Ohm)
     - ``ron_n``, split (Ohm)
   * - slow_cold
     - 98.09
     - 96.57
     - 72.74
     - 23.42
   * - tt
     - 67.50
     - 65.88
     - 46.64
     - 18.85

Magic's own resistance extraction of the bridge gives 10.4 Ohm for the PMOS path and 6.9 Ohm for the NMOS path,
licon included, from a run outside sign-off. Whether the kit's transistor models already hold part of the contact
resistance in their source and drain resistance was not established, so the full licon share is counted here.
