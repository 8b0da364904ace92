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
xrb rb vss vss sky130_fd_pr__res_high_po w=0.35 l=42   $ about 39 kOhm, sets 1.3 uA at tt and with xr1 the trim step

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
xmd1_1 g1 g1 ref ref sky130_fd_pr__pfet_01v8_lvt w=1 l=0.7 ad=0.145 as=0.145 pd=1.29 ps=1.29   $ diode, 13 of 19 shares of the 22 unit currents, the fingers of xmf so that their ratio holds over temperature
xmd1_2 g1 g1 ref ref sky130_fd_pr__pfet_01v8_lvt w=1 l=0.7 ad=0.145 as=0.145 pd=1.29 ps=1.29
xmd1_3 g1 g1 ref ref sky130_fd_pr__pfet_01v8_lvt w=1 l=0.7 ad=0.145 as=0.145 pd=1.29 ps=1.29
xmd1_4 g1 g1 ref ref sky130_fd_pr__pfet_01v8_lvt w=1 l=0.7 ad=0.145 as=0.145 pd=1.29 ps=1.29
xmd1_5 g1 g1 ref ref sky130_fd_pr__pfet_01v8_lvt w=1 l=0.7 ad=0.145 as=0.145 pd=1.29 ps=1.29
xmd1_6 g1 g1 ref ref sky130_fd_pr__pfet_01v8_lvt w=1 l=0.7 ad=0.145 as=0.145 pd=1.29 ps=1.29
xmd1_7 g1 g1 ref ref sky130_fd_pr__pfet_01v8_lvt w=1 l=0.7 ad=0.145 as=0.145 pd=1.29 ps=1.29
xmd1_8 g1 g1 ref ref sky130_fd_pr__pfet_01v8_lvt w=1 l=0.7 ad=0.145 as=0.145 pd=1.29 ps=1.29
xmd1_9 g1 g1 ref ref sky130_fd_pr__pfet_01v8_lvt w=1 l=0.7 ad=0.145 as=0.145 pd=1.29 ps=1.29
xmd1_10 g1 g1 ref ref sky130_fd_pr__pfet_01v8_lvt w=1 l=0.7 ad=0.145 as=0.145 pd=1.29 ps=1.29
xmd1_11 g1 g1 ref ref sky130_fd_pr__pfet_01v8_lvt w=1 l=0.7 ad=0.145 as=0.145 pd=1.29 ps=1.29
xmd1_12 g1 g1 ref ref sky130_fd_pr__pfet_01v8_lvt w=1 l=0.7 ad=0.145 as=0.145 pd=1.29 ps=1.29
xmd1_13 g1 g1 ref ref sky130_fd_pr__pfet_01v8_lvt w=1 l=0.7 ad=0.145 as=0.145 pd=1.29 ps=1.29
xmf_1 g1b g1 ref ref sky130_fd_pr__pfet_01v8_lvt w=1 l=0.7 ad=0.145 as=0.145 pd=1.29 ps=1.29   $ 6 shares, so xr1 carries no current near code 8, where the held codes lie
xmf_2 g1b g1 ref ref sky130_fd_pr__pfet_01v8_lvt w=1 l=0.7 ad=0.145 as=0.145 pd=1.29 ps=1.29
xmf_3 g1b g1 ref ref sky130_fd_pr__pfet_01v8_lvt w=1 l=0.7 ad=0.145 as=0.145 pd=1.29 ps=1.29
xmf_4 g1b g1 ref ref sky130_fd_pr__pfet_01v8_lvt w=1 l=0.7 ad=0.145 as=0.145 pd=1.29 ps=1.29
xmf_5 g1b g1 ref ref sky130_fd_pr__pfet_01v8_lvt w=1 l=0.7 ad=0.145 as=0.145 pd=1.29 ps=1.29
xmf_6 g1b g1 ref ref sky130_fd_pr__pfet_01v8_lvt w=1 l=0.7 ad=0.145 as=0.145 pd=1.29 ps=1.29
xr1 g1b g1 vss sky130_fd_pr__res_high_po w=0.35 l=76   $ about 71 kOhm, gate shift per trim unit, step about 5.4 mV at tt
xmc_1 vss g1b vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.29 as=0.29 pd=2.29 ps=2.29   $ about 70 fF, holds g1b against the sense edge
xmc_2 vss g1b vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.29 as=0.29 pd=2.29 ps=2.29

