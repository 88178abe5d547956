tb_div: divider from ring-like phases through output buffers, released from restart, with its real loads
* cells: divider div23 div23_tspc outbuf pfd xorpd
.include header.spice
.include netlist.spice

.param ndiv=16
.param fring=4g
.param phase=0.3
.param period={1/fring}

* ring node swing and edge (10 to 90%) by corner, keyed on the corner's passive scale
* tt and ss_hot edges are the ring's own at 4 ghz; the ff_cold edge is scaled from them, not measured
.param tedge={cap_scale > 1.1 ? 53p : (cap_scale < 0.9 ? 35p : 41p)}
.param swing={0.9*vdd}
.param tramp={tedge/0.8}

* restart is released on a reference edge at an arbitrary ring phase
.param trel={3n + phase*period}
.param tstop={trel + (3*ndiv + 7)*period}

.param b0={floor(ndiv) - 2*floor(ndiv/2)}
.param b1={floor(ndiv/2) - 2*floor(ndiv/4)}
.param b2={floor(ndiv/4) - 2*floor(ndiv/8)}
.param b3={floor(ndiv/8) - 2*floor(ndiv/16)}
.param b4={floor(ndiv/16) - 2*floor(ndiv/32)}

vsupply vdd 0 {vdd}

* the ring's four divider nodes, 45 degrees after the phase outputs, through its stage output resistance
vring1 s1 0 pulse(0 {swing} {1n + 0.125*period} {tramp} {tramp} {period/2 - tramp} {period})
vring3 s3 0 pulse(0 {swing} {1n + 0.375*period} {tramp} {tramp} {period/2 - tramp} {period})
vring5 s5 0 pulse(0 {swing} {1n + 0.625*period} {tramp} {tramp} {period/2 - tramp} {period})
vring7 s7 0 pulse(0 {swing} {1n + 0.875*period} {tramp} {tramp} {period/2 - tramp} {period})
rring1 s1 p1 {1k*res_scale}
rring3 s3 p3 {1k*res_scale}
rring5 s5 p5 {1k*res_scale}
rring7 s7 p7 {1k*res_scale}

* divider clock buffers at mid trim code, as in the top level
xclk0 p1 0 0 0 0 vdd c0 vdd 0 outbuf
xclk1 p3 0 0 0 0 vdd c1 vdd 0 outbuf
xclk2 p5 0 0 0 0 vdd c2 vdd 0 outbuf
xclk3 p7 0 0 0 0 vdd c3 vdd 0 outbuf

* ratio and restart from the logic through the kit buffers of the control buffer block
vn0 n0_l 0 {b0*vdd}
vn1 n1_l 0 {b1*vdd}
vn2 n2_l 0 {b2*vdd}
vn3 n3_l 0 {b3*vdd}
vn4 n4_l 0 {b4*vdd}
vrestart restart_l 0 pwl(0 {vdd} {trel} {vdd} {trel + 5p} 0)
xbn0 0 vdd n0_l n0 HB1xp67_ASAP7_75t_R
xbn1 0 vdd n1_l n1 HB1xp67_ASAP7_75t_R
xbn2 0 vdd n2_l n2 HB1xp67_ASAP7_75t_R
xbn3 0 vdd n3_l n3 HB1xp67_ASAP7_75t_R
xbn4 0 vdd n4_l n4 HB1xp67_ASAP7_75t_R
xbrestart 0 vdd restart_l restart HB1xp67_ASAP7_75t_R

xdivider c0 c1 c2 c3 n0 n1 n2 n3 n4 restart div div_q vdd 0 divider

* loads: the detectors with the reference held low, and the logic's bridges
xpfd 0 div up upb dn dnb vdd 0 pfd
xxorpd 0 div_q x xb vdd 0 xorpd
abridge [div div_q] [div_d div_q_d] bridge
.model bridge adc_bridge(in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=3p fall_delay=3p)

* wires between blocks
cwp1 p1 0 {1f*wire_scale}
cwp3 p3 0 {1f*wire_scale}
cwp5 p5 0 {1f*wire_scale}
cwp7 p7 0 {1f*wire_scale}
cwc0 c0 0 {1f*wire_scale}
cwc1 c1 0 {1f*wire_scale}
cwc2 c2 0 {1f*wire_scale}
cwc3 c3 0 {1f*wire_scale}
cwn0 n0 0 {1f*wire_scale}
cwn1 n1 0 {1f*wire_scale}
cwn2 n2 0 {1f*wire_scale}
cwn3 n3 0 {1f*wire_scale}
cwn4 n4 0 {1f*wire_scale}
cwn0_l n0_l 0 {1f*wire_scale}
cwn1_l n1_l 0 {1f*wire_scale}
cwn2_l n2_l 0 {1f*wire_scale}
cwn3_l n3_l 0 {1f*wire_scale}
cwn4_l n4_l 0 {1f*wire_scale}
cwrestart restart 0 {1f*wire_scale}
cwrestart_l restart_l 0 {1f*wire_scale}
cwdiv div 0 {1f*wire_scale}
cwdiv_q div_q 0 {1f*wire_scale}
cwup up 0 {1f*wire_scale}
cwupb upb 0 {1f*wire_scale}
cwdn dn 0 {1f*wire_scale}
cwdnb dnb 0 {1f*wire_scale}
cwx x 0 {1f*wire_scale}
cwxb xb 0 {1f*wire_scale}

.options method=trap

.save v(div) v(div_q) v(restart) v(p1)

* edges after release; rise k of div and div_q are the k-th after release
.meas tran release when v(restart)={vdd/2} fall=1
.meas tran rise1 when v(div)={vdd/2} rise=1 td={trel}
.meas tran rise2 when v(div)={vdd/2} rise=2 td={trel}
.meas tran rise3 when v(div)={vdd/2} rise=3 td={trel}
.meas tran fall2 when v(div)={vdd/2} fall=2 td={trel}
.meas tran qrise2 when v(div_q)={vdd/2} rise=2 td={trel}
.meas tran qrise3 when v(div_q)={vdd/2} rise=3 td={trel}
.meas tran qfall2 when v(div_q)={vdd/2} fall=2 td={trel}
.meas tran ring_edge when v(p1)={swing/2} rise=3

* figures in ring periods and reference degrees
.meas tran ratio param='(rise3 - rise2)*fring'
.meas tran ratio_first param='(rise2 - rise1)*fring'
.meas tran div_duty_pct param='100*(fall2 - rise2)/(rise3 - rise2)'
.meas tran q_delay param='(qrise2 - rise2)*fring'
.meas tran div_delay param='rise2 - ring_edge - period*floor((rise2 - ring_edge)/period)'
.meas tran divq_delay param='qrise2 - ring_edge - period*floor((qrise2 - ring_edge)/period)'
.meas tran q_duty_pct param='100*(qfall2 - qrise2)/(qrise3 - qrise2)'
.meas tran offset_deg param='360*((qrise2 + qfall2)/2 - rise2 - (rise3 - rise2)/2)/(rise3 - rise2)'
.meas tran latency param='(rise1 - release)*fring'
.meas tran stop_time find v(div) at={tstop - 1p}

* at ff_cold a clock buffer's output falls 0.3 v within 2.5 ps; taken in one step, newton then failed at
* every shorter step
.tran 1p {tstop} 0 {period/200}

.control
set xtrtol=7
.endc

.end
