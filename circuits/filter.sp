.subckt filter vctrl vmid pre vdd vss

* loop filter
rzero vctrl vz {10k*res_scale} $ zero resistor
cint vz vss {30p*cap_scale} $ integrating capacitor
cripple vctrl vss {0.8p*cap_scale} $ ripple capacitor

* precharge switches
* cint is charged through its own switch, because through rzero it would take 0.5 us.
Nprechn vctrl pre vmid vss nmos_slvt l=20n nfin=8 $ with nprechp 0.7 kohm at vdd/2 at tt, 1.6 kohm at ss_hot
Nprechp vctrl preb vmid vdd pmos_slvt l=20n nfin=8 $ pairs with nprechn
Nprezn vz pre vmid vss nmos_slvt l=20n nfin=48 $ 6 x the vctrl switch for 37 pf at ss_hot
Nprezp vz preb vmid vdd pmos_slvt l=20n nfin=48 $ pairs with nprezn
Npreinvn preb pre vss vss nmos_lvt l=20n nfin=2 $ static inverter
Npreinvp preb pre vdd vdd pmos_lvt l=20n nfin=2 $ static inverter

* wire loads
cwvz vz vss {0.15f*wire_scale}
cwpreb preb vss {0.15f*wire_scale}
.ends filter
