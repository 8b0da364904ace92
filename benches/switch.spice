notrect switch on-resistance
.include ../circuits/notrect_wires.spice
.include ../build/simulated/notrect_contacts.spice

* pins
vvss vss_pin 0 0
vvrec vrec_pin 0 {vdd}
iforce ac2_pin ac1_pin dc 1m

* routes to the plates, then the contacts of the two switches in the path
* the leaf has one net for each terminal, so the contacts of MP1 and MN2 stand in for the whole pin
xroutes ac1_pin ac2_pin vrec_pin vss_pin ac1 ac2 vrec vss notrect_routes
xcontacts_p ac1 vrec ac1_ch vrec_ch notrect_contacts_mp1
xcontacts_n ac2 vss ac2_ch vss_ch notrect_contacts_mn2
xbridge ac1_ch ac2_ch vrec_ch vss_ch g1 g2 nw1 nw2 notrect_bridge
xbias1 ac1 vrec nw1 vss notrect_bodybias
xbias2 ac2 vrec nw2 vss notrect_bodybias

* gates as the buffers hold them
rg1 g1 vss 100
rg2 g2 vrec 100

.dc iforce 0 1m 0.1m
.meas dc ron_total_ohm find par('((v(ac1_pin) - v(vrec_pin)) + (v(vss_pin) - v(ac2_pin))) / 1m') at=1m
.meas dc ron_p_ohm find par('(v(ac1) - v(vrec)) / 1m') at=1m
.meas dc ron_n_ohm find par('(v(vss) - v(ac2)) / 1m') at=1m

.control
set num_threads=1
.endc
.end
