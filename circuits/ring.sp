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

* varactors
Nvar0 vctrl p0 vctrl vss nmos_slvt l=100n nfin=340 $ slvt stays partly on over the whole control window; about 3 band steps
Nvar1 vctrl p1 vctrl vss nmos_slvt l=100n nfin=340
Nvar2 vctrl p2 vctrl vss nmos_slvt l=100n nfin=340
Nvar3 vctrl p3 vctrl vss nmos_slvt l=100n nfin=340
Nvar4 vctrl p4 vctrl vss nmos_slvt l=100n nfin=340
Nvar5 vctrl p5 vctrl vss nmos_slvt l=100n nfin=340
Nvar6 vctrl p6 vctrl vss nmos_slvt l=100n nfin=340
Nvar7 vctrl p7 vctrl vss nmos_slvt l=100n nfin=340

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
