.subckt notrect_bodybias ac vrec nw vss
xm1 nw vrec ac nw sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ charges the well when ac is above vrec
xm2 nw ac vrec nw sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ holds the well at vrec when ac is low
.ends
