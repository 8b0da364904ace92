.subckt notrect ac1 ac2 vrec vss ta0 ta1 ta2 ta3 tb0 tb1 tb2 tb3

* power stage
xbridge ac1 ac2 vrec vss g1 g2 nw1 nw2 notrect_bridge

* half a
xcompa ac1 vrec vss nw1 ta0 ta1 ta2 ta3 outa notrect_comparator
xbufa outa g1 vrec vss notrect_buffer
xwella ac1 vrec nw1 vss notrect_bodybias

* half b
xcompb ac2 vrec vss nw2 tb0 tb1 tb2 tb3 outb notrect_comparator
xbufb outb g2 vrec vss notrect_buffer
xwellb ac2 vrec nw2 vss notrect_bodybias

.ends
