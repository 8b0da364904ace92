.subckt notrect_comparator sense ref vss nw t0 t1 t2 t3 out

* self-biased current reference
xmb1_1 pb pb ref ref sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=0.58 as=0.58 pd=4.29 ps=4.29   $ gm/ID 10, 1.3 uA, lvt keeps the loop alive at 0.95 V, 32 um2 because the pair's offset scales the trim step
xmb1_2 pb pb ref ref sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=0.58 as=0.58 pd=4.29 ps=4.29
xmb2_1 nb pb ref ref sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=0.58 as=0.58 pd=4.29 ps=4.29   $ gm/ID 10, 1.3 uA
xmb2_2 nb pb ref ref sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=0.58 as=0.58 pd=4.29 ps=4.29
xmb3_1 pb nb rb vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=0.58 as=0.58 pd=4.29 ps=4.29   $ gm/ID 22, 1.3 uA, four times xmb4
xmb3_2 pb nb rb vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=0.58 as=0.58 pd=4.29 ps=4.29
xmb3_3 pb nb rb vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=0.58 as=0.58 pd=4.29 ps=4.29
xmb3_4 pb nb rb vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=0.58 as=0.58 pd=4.29 ps=4.29
xmb4_1 nb nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=0.58 as=0.58 pd=4.29 ps=4.29   $ gm/ID 19, 1.3 uA
xrb rb vss vss sky130_fd_pr__res_high_po w=0.35 l=42   $ about 39 kOhm, sets 1.3 uA at tt and with xr1 the trim step of 5.5 mV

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
xms9 ready vss ref ref sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ keeps the latch from holding at the operating vrec, 1 um long so that a weak st at ss, 0 C still holds ready low
xms8 ready st vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ holds ready low while st is high
xms10 ref st ref ref sky130_fd_pr__pfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ about 27 fF to ref, lifts st at power-up against its wiring to vss and nb
xms11 vss ready vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ about 30 fF to vss, keeps ready low at power-up
xms3 pb st vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ kick, off in operation
xms4 m st vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ clears the pull-down mirror against the input device
xms5 out ready ref ref sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ holds out at ref

* ref-side gate line
xmd1_1 g1 g1 ref ref sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.145 as=0.145 pd=1.29 ps=1.29   $ gm/ID 9, 3.2 uA at code 0
xmd1_2 g1 g1 ref ref sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.145 as=0.145 pd=1.29 ps=1.29
xmn1_1 g1 nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.29 as=0.29 pd=2.29 ps=2.29   $ gm/ID 19, 2.6 uA
xmn1_2 g1 nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.29 as=0.29 pd=2.29 ps=2.29
xmn1_3 g1 nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.29 as=0.29 pd=2.29 ps=2.29
xmn1_4 g1 nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.29 as=0.29 pd=2.29 ps=2.29
xmf_1 g1b g1 ref ref sky130_fd_pr__pfet_01v8_lvt w=1 l=1.35 ad=0.145 as=0.145 pd=1.29 ps=1.29   $ gm/ID 11, 2.0 uA or about 12 units, which places code 0, 8 um2 since its offset moves g1b one for one
xmf_2 g1b g1 ref ref sky130_fd_pr__pfet_01v8_lvt w=1 l=1.35 ad=0.145 as=0.145 pd=1.29 ps=1.29
xmf_3 g1b g1 ref ref sky130_fd_pr__pfet_01v8_lvt w=1 l=1.35 ad=0.145 as=0.145 pd=1.29 ps=1.29
xmf_4 g1b g1 ref ref sky130_fd_pr__pfet_01v8_lvt w=1 l=1.35 ad=0.145 as=0.145 pd=1.29 ps=1.29
xmf_5 g1b g1 ref ref sky130_fd_pr__pfet_01v8_lvt w=1 l=1.35 ad=0.145 as=0.145 pd=1.29 ps=1.29
xmf_6 g1b g1 ref ref sky130_fd_pr__pfet_01v8_lvt w=1 l=1.35 ad=0.145 as=0.145 pd=1.29 ps=1.29
xr1 g1b g1 vss sky130_fd_pr__res_high_po w=0.35 l=86   $ about 80 kOhm, 14 mV of gate shift per trim unit
xmc_1 vss g1b vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.29 as=0.29 pd=2.29 ps=2.29   $ about 70 fF, holds g1b against the sense edge
xmc_2 vss g1b vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.29 as=0.29 pd=2.29 ps=2.29

