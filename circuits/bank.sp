.subckt bank node b0 b1 b2 b3 b4 b5 half vdd vss

* The 48 nm length sets the ratio of switched to fixed capacitance on the node, and with it the 2.4 x range.
Nb0 b0 node b0 vss nmos_slvt l=48n nfin=104 $ unit: 1.25% of the frequency near 4 ghz; channel off while its bit is high
Nb1 b1 node b1 vss nmos_slvt l=48n nfin=208 $ 2 units
Nb2 b2 node b2 vss nmos_slvt l=48n nfin=416 $ 4 units
Nb3 b3 node b3 vss nmos_slvt l=48n nfin=832 $ 8 units
Nb4 b4 node b4 vss nmos_slvt l=48n nfin=1664 $ 16 units
Nb5 b5 node b5 vss nmos_slvt l=48n nfin=3328 $ 32 units

* half step
* Half a unit behind a switch, in while search_half is high. The same device as the units keeps the step
* close to half a band step over the corners, where a metal capacitor gave 0.35 to 0.89. Held out by
* a stiff line at vdd, like a unit, it stopped oscillator transients after band changes, so its channel
* floats on the plate instead.
Nhalf halfplate node halfplate vss nmos_slvt l=48n nfin=44 $ 0.42 of a unit: its floating channel leaves less in than a unit held off at vdd
Nhalfswitch halfplate half vss vss nmos_lvt l=20n nfin=8 $ on resistance small against the 44 fins at 4 ghz; the osc bench measures the step it gives
Rhalf halfplate vss {1meg*res_scale} $ holds the plate near vss while the switch is open
Cwire_halfplate halfplate vss {0.15f*wire_scale}

.ends bank
