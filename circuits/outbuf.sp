.subckt outbuf p_in t0 t1 t2 t3 t4 ph_out vdd vss

* input stage, identical in every copy
Nin_p y p_in vdd vdd pmos_lvt l=20n nfin=48 $ sets the falling edge on the ring's 41 ps edge: 0.62 ps a sigma at 2 fins
Nin_n y p_in vss vss nmos_lvt l=20n nfin=144 $ three times nin_p, so the switching point sits low on the ring swing and lifts the mid-code duty
Nx_p x y vdd vdd pmos_lvt l=20n nfin=32 $ drives about 140 fins of x at a fan-out of two
Nx_n x y vss vss nmos_lvt l=20n nfin=32 $ x falls on the sampling path: 0.2 ps a sigma at 5 fins

* pull-up gate and rising-edge trim
* Capacitors switched onto pg slow only its fall, so the rising edge moves linearly with the code.
* A trim bit low connects its capacitor, so a higher code gives an earlier rising edge and a higher duty.
Npg_p pg x vdd vdd pmos_lvt l=20n nfin=6 $ recharges pg and all trim capacitors within a 95 ps low phase
Npg_n pg x vss vss nmos_lvt l=20n nfin=4 $ discharge current sets 1.03 ps a code
Ns0 c0 t0 pg vdd pmos_lvt l=20n nfin=2 $ on while t0 is low, rc near 2 ps
Ns1 c1 t1 pg vdd pmos_lvt l=20n nfin=4 $ fins scale with the capacitor
Ns2 c2 t2 pg vdd pmos_lvt l=20n nfin=8 $ fins scale with the capacitor
Ns3 c3 t3 pg vdd pmos_lvt l=20n nfin=16 $ fins scale with the capacitor
Ns4 c4 t4 pg vdd pmos_lvt l=20n nfin=32 $ fins scale with the capacitor
Cc0 c0 vss {0.175f*cap_scale} $ 0.325 fF a code less the 0.15 fF wire load
Cc1 c1 vss {0.5f*cap_scale} $ 2 codes less the wire load
Cc2 c2 vss {1.15f*cap_scale} $ 4 codes less the wire load
Cc3 c3 vss {2.45f*cap_scale} $ 8 codes less the wire load
Cc4 c4 vss {5.05f*cap_scale} $ 16 codes less the wire load

* pull-down gate, delayed by a replica of pg at mid code
Nr0_p r0 x vdd vdd pmos_lvt l=20n nfin=32 $ r0 rises on the sampling path: 0.22 ps a sigma at 4 fins
Nr0_n r0 x vss vss nmos_lvt l=20n nfin=32 $ same as nr0_p
Nr_p r r0 vdd vdd pmos_lvt l=20n nfin=96 $ sixteen times the pg driver
Nr_n r r0 vss vss nmos_lvt l=20n nfin=64 $ sixteen times the pg driver, so the fall tracks pg over corners with little mismatch
Cr r vss {57.2f*cap_scale} $ scaled with nr_n so the ramp keeps its slope; sets the mid-code duty
Ng_px gm x vdd vdd pmos_lvt l=20n nfin=48 $ nor pull-up, engages once r has fallen
Ng_pr g r gm vdd pmos_lvt l=20n nfin=48 $ switches on the slow r ramp: 0.13 ps a sigma at 12 fins
Ng_nx g x vss vss nmos_lvt l=20n nfin=16 $ releases the pull-down as soon as x rises, before the fastest code needs it
Ng_nr g r vss vss nmos_lvt l=20n nfin=24 $ its threshold on the slow r ramp sets the falling edge

* last stage
* The cut device opens the pull-up when the input falls, so pg recharging with the trim load cannot reach the falling edge.
Nup ph_out pg um vdd pmos_lvt l=20n nfin=6 $ rising edge follows the pg ramp
Ncut um y vdd vdd pmos_lvt l=20n nfin=6 $ series with the pull-up, opens first on the falling edge
Ndn ph_out g vss vss nmos_lvt l=20n nfin=16 $ fast falling edge into the switch gate: 0.12 ps a sigma at 6 fins
Nkx km x vdd vdd pmos_lvt l=20n nfin=4 $ holds the output between cut and pull-down
Nkg ph_out g km vdd pmos_lvt l=20n nfin=4 $ clamps the pg kick, which would bias the duty average

* wire loads
Cy y vss {0.15f*wire_scale}
Cx x vss {0.15f*wire_scale}
Cpg pg vss {0.15f*wire_scale}
Cwc0 c0 vss {0.15f*wire_scale}
Cwc1 c1 vss {0.15f*wire_scale}
Cwc2 c2 vss {0.15f*wire_scale}
Cwc3 c3 vss {0.15f*wire_scale}
Cwc4 c4 vss {0.15f*wire_scale}
Cr0 r0 vss {0.15f*wire_scale}
Crw r vss {0.15f*wire_scale}
Cgm gm vss {0.15f*wire_scale}
Cg g vss {0.15f*wire_scale}
Cum um vss {0.15f*wire_scale}
Ckm km vss {0.15f*wire_scale}

.ends outbuf
