tb_pfd: three-state pfd into the enabled strong pump and the lock indicator, div lagging and leading ref
* cells: bias refbuf pfd cp_strong lockind
.include header.spice
.include netlist.spice

vsupply vdd 0 {vdd}
xbias nbias pbias pring vmid vref_duty 0 vdd 0 bias

* reference through its 50 ohm source and the receiver
* launched 6 ps late to match the delay of the div driver at tt
* Both sources are rounded by a 5 ps rc, because a sharp source corner stalls the models a few ps later.
vref ref_src 0 pulse(0 {vdd} 1.006n 20p 20p 1.98n 4n)
rref_shape ref_src ref_shaped 1k
cref_shape ref_shaped 0 5f
rref ref_shaped ref_in {50*res_scale}
xrefbuf ref_in ref_i vdd 0 refbuf

* div from a driver like the divider's output stage
* the edge at 61 ns is left out, so up must stay high across two reference edges
vdiv div_src 0 pwl(0 0
+ 1.000n 0 1.020n {vdd} 3.000n {vdd} 3.020n 0
+ 5.000n 0 5.020n {vdd} 7.000n {vdd} 7.020n 0
+ 9.000n 0 9.020n {vdd} 11.000n {vdd} 11.020n 0
+ 13.005n 0 13.025n {vdd} 15.005n {vdd} 15.025n 0
+ 16.995n 0 17.015n {vdd} 18.995n {vdd} 19.015n 0
+ 21.010n 0 21.030n {vdd} 23.010n {vdd} 23.030n 0
+ 24.990n 0 25.010n {vdd} 26.990n {vdd} 27.010n 0
+ 29.020n 0 29.040n {vdd} 31.020n {vdd} 31.040n 0
+ 32.980n 0 33.000n {vdd} 34.980n {vdd} 35.000n 0
+ 37.050n 0 37.070n {vdd} 39.050n {vdd} 39.070n 0
+ 40.950n 0 40.970n {vdd} 42.950n {vdd} 42.970n 0
+ 45.200n 0 45.220n {vdd} 47.200n {vdd} 47.220n 0
+ 48.800n 0 48.820n {vdd} 50.800n {vdd} 50.820n 0
+ 53.500n 0 53.520n {vdd} 55.500n {vdd} 55.520n 0
+ 56.500n 0 56.520n {vdd} 58.500n {vdd} 58.520n 0
+ 65.000n 0 65.020n {vdd} 67.000n {vdd} 67.020n 0
+ 69.000n 0 69.020n {vdd} 71.000n {vdd} 71.020n 0
+ 73.000n 0 73.020n {vdd} 75.000n {vdd} 75.020n 0
+ 77.000n 0 77.020n {vdd} 79.000n {vdd} 79.020n 0
+ 81.000n 0 81.020n {vdd} 83.000n {vdd} 83.020n 0
+ 85.000n 0 85.020n {vdd} 87.000n {vdd} 87.020n 0
+ 89.000n 0 89.020n {vdd} 91.000n {vdd} 91.020n 0
+ 93.000n 0 93.020n {vdd} 95.000n {vdd} 95.020n 0
+ 97.000n 0 97.020n {vdd} 99.000n {vdd} 99.020n 0
+ 101.000n 0 101.020n {vdd} 103.000n {vdd} 103.020n 0
+ 105.000n 0 105.020n {vdd} 107.000n {vdd} 107.020n 0
+ 109.000n 0 109.020n {vdd} 111.000n {vdd} 111.020n 0
+ 113.000n 0 113.020n {vdd} 115.000n {vdd} 115.020n 0
+ 117.000n 0 117.020n {vdd} 119.000n {vdd} 119.020n 0)
rdiv_shape div_src div_shaped 1k
cdiv_shape div_shaped 0 5f
Nn_div_pre div_pre div_shaped 0 0 nmos_lvt l=20n nfin=1
Np_div_pre div_pre div_shaped vdd vdd pmos_lvt l=20n nfin=1
Nn_div_out div div_pre 0 0 nmos_lvt l=20n nfin=3
Np_div_out div div_pre vdd vdd pmos_lvt l=20n nfin=3

* blocks under test
xpfd ref_i div up upb dn dnb vdd 0 pfd
xpump up upb dn dnb vdd vctrl nbias pbias vdd 0 cp_strong
xlockind up dn lock_ind vdd 0 lockind

* vctrl held at mid-window, so the pump's charge per cycle is the integral of this source's current
vctrl vctrl 0 {vdd/2}

