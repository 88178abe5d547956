.subckt ring vctrl b0 b1 b2 b3 b4 b5 half pbias p0 p1 p2 p3 p4 p5 p6 p7 vdd vss

* header
Nhead vr pbias vdd vdd pmos_lvt l=40n nfin=8000 $ 20 ma from pbias: near triode at tt, limits the ring current at ff_cold
Cwire_vr vr vss {0.15f*wire_scale}

* stage 0
Nnp0 p0 p3 vss vss nmos_lvt l=40n nfin=384 $ 13 ma ring at tt, 31 ps a stage into about 0.6 pf at 4 ghz
Npp0 p0 p3 vr vr pmos_lvt l=40n nfin=480 $ pmos carries 0.76 x the nmos current a fin
Nnp4 p4 p7 vss vss nmos_lvt l=40n nfin=384
Npp4 p4 p7 vr vr pmos_lvt l=40n nfin=480
Nknp0 p0 p4 vss vss nmos_lvt l=40n nfin=240 $ 0.625 x main: escapes the latched state within 0.7 ns, 0.375 x held it
Nkpp0 p0 p4 vr vr pmos_lvt l=40n nfin=300 $ same ratio as the main pair
Nknp4 p4 p0 vss vss nmos_lvt l=40n nfin=240
Nkpp4 p4 p0 vr vr pmos_lvt l=40n nfin=300

* stage 1
Nnp1 p1 p4 vss vss nmos_lvt l=40n nfin=384
Npp1 p1 p4 vr vr pmos_lvt l=40n nfin=480
Nnp5 p5 p0 vss vss nmos_lvt l=40n nfin=384
Npp5 p5 p0 vr vr pmos_lvt l=40n nfin=480
Nknp1 p1 p5 vss vss nmos_lvt l=40n nfin=240
Nkpp1 p1 p5 vr vr pmos_lvt l=40n nfin=300
Nknp5 p5 p1 vss vss nmos_lvt l=40n nfin=240
Nkpp5 p5 p1 vr vr pmos_lvt l=40n nfin=300

* stage 2
Nnp2 p2 p5 vss vss nmos_lvt l=40n nfin=384
Npp2 p2 p5 vr vr pmos_lvt l=40n nfin=480
Nnp6 p6 p1 vss vss nmos_lvt l=40n nfin=384
Npp6 p6 p1 vr vr pmos_lvt l=40n nfin=480
Nknp2 p2 p6 vss vss nmos_lvt l=40n nfin=240
Nkpp2 p2 p6 vr vr pmos_lvt l=40n nfin=300
Nknp6 p6 p2 vss vss nmos_lvt l=40n nfin=240
Nkpp6 p6 p2 vr vr pmos_lvt l=40n nfin=300

* stage 3
Nnp3 p3 p6 vss vss nmos_lvt l=40n nfin=384
Npp3 p3 p6 vr vr pmos_lvt l=40n nfin=480
Nnp7 p7 p2 vss vss nmos_lvt l=40n nfin=384
Npp7 p7 p2 vr vr pmos_lvt l=40n nfin=480
Nknp3 p3 p7 vss vss nmos_lvt l=40n nfin=240
Nkpp3 p3 p7 vr vr pmos_lvt l=40n nfin=300
Nknp7 p7 p3 vss vss nmos_lvt l=40n nfin=240
Nkpp7 p7 p3 vr vr pmos_lvt l=40n nfin=300

* varactor gate bias
* vbvar sits at 0.77 of vdd, which centres the varactor's c-v transition in the control window at
* every corner. A replica diode on a vdd/2 divider tracked the threshold as closely, but with it the
* oscillator decks lost their time step after band changes. The gates follow a vctrl step with a time
* constant near 0.6 ns (2 kohm on about 300 ff).
Rvbtop vdd vbvar {1.5k*res_scale} $ with rvbbottom 0.77 of vdd, 108 ua
Rvbbottom vbvar vss {5k*res_scale} $ 1.15 kohm thevenin: the gates' kick from a vctrl step dies in 2.4 ns
Cvbvar vbvar vss {2p*cap_scale} $ holds vbvar against the gates' kicks, with their couplers
Cwire_vbvar vbvar vss {0.15f*wire_scale}

* varactors
Nvar0 vctrl g0 vctrl vss nmos_slvt l=100n nfin=240 $ 59 ff at most at tt: 495 to 600 mhz/v and 3.4 to 3.7 band steps near 4 ghz at tt
Ccouple0 p0 g0 {240f*cap_scale} $ 4 x the varactor at tt, 3 x at ff_cold
Rgate0 g0 vbvar {2k*res_scale} $ 280 mhz corner, so the loop sees the static kvco
Nvar1 vctrl g1 vctrl vss nmos_slvt l=100n nfin=240
Ccouple1 p1 g1 {240f*cap_scale}
Rgate1 g1 vbvar {2k*res_scale}
Nvar2 vctrl g2 vctrl vss nmos_slvt l=100n nfin=240
Ccouple2 p2 g2 {240f*cap_scale}
Rgate2 g2 vbvar {2k*res_scale}
Nvar3 vctrl g3 vctrl vss nmos_slvt l=100n nfin=240
Ccouple3 p3 g3 {240f*cap_scale}
Rgate3 g3 vbvar {2k*res_scale}
Nvar4 vctrl g4 vctrl vss nmos_slvt l=100n nfin=240
Ccouple4 p4 g4 {240f*cap_scale}
Rgate4 g4 vbvar {2k*res_scale}
Nvar5 vctrl g5 vctrl vss nmos_slvt l=100n nfin=240
Ccouple5 p5 g5 {240f*cap_scale}
Rgate5 g5 vbvar {2k*res_scale}
Nvar6 vctrl g6 vctrl vss nmos_slvt l=100n nfin=240
Ccouple6 p6 g6 {240f*cap_scale}
Rgate6 g6 vbvar {2k*res_scale}
Nvar7 vctrl g7 vctrl vss nmos_slvt l=100n nfin=240
Ccouple7 p7 g7 {240f*cap_scale}
Rgate7 g7 vbvar {2k*res_scale}

* gate wires
Cwire_g0 g0 vss {0.15f*wire_scale}
Cwire_g1 g1 vss {0.15f*wire_scale}
Cwire_g2 g2 vss {0.15f*wire_scale}
Cwire_g3 g3 vss {0.15f*wire_scale}
Cwire_g4 g4 vss {0.15f*wire_scale}
Cwire_g5 g5 vss {0.15f*wire_scale}
Cwire_g6 g6 vss {0.15f*wire_scale}
Cwire_g7 g7 vss {0.15f*wire_scale}

* band banks
Xbank0 p0 b0 b1 b2 b3 b4 b5 half vdd vss bank
Xbank1 p1 b0 b1 b2 b3 b4 b5 half vdd vss bank
Xbank2 p2 b0 b1 b2 b3 b4 b5 half vdd vss bank
Xbank3 p3 b0 b1 b2 b3 b4 b5 half vdd vss bank
Xbank4 p4 b0 b1 b2 b3 b4 b5 half vdd vss bank
Xbank5 p5 b0 b1 b2 b3 b4 b5 half vdd vss bank
Xbank6 p6 b0 b1 b2 b3 b4 b5 half vdd vss bank
Xbank7 p7 b0 b1 b2 b3 b4 b5 half vdd vss bank

.ends ring
