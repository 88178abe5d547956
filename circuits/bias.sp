.subckt bias nbias pbias pring vmid vref_duty pre vdd vss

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

* duty reference
rdutytop vdd vref_duty {50k*res_scale} $ comparator gates only, 7 uA
rdutybot vref_duty vss {50k*res_scale} $ matches rdutytop
cduty vref_duty vss {1p*cap_scale} $ absorbs comparator kickback

* vmid target
rmidtop vdd midref {200k*res_scale} $ feeds one gate only, 1.75 uA
rmidbot midref vss {200k*res_scale} $ matches rmidtop
cmidref midref vss {1p*cap_scale} $ keeps supply steps off the amplifier input

* vmid amplifier
* The amplifier sets the replica's output to midref. vmid follows the replica open loop, because a loop
* around 37 pF would need far more current than the 200 ns precharge does.
Nmidtail midtail nbias vss vss nmos_lvt l=40n nfin=1 $ 2.5 uA
Nmidinref midmirror midref midtail vss nmos_slvt l=100n nfin=16 $ low density keeps the tail saturated at ss_hot
Nmidinrep midin midrep midtail vss nmos_slvt l=100n nfin=16 $ matches nmidinref
Nmidloadm midmirror midmirror vdd vdd pmos_lvt l=100n nfin=2 $ mirror load
Nmidloada midin midmirror vdd vdd pmos_lvt l=100n nfin=2 $ matches nmidloadm
cmidin midin vss {1p*cap_scale} $ dominant pole, far below the replica's

* level shift
Nshiftsrc gn pbias vdd vdd pmos_lvt l=40n nfin=1 $ 2.5 uA
Nshiftp gn midin vss vdd pmos_slvt l=20n nfin=5 $ 0.5 uA a fin, low vgs leaves the source headroom at ss_hot
Nshiftn vdd midin gp vss nmos_slvt l=20n nfin=5 $ 0.5 uA a fin, as nshiftp
Nshiftsink gp nbias vss vss nmos_lvt l=40n nfin=1 $ 2.5 uA

* replica follower
Nrepn vdd gn midrep vss nmos_slvt l=20n nfin=5 $ same density as nshiftn, 2.5 uA
Nrepp vss gp midrep vdd pmos_slvt l=20n nfin=5 $ same density as nshiftp
cmidrep midrep vss {50f*cap_scale} $ keeps the replica pole well above the amplifier's

* vmid follower
* Push-pull followers source and sink milliamperes while the precharge pulls vmid away from its level.
Nmidn vdd gn vmid vss nmos_slvt l=20n nfin=80 $ 16 x the replica, 40 uA standing current
Nmidp vss gp vmid vdd pmos_slvt l=20n nfin=80 $ 16 x the replica

* wire loads
cwdegen degen vss {0.15f*wire_scale}
cwkick kick vss {0.15f*wire_scale}
cwmidref midref vss {0.15f*wire_scale}
cwmidtail midtail vss {0.15f*wire_scale}
cwmidmirror midmirror vss {0.15f*wire_scale}
cwmidin midin vss {0.15f*wire_scale}
cwgn gn vss {0.15f*wire_scale}
cwgp gp vss {0.15f*wire_scale}
cwmidrep midrep vss {0.15f*wire_scale}
.ends bias