* common-gate input and pull-down mirror
xmi1_1 m g1b sense nw sky130_fd_pr__pfet_01v8_lvt w=1 l=0.7 ad=0.145 as=0.145 pd=1.29 ps=1.29   $ gm/ID 8 at threshold, from sense, the length of xmd1 so that the pair tracks over process and temperature
xmi1_2 m g1b sense nw sky130_fd_pr__pfet_01v8_lvt w=1 l=0.7 ad=0.145 as=0.145 pd=1.29 ps=1.29
xmi1_3 m g1b sense nw sky130_fd_pr__pfet_01v8_lvt w=1 l=0.7 ad=0.145 as=0.145 pd=1.29 ps=1.29
xmi1_4 m g1b sense nw sky130_fd_pr__pfet_01v8_lvt w=1 l=0.7 ad=0.145 as=0.145 pd=1.29 ps=1.29
xmi1_5 m g1b sense nw sky130_fd_pr__pfet_01v8_lvt w=1 l=0.7 ad=0.145 as=0.145 pd=1.29 ps=1.29
xmi1_6 m g1b sense nw sky130_fd_pr__pfet_01v8_lvt w=1 l=0.7 ad=0.145 as=0.145 pd=1.29 ps=1.29
xmi1_7 m g1b sense nw sky130_fd_pr__pfet_01v8_lvt w=1 l=0.7 ad=0.145 as=0.145 pd=1.29 ps=1.29
xmi1_8 m g1b sense nw sky130_fd_pr__pfet_01v8_lvt w=1 l=0.7 ad=0.145 as=0.145 pd=1.29 ps=1.29
xmi1_9 m g1b sense nw sky130_fd_pr__pfet_01v8_lvt w=1 l=0.7 ad=0.145 as=0.145 pd=1.29 ps=1.29
xmi1_10 m g1b sense nw sky130_fd_pr__pfet_01v8_lvt w=1 l=0.7 ad=0.145 as=0.145 pd=1.29 ps=1.29
xmi1_11 m g1b sense nw sky130_fd_pr__pfet_01v8_lvt w=1 l=0.7 ad=0.145 as=0.145 pd=1.29 ps=1.29
xmi1_12 m g1b sense nw sky130_fd_pr__pfet_01v8_lvt w=1 l=0.7 ad=0.145 as=0.145 pd=1.29 ps=1.29
xmnm_1 m m vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.6 ad=0.0725 as=0.0725 pd=0.79 ps=0.79   $ gm/ID 4, long for matching
xmnm_2 m m vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.6 ad=0.0725 as=0.0725 pd=0.79 ps=0.79
xmno_1 out m vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.6 ad=0.0725 as=0.0725 pd=0.79 ps=0.79   $ gm/ID 4, at threshold only. Four times xmnm, so that xmi1 trips at a quarter of the pull-up current
xmno_2 out m vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.6 ad=0.0725 as=0.0725 pd=0.79 ps=0.79
xmno_3 out m vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.6 ad=0.0725 as=0.0725 pd=0.79 ps=0.79
xmno_4 out m vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.6 ad=0.0725 as=0.0725 pd=0.79 ps=0.79
xmno_5 out m vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.6 ad=0.0725 as=0.0725 pd=0.79 ps=0.79
xmno_6 out m vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.6 ad=0.0725 as=0.0725 pd=0.79 ps=0.79
xmno_7 out m vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.6 ad=0.0725 as=0.0725 pd=0.79 ps=0.79
xmno_8 out m vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.6 ad=0.0725 as=0.0725 pd=0.79 ps=0.79

