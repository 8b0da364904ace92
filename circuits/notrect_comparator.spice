.subckt notrect_comparator sense ref vss nw t0 t1 t2 t3 out

* self-biased current reference
xmb1 pb pb ref ref sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ gm/ID 11, 1.0 uA, lvt keeps the loop alive at 0.95 V, 32 um2 because the pair's offset scales the trim step
xmb2 nb pb ref ref sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ gm/ID 11, 1.0 uA
xmb3 pb nb rb vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ gm/ID 23, 1.0 uA, four times xmb4
xmb4 nb nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ gm/ID 20, 1.1 uA
xrb rb vss vss sky130_fd_pr__res_high_po w=0.35 l=60   $ about 56 kOhm, sets 1 uA at tt

* start-up
* st and ready form a latch that powers up holding. While it holds, pb is kicked down, m is cleared and out
* rests at ref, so the switch stays off. It lets go once nb carries half the current that pb draws, and ready
* then cuts the pull-ups of st, so the latch draws no current in operation.
* The hold must end as soon as the bias runs, because the input device draws a few hundred uA from a terminal
* that the held switch lets rise 1 V above ref, which stalls passive start-up near 0.63 V at slow_cold.
xms0 sx nb ref ref sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ pulls st up while nb is low
xms1 sx pb ref ref sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ a quarter of the xmb1 current
xms6 st ready sx ref sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ cuts both pull-ups once ready is up
xms2 st nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ half the xmb4 current
xms7 ready pb ref ref sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ raises ready once the bias runs
xms9 ready vss ref ref sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ keeps the latch from holding at the operating vrec
xms8 ready st vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ holds ready low while st is high
xms10 ref st ref ref sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ about 9 fF to ref, lifts st at power-up
xms11 vss ready vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ about 30 fF to vss, keeps ready low at power-up
xms3 pb st vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ kick, off in operation
xms4 m st vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ clears the pull-down mirror against the input device
xms5 out ready ref ref sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ holds out at ref

* ref-side gate line
xmd1 g1 g1 ref ref sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ gm/ID 10, 2.6 uA
xmn1 g1 nb vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ gm/ID 19, 2.6 uA
xmf g1b g1 ref ref sky130_fd_pr__pfet_01v8_lvt w=14 l=0.5 ad=4.06 as=4.06 pd=28.58 ps=28.58   $ gm/ID 16, 2.0 uA or about 15 units, which centres the range, 7 um2 since its offset moves g1b one for one
xr1 g1b g1 vss sky130_fd_pr__res_high_po w=0.35 l=72   $ about 67 kOhm, 9 mV of gate shift per trim unit
xmc vss g1b vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ about 70 fF, holds g1b against the sense edge

* common-gate input and pull-down mirror
xmi1 m g1b sense nw sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58   $ gm/ID 15, 5.4 uA at threshold, from sense
xmnm m m vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.6 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ gm/ID 11, long for matching
xmno out m vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.6 ad=0.87 as=0.87 pd=6.58 ps=6.58   $ gm/ID 11, 18 uA at threshold only

* sense-side gate line and pull-up
xmd2 g2 g2 sense nw sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ gm/ID 12, 3.6 uA from sense, same length as xmpo so the pull-up does not grow with the corner
xmn2 g2 nb vss vss sky130_fd_pr__nfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58   $ gm/ID 19, 4.0 uA
xmpo out g2 ref ref sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58   $ gm/ID 11, 18 uA at threshold only

* trim legs
* Each unit steers its current either through xr1 (bit 0) or straight into g1 (bit 1), so the
* threshold moves by a fixed gate shift per unit and the xmd1 current never changes with the code.
* A gate shift is linear in the unit count, unlike a current ratio on the weak-inversion input.
xsw1 leg1 t0 g1b ref sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ switch, minimum size
xsn1 g1 t0 leg1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ switch, minimum size
xcs1 leg1 nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ gm/ID 19, 140 nA unit
xsw2 leg2 t1 g1b ref sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ switch, minimum size
xsn2 g1 t1 leg2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ switch, minimum size
xcs2 leg2 nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ 140 nA unit
xsw3 leg3 t1 g1b ref sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ switch, minimum size
xsn3 g1 t1 leg3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ switch, minimum size
xcs3 leg3 nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ 140 nA unit
xsw4 leg4 t2 g1b ref sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ switch, minimum size
xsn4 g1 t2 leg4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ switch, minimum size
xcs4 leg4 nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ 140 nA unit
xsw5 leg5 t2 g1b ref sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ switch, minimum size
xsn5 g1 t2 leg5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ switch, minimum size
xcs5 leg5 nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ 140 nA unit
xsw6 leg6 t2 g1b ref sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ switch, minimum size
xsn6 g1 t2 leg6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ switch, minimum size
xcs6 leg6 nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ 140 nA unit
xsw7 leg7 t2 g1b ref sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ switch, minimum size
xsn7 g1 t2 leg7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ switch, minimum size
xcs7 leg7 nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ 140 nA unit
xsw8 leg8 t3 g1b ref sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ switch, minimum size
xsn8 g1 t3 leg8 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ switch, minimum size
xcs8 leg8 nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ 140 nA unit
xsw9 leg9 t3 g1b ref sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ switch, minimum size
xsn9 g1 t3 leg9 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ switch, minimum size
xcs9 leg9 nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ 140 nA unit
xsw10 leg10 t3 g1b ref sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ switch, minimum size
xsn10 g1 t3 leg10 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ switch, minimum size
xcs10 leg10 nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ 140 nA unit
xsw11 leg11 t3 g1b ref sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ switch, minimum size
xsn11 g1 t3 leg11 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ switch, minimum size
xcs11 leg11 nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ 140 nA unit
xsw12 leg12 t3 g1b ref sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ switch, minimum size
xsn12 g1 t3 leg12 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ switch, minimum size
xcs12 leg12 nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ 140 nA unit
xsw13 leg13 t3 g1b ref sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ switch, minimum size
xsn13 g1 t3 leg13 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ switch, minimum size
xcs13 leg13 nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ 140 nA unit
xsw14 leg14 t3 g1b ref sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ switch, minimum size
xsn14 g1 t3 leg14 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ switch, minimum size
xcs14 leg14 nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ 140 nA unit
xsw15 leg15 t3 g1b ref sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ switch, minimum size
xsn15 g1 t3 leg15 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ switch, minimum size
xcs15 leg15 nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ 140 nA unit

* route to the buffer, estimated until the block is drawn
cout out vss 5f

.ends
