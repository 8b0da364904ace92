.subckt notrect_buffer in out vrec vss

* input stage
xm1 mid in vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ input load the comparator is sized against
xm2 mid in vrec vrec sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ trip point near vrec/2, the comparator holds in at vrec while unresolved

* gate driver
xm3 out mid vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ taper of about 8 from the input stage, fall under 0.3 ns at 1.3 V
xm4 out mid vrec vrec sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ rise under 0.5 ns at 1.3 V

* gate route estimate until the block is drawn
cout out vss 20f

.ends
