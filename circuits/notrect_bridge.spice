.subckt notrect_bridge ac1 ac2 vrec vss g1 g2 nw1 nw2

* fingered junctions: 5 um fingers, the terminal on the inner strips (nf/2) and vrec or vss on
* the outer ones (nf/2+1), each strip 0.29 um deep
* the bridge drives no inner route, ac, vrec and vss are conduction routes held in notrect_routes

* pmos switches
xmp1 ac1 g1 vrec nw1 sky130_fd_pr__pfet_01v8 w=100 l=0.15 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.38   $ 62 Ohm at ss, 0 C, 1.3 V drive, the larger share of Ron total
xmp2 ac2 g2 vrec nw2 sky130_fd_pr__pfet_01v8 w=100 l=0.15 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.38   $ as xmp1

* cross-coupled nmos
xmn1 ac1 ac2 vss vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06   $ 18 Ohm at ss, 0 C, kept narrower because its gate charge comes from the source
xmn2 ac2 ac1 vss vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06   $ as xmn1

.ends
