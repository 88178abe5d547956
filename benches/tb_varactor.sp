tb_varactor: varactor gate bias after a supply ramp, vbvar and the settling of the gates
* cells: bias ring bank
.include header.spice
.include netlist.spice

.param ramp=1n

vsupply vdd 0 pwl(0 0 {ramp} {vdd})
vpre pre 0 pwl(0 0 {ramp} {vdd} 200n {vdd} 200.02n 0)
xbias nbias pbias pring vmid vref_duty pre vdd 0 bias

* control held at vdd/2, as after the precharge
vcontrol vctrl 0 pwl(0 0 {ramp} {vdd/2})

* ring with every band bit low and search_half low
xring vctrl 0 0 0 0 0 0 0 pring p0 p1 p2 p3 p4 p5 p6 p7 vdd 0 ring

* Each node is tied to its complement so the ring rests at its switching point. The gates see the same
* bias network as in oscillation, and the run can take long steps.
vtie0 p0 p4 0
vtie1 p1 p5 0
vtie2 p2 p6 0
vtie3 p3 p7 0

* wires between blocks
cwnbias nbias 0 {1f*wire_scale}
cwpbias pbias 0 {1f*wire_scale}
cwpring pring 0 {1f*wire_scale}
cwvmid vmid 0 {1f*wire_scale}
cwvref vref_duty 0 {1f*wire_scale}

* solver and probes
.options method=gear
.save v(vdd) v(pring) v(xring.vbvar) v(xring.g0) v(xring.g3) v(xring.g4) v(xring.g7)

.control
tran 0.1n 300n 0 20p
meas tran vbvar find v(xring.vbvar) at=300n
let vbvar_offset = vbvar - v(vdd)[length(v(vdd)) - 1] / 2
print vbvar_offset

* settling of each measured gate to within 1 mV of its final value
meas tran gate0_final find v(xring.g0) at=300n
let gate0_error = abs(v(xring.g0) - gate0_final)
meas tran gate0_settle when gate0_error=1m fall=last
meas tran gate3_final find v(xring.g3) at=300n
let gate3_error = abs(v(xring.g3) - gate3_final)
meas tran gate3_settle when gate3_error=1m fall=last
meas tran gate4_final find v(xring.g4) at=300n
let gate4_error = abs(v(xring.g4) - gate4_final)
meas tran gate4_settle when gate4_error=1m fall=last
meas tran gate7_final find v(xring.g7) at=300n
let gate7_error = abs(v(xring.g7) - gate7_final)
meas tran gate7_settle when gate7_error=1m fall=last
.endc
.end
