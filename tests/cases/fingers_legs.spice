* trim legs of one comparator, as a flat extraction writes them
.subckt legs g1 g1b e0 e1 nb ref vss
X1 leg1 e0 g1b ref sky130_fd_pr__pfet_01v8_lvt ad=0.12 pd=1.42 as=0.12 ps=1.42 w=0.42 l=0.35
X2 g1 e0 leg1 vss sky130_fd_pr__nfet_01v8 ad=0.12 pd=1.42 as=0.12 ps=1.42 w=0.42 l=0.15
X3 leg1 nb vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=4
X4 g1b e1 net_2 ref sky130_fd_pr__pfet_01v8_lvt ad=0.12 pd=1.42 as=0.12 ps=1.42 w=0.42 l=0.35
X5 net_2 e1 g1 vss sky130_fd_pr__nfet_01v8 ad=0.12 pd=1.42 as=0.12 ps=1.42 w=0.42 l=0.15
X6 vss nb net_2 vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=4
X7 net_3 e1 g1b ref sky130_fd_pr__pfet_01v8_lvt ad=0.12 pd=1.42 as=0.12 ps=1.42 w=0.42 l=0.35
X8 g1 e1 net_3 vss sky130_fd_pr__nfet_01v8 ad=0.12 pd=1.42 as=0.12 ps=1.42 w=0.42 l=0.15
X9 net_3 nb vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=4
X10 leg4 e1 g1b ref sky130_fd_pr__pfet_01v8_lvt ad=0.12 pd=1.42 as=0.12 ps=1.42 w=0.42 l=0.35
X11 g1 e1 leg4 vss sky130_fd_pr__nfet_01v8 ad=0.12 pd=1.42 as=0.12 ps=1.42 w=0.42 l=0.15
X12 leg4 nb vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=3.9
X13 leg4 leg4 leg4 vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=4
C1 net_2 vss 0.5f
C2 net_3 vss 0.7f
C3 leg1 g1 0.2f
.ends
