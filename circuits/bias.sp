.subckt bias nbias pbias pring vmid vref_duty pre vdd vss

* beta multiplier
* The core runs 40 uA so that nbias charges the reference filter's 10 pF through the bypass within the
* precharge. The densities, and with them nbias and pbias, are those of a 10 uA core.
Np1 pbias pbias vdd vdd pmos_lvt l=40n nfin=16 $ pbias diode, 40 uA at 2.5 uA a fin
Np2 nbias pbias vdd vdd pmos_lvt l=40n nfin=16 $ copies the pbias diode current into nbias
Nn1 nbias nbias vss vss nmos_lvt l=40n nfin=16 $ nbias diode, 40 uA at 2.5 uA a fin
Nn2 pbias nbias degen vss nmos_lvt l=40n nfin=64 $ quarter density of nn1, so rdegen sets the current
rdegen degen vss {1.55k*res_scale} $ a quarter of the 6.2 kohm that set 10 uA
cnbias nbias vss {1p*cap_scale} $ holds nbias against gate kicks from the users
cpbias pbias vdd {1p*cap_scale} $ holds pbias against gate kicks, referred to vdd

* start-up
* rstart pulls kick up while nbias is low. Once nbias is up, nsense holds kick near vss and nkick stays off.
rstart vdd kick {125k*res_scale} $ 5.6 uA when running
Nsense kick nbias vss vss nmos_lvt l=40n nfin=8 $ 20 uA capability, well over what rstart passes
Nkick pbias kick vss vss nmos_lvt l=40n nfin=4 $ pulls pbias down out of the zero-current state, scaled with the 40 ua core

* ring header reference
Nringsink pring nringgate vss vss nmos_lvt l=40n nfin=64 $ 160 uA, the same density as nn1
Nringdiode pring pring vdd vdd pmos_lvt l=40n nfin=64 $ 125:1 to the 8000-fin header, same density as np1
cpring pring vdd {2p*cap_scale} $ takes the header's gate kicks, referred to vdd like its source

* reference filter
* The filter sits on the sink's gate rather than on pring, because the header's gate current through a
* resistor on pring would move pring by 3 to 19 mV. The sink's 64 fins leak about a hundredth of that.
* While pre is high the switches bypass rfilter, so the sink settles within the precharge.
rfilter nbias nringgate {6.4meg*res_scale} $ 10 khz with cfilter
cfilter nringgate vss {2.5p*cap_scale} $ corner near 10 khz; through the bypass it loads nbias, and 10 pf made the ring start 79 ns after a supply ramp at tt
Nbypassn nringgate prebuffer nbias vss nmos_slvt l=20n nfin=16 $ the gate follows nbias as it settles
Nbypassp nringgate preinverse nbias vdd pmos_slvt l=20n nfin=16 $ pairs with nbypassn

* precharge control
Npreinvn preinverse pre vss vss nmos_lvt l=20n nfin=2 $ the only load on pre
Npreinvp preinverse pre vdd vdd pmos_lvt l=20n nfin=2 $ as npreinvn
Nprebufn prebuffer preinverse vss vss nmos_lvt l=20n nfin=4 $ drives the nmos switch gates
Nprebufp prebuffer preinverse vdd vdd pmos_lvt l=20n nfin=4 $ as nprebufn

* duty reference
rdutytop vdd vref_duty {50k*res_scale} $ comparator gates only, 7 uA
rdutybot vref_duty vss {50k*res_scale} $ matches rdutytop
cduty vref_duty vss {1p*cap_scale} $ absorbs comparator kickback

* vmid
* The strong divider is switched in only while pre is high and precharges 37 pF to vdd/2 from either
* rail. The switches are sized to a few percent of the resistors because their mismatch shifts vmid.
* While pre is low the weak divider holds vmid, which then only meets the filter's open switches.
rmidtop midtop vmid {600*res_scale} $ 300 ohm thevenin keeps the precharge under 200 ns
rmidbottom vmid midbottom {600*res_scale} $ matches rmidtop
Nmidtop midtop preinverse vdd vdd pmos_rvt l=20n nfin=460 $ 17 ohm at tt, 1.35 x the nmos fins for equal resistance
Nmidbottom midbottom prebuffer vss vss nmos_rvt l=20n nfin=340 $ 17 ohm at tt, rvt for a sixth of the lvt leakage
rweaktop vdd vmid {60k*res_scale} $ holds vmid near vdd/2 against the open switches' leakage at 125 c, 5.8 ua
rweakbot vmid vss {60k*res_scale} $ matches rweaktop
cmid vmid vss {2p*cap_scale} $ without it vmid jumps in one step as the filter switches close and the run stops

* wire loads
cwdegen degen vss {0.15f*wire_scale}
cwkick kick vss {0.15f*wire_scale}
cwnringgate nringgate vss {0.15f*wire_scale}
cwpreinverse preinverse vss {0.15f*wire_scale}
cwprebuffer prebuffer vss {0.15f*wire_scale}
cwmidtop midtop vss {0.15f*wire_scale}
cwmidbottom midbottom vss {0.15f*wire_scale}
.ends bias