* sense-side gate line and pull-up
xmd2_1 g2 g2 sense nw sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.145 as=0.145 pd=1.29 ps=1.29   $ gm/ID 9, 3.9 uA from sense, same length as xmpo so the pull-up does not grow with the corner
xmd2_2 g2 g2 sense nw sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.145 as=0.145 pd=1.29 ps=1.29
xmn2_1 g2 nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.29 as=0.29 pd=2.29 ps=2.29   $ gm/ID 19, 3.9 uA
xmn2_2 g2 nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.29 as=0.29 pd=2.29 ps=2.29
xmn2_3 g2 nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.29 as=0.29 pd=2.29 ps=2.29
xmn2_4 g2 nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.29 as=0.29 pd=2.29 ps=2.29
xmn2_5 g2 nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.29 as=0.29 pd=2.29 ps=2.29
xmn2_6 g2 nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.29 as=0.29 pd=2.29 ps=2.29
xmpo_1 out g2 ref ref sky130_fd_pr__pfet_01v8_lvt w=1.8 l=0.35 ad=0.261 as=0.261 pd=2.09 ps=2.09   $ gm/ID 7, at threshold only, 4.5 times xmd2
xmpo_2 out g2 ref ref sky130_fd_pr__pfet_01v8_lvt w=1.8 l=0.35 ad=0.261 as=0.261 pd=2.09 ps=2.09
xmpo_3 out g2 ref ref sky130_fd_pr__pfet_01v8_lvt w=1.8 l=0.35 ad=0.261 as=0.261 pd=2.09 ps=2.09
xmpo_4 out g2 ref ref sky130_fd_pr__pfet_01v8_lvt w=1.8 l=0.35 ad=0.261 as=0.261 pd=2.09 ps=2.09
xmpo_5 out g2 ref ref sky130_fd_pr__pfet_01v8_lvt w=1.8 l=0.35 ad=0.261 as=0.261 pd=2.09 ps=2.09

