* a pmos switch in three fingers (one flipped), an nmos switch in two, a sense device and a well tie on the plates
.subckt bridge ac1 ac2 vrec vss g1 nw1
X0 ac1 g1 vrec nw1 sky130_fd_pr__pfet_01v8 ad=0.725 pd=5.29 as=0.7975 ps=5.819 w=5 l=0.15
X1 vrec g1 ac1 nw1 sky130_fd_pr__pfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.15
X2 ac1 g1 vrec nw1 sky130_fd_pr__pfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.15
X3 vss ac2 ac1 vss sky130_fd_pr__nfet_01v8 ad=0.845 pd=6.17 as=0.725 ps=5.29 w=5 l=0.15
X4 ac1 ac2 vss vss sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.15
X5 sense g1 ac1 nw1 sky130_fd_pr__pfet_01v8_lvt ad=0.145 pd=1.29 as=0.145 ps=1.29 w=1 l=0.35
X6 nw1 vrec ac1 nw1 sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
C0 ac1 vss 2.5f
C1 vrec vss 3.1f
.ends bridge
