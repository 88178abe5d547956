tb_bias: bias start-up from a supply ramp, branch currents, power, vmid and vref_duty
* cells: bias filter cp_strong cp_weak dutydet
.include header.spice
.include netlist.spice

.param ramp=1n

vsupply vdd 0 pwl(0 0 {ramp} {vdd})
vbiassupply vdd vddbias 0
xbias nbias pbias pring vmid vref_duty 0 vddbias 0 bias

* users: both pumps disabled, the filter in hold, four duty detectors idle
xstrong 0 vdd 0 vdd 0 vctrl nbias pbias vdd 0 cp_strong
xweak 0 vdd 0 0 0 0 vctrl nbias pbias vdd 0 cp_weak
xfilter vctrl vmid 0 vdd 0 filter
vphase phase 0 pwl(0 0 {ramp} {vdd/2})
xduty0 phase vref_duty 0 dcomp0 vdd 0 dutydet
xduty1 phase vref_duty 0 dcomp1 vdd 0 dutydet
xduty2 phase vref_duty 0 dcomp2 vdd 0 dutydet
xduty3 phase vref_duty 0 dcomp3 vdd 0 dutydet

* ring header on pring, the ring's 13 ma as a resistor
Nhead vr pring vdd vdd pmos_lvt l=40n nfin=8000
vringmeter vr vring 0
rring vring 0 {46*res_scale}

* probe mirrors at vdd/2
vprobe probe 0 pwl(0 0 {ramp} {vdd/2})
vprobenmeter probe probendrain 0
Nprobe_n probendrain nbias 0 0 nmos_lvt l=40n nfin=4
vprobepmeter probepdrain probe 0
Nprobe_p probepdrain pbias vdd vdd pmos_lvt l=40n nfin=4

* wires between blocks
cwnbias nbias 0 {1f*wire_scale}
cwpbias pbias 0 {1f*wire_scale}
cwpring pring 0 {1f*wire_scale}
cwvmid vmid 0 {1f*wire_scale}
cwvref vref_duty 0 {1f*wire_scale}
cwvctrl vctrl 0 {1f*wire_scale}
cwphase phase 0 {1f*wire_scale}

* trap rings on vmid between the follower and cint, so gear. Steps over 0.2 ns jump past the
* start-up of the beta multiplier and stop the run with a time step too small at pbias, and the
* 1 ns ramp needs 20 ps at most or it stops at pring, 0.26 ns in.
.options method=gear
.save v(vdd) v(nbias) v(pbias) v(pring) v(vmid) v(vref_duty) i(vbiassupply) i(vringmeter) i(vprobenmeter) i(vprobepmeter)

.control
tran 0.2n 2u 0 20p
let half = v(vdd)[length(v(vdd)) - 1] / 2
meas tran nbias_fast find v(nbias) at=2u
let nbias_error = abs(v(nbias) - nbias_fast)
let tolerance = 0.01 * nbias_fast
meas tran start_fast when nbias_error=$&tolerance fall=last
meas tran supply_fast find i(vbiassupply) at=2u
meas tran ring_fast find i(vringmeter) at=2u
meas tran probe_n_fast find i(vprobenmeter) at=2u
meas tran probe_p_fast find i(vprobepmeter) at=2u
meas tran vmid_fast find v(vmid) at=2u
meas tran vref_fast find v(vref_duty) at=2u
let power_fast = supply_fast * 2 * half
let n_fin_fast = probe_n_fast / 4
let p_fin_fast = probe_p_fast / 4
let ring_fin_fast = ring_fast / 8000
let vmid_error_fast = vmid_fast - half
let vref_error_fast = vref_fast - half
print start_fast power_fast n_fin_fast p_fin_fast ring_fin_fast vmid_error_fast vref_error_fast


* a slow ramp gives the start-up branch the least help
alterparam ramp=1u
reset
tran 0.2n 3u 0 0.2n
let half = v(vdd)[length(v(vdd)) - 1] / 2
meas tran nbias_slow find v(nbias) at=3u
let nbias_error = abs(v(nbias) - nbias_slow)
let tolerance = 0.01 * nbias_slow
meas tran start_slow when nbias_error=$&tolerance fall=last
meas tran supply_slow find i(vbiassupply) at=3u
meas tran ring_slow find i(vringmeter) at=3u
meas tran probe_n_slow find i(vprobenmeter) at=3u
meas tran probe_p_slow find i(vprobepmeter) at=3u
meas tran vmid_slow find v(vmid) at=3u
meas tran vref_slow find v(vref_duty) at=3u
let power_slow = supply_slow * 2 * half
let n_fin_slow = probe_n_slow / 4
let p_fin_slow = probe_p_slow / 4
let ring_fin_slow = ring_slow / 8000
let vmid_error_slow = vmid_slow - half
let vref_error_slow = vref_slow - half
let nbias_shift = nbias_slow - tran1.nbias_fast
print start_slow power_slow n_fin_slow p_fin_slow ring_fin_slow vmid_error_slow vref_error_slow nbias_shift
.endc
.end
