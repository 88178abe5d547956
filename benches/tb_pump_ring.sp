tb_pump_ring: hold pump current with the ring running on the same bias block, against a bias block with no ring
* cells: bias ring bank outbuf cp_weak
.include header.spice
.include netlist.spice

* band and control for 4 ghz at each corner, picked on vdd because the header names no corner
.param band={vdd < 0.68 ? 49 : (vdd > 0.72 ? 18 : 31)}
.param vtune={vdd/2}
.param tup=16n
.param tdown=28n

vsupply vdd 0 {vdd}

* copy a, ring on pring
xbias_a nbias_a pbias_a pring_a vmid_a vref_a 0 vdd 0 bias

vband0 band0_l 0 {vdd*(floor(band/1) - 2*floor(band/2))}
vband1 band1_l 0 {vdd*(floor(band/2) - 2*floor(band/4))}
vband2 band2_l 0 {vdd*(floor(band/4) - 2*floor(band/8))}
vband3 band3_l 0 {vdd*(floor(band/8) - 2*floor(band/16))}
vband4 band4_l 0 {vdd*(floor(band/16) - 2*floor(band/32))}
vband5 band5_l 0 {vdd*floor(band/32)}
rband0 band0_l band0 {200*res_scale}
rband1 band1_l band1 {200*res_scale}
rband2 band2_l band2 {200*res_scale}
rband3 band3_l band3 {200*res_scale}
rband4 band4_l band4 {200*res_scale}
rband5 band5_l band5 {200*res_scale}

vtune tune 0 {vtune}
rfilter tune vctrl_ring {50*res_scale}
cfilter vctrl_ring 0 {0.8p*cap_scale}

xring vctrl_ring band0 band1 band2 band3 band4 band5 0 pring_a p0 p1 p2 p3 p4 p5 p6 p7 vdd 0 ring

* phase and clock buffers at mid trim code
vtrim_hi trim_hi 0 {vdd}
xbuf0 p0 0 0 0 0 trim_hi ph0 vdd 0 outbuf
xbuf1 p1 0 0 0 0 trim_hi c0 vdd 0 outbuf
xbuf2 p2 0 0 0 0 trim_hi ph1 vdd 0 outbuf
xbuf3 p3 0 0 0 0 trim_hi c1 vdd 0 outbuf
xbuf4 p4 0 0 0 0 trim_hi ph2 vdd 0 outbuf
xbuf5 p5 0 0 0 0 trim_hi c2 vdd 0 outbuf
xbuf6 p6 0 0 0 0 trim_hi ph3 vdd 0 outbuf
xbuf7 p7 0 0 0 0 trim_hi c3 vdd 0 outbuf

* adc sampling switches
vsignal signal 0 {vdd/2}
Nadc0 signal ph0 hold0 0 nmos_lvt l=20n nfin=32
Nadc1 signal ph1 hold1 0 nmos_lvt l=20n nfin=32
Nadc2 signal ph2 hold2 0 nmos_lvt l=20n nfin=32
Nadc3 signal ph3 hold3 0 nmos_lvt l=20n nfin=32
csample0 hold0 0 {100f*cap_scale}
csample1 hold1 0 {100f*cap_scale}
csample2 hold2 0 {100f*cap_scale}
csample3 hold3 0 {100f*cap_scale}

* divider clock inputs
Ndivp0 div0 c0 vdd vdd pmos_lvt l=20n nfin=18
Ndivn0 div0 c0 0 0 nmos_lvt l=20n nfin=16
Ndivp1 div1 c1 vdd vdd pmos_lvt l=20n nfin=2
Ndivn1 div1 c1 0 0 nmos_lvt l=20n nfin=2
Ndivp2 div2 c2 vdd vdd pmos_lvt l=20n nfin=2
Ndivn2 div2 c2 0 0 nmos_lvt l=20n nfin=2
Ndivp3 div3 c3 vdd vdd pmos_lvt l=20n nfin=2
Ndivn3 div3 c3 0 0 nmos_lvt l=20n nfin=2
cwdiv0 div0 0 {0.15f*wire_scale}
cwdiv1 div1 0 {0.15f*wire_scale}
cwdiv2 div2 0 {0.15f*wire_scale}
cwdiv3 div3 0 {0.15f*wire_scale}

* copy b, no ring
xbias_b nbias_b pbias_b pring_b vmid_b vref_b 0 vdd 0 bias

