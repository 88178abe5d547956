.subckt bias nbias pbias pring vmid vref_duty vdd vss

* beta multiplier
Np1 pbias pbias vdd vdd pmos_lvt l=40n nfin=4 $ pbias diode, 10 uA at 2.5 uA a fin
Np2 nbias pbias vdd vdd pmos_lvt l=40n nfin=4 $ copies the pbias diode current into nbias
Nn1 nbias nbias vss vss nmos_lvt l=40n nfin=4 $ nbias diode, 10 uA at 2.5 uA a fin
Nn2 pbias nbias degen vss nmos_lvt l=40n nfin=16 $ quarter density of nn1, so rdegen sets the current
rdegen degen vss {6.2k*res_scale} $ 10 uA at tt, measured from 6.2 kohm in a dc sweep
cnbias nbias vss {1p*cap_scale} $ holds nbias against gate kicks from the users
cpbias pbias vdd {1p*cap_scale} $ holds pbias against gate kicks, referred to vdd

* ring header branch
Nringsink pring nbias vss vss nmos_lvt l=40n nfin=4 $ 10 uA, the same density as nn1
Nringdiode pring pring vdd vdd pmos_lvt l=40n nfin=4 $ same density as np1, so the header sees the pbias it was sized for

* start-up
* rstart pulls kick up while nbias is low. Once nbias is up, nsense holds kick near vss and nkick stays off.
rstart vdd kick {500k*res_scale} $ 1.4 uA when running
Nsense kick nbias vss vss nmos_lvt l=40n nfin=2 $ 5 uA capability, well over what rstart passes
Nkick pbias kick vss vss nmos_lvt l=40n nfin=1 $ pulls pbias down out of the zero-current state

* mid-supply references
rmidtop vdd vmid {15k*res_scale} $ 7.5 kohm source for the 30 pF precharge
rmidbot vmid vss {15k*res_scale} $ matches rmidtop
rdutytop vdd vref_duty {50k*res_scale} $ comparator gates only, 7 uA
rdutybot vref_duty vss {50k*res_scale} $ matches rdutytop
cduty vref_duty vss {1p*cap_scale} $ absorbs comparator kickback

* wire loads
cwdegen degen vss {0.15f*wire_scale}
cwkick kick vss {0.15f*wire_scale}
.ends bias
