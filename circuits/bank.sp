.subckt bank node b0 b1 b2 b3 b4 b5 half vdd vss

* The 48 nm length sets the ratio of switched to fixed capacitance on the node, and with it the 2.4 x range.
Nb0 b0 node b0 vss nmos_slvt l=48n nfin=104 $ unit: 1.25% of the frequency near 4 ghz; channel off while its bit is high
Nb1 b1 node b1 vss nmos_slvt l=48n nfin=208 $ 2 units
Nb2 b2 node b2 vss nmos_slvt l=48n nfin=416 $ 4 units
Nb3 b3 node b3 vss nmos_slvt l=48n nfin=832 $ 8 units
Nb4 b4 node b4 vss nmos_slvt l=48n nfin=1664 $ 16 units
Nb5 b5 node b5 vss nmos_slvt l=48n nfin=3328 $ 32 units

* half step
* A metal capacitor behind a switch, in while search_half is high. A MOS capacitor like the band bits',
* held out with its channel at vdd, stopped oscillator transients with a time step too small after band changes.
Chalf node halfplate {4.2f*cap_scale} $ half the b0 unit's swing, plus what the open switch leaves in
Nhalf halfplate half vss vss nmos_lvt l=20n nfin=8 $ about 1 kohm: the plate's corner is near 40 ghz
Rhalf halfplate vss {1meg*res_scale} $ holds the plate at vss while the switch is open
Cwire_halfplate halfplate vss {0.15f*wire_scale}

.ends bank
