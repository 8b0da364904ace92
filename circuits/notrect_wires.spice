.subckt notrect_routes ac1_pin ac2_pin vrec_pin vss_pin ac1 ac2 vrec vss
* the macro's met4 pin straps at tt, from layout/notrect.py (doc/routes.rst); the contact and strip resistance
* of the bridge lies inside the macro's netlist, between each channel and the plates that the comparators tap
r_ac1 ac1_pin ac1 sky130_fd_pr__res_generic_m4 w=4 l=9.65   $ 0.111 Ohm
r_ac2 ac2_pin ac2 sky130_fd_pr__res_generic_m4 w=4 l=9.65
r_vrec vrec_pin vrec sky130_fd_pr__res_generic_m4 w=4 l=13.7   $ 0.158 Ohm
* the vss pin is the plate itself
v_vss vss_pin vss 0
.ends
