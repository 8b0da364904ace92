Conduction path resistance
==========================

The extraction that sign-off simulates holds capacitance only, so the metal and contact resistance of the four
conduction paths is carried by ``notrect_routes`` in ``circuits/notrect_wires.spice``, one resistor on each pin
between the macro and the outside. The first plan gave each path 3 Ohm. The drawn bridge needs more, because
its diffusion contacts (licon, 185 Ohm a cut on n-diffusion and 585 Ohm on p-diffusion) sit one column to a
5 um strip.

The bridge's share is computed by ``layout/notrect.py`` from the drawn geometry at the typical corner, with the
sheet and contact resistances of the kit's Magic technology file (sky130A.tech, extraction section): li 12.8
Ohm/sq, met1 and met2 0.125 Ohm/sq, met3 0.047 Ohm/sq, mcon 9.3 Ohm, via 4.5 Ohm and via2 3.41 Ohm a cut. Each
pin is taken at its plate's end on the bridge edge, with the plate metals in parallel. The macro's own pin
straps (met4 over the bridge for ac1, vrec and ac2, the met3 plate for vss) add about 0.1 to 0.16 Ohm each,
estimated from their size. Values are in Ohm and mirrored paths are equal.

.. list-table::
   :header-rows: 1

   * - Path
     - Pin side
     - Metal, vias, mcon, li
     - licon
     - Drawn
     - In ``notrect_routes``
   * - ac1, MP1, vrec
     - ac1
     - 0.35
     - 4.18
     - 4.53
     - 4.7
   * - ac1, MP1, vrec
     - vrec
     - 0.36
     - 3.80
     - 4.16
     - 4.3
   * - ac1, MP1, vrec
     - both
     - 0.71
     - 7.98
     - 8.69
     - 9.0
   * - vss, MN2, ac2
     - vss
     - 0.51
     - 1.89
     - 2.40
     - 2.6
   * - vss, MN2, ac2
     - ac2
     - 0.55
     - 2.20
     - 2.75
     - 4.7
   * - vss, MN2, ac2
     - both
     - 1.06
     - 4.09
     - 5.15
     - 7.3

One resistor on each pin serves both paths through that pin, so ac1 and ac2 carry the larger of their pmos and
nmos sides, and the nmos path is modelled 2.2 Ohm high. Magic's own resistance extraction of the bridge gives
10.4 Ohm for the pmos path and 6.9 Ohm for the nmos path, licon included, from a run outside sign-off. Whether the
kit's transistor models already hold part of the contact resistance in their source and drain resistance was not
established, so the full licon share is counted here.

With these values the switch testbench gives a total on-resistance of 98.1 Ohm at slow_cold, against 88.0 Ohm
with the 3 Ohm budget, on the schematic (``signoff sim signoff/notrect.toml switch --corner slow_cold``).