* logic bridge inputs and wires between blocks
cbridge_ref ref_i 0 1f
cbridge_div div 0 1f
cbridge_lock lock_ind 0 1f
cwref_in ref_in 0 {1f*wire_scale}
cwref_i ref_i 0 {1f*wire_scale}
cwdiv div 0 {1f*wire_scale}
cwdiv_pre div_pre 0 {0.15f*wire_scale}
cwup up 0 {1f*wire_scale}
cwupb upb 0 {1f*wire_scale}
cwdn dn 0 {1f*wire_scale}
cwdnb dnb 0 {1f*wire_scale}
cwvctrl vctrl 0 {1f*wire_scale}
cwnbias nbias 0 {1f*wire_scale}
cwpbias pbias 0 {1f*wire_scale}
cwpring pring 0 {1f*wire_scale}
cwvmid vmid 0 {1f*wire_scale}
cwvref vref_duty 0 {1f*wire_scale}
cwlock lock_ind 0 {1f*wire_scale}


* source nodes held low in the op
* Without this, gmin stepping at ff_cold leaves the idle branch and fails, though these nodes sit at 0 V anyway.
.ic v(ref_shaped)=0 v(div_shaped)=0

.options method=trap acct
.save v(ref_i) v(div) v(up) v(upb) v(dn) v(dnb) v(xpfd.rstb) v(lock_ind) i(vctrl)
.tran 1p 121n 0 2p

* pulse widths and pump charge a cycle, window from 1.5 ns before the reference edge
* zero
.meas tran offset_zero trig v(ref_i) val={vdd/2} rise=1 td=7.5n targ v(div) val={vdd/2} rise=1 td=7.5n
.meas tran up_zero trig v(up) val={vdd/2} rise=1 td=7.5n targ v(up) val={vdd/2} fall=1 td=7.5n
.meas tran dn_zero trig v(dn) val={vdd/2} rise=1 td=7.5n targ v(dn) val={vdd/2} fall=1 td=7.5n
.meas tran charge_zero integ i(vctrl) from=7.5n to=11.5n

* lag5
.meas tran offset_lag5 trig v(ref_i) val={vdd/2} rise=1 td=11.5n targ v(div) val={vdd/2} rise=1 td=11.5n
.meas tran up_lag5 trig v(up) val={vdd/2} rise=1 td=11.5n targ v(up) val={vdd/2} fall=1 td=11.5n
.meas tran dn_lag5 trig v(dn) val={vdd/2} rise=1 td=11.5n targ v(dn) val={vdd/2} fall=1 td=11.5n
.meas tran charge_lag5 integ i(vctrl) from=11.5n to=15.5n

* lead5
.meas tran offset_lead5 trig v(ref_i) val={vdd/2} rise=1 td=15.5n targ v(div) val={vdd/2} rise=1 td=15.5n
.meas tran up_lead5 trig v(up) val={vdd/2} rise=1 td=15.5n targ v(up) val={vdd/2} fall=1 td=15.5n
.meas tran dn_lead5 trig v(dn) val={vdd/2} rise=1 td=15.5n targ v(dn) val={vdd/2} fall=1 td=15.5n
.meas tran charge_lead5 integ i(vctrl) from=15.5n to=19.5n

* lag10
.meas tran offset_lag10 trig v(ref_i) val={vdd/2} rise=1 td=19.5n targ v(div) val={vdd/2} rise=1 td=19.5n
.meas tran up_lag10 trig v(up) val={vdd/2} rise=1 td=19.5n targ v(up) val={vdd/2} fall=1 td=19.5n
.meas tran dn_lag10 trig v(dn) val={vdd/2} rise=1 td=19.5n targ v(dn) val={vdd/2} fall=1 td=19.5n
.meas tran charge_lag10 integ i(vctrl) from=19.5n to=23.5n

* lead10
.meas tran offset_lead10 trig v(ref_i) val={vdd/2} rise=1 td=23.5n targ v(div) val={vdd/2} rise=1 td=23.5n
.meas tran up_lead10 trig v(up) val={vdd/2} rise=1 td=23.5n targ v(up) val={vdd/2} fall=1 td=23.5n
.meas tran dn_lead10 trig v(dn) val={vdd/2} rise=1 td=23.5n targ v(dn) val={vdd/2} fall=1 td=23.5n
.meas tran charge_lead10 integ i(vctrl) from=23.5n to=27.5n

* lag20
.meas tran offset_lag20 trig v(ref_i) val={vdd/2} rise=1 td=27.5n targ v(div) val={vdd/2} rise=1 td=27.5n
.meas tran up_lag20 trig v(up) val={vdd/2} rise=1 td=27.5n targ v(up) val={vdd/2} fall=1 td=27.5n
.meas tran dn_lag20 trig v(dn) val={vdd/2} rise=1 td=27.5n targ v(dn) val={vdd/2} fall=1 td=27.5n
.meas tran charge_lag20 integ i(vctrl) from=27.5n to=31.5n

* lead20
.meas tran offset_lead20 trig v(ref_i) val={vdd/2} rise=1 td=31.5n targ v(div) val={vdd/2} rise=1 td=31.5n
.meas tran up_lead20 trig v(up) val={vdd/2} rise=1 td=31.5n targ v(up) val={vdd/2} fall=1 td=31.5n
.meas tran dn_lead20 trig v(dn) val={vdd/2} rise=1 td=31.5n targ v(dn) val={vdd/2} fall=1 td=31.5n
.meas tran charge_lead20 integ i(vctrl) from=31.5n to=35.5n

