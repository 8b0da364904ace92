.subckt notrect_routes ac1_pin ac2_pin vrec_pin vss_pin ac1 ac2 vrec vss
* drawn resistance of each pin's side of the conduction paths at tt, from layout/notrect.py: metal, vias,
* li and the diffusion contacts of the bridge's strips, plus the macro's pin strap (doc/routes.rst)
* the sense and ref taps sit inside the macro at the switch terminals, so these drops are seen by no comparator
r_ac1 ac1_pin ac1 sky130_fd_pr__res_generic_m4 w=4 l=400   $ 4.7 Ohm, the larger of the pmos and nmos sides
r_ac2 ac2_pin ac2 sky130_fd_pr__res_generic_m4 w=4 l=400
r_vrec vrec_pin vrec sky130_fd_pr__res_generic_m4 w=4 l=366   $ 4.3 Ohm
r_vss vss_pin vss sky130_fd_pr__res_generic_m4 w=4 l=221   $ 2.6 Ohm
.ends
