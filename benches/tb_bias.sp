tb_bias: bias start-up from a supply ramp with pre high, pring settling, branch currents, power, vmid and vref_duty
* cells: bias filter cp_strong cp_weak dutydet
.include header.spice
.include netlist.spice

.param ramp=1n
.param release=500n

vsupply vdd 0 pwl(0 0 {ramp} {vdd})
vbiassupply vdd vddbias 0
xbias nbias pbias pring vmid vref_duty pre vddbias 0 bias

* pre high from power-up until the release, through the kit buffer that drives it in the chip
vprel pre_l 0 pwl(0 0 {ramp} {vdd} {release} {vdd} {release+20p} 0)
xbufpre 0 vdd pre_l pre HB1xp67_ASAP7_75t_R

* users: both pumps disabled, the filter precharged while pre is high, four duty detectors idle
xstrong 0 vdd 0 vdd 0 vctrl nbias pbias vdd 0 cp_strong
xweak 0 vdd 0 0 0 0 vctrl nbias pbias vdd 0 cp_weak
xfilter vctrl vmid pre vdd 0 filter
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
cwpre_l pre_l 0 {1f*wire_scale}
cwpre pre 0 {1f*wire_scale}

* gear, as in the filter bench. Steps over 0.2 ns jump past the start-up of the beta multiplier and
* stop the run with a time step too small at pbias. The 1 ns ramp needs 20 ps at most, or it stops
* at pre 0.51 ns in.
.options method=gear
.save v(vdd) v(nbias) v(pbias) v(pring) v(vmid) v(vref_duty) v(vctrl) v(pre) i(vbiassupply) i(vringmeter)
+ i(vprobenmeter) i(vprobepmeter) @n.xbias.nringsink[ids]

.control
tran 0.2n 800n 0 20p
let half = v(vdd)[length(v(vdd)) - 1] / 2
meas tran nbias_fast find v(nbias) at=800n
let nbias_error = abs(v(nbias) - nbias_fast)
let tolerance = 0.01 * nbias_fast
meas tran start_fast when nbias_error=$&tolerance fall=last

* pre high: pring within 0.2 mv of its value at the release, vmid on the strong divider
meas tran pring_held_fast find v(pring) at=500n
let pring_error = abs(v(pring) - pring_held_fast)
meas tran pring_settle_fast when pring_error=0.2m fall=last
meas tran supply_pre_fast find i(vbiassupply) at=500n
meas tran vmid_pre_fast find v(vmid) at=500n
meas tran vctrl_pre_fast find v(vctrl) at=500n

* pre low
meas tran pring_kick_fast find v(pring) at=550n
meas tran pring_fast find v(pring) at=800n
meas tran branch_fast find @n.xbias.nringsink[ids] at=800n
meas tran supply_fast find i(vbiassupply) at=800n
meas tran ring_fast find i(vringmeter) at=800n
meas tran probe_n_fast find i(vprobenmeter) at=800n
meas tran probe_p_fast find i(vprobepmeter) at=800n
meas tran vmid_fast find v(vmid) at=800n
meas tran vref_fast find v(vref_duty) at=800n
let power_fast = supply_fast * 2 * half
let power_pre_fast = supply_pre_fast * 2 * half
let pring_lag_fast = pring_settle_fast - start_fast
let pring_release_fast = pring_kick_fast - pring_held_fast
let pring_step_fast = pring_fast - pring_held_fast
let n_fin_fast = probe_n_fast / 4
let p_fin_fast = probe_p_fast / 4
let branch_fin_fast = branch_fast / 64
let ring_fin_fast = ring_fast / 8000
let vmid_error_fast = vmid_fast - half
let vmid_pre_error_fast = vmid_pre_fast - half
let vctrl_pre_error_fast = vctrl_pre_fast - half
let vref_error_fast = vref_fast - half
print start_fast pring_settle_fast pring_lag_fast pring_release_fast pring_step_fast power_pre_fast power_fast pring_fast branch_fast
print n_fin_fast p_fin_fast branch_fin_fast ring_fin_fast vmid_pre_error_fast vctrl_pre_error_fast vmid_error_fast vref_error_fast


* a slow ramp gives the start-up branch the least help
alterparam ramp=1u
alterparam release=1.6u
reset
tran 0.2n 2u 0 0.2n
let half = v(vdd)[length(v(vdd)) - 1] / 2
meas tran nbias_slow find v(nbias) at=2u
let nbias_error = abs(v(nbias) - nbias_slow)
let tolerance = 0.01 * nbias_slow
meas tran start_slow when nbias_error=$&tolerance fall=last

* pre high: pring within 0.2 mv of its value at the release, vmid on the strong divider
meas tran pring_held_slow find v(pring) at=1.6u
let pring_error = abs(v(pring) - pring_held_slow)
meas tran pring_settle_slow when pring_error=0.2m fall=last
meas tran supply_pre_slow find i(vbiassupply) at=1.6u
meas tran vmid_pre_slow find v(vmid) at=1.6u
meas tran vctrl_pre_slow find v(vctrl) at=1.6u

* pre low
meas tran pring_kick_slow find v(pring) at=1.65u
meas tran pring_slow find v(pring) at=2u
meas tran branch_slow find @n.xbias.nringsink[ids] at=2u
meas tran supply_slow find i(vbiassupply) at=2u
meas tran ring_slow find i(vringmeter) at=2u
meas tran probe_n_slow find i(vprobenmeter) at=2u
meas tran probe_p_slow find i(vprobepmeter) at=2u
meas tran vmid_slow find v(vmid) at=2u
meas tran vref_slow find v(vref_duty) at=2u
let power_slow = supply_slow * 2 * half
let power_pre_slow = supply_pre_slow * 2 * half
let pring_lag_slow = pring_settle_slow - start_slow
let pring_release_slow = pring_kick_slow - pring_held_slow
let pring_step_slow = pring_slow - pring_held_slow
let n_fin_slow = probe_n_slow / 4
let p_fin_slow = probe_p_slow / 4
let branch_fin_slow = branch_slow / 64
let ring_fin_slow = ring_slow / 8000
let vmid_error_slow = vmid_slow - half
let vmid_pre_error_slow = vmid_pre_slow - half
let vctrl_pre_error_slow = vctrl_pre_slow - half
let vref_error_slow = vref_slow - half
let nbias_shift = nbias_slow - tran1.nbias_fast
print start_slow pring_settle_slow pring_lag_slow pring_release_slow pring_step_slow power_pre_slow power_slow pring_slow branch_slow
print n_fin_slow p_fin_slow branch_fin_slow ring_fin_slow vmid_pre_error_slow vctrl_pre_error_slow vmid_error_slow vref_error_slow nbias_shift
.endc
.end
