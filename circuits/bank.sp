.subckt bank node b0 b1 b2 b3 b4 b5 half vdd vss

* The 48 nm length sets the ratio of switched to fixed capacitance on the node, and with it the 2.4 x range.
Nb0 b0 node b0 vss nmos_slvt l=48n nfin=104 $ unit: 1.25% of the frequency near 4 ghz; channel off while its bit is high
Nb1 b1 node b1 vss nmos_slvt l=48n nfin=208 $ 2 units
Nb2 b2 node b2 vss nmos_slvt l=48n nfin=416 $ 4 units
Nb3 b3 node b3 vss nmos_slvt l=48n nfin=832 $ 8 units
Nb4 b4 node b4 vss nmos_slvt l=48n nfin=1664 $ 16 units
Nb5 b5 node b5 vss nmos_slvt l=48n nfin=3328 $ 32 units
Nhalf half node half vss nmos_slvt l=48n nfin=52 $ half a unit, in while its line is low; the ring drives the line with search_half inverted

.ends bank
