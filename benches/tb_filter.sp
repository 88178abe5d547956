tb_filter: precharge of vctrl and cint to vmid from either rail, bias block driving
* cells: bias filter cp_strong cp_weak
.include header.spice
.include netlist.spice

.param tpre=5n
.param topen=255n
.param vstart=0

vsupply vdd 0 {vdd}
vbiassupply vdd vddbias 0
xbias nbias pbias pring vmid vref_duty pre vddbias 0 bias

* precharge request through the kit buffer that drives it in the chip
vprel pre_l 0 pwl(0 0 {tpre} 0 {tpre+20p} {vdd} {topen} {vdd} {topen+20p} 0)
xbufpre 0 vdd pre_l pre HB1xp67_ASAP7_75t_R
xfilter vctrl vmid pre vdd 0 filter

* both pumps disabled on vctrl
xstrong 0 vdd 0 vdd 0 vctrl nbias pbias vdd 0 cp_strong
xweak 0 vdd 0 0 0 0 vctrl nbias pbias vdd 0 cp_weak

* ring loads: varactor gates at the ring nodes' mean, header on pring
vnodes ringnode 0 {vdd/2}
Nvar0 vctrl ringnode vctrl 0 nmos_slvt l=100n nfin=340
Nvar1 vctrl ringnode vctrl 0 nmos_slvt l=100n nfin=340
Nvar2 vctrl ringnode vctrl 0 nmos_slvt l=100n nfin=340
Nvar3 vctrl ringnode vctrl 0 nmos_slvt l=100n nfin=340
Nvar4 vctrl ringnode vctrl 0 nmos_slvt l=100n nfin=340
Nvar5 vctrl ringnode vctrl 0 nmos_slvt l=100n nfin=340
Nvar6 vctrl ringnode vctrl 0 nmos_slvt l=100n nfin=340
Nvar7 vctrl ringnode vctrl 0 nmos_slvt l=100n nfin=340
Nhead vr pring vdd vdd pmos_lvt l=40n nfin=8000
rring vr 0 {46*res_scale} $ the ring's 13 ma at 0.6 v

* wires between blocks
cwpre_l pre_l 0 {1f*wire_scale}
cwpre pre 0 {1f*wire_scale}
cwvctrl vctrl 0 {1f*wire_scale}
cwvmid vmid 0 {1f*wire_scale}
cwnbias nbias 0 {1f*wire_scale}
cwpbias pbias 0 {1f*wire_scale}
cwpring pring 0 {1f*wire_scale}
cwvref vref_duty 0 {1f*wire_scale}

.ic v(vctrl)={vstart*vdd} v(xfilter.vz)={vstart*vdd}
* trap rings point to point on vmid between the divider and 37 pf, so gear. Steps of 0.5 ns stop the
* precharge from vdd as pre rises (a time step too small named at pbias), so 20 ps.
.options method=gear
.save v(vctrl) v(xfilter.vz) v(vmid) v(pre) v(vdd)

.control
tran 0.1n 355n 0 20p
let half = v(vdd)[0] / 2
meas tran tpre_low when v(pre)=$&half rise=1
meas tran vmid_low find v(vmid) at=250n
let ectrl = abs(v(vctrl) - vmid_low)
let ez = abs(v(xfilter.vz) - vmid_low)
meas tran settle_ctrl_low when ectrl=2m fall=last
meas tran settle_z_low when ez=2m fall=last
let hctrl = abs(v(vctrl) - half)
let hz = abs(v(xfilter.vz) - half)
meas tran reach_ctrl_low when hctrl=2m fall=last
meas tran reach_z_low when hz=2m fall=last
meas tran before_ctrl_low find v(vctrl) at=254n
meas tran after_ctrl_low find v(vctrl) at=350n
meas tran before_z_low find v(xfilter.vz) at=254n
meas tran after_z_low find v(xfilter.vz) at=350n
let precharge_ctrl_low = settle_ctrl_low - tpre_low
let precharge_z_low = settle_z_low - tpre_low
let half_ctrl_low = reach_ctrl_low - tpre_low
let half_z_low = reach_z_low - tpre_low
let vmid_error_low = vmid_low - half
let open_shift_ctrl_low = after_ctrl_low - before_ctrl_low
let open_shift_z_low = after_z_low - before_z_low
print precharge_ctrl_low precharge_z_low half_ctrl_low half_z_low vmid_error_low open_shift_ctrl_low open_shift_z_low

alterparam vstart=1
reset
tran 0.1n 355n 0 20p
let half = v(vdd)[0] / 2
meas tran tpre_high when v(pre)=$&half rise=1
meas tran vmid_high find v(vmid) at=250n
let ectrl = abs(v(vctrl) - vmid_high)
let ez = abs(v(xfilter.vz) - vmid_high)
meas tran settle_ctrl_high when ectrl=2m fall=last
meas tran settle_z_high when ez=2m fall=last
let hctrl = abs(v(vctrl) - half)
let hz = abs(v(xfilter.vz) - half)
meas tran reach_ctrl_high when hctrl=2m fall=last
meas tran reach_z_high when hz=2m fall=last
meas tran before_ctrl_high find v(vctrl) at=254n
meas tran after_ctrl_high find v(vctrl) at=350n
meas tran before_z_high find v(xfilter.vz) at=254n
meas tran after_z_high find v(xfilter.vz) at=350n
let precharge_ctrl_high = settle_ctrl_high - tpre_high
let precharge_z_high = settle_z_high - tpre_high
let half_ctrl_high = reach_ctrl_high - tpre_high
let half_z_high = reach_z_high - tpre_high
let vmid_error_high = vmid_high - half
let open_shift_ctrl_high = after_ctrl_high - before_ctrl_high
let open_shift_z_high = after_z_high - before_z_high

print precharge_ctrl_high precharge_z_high half_ctrl_high half_z_high vmid_error_high open_shift_ctrl_high open_shift_z_high
.endc
.end