* common-gate input and pull-down mirror
xmi1_1 m g1b sense nw sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.145 as=0.145 pd=1.29 ps=1.29   $ gm/ID 8, 41 uA at threshold, from sense
xmi1_2 m g1b sense nw sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.145 as=0.145 pd=1.29 ps=1.29
xmi1_3 m g1b sense nw sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.145 as=0.145 pd=1.29 ps=1.29
xmi1_4 m g1b sense nw sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.145 as=0.145 pd=1.29 ps=1.29
xmi1_5 m g1b sense nw sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.145 as=0.145 pd=1.29 ps=1.29
xmi1_6 m g1b sense nw sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.145 as=0.145 pd=1.29 ps=1.29
xmi1_7 m g1b sense nw sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.145 as=0.145 pd=1.29 ps=1.29
xmi1_8 m g1b sense nw sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.145 as=0.145 pd=1.29 ps=1.29
xmi1_9 m g1b sense nw sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.145 as=0.145 pd=1.29 ps=1.29
xmi1_10 m g1b sense nw sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.145 as=0.145 pd=1.29 ps=1.29
xmi1_11 m g1b sense nw sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.145 as=0.145 pd=1.29 ps=1.29
xmi1_12 m g1b sense nw sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.145 as=0.145 pd=1.29 ps=1.29
xmnm_1 m m vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.6 ad=0.0725 as=0.0725 pd=0.79 ps=0.79   $ gm/ID 4, long for matching
xmnm_2 m m vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.6 ad=0.0725 as=0.0725 pd=0.79 ps=0.79
xmno_1 out m vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.6 ad=0.0725 as=0.0725 pd=0.79 ps=0.79   $ gm/ID 4, 80 uA at threshold only. Twice xmnm, so that xmi1 trips at a current density that keeps xmf saturated at code 15 at fast_hot
xmno_2 out m vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.6 ad=0.0725 as=0.0725 pd=0.79 ps=0.79
xmno_3 out m vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.6 ad=0.0725 as=0.0725 pd=0.79 ps=0.79
xmno_4 out m vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.6 ad=0.0725 as=0.0725 pd=0.79 ps=0.79

* sense-side gate line and pull-up
xmd2_1 g2 g2 sense nw sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.145 as=0.145 pd=1.29 ps=1.29   $ gm/ID 9, 3.9 uA from sense, same length as xmpo so the pull-up does not grow with the corner
xmd2_2 g2 g2 sense nw sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.145 as=0.145 pd=1.29 ps=1.29
xmn2_1 g2 nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.29 as=0.29 pd=2.29 ps=2.29   $ gm/ID 19, 3.9 uA
xmn2_2 g2 nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.29 as=0.29 pd=2.29 ps=2.29
xmn2_3 g2 nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.29 as=0.29 pd=2.29 ps=2.29
xmn2_4 g2 nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.29 as=0.29 pd=2.29 ps=2.29
xmn2_5 g2 nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.29 as=0.29 pd=2.29 ps=2.29
xmn2_6 g2 nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.29 as=0.29 pd=2.29 ps=2.29
xmpo_1 out g2 ref ref sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.29 as=0.29 pd=2.29 ps=2.29   $ gm/ID 7, 80 uA at threshold only
xmpo_2 out g2 ref ref sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.29 as=0.29 pd=2.29 ps=2.29
xmpo_3 out g2 ref ref sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.29 as=0.29 pd=2.29 ps=2.29
xmpo_4 out g2 ref ref sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.29 as=0.29 pd=2.29 ps=2.29
xmpo_5 out g2 ref ref sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.29 as=0.29 pd=2.29 ps=2.29
xmpo_6 out g2 ref ref sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.29 as=0.29 pd=2.29 ps=2.29
xmpo_7 out g2 ref ref sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.29 as=0.29 pd=2.29 ps=2.29
xmpo_8 out g2 ref ref sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.29 as=0.29 pd=2.29 ps=2.29
xmpo_9 out g2 ref ref sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.29 as=0.29 pd=2.29 ps=2.29
xmpo_10 out g2 ref ref sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.29 as=0.29 pd=2.29 ps=2.29

