tb_filter_leak: current of the open precharge switches against vctrl, bias block driving vmid, and the ring header's gate leakage on pring
* cells: bias filter
.include header.spice
.include netlist.spice

vsupply vdd 0 {vdd}
vbiaspre biaspre 0 0
xbias nbias pbias pring vmid vref_duty biaspre vdd 0 bias

* precharge released through its kit buffer
vprel pre_l 0 0
xbufpre 0 vdd pre_l pre HB1xp67_ASAP7_75t_R
xfilter vctrl vmid pre vdd 0 filter

* ring header on pring, the ring's 13 ma as a resistor
Nhead vr pring vdd vdd pmos_lvt l=40n nfin=8000
rring vr 0 {46*res_scale}

* vctrl held across its range; cint follows through rzero
vctrlsource vctrl 0 {vdd/2}

cwpre_l pre_l 0 {1f*wire_scale}
cwpre pre 0 {1f*wire_scale}
cwvctrl vctrl 0 {1f*wire_scale}
cwvmid vmid 0 {1f*wire_scale}
cwnbias nbias 0 {1f*wire_scale}
cwpbias pbias 0 {1f*wire_scale}
cwpring pring 0 {1f*wire_scale}
cwvref vref_duty 0 {1f*wire_scale}

.control
op
* pring with the reference filter in, against pring with it bypassed as during precharge
let pring_open = v(pring)
let filter_offset = v(xbias.nringgate) - v(nbias)
let vmid_open_error = v(vmid) - v(vdd) / 2
let top = v(vdd)
print filter_offset vmid_open_error
set pring_open = "$&pring_open"
set supply = "$&top"
alter vbiaspre $supply
op
let pring_offset = $pring_open - v(pring)
print pring_offset
alter vbiaspre 0
let top = v(vdd)
let low_edge = 0.2
let high_edge = top - 0.2
let step = top / 140
let rail_high = top - step / 2
set top = "$&top"
set low_edge = "$&low_edge"
set high_edge = "$&high_edge"
set step = "$&step"
set rail_high = "$&rail_high"
dc vctrlsource 0 $top $step
* current out of vctrl into the open switches
let leak = -i(vctrlsource)
meas dc leak_rail_low find leak at=0
meas dc leak_window_low find leak at=$low_edge
meas dc leak_window_high find leak at=$high_edge
meas dc leak_rail_high find leak at=$rail_high
let leak_window = (abs(leak_window_low) + abs(leak_window_high) + abs(abs(leak_window_low) - abs(leak_window_high))) / 2
let leak_rails = (abs(leak_rail_low) + abs(leak_rail_high) + abs(abs(leak_rail_low) - abs(leak_rail_high))) / 2
print leak_window leak_rails
.endc
.end
