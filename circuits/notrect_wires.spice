.subckt notrect_routes ac1_pin ac2_pin vrec_pin vss_pin ac1 ac2 vrec vss
* each conduction path crosses two of these, 1.5 Ohm each at tt, so it carries its whole 3 Ohm budget
* the sense and ref taps sit inside the macro at the switch terminals, so these drops are seen by no comparator
r_ac1 ac1_pin ac1 sky130_fd_pr__res_generic_m4 w=4 l=130   $ strap, vias and contacts lumped
r_ac2 ac2_pin ac2 sky130_fd_pr__res_generic_m4 w=4 l=130
r_vrec vrec_pin vrec sky130_fd_pr__res_generic_m4 w=4 l=130
r_vss vss_pin vss sky130_fd_pr__res_generic_m4 w=4 l=130
.ends