* trim legs
* Each unit steers its current either through xr1 (bit 0) or straight into g1 (bit 1), so the
* threshold moves by a fixed gate shift per unit and the xmd1 current never changes with the code.
* A gate shift is linear in the unit count, unlike a current ratio on the weak-inversion input.
xsw1 leg1 t0 g1b ref sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ switch, minimum size
xsn1 g1 t0 leg1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ switch, minimum size
xcs1 leg1 nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ gm/ID 18, 170 nA unit
xsw2 leg2 t1 g1b ref sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ switch, minimum size
xsn2 g1 t1 leg2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ switch, minimum size
xcs2 leg2 nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ 170 nA unit
xsw3 leg3 t1 g1b ref sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ switch, minimum size
xsn3 g1 t1 leg3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ switch, minimum size
xcs3 leg3 nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ 170 nA unit
xsw4 leg4 t2 g1b ref sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ switch, minimum size
xsn4 g1 t2 leg4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ switch, minimum size
xcs4 leg4 nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ 170 nA unit
xsw5 leg5 t2 g1b ref sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ switch, minimum size
xsn5 g1 t2 leg5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ switch, minimum size
xcs5 leg5 nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ 170 nA unit
xsw6 leg6 t2 g1b ref sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ switch, minimum size
xsn6 g1 t2 leg6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ switch, minimum size
xcs6 leg6 nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ 170 nA unit
xsw7 leg7 t2 g1b ref sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ switch, minimum size
xsn7 g1 t2 leg7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ switch, minimum size
xcs7 leg7 nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ 170 nA unit
xsw8 leg8 t3 g1b ref sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ switch, minimum size
xsn8 g1 t3 leg8 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ switch, minimum size
xcs8 leg8 nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ 170 nA unit
xsw9 leg9 t3 g1b ref sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ switch, minimum size
xsn9 g1 t3 leg9 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ switch, minimum size
xcs9 leg9 nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ 170 nA unit
xsw10 leg10 t3 g1b ref sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ switch, minimum size
xsn10 g1 t3 leg10 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ switch, minimum size
xcs10 leg10 nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ 170 nA unit
xsw11 leg11 t3 g1b ref sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ switch, minimum size
xsn11 g1 t3 leg11 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ switch, minimum size
xcs11 leg11 nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ 170 nA unit
xsw12 leg12 t3 g1b ref sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ switch, minimum size
xsn12 g1 t3 leg12 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ switch, minimum size
xcs12 leg12 nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ 170 nA unit
xsw13 leg13 t3 g1b ref sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ switch, minimum size
xsn13 g1 t3 leg13 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ switch, minimum size
xcs13 leg13 nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ 170 nA unit
xsw14 leg14 t3 g1b ref sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ switch, minimum size
xsn14 g1 t3 leg14 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ switch, minimum size
xcs14 leg14 nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ 170 nA unit
xsw15 leg15 t3 g1b ref sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ switch, minimum size
xsn15 g1 t3 leg15 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ switch, minimum size
xcs15 leg15 nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ 170 nA unit

* well capacitor
* The selected well floats while the terminal is near VREC, and the terminal edge pumps it by up to 0.3 V.
* Through the body of xmi1 and xmd2 that moved the threshold during turn-on, which slowed it and let it bounce.
xcw_1 vss nw vss vss sky130_fd_pr__nfet_01v8 w=3.4 l=4 ad=0.493 as=0.493 pd=3.69 ps=3.69   $ about 1.1 pF in ten fingers to vss
xcw_2 vss nw vss vss sky130_fd_pr__nfet_01v8 w=3.4 l=4 ad=0.493 as=0.493 pd=3.69 ps=3.69
xcw_3 vss nw vss vss sky130_fd_pr__nfet_01v8 w=3.4 l=4 ad=0.493 as=0.493 pd=3.69 ps=3.69
xcw_4 vss nw vss vss sky130_fd_pr__nfet_01v8 w=3.4 l=4 ad=0.493 as=0.493 pd=3.69 ps=3.69
xcw_5 vss nw vss vss sky130_fd_pr__nfet_01v8 w=3.4 l=4 ad=0.493 as=0.493 pd=3.69 ps=3.69
xcw_6 vss nw vss vss sky130_fd_pr__nfet_01v8 w=3.4 l=4 ad=0.493 as=0.493 pd=3.69 ps=3.69
xcw_7 vss nw vss vss sky130_fd_pr__nfet_01v8 w=3.4 l=4 ad=0.493 as=0.493 pd=3.69 ps=3.69
xcw_8 vss nw vss vss sky130_fd_pr__nfet_01v8 w=3.4 l=4 ad=0.493 as=0.493 pd=3.69 ps=3.69
xcw_9 vss nw vss vss sky130_fd_pr__nfet_01v8 w=3.4 l=4 ad=0.493 as=0.493 pd=3.69 ps=3.69
xcw_10 vss nw vss vss sky130_fd_pr__nfet_01v8 w=3.4 l=4 ad=0.493 as=0.493 pd=3.69 ps=3.69

.ends
