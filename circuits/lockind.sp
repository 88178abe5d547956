.subckt lockind up dn lock_ind vdd vss

* ratioed nor into the average
* The pull-down resistor is 1/11.6 of the pull-up and rfb adds 0.36 of the pull-up conductance from the output,
* so with the inverter at 0.47 vdd the output asserts near 6% fill and releases near 12%.
Np_up mid up vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: about 6 kohm in series with 640 kohm
Np_dn pu dn mid vdd pmos_lvt l=20n nfin=2 $ same as the one above
Nn_up pd up vss vss nmos_lvt l=20n nfin=2 $ 2 fins: about 3 kohm against 55 kohm
Nn_dn pd dn vss vss nmos_lvt l=20n nfin=2 $ same as the one above
Rpull_up pu avg {640k*res_scale}
Rpull_down avg pd {55k*res_scale}
Rfb lock_ind avg {1.78meg*res_scale}
Cavg avg vss {100f*cap_scale}

* threshold and output
Nn_trip trip avg vss vss nmos_lvt l=20n nfin=1 $ 1 fin each side: threshold near vdd/2 at every corner
Np_trip trip avg vdd vdd pmos_lvt l=20n nfin=1 $ same as the nmos
Nn_out lock_ind trip vss vss nmos_lvt l=20n nfin=2 $ 2 fins: drives rfb, a bridge input and 1 fF
Np_out lock_ind trip vdd vdd pmos_lvt l=20n nfin=2 $ same as the nmos

* local wires
Cw_pu pu vss {0.15f*wire_scale}
Cw_mid mid vss {0.15f*wire_scale}
Cw_pd pd vss {0.15f*wire_scale}
Cw_avg avg vss {0.15f*wire_scale}
Cw_trip trip vss {0.15f*wire_scale}
.ends