* xor drive
* x is high until tup (up alone), low until tdown (down alone), then a 500 mhz square wave as at lock
vxin xin 0 pwl(0 {vdd} {tup} {vdd} {tup+20p} 0 {tdown} 0
+ {tdown+20p} {vdd} {tdown+1n} {vdd} {tdown+1.02n} 0 {tdown+2n} 0 {tdown+2.02n} {vdd} {tdown+3n} {vdd}
+ {tdown+3.02n} 0 {tdown+4n} 0 {tdown+4.02n} {vdd} {tdown+5n} {vdd} {tdown+5.02n} 0 {tdown+6n} 0
+ {tdown+6.02n} {vdd} {tdown+7n} {vdd} {tdown+7.02n} 0 {tdown+8n} 0 {tdown+8.02n} {vdd} {tdown+9n} {vdd}
+ {tdown+9.02n} 0 {tdown+10n} 0 {tdown+10.02n} {vdd} {tdown+11n} {vdd} {tdown+11.02n} 0)
vxbin xbin 0 pwl(0 0 {tup} 0 {tup+20p} {vdd} {tdown} {vdd}
+ {tdown+20p} 0 {tdown+1n} 0 {tdown+1.02n} {vdd} {tdown+2n} {vdd} {tdown+2.02n} 0 {tdown+3n} 0
+ {tdown+3.02n} {vdd} {tdown+4n} {vdd} {tdown+4.02n} 0 {tdown+5n} 0 {tdown+5.02n} {vdd} {tdown+6n} {vdd}
+ {tdown+6.02n} 0 {tdown+7n} 0 {tdown+7.02n} {vdd} {tdown+8n} {vdd} {tdown+8.02n} 0 {tdown+9n} 0
+ {tdown+9.02n} {vdd} {tdown+10n} {vdd} {tdown+10.02n} 0 {tdown+11n} 0 {tdown+11.02n} {vdd})
xbufx_a 0 vdd xin x_a HB1xp67_ASAP7_75t_R
xbufxb_a 0 vdd xbin xb_a HB1xp67_ASAP7_75t_R
xbufx_b 0 vdd xin x_b HB1xp67_ASAP7_75t_R
xbufxb_b 0 vdd xbin xb_b HB1xp67_ASAP7_75t_R

* hold pumps at icp = 4 into vdd/2
xpump_a x_a xb_a vdd 0 0 vdd out_a nbias_a pbias_a vdd 0 cp_weak
xpump_b x_b xb_b vdd 0 0 vdd out_b nbias_b pbias_b vdd 0 cp_weak
vout_a out_a 0 {vdd/2}
vout_b out_b 0 {vdd/2}

* wires between blocks
cwp0 p0 0 {1f*wire_scale}
cwp1 p1 0 {1f*wire_scale}
cwp2 p2 0 {1f*wire_scale}
cwp3 p3 0 {1f*wire_scale}
cwp4 p4 0 {1f*wire_scale}
cwp5 p5 0 {1f*wire_scale}
cwp6 p6 0 {1f*wire_scale}
cwp7 p7 0 {1f*wire_scale}
cwph0 ph0 0 {1f*wire_scale}
cwph1 ph1 0 {1f*wire_scale}
cwph2 ph2 0 {1f*wire_scale}
cwph3 ph3 0 {1f*wire_scale}
cwc0 c0 0 {1f*wire_scale}
cwc1 c1 0 {1f*wire_scale}
cwc2 c2 0 {1f*wire_scale}
cwc3 c3 0 {1f*wire_scale}
cwvctrl vctrl_ring 0 {1f*wire_scale}
cwband0 band0 0 {1f*wire_scale}
cwband1 band1 0 {1f*wire_scale}
cwband2 band2 0 {1f*wire_scale}
cwband3 band3 0 {1f*wire_scale}
cwband4 band4 0 {1f*wire_scale}
cwband5 band5 0 {1f*wire_scale}
cwnbias_a nbias_a 0 {1f*wire_scale}
cwpbias_a pbias_a 0 {1f*wire_scale}
cwpring_a pring_a 0 {1f*wire_scale}
cwvmid_a vmid_a 0 {1f*wire_scale}
cwvref_a vref_a 0 {1f*wire_scale}
cwnbias_b nbias_b 0 {1f*wire_scale}
cwpbias_b pbias_b 0 {1f*wire_scale}
cwpring_b pring_b 0 {1f*wire_scale}
cwvmid_b vmid_b 0 {1f*wire_scale}
cwvref_b vref_b 0 {1f*wire_scale}
cwx_a x_a 0 {1f*wire_scale}
cwxb_a xb_a 0 {1f*wire_scale}
cwx_b x_b 0 {1f*wire_scale}
cwxb_b xb_b 0 {1f*wire_scale}
cwout_a out_a 0 {1f*wire_scale}
cwout_b out_b 0 {1f*wire_scale}