* blanking delay
* While out is low the bias charges arm. The legs are armed once arm passes the first inverter, a blanking
* time after turn-on. arm discharges only while the switch is open and the terminal has fallen below half of
* ref, and then through a bias mirror for a short hold. After an early turn-off the terminal stays near ref,
* so the legs stay armed and the switch can only close again at the armed threshold. st clears arm at power-up.
xmta outb out ref ref sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58   $ trip point as high as the buffer's, so the hold starts once the switch opens
xmtb outb out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmtc opened outb ref ref sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmtd opened outb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmt1 ch pb ref ref sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ charge current from the bias
xmt2 arm opened ch ref sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ charges only while the switch is on
xmt3 arm opened discharge vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ discharges once the switch opens
xmt12 discharge fallen dn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ and once the terminal has fallen
xmt13 discharge disarmed vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ holds arm low while disarmed and open, since the terminal may rise past the inverter long before turn-on
xmte fallen sense ref ref sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ trips at 91 to 96% of half ref, so the terminal's own fall adds about 1.5 ns to the hold at every corner
xmtf_1 fallen sense vss vss sky130_fd_pr__nfet_01v8 w=0.56 l=1 ad=0.1624 as=0.1624 pd=1.7 ps=1.7   $ 1 um long, so that the pair draws at most 10 uA while the terminal passes
xmtf_2 fallen sense vss vss sky130_fd_pr__nfet_01v8 w=0.56 l=1 ad=0.1624 as=0.1624 pd=1.7 ps=1.7
xmt10 rs disarmed ref ref sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ restores arm when the switch closes again within the hold
xmt11 arm opened rs ref sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmt4_1 dn nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=0.58 as=0.58 pd=4.29 ps=4.29   $ discharge current, sets the hold
xmt4_2 dn nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=0.58 as=0.58 pd=4.29 ps=4.29
xmt4_3 dn nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=0.58 as=0.58 pd=4.29 ps=4.29
xmt4_4 dn nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=0.58 as=0.58 pd=4.29 ps=4.29
xmt4_5 dn nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=0.58 as=0.58 pd=4.29 ps=4.29
xmt5 arm st vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ disarmed under the start-up latch
xct1 ref arm ref ref sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ inverted while arm is low, small so that the hold stays under 8 ns at slow_cold
xct2 vss arm vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ inverted while arm is high, the pair keeps the capacitance even
xmt6 disarmed arm ref ref sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ strong against the pfet threshold, so that the legs disarm soon after arm falls
xmt7 disarmed arm vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ long, since arm passes slowly
xmt8_1 armed disarmed ref ref sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmt8_2 armed disarmed ref ref sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmt9_1 armed disarmed vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ two fingers, since armed drives the switches of seven legs and the four nand gates
xmt9_2 armed disarmed vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* trim bits gated by armed
xga0 nx0 t0 ref ref sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ nand of the bit and armed
xgb0 nx0 armed ref ref sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgc0 nx0 t0 ns0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgd0 ns0 armed vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xge0 e0 nx0 ref ref sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ gated bit
xgf0 e0 nx0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xga1 nx1 t1 ref ref sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgb1 nx1 armed ref ref sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgc1 nx1 t1 ns1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgd1 ns1 armed vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xge1 e1 nx1 ref ref sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgf1 e1 nx1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xga2 nx2 t2 ref ref sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgb2 nx2 armed ref ref sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgc2 nx2 t2 ns2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgd2 ns2 armed vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xge2 e2 nx2 ref ref sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgf2 e2 nx2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xga3 nx3 t3 ref ref sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgb3 nx3 armed ref ref sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgc3 nx3 t3 ns3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgd3 ns3 armed vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xge3 e3 nx3 ref ref sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgf3 e3 nx3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* trim legs
* Each unit steers its current either through xr1 (bit 0) or straight into g1 (bit 1), so the
* threshold moves by a fixed gate shift per unit and the xmd1 current never changes with the code.
* The last units are steered by armed alone and move the threshold late while disarmed.
xsw1 leg1 e0 g1b ref sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ switch, minimum size
xsn1 g1 e0 leg1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ switch, minimum size
xcs1 leg1 nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ gm/ID 18, 170 nA unit
xsw2 leg2 e1 g1b ref sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsn2 g1 e1 leg2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcs2 leg2 nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ 170 nA unit
xsw3 leg3 e1 g1b ref sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsn3 g1 e1 leg3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcs3 leg3 nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ 170 nA unit
xsw4 leg4 e2 g1b ref sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsn4 g1 e2 leg4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcs4 leg4 nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ 170 nA unit
xsw5 leg5 e2 g1b ref sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsn5 g1 e2 leg5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcs5 leg5 nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ 170 nA unit
xsw6 leg6 e2 g1b ref sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsn6 g1 e2 leg6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcs6 leg6 nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ 170 nA unit
xsw7 leg7 e2 g1b ref sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsn7 g1 e2 leg7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcs7 leg7 nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ 170 nA unit
xsw8 leg8 e3 g1b ref sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsn8 g1 e3 leg8 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcs8 leg8 nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ 170 nA unit
xsw9 leg9 e3 g1b ref sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsn9 g1 e3 leg9 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcs9 leg9 nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ 170 nA unit
xsw10 leg10 e3 g1b ref sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsn10 g1 e3 leg10 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcs10 leg10 nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ 170 nA unit
xsw11 leg11 e3 g1b ref sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsn11 g1 e3 leg11 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcs11 leg11 nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ 170 nA unit
xsw12 leg12 e3 g1b ref sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsn12 g1 e3 leg12 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcs12 leg12 nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ 170 nA unit
xsw13 leg13 e3 g1b ref sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsn13 g1 e3 leg13 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcs13 leg13 nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ 170 nA unit
xsw14 leg14 e3 g1b ref sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsn14 g1 e3 leg14 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcs14 leg14 nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ 170 nA unit
xsw15 leg15 e3 g1b ref sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsn15 g1 e3 leg15 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcs15 leg15 nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ 170 nA unit
xsw16 leg16 armed g1b ref sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ switch, minimum size
xsn16 g1 armed leg16 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ switch, minimum size
xcs16 leg16 nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ 170 nA unit
xsw17 leg17 armed g1b ref sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsn17 g1 armed leg17 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcs17 leg17 nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw18 leg18 armed g1b ref sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsn18 g1 armed leg18 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcs18 leg18 nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw19 leg19 armed g1b ref sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsn19 g1 armed leg19 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcs19 leg19 nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw20 leg20 armed g1b ref sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsn20 g1 armed leg20 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcs20 leg20 nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw21 leg21 armed g1b ref sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsn21 g1 armed leg21 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcs21 leg21 nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw22 leg22 armed g1b ref sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsn22 g1 armed leg22 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcs22 leg22 nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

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
