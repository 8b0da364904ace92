* two halves of a flat macro, with a bridge switch and a body-bias device that belong to neither
.subckt notrect ac1 ac2 vrec vss ta0 ta1 ta2 ta3 tb0 tb1 tb2 tb3
Xf1 ac1 g1 vrec nw1 sky130_fd_pr__pfet_01v8 w=5 l=0.15 m=20 mult=20
Xf2 xcompa_m xcompa_g1b ac1 nw1 sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 m=12 mult=12
Xf3 vrec xcompa_g1 xcompa_g1
+ vrec sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 m=2 mult=2
Xf4 g1 xbufa_mid vrec vrec sky130_fd_pr__pfet_01v8 w=2 l=0.15 m=4 mult=4
Xf5 xcompa_g1 xcompa_nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 m=4 mult=4
Xf6 ac2 xcompb_g1b xcompb_m nw2 sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 m=12 mult=12
Xf7 vrec xcompb_ready outb vrec sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
Xf8 vrec ac1 nw1 nw1 sky130_fd_pr__pfet_01v8 w=2 l=0.15
X9 xcompa_rb vss vss sky130_fd_pr__res_high_po_0p35 l=42
Cw0 ac1 outa 1e-15
.ends