* start
* The ring nodes are held on a raised cosine for the operating point, because the symmetric point of the
* ring leaves Newton on a nearly singular matrix. The buffers' c4 nodes have no dc path, so they are held too.
.ic v(p0)=0 v(p1)={0.14645*vdd} v(p2)={0.5*vdd} v(p3)={0.85355*vdd} v(p4)={vdd} v(p5)={0.85355*vdd}
+ v(p6)={0.5*vdd} v(p7)={0.14645*vdd}
+ v(xbuf0.c4)={vdd} v(xbuf1.c4)={vdd} v(xbuf2.c4)={vdd} v(xbuf3.c4)={vdd}
+ v(xbuf4.c4)={vdd} v(xbuf5.c4)={vdd} v(xbuf6.c4)={vdd} v(xbuf7.c4)={vdd}
.nodeset v(nbias_a)=0.32 v(pbias_a)=0.35 v(pring_a)=0.35 v(vmid_a)={vdd/2}
+ v(nbias_b)=0.32 v(pbias_b)=0.35 v(pring_b)=0.35 v(vmid_b)={vdd/2}

* 2 ps fixed maximum step because the kit's mos capacitors in the bank and varactors stop larger steps
.options method=trap klu reltol=2e-3
.save v(vdd) v(p0) i(vout_a) i(vout_b) v(nbias_a) v(pbias_a) v(pring_a) v(nbias_b) v(pbias_b)

.control
tran 2p 40n 0 2p
rusage all
let half = v(vdd)[0] / 2
let tend = time[length(time) - 1]
print tend

* whole ring periods
meas tran up_start when v(p0)=$&half rise=1 td=8n
meas tran up_stop when v(p0)=$&half rise=29 td=8n
meas tran down_start when v(p0)=$&half rise=1 td=20n
meas tran down_stop when v(p0)=$&half rise=29 td=20n
let fring = 28 / (up_stop - up_start)

* currents
meas tran up_a avg i(vout_a) from=$&up_start to=$&up_stop
meas tran up_b avg i(vout_b) from=$&up_start to=$&up_stop
meas tran sink_a avg i(vout_a) from=$&down_start to=$&down_stop
meas tran sink_b avg i(vout_b) from=$&down_start to=$&down_stop
meas tran net_a avg i(vout_a) from=32n to=40n
meas tran net_b avg i(vout_b) from=32n to=40n
let down_a = -sink_a
let down_b = -sink_b
let match_a = 200 * (up_a - down_a) / (up_a + down_a)
let match_b = 200 * (up_b - down_b) / (up_b + down_b)

* ring effect, a against b
* The copies are differenced point by point, because meas keeps only seven digits of each average.
let ring_effect = i(vout_a) - i(vout_b)
meas tran up_difference avg ring_effect from=$&up_start to=$&up_stop
meas tran sink_difference avg ring_effect from=$&down_start to=$&down_stop
meas tran net_difference avg ring_effect from=32n to=40n
let up_shift = 100 * up_difference / up_b
let down_shift = -100 * sink_difference / down_b
let net_percent_a = 200 * net_a / (up_a + down_a)
let net_percent_b = 200 * net_b / (up_b + down_b)

* bias ripple
meas tran pring_ripple_a pp v(pring_a) from=$&up_start to=$&up_stop
meas tran pbias_ripple_a pp v(pbias_a) from=$&up_start to=$&up_stop
meas tran nbias_ripple_a pp v(nbias_a) from=$&up_start to=$&up_stop
meas tran pbias_lock_ripple_a pp v(pbias_a) from=32n to=40n
meas tran nbias_lock_ripple_a pp v(nbias_a) from=32n to=40n
meas tran pbias_lock_ripple_b pp v(pbias_b) from=32n to=40n
meas tran nbias_lock_ripple_b pp v(nbias_b) from=32n to=40n
meas tran pbias_mean_a avg v(pbias_a) from=$&up_start to=$&up_stop
meas tran pbias_mean_b avg v(pbias_b) from=$&up_start to=$&up_stop
meas tran nbias_mean_a avg v(nbias_a) from=$&up_start to=$&up_stop
meas tran nbias_mean_b avg v(nbias_b) from=$&up_start to=$&up_stop

print fring up_a up_b down_a down_b match_a match_b up_shift down_shift
print net_a net_b net_percent_a net_percent_b
.endc
.end