* lag50
.meas tran offset_lag50 trig v(ref_i) val={vdd/2} rise=1 td=35.5n targ v(div) val={vdd/2} rise=1 td=35.5n
.meas tran up_lag50 trig v(up) val={vdd/2} rise=1 td=35.5n targ v(up) val={vdd/2} fall=1 td=35.5n
.meas tran dn_lag50 trig v(dn) val={vdd/2} rise=1 td=35.5n targ v(dn) val={vdd/2} fall=1 td=35.5n
.meas tran charge_lag50 integ i(vctrl) from=35.5n to=39.5n

* lead50
.meas tran offset_lead50 trig v(ref_i) val={vdd/2} rise=1 td=39.5n targ v(div) val={vdd/2} rise=1 td=39.5n
.meas tran up_lead50 trig v(up) val={vdd/2} rise=1 td=39.5n targ v(up) val={vdd/2} fall=1 td=39.5n
.meas tran dn_lead50 trig v(dn) val={vdd/2} rise=1 td=39.5n targ v(dn) val={vdd/2} fall=1 td=39.5n
.meas tran charge_lead50 integ i(vctrl) from=39.5n to=43.5n

* lag200
.meas tran offset_lag200 trig v(ref_i) val={vdd/2} rise=1 td=43.5n targ v(div) val={vdd/2} rise=1 td=43.5n
.meas tran up_lag200 trig v(up) val={vdd/2} rise=1 td=43.5n targ v(up) val={vdd/2} fall=1 td=43.5n
.meas tran dn_lag200 trig v(dn) val={vdd/2} rise=1 td=43.5n targ v(dn) val={vdd/2} fall=1 td=43.5n
.meas tran charge_lag200 integ i(vctrl) from=43.5n to=47.5n

* lead200
.meas tran offset_lead200 trig v(ref_i) val={vdd/2} rise=1 td=47.5n targ v(div) val={vdd/2} rise=1 td=47.5n
.meas tran up_lead200 trig v(up) val={vdd/2} rise=1 td=47.5n targ v(up) val={vdd/2} fall=1 td=47.5n
.meas tran dn_lead200 trig v(dn) val={vdd/2} rise=1 td=47.5n targ v(dn) val={vdd/2} fall=1 td=47.5n
.meas tran charge_lead200 integ i(vctrl) from=47.5n to=51.5n

* lag500
.meas tran offset_lag500 trig v(ref_i) val={vdd/2} rise=1 td=51.5n targ v(div) val={vdd/2} rise=1 td=51.5n
.meas tran up_lag500 trig v(up) val={vdd/2} rise=1 td=51.5n targ v(up) val={vdd/2} fall=1 td=51.5n
.meas tran dn_lag500 trig v(dn) val={vdd/2} rise=1 td=51.5n targ v(dn) val={vdd/2} fall=1 td=51.5n
.meas tran charge_lag500 integ i(vctrl) from=51.5n to=55.5n

* lead500
.meas tran offset_lead500 trig v(ref_i) val={vdd/2} rise=1 td=55.5n targ v(div) val={vdd/2} rise=1 td=55.5n
.meas tran up_lead500 trig v(up) val={vdd/2} rise=1 td=55.5n targ v(up) val={vdd/2} fall=1 td=55.5n
.meas tran dn_lead500 trig v(dn) val={vdd/2} rise=1 td=55.5n targ v(dn) val={vdd/2} fall=1 td=55.5n
.meas tran charge_lead500 integ i(vctrl) from=55.5n to=59.5n
* derived figures
.meas tran reset_zero param='min(up_zero, dn_zero)'
.meas tran pump_current param='(charge_lag50 - charge_lead50) / 100p'
.meas tran gain_5 param='(charge_lag5 - charge_lead5) / 10p / pump_current'
.meas tran gain_10 param='(charge_lag10 - charge_lead10) / 20p / pump_current'
.meas tran gain_20 param='(charge_lag20 - charge_lead20) / 40p / pump_current'

* start from the operating point, three states, and the run through every reset
.meas tran up_start find v(up) at=0
.meas tran dn_start find v(dn) at=0
.meas tran up_early find v(up) at=0.5n
.meas tran dn_early find v(dn) at=0.5n
.meas tran up_missing trig v(up) val={vdd/2} rise=1 td=59.5n targ v(up) val={vdd/2} fall=1 td=59.5n
.meas tran dn_last trig v(dn) val={vdd/2} rise=29 targ v(dn) val={vdd/2} fall=29
.meas tran up_last trig v(up) val={vdd/2} rise=29 targ v(up) val={vdd/2} fall=29
.meas tran lock_ind_end find v(lock_ind) at=121n
.end
