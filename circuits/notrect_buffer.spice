.subckt notrect_buffer in out vrec vss

* input stage
xm1 mid in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum, the comparator holds in at vrec while unresolved
xm2 mid in vrec vrec sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ trip point well above vrec/2, so the switch turns on early in the comparator's slow fall, the later turn-off is trimmed
xm1b mid in vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ lvt helper, so the switch turns off within 20 ns at start-up, long so that the trip point barely moves

* gate driver
xm3 out mid vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ taper of about 8 from the input stage, fall under 0.3 ns at 1.3 V
xm4 out mid vrec vrec sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ rise under 0.5 ns at 1.3 V
xm4b out mid vrec vrec sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ lvt helper for the rise at start-up, small to keep mid light

.ends
