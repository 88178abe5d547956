tb_bandbuf: settling of the band and search_half nets on their kit buffers into the running ring
* cells: ctrlbuf ring bank bias
.include header.spice
.include netlist.spice

.param rise_at=2n fall_at=7n edge=20p

vsupply vdd 0 {vdd}

* band code 0 to 63 to 0, search_half with it
vband0 band0_l 0 pwl(0 0 {rise_at} 0 {rise_at+edge} {vdd} {fall_at} {vdd} {fall_at+edge} 0)
vband1 band1_l 0 pwl(0 0 {rise_at} 0 {rise_at+edge} {vdd} {fall_at} {vdd} {fall_at+edge} 0)
vband2 band2_l 0 pwl(0 0 {rise_at} 0 {rise_at+edge} {vdd} {fall_at} {vdd} {fall_at+edge} 0)
vband3 band3_l 0 pwl(0 0 {rise_at} 0 {rise_at+edge} {vdd} {fall_at} {vdd} {fall_at+edge} 0)
vband4 band4_l 0 pwl(0 0 {rise_at} 0 {rise_at+edge} {vdd} {fall_at} {vdd} {fall_at+edge} 0)
vband5 band5_l 0 pwl(0 0 {rise_at} 0 {rise_at+edge} {vdd} {fall_at} {vdd} {fall_at+edge} 0)
vhalf search_half_l 0 pwl(0 0 {rise_at} 0 {rise_at+edge} {vdd} {fall_at} {vdd} {fall_at+edge} 0)

* the other logic outputs held low
Xctrlbuf
+ band0_l band1_l band2_l band3_l band4_l band5_l search_half_l 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0
+ band0 band1 band2 band3 band4 band5 search_half n0 n1 n2 n3 n4 restart pre en_strong en_weak icp0
+ icp1 icp2 dd_clk lock trim_hi trim_lo vdd 0 ctrlbuf

* ring on the bias block's header branch, vctrl at mid supply through the filter's shunt capacitor
Xbias nbias pbias pring vmid vref_duty 0 vdd 0 bias
vctrl vsource 0 {vdd/2}
rfilter vsource vctrl {50*res_scale}
cfilter vctrl 0 {0.8p*cap_scale}
Xring vctrl band0 band1 band2 band3 band4 band5 search_half pring p0 p1 p2 p3 p4 p5 p6 p7 vdd 0 ring

* wires between blocks
cwband0 band0 0 {1f*wire_scale}
cwband1 band1 0 {1f*wire_scale}
cwband2 band2 0 {1f*wire_scale}
cwband3 band3 0 {1f*wire_scale}
cwband4 band4 0 {1f*wire_scale}
cwband5 band5 0 {1f*wire_scale}
cwhalf search_half 0 {1f*wire_scale}
cwband0_l band0_l 0 {1f*wire_scale}
cwband1_l band1_l 0 {1f*wire_scale}
cwband2_l band2_l 0 {1f*wire_scale}
cwband3_l band3_l 0 {1f*wire_scale}
cwband4_l band4_l 0 {1f*wire_scale}
cwband5_l band5_l 0 {1f*wire_scale}
cwhalf_l search_half_l 0 {1f*wire_scale}
cwp0 p0 0 {1f*wire_scale}
cwp1 p1 0 {1f*wire_scale}
cwp2 p2 0 {1f*wire_scale}
cwp3 p3 0 {1f*wire_scale}
cwp4 p4 0 {1f*wire_scale}
cwp5 p5 0 {1f*wire_scale}
cwp6 p6 0 {1f*wire_scale}
cwp7 p7 0 {1f*wire_scale}
cwvctrl vctrl 0 {1f*wire_scale}
cwpring pring 0 {1f*wire_scale}

* ring nodes at one instant of the cycle, so it runs from the first step
.ic v(p0)=0 v(p1)={0.5*vdd*0.292893} v(p2)={0.5*vdd} v(p3)={0.5*vdd*1.707107}
+ v(p4)={vdd} v(p5)={0.5*vdd*1.707107} v(p6)={0.5*vdd} v(p7)={0.5*vdd*0.292893}

.save v(vdd) v(p0) v(band0) v(band1) v(band2) v(band3) v(band4) v(band5) v(search_half)
+ v(band0_l) v(band1_l) v(band2_l) v(band3_l) v(band4_l) v(band5_l) v(search_half_l)

.control
* the kit's mos capacitors stop a transient at a 5 ps step or more
tran 2p 12n 0 2p

let rail = v(vdd)[0]
let halfway = rail / 2
let tolerance = 0.02 * rail

* ring running at both codes
meas tran period_code0 trig v(p0) val=$&halfway td=1n rise=1 targ v(p0) val=$&halfway td=1n rise=2
meas tran period_code63 trig v(p0) val=$&halfway td=6n rise=1 targ v(p0) val=$&halfway td=6n rise=2

* A net is settled from the time it enters the band within 2% of vdd of its new rail and stays there up
* to the next change of its input (the end of the run for the fall). Each time is taken from the input's
* 50% crossing. The peak error over the last 0.5 ns of each window is printed as the ripple, and a net
* whose ripple leaves the band fails the run. 1% is too tight, because the running ring leaves a steady
* ripple at eight times its frequency on every low band net, up to 12 mV at ff_cold.
foreach net band0 band1 band2 band3 band4 band5 search_half
  meas tran in_rise_{$net} when v({$net}_l)=$&halfway rise=1
  meas tran in_fall_{$net} when v({$net}_l)=$&halfway fall=1
  let first_rise = in_rise_{$net}
  let last_rise = in_fall_{$net}
  let first_fall = in_fall_{$net}
  let last_fall = 12e-9
  let ripple_rise = last_rise - 0.5e-9
  let ripple_fall = last_fall - 0.5e-9

  let error_high = abs(v($net) - rail)
  meas tran settled_rise_{$net} when error_high=$&tolerance fall=last from=$&first_rise to=$&last_rise
  let settle_rise_{$net} = settled_rise_{$net} - in_rise_{$net}
  meas tran ripple_rise_{$net} max error_high from=$&ripple_rise to=$&last_rise
  print settle_rise_{$net}
  let window_end = ripple_rise_{$net}
  if window_end > tolerance
    echo error: $net is not settled high by the end of its window
  end

  let error_low = abs(v($net))
  meas tran settled_fall_{$net} when error_low=$&tolerance fall=last from=$&first_fall to=$&last_fall
  let settle_fall_{$net} = settled_fall_{$net} - in_fall_{$net}
  meas tran ripple_fall_{$net} max error_low from=$&ripple_fall to=$&last_fall
  print settle_fall_{$net}
  let window_end = ripple_fall_{$net}
  if window_end > tolerance
    echo error: $net is not settled low by the end of its window
  end
end
.endc
.end
