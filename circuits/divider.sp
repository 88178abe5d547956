* c1 to c3 are left unused. The last active mod_out is low for 8 periods at every n, so div_q, four periods
* after div, has its high phase centred half a reference period after div's rising edge, where the xor locks.
.subckt divider c0 c1 c2 c3 n0 n1 n2 n3 n4 restart div div_q vdd vss

* restart and select polarities
Nrstb_p rstb restart vdd vdd pmos_lvt l=20n nfin=2 $ seventeen restart gates
Nrstb_n rstb restart vss vss nmos_lvt l=20n nfin=2 $ same as the pmos
Nn4b_p n4b n4 vdd vdd pmos_lvt l=20n nfin=1 $ minimum, static select
Nn4b_n n4b n4 vss vss nmos_lvt l=20n nfin=1 $ minimum, static select

* 2/3 chain; cell 3 is bypassed for n below 16
Xcell0 c0 m1 n0 restart rstb o0 m0 vdd vss div23_tspc
Xcell1 o0 m2 n1 o1 m1 m1b xo1 yo1 xm1 ym1 vdd vss div23
Xcell2 o1 mi2 n2 o2 m2 m2b xo2 yo2 xm2 ym2 vdd vss div23
Xcell3 o2 vdd n3 o3 m3 m3b xo3 yo3 xm3 ym3 vdd vss div23
Next_p mi2 m3b vdd vdd pmos_lvt l=20n nfin=1 $ minimum, changes once a divided period
Next_n4p mi2 n4 vdd vdd pmos_lvt l=20n nfin=1 $ minimum, static select
Next_n mi2 m3b ext_a vss nmos_lvt l=20n nfin=2 $ stacked pair drives cell 2 mod_in
Next_n4n ext_a n4 vss vss nmos_lvt l=20n nfin=2 $ same as the device above

* restart state: out low and mod low in cell 0, cell 1 out high, cell 2 out at n4 and mod high, cell 3 all low
* From this state the last active mod_out rises on the (n - 1)th c0 edge that cell 0 takes after release,
* and div on the nth, at every n. Cell 1 holds its clock low and cell 2 its clock high, so each has the
* devices for its own clock level.
Nr1_out o1 rstb vdd vdd pmos_lvt l=20n nfin=1 $ minimum, no driver opposes it in restart
Nr1_mod m1b rstb vdd vdd pmos_lvt l=20n nfin=1 $ minimum, restart only
Nr2_xo xo2 restart vss vss nmos_lvt l=20n nfin=1 $ minimum, restart only
Nr2_hi yo2 restart r2_a vss nmos_lvt l=20n nfin=1 $ minimum, restart only
Nr2_hin4 r2_a n4 vss vss nmos_lvt l=20n nfin=1 $ minimum, static select
Nr2_lo yo2 rstb r2_b vdd pmos_lvt l=20n nfin=1 $ minimum, restart only
Nr2_lon4 r2_b n4 vdd vdd pmos_lvt l=20n nfin=1 $ minimum, static select
Nr2_xm xm2 restart vss vss nmos_lvt l=20n nfin=1 $ minimum, restart only
Nr2_ym ym2 rstb vdd vdd pmos_lvt l=20n nfin=1 $ minimum, restart only
Nr3_xo xo3 restart r3_a vss nmos_lvt l=20n nfin=1 $ minimum, gated by n4 because the stack drives xo3 high while o2 is held low
Nr3_xon4 r3_a n4 vss vss nmos_lvt l=20n nfin=1 $ minimum, static select
Nr3_yo yo3 rstb vdd vdd pmos_lvt l=20n nfin=1 $ minimum, restart only
Nr3_out o3 restart vss vss nmos_lvt l=20n nfin=1 $ minimum, restart only
Nr3_xm xm3 rstb vdd vdd pmos_lvt l=20n nfin=1 $ minimum, restart only
Nr3_mod m3b rstb vdd vdd pmos_lvt l=20n nfin=1 $ minimum, restart only

* last active mod_out
Nsel3_n raw n4 m3 vss nmos_lvt l=20n nfin=1 $ minimum pass gate, raw changes once per half divided period
Nsel3_p raw n4b m3 vdd pmos_lvt l=20n nfin=1 $ same as the nmos
Nsel2_n raw n4b m2 vss nmos_lvt l=20n nfin=1 $ same pass gate for cell 2
Nsel2_p raw n4 m2 vdd pmos_lvt l=20n nfin=1 $ same as the nmos

* arm: low in restart, set once m2 has fallen, so the high mod_out that n below 16 starts from gives no edge
Narm_xp1 arm_a arm vdd vdd pmos_lvt l=20n nfin=1 $ minimum, arm changes once after release
Narm_xp2 armx m2b arm_a vdd pmos_lvt l=20n nfin=1 $ minimum
Narm_xn1 armx arm vss vss nmos_lvt l=20n nfin=1 $ minimum
Narm_xn2 armx m2b vss vss nmos_lvt l=20n nfin=1 $ minimum
Narm_p1 arm_b restart vdd vdd pmos_lvt l=20n nfin=1 $ minimum
Narm_p2 arm armx arm_b vdd pmos_lvt l=20n nfin=1 $ minimum
Narm_n1 arm restart vss vss nmos_lvt l=20n nfin=1 $ minimum
Narm_n2 arm armx vss vss nmos_lvt l=20n nfin=1 $ minimum

* retiming clock
Nck1_p ckb c0 vdd vdd pmos_lvt l=20n nfin=2 $ fanout of two into the ck driver
Nck1_n ckb c0 vss vss nmos_lvt l=20n nfin=2 $ same as the pmos
Nck2_p ck ckb vdd vdd pmos_lvt l=20n nfin=4 $ twenty clock gates of the retiming flops
Nck2_n ck ckb vss vss nmos_lvt l=20n nfin=4 $ same as the pmos

* retiming flop, rq = not(raw and arm)
Nrt_p1 rt_a raw vdd vdd pmos_lvt l=20n nfin=2 $ parallel pair and clock device, two in series charge rt_x within a half period
Nrt_p2 rt_a arm vdd vdd pmos_lvt l=20n nfin=2 $ same as the device above
Nrt_p3 rt_x ck rt_a vdd pmos_lvt l=20n nfin=2 $ same as the pair above
Nrt_n1 rt_x raw rt_b vss nmos_lvt l=20n nfin=2 $ stacked pair
Nrt_n2 rt_b arm vss vss nmos_lvt l=20n nfin=2 $ same as the device above
Nrt_p4 rt_y ck vdd vdd pmos_lvt l=20n nfin=1 $ precharges one gate pair
Nrt_n3 rt_y rt_x rt_c vss nmos_lvt l=20n nfin=2 $ stacked pair beats the precharge within a half period
Nrt_n4 rt_c ck vss vss nmos_lvt l=20n nfin=2 $ same as the device above
Nrt_p5 rq rt_y vdd vdd pmos_lvt l=20n nfin=2 $ drives the div inverter and the next flop
Nrt_n5 rq ck rt_d vss nmos_lvt l=20n nfin=2 $ stacked pair matches the pull-up
Nrt_n6 rt_d rt_y vss vss nmos_lvt l=20n nfin=2 $ same as the device above
Nrt_rst rq rstb vdd vdd pmos_lvt l=20n nfin=1 $ div low in restart while ck is low
Nrt_rstx rt_x rstb vdd vdd pmos_lvt l=20n nfin=1 $ the same while ck is high

* four-period delay; each flop inverts
Nf1_p1 f1_a rq vdd vdd pmos_lvt l=20n nfin=2 $ two in series charge x within a half period
Nf1_p2 f1_x ck f1_a vdd pmos_lvt l=20n nfin=2 $ same as the device above
Nf1_n1 f1_x rq vss vss nmos_lvt l=20n nfin=1 $ one fin discharges x alone
Nf1_p3 f1_y ck vdd vdd pmos_lvt l=20n nfin=1 $ precharges one gate pair
Nf1_n2 f1_y f1_x f1_b vss nmos_lvt l=20n nfin=2 $ stacked pair beats the precharge within a half period
Nf1_n3 f1_b ck vss vss nmos_lvt l=20n nfin=2 $ same as the device above
Nf1_p4 t1 f1_y vdd vdd pmos_lvt l=20n nfin=2 $ drives the next flop or the div_q inverter
Nf1_n4 t1 ck f1_c vss nmos_lvt l=20n nfin=2 $ stacked pair matches the pull-up
Nf1_n5 f1_c f1_y vss vss nmos_lvt l=20n nfin=2 $ same as the device above
Nf2_p1 f2_a t1 vdd vdd pmos_lvt l=20n nfin=2 $ two in series charge x within a half period
Nf2_p2 f2_x ck f2_a vdd pmos_lvt l=20n nfin=2 $ same as the device above
Nf2_n1 f2_x t1 vss vss nmos_lvt l=20n nfin=1 $ one fin discharges x alone
Nf2_p3 f2_y ck vdd vdd pmos_lvt l=20n nfin=1 $ precharges one gate pair
Nf2_n2 f2_y f2_x f2_b vss nmos_lvt l=20n nfin=2 $ stacked pair beats the precharge within a half period
Nf2_n3 f2_b ck vss vss nmos_lvt l=20n nfin=2 $ same as the device above
Nf2_p4 t2 f2_y vdd vdd pmos_lvt l=20n nfin=2 $ drives the next flop or the div_q inverter
Nf2_n4 t2 ck f2_c vss nmos_lvt l=20n nfin=2 $ stacked pair matches the pull-up
Nf2_n5 f2_c f2_y vss vss nmos_lvt l=20n nfin=2 $ same as the device above
Nf3_p1 f3_a t2 vdd vdd pmos_lvt l=20n nfin=2 $ two in series charge x within a half period
Nf3_p2 f3_x ck f3_a vdd pmos_lvt l=20n nfin=2 $ same as the device above
Nf3_n1 f3_x t2 vss vss nmos_lvt l=20n nfin=1 $ one fin discharges x alone
Nf3_p3 f3_y ck vdd vdd pmos_lvt l=20n nfin=1 $ precharges one gate pair
Nf3_n2 f3_y f3_x f3_b vss nmos_lvt l=20n nfin=2 $ stacked pair beats the precharge within a half period
Nf3_n3 f3_b ck vss vss nmos_lvt l=20n nfin=2 $ same as the device above
Nf3_p4 t3 f3_y vdd vdd pmos_lvt l=20n nfin=2 $ drives the next flop or the div_q inverter
Nf3_n4 t3 ck f3_c vss nmos_lvt l=20n nfin=2 $ stacked pair matches the pull-up
Nf3_n5 f3_c f3_y vss vss nmos_lvt l=20n nfin=2 $ same as the device above
Nf4_p1 f4_a t3 vdd vdd pmos_lvt l=20n nfin=2 $ two in series charge x within a half period
Nf4_p2 f4_x ck f4_a vdd pmos_lvt l=20n nfin=2 $ same as the device above
Nf4_n1 f4_x t3 vss vss nmos_lvt l=20n nfin=1 $ one fin discharges x alone
Nf4_p3 f4_y ck vdd vdd pmos_lvt l=20n nfin=1 $ precharges one gate pair
Nf4_n2 f4_y f4_x f4_b vss nmos_lvt l=20n nfin=2 $ stacked pair beats the precharge within a half period
Nf4_n3 f4_b ck vss vss nmos_lvt l=20n nfin=2 $ same as the device above
Nf4_p4 t4 f4_y vdd vdd pmos_lvt l=20n nfin=2 $ drives the next flop or the div_q inverter
Nf4_n4 t4 ck f4_c vss nmos_lvt l=20n nfin=2 $ stacked pair matches the pull-up
Nf4_n5 f4_c f4_y vss vss nmos_lvt l=20n nfin=2 $ same as the device above

* delay line restart: t1 and t3 low, t2 and t4 high, so div_q is low
* A flop's output floats while ck is low and its first stage while ck is high, so both are held.
Nd1_t t1 restart vss vss nmos_lvt l=20n nfin=1 $ minimum, no opposing driver in restart
Nd1_x f1_x restart vss vss nmos_lvt l=20n nfin=1 $ minimum, holds the first stage while ck is high
Nd1_y f1_y rstb vdd vdd pmos_lvt l=20n nfin=1 $ minimum, holds the precharged stage while ck is high
Nd2_t t2 rstb vdd vdd pmos_lvt l=20n nfin=1 $ minimum, no driver opposes it in restart
Nd2_x f2_x rstb vdd vdd pmos_lvt l=20n nfin=1 $ minimum, holds the first stage while ck is high
Nd3_t t3 restart vss vss nmos_lvt l=20n nfin=1 $ minimum, no driver opposes it in restart
Nd3_x f3_x restart vss vss nmos_lvt l=20n nfin=1 $ minimum, holds the first stage while ck is high
Nd3_y f3_y rstb vdd vdd pmos_lvt l=20n nfin=1 $ minimum, holds the precharged stage while ck is high
Nd4_t t4 rstb vdd vdd pmos_lvt l=20n nfin=1 $ minimum, no driver opposes it in restart
Nd4_x f4_x rstb vdd vdd pmos_lvt l=20n nfin=1 $ minimum, holds the first stage while ck is high

* outputs, matched
Ndiv_p div rq vdd vdd pmos_lvt l=20n nfin=3 $ pfd input, a bridge input and 1 ff of wire
Ndiv_n div rq vss vss nmos_lvt l=20n nfin=3 $ same as the pmos, matched edges
Ndivq_p div_q t4 vdd vdd pmos_lvt l=20n nfin=3 $ xor input, a bridge input and 1 ff of wire
Ndivq_n div_q t4 vss vss nmos_lvt l=20n nfin=3 $ same as the pmos, matched edges

* wires
Cw_rstb rstb vss {0.15f*wire_scale}
Cw_n4b n4b vss {0.15f*wire_scale}
Cw_o0 o0 vss {0.15f*wire_scale}
Cw_o1 o1 vss {0.15f*wire_scale}
Cw_o2 o2 vss {0.15f*wire_scale}
Cw_o3 o3 vss {0.15f*wire_scale}
Cw_m0 m0 vss {0.15f*wire_scale}
Cw_m1 m1 vss {0.15f*wire_scale}
Cw_m2 m2 vss {0.15f*wire_scale}
Cw_m3 m3 vss {0.15f*wire_scale}
Cw_mi2 mi2 vss {0.15f*wire_scale}
Cw_ext_a ext_a vss {0.15f*wire_scale}
Cw_r2_a r2_a vss {0.15f*wire_scale}
Cw_r2_b r2_b vss {0.15f*wire_scale}
Cw_r3_a r3_a vss {0.15f*wire_scale}
Cw_raw raw vss {0.15f*wire_scale}
Cw_arm_a arm_a vss {0.15f*wire_scale}
Cw_armx armx vss {0.15f*wire_scale}
Cw_arm_b arm_b vss {0.15f*wire_scale}
Cw_arm arm vss {0.15f*wire_scale}
Cw_ckb ckb vss {0.15f*wire_scale}
Cw_ck ck vss {0.15f*wire_scale}
Cw_rt_a rt_a vss {0.15f*wire_scale}
Cw_rt_x rt_x vss {0.15f*wire_scale}
Cw_rt_b rt_b vss {0.15f*wire_scale}
Cw_rt_y rt_y vss {0.15f*wire_scale}
Cw_rt_c rt_c vss {0.15f*wire_scale}
Cw_rt_d rt_d vss {0.15f*wire_scale}
Cw_rq rq vss {0.15f*wire_scale}
Cw_f1_a f1_a vss {0.15f*wire_scale}
Cw_f1_x f1_x vss {0.15f*wire_scale}
Cw_f1_y f1_y vss {0.15f*wire_scale}
Cw_f1_b f1_b vss {0.15f*wire_scale}
Cw_f1_c f1_c vss {0.15f*wire_scale}
Cw_t1 t1 vss {0.15f*wire_scale}
Cw_f2_a f2_a vss {0.15f*wire_scale}
Cw_f2_x f2_x vss {0.15f*wire_scale}
Cw_f2_y f2_y vss {0.15f*wire_scale}
Cw_f2_b f2_b vss {0.15f*wire_scale}
Cw_f2_c f2_c vss {0.15f*wire_scale}
Cw_t2 t2 vss {0.15f*wire_scale}
Cw_f3_a f3_a vss {0.15f*wire_scale}
Cw_f3_x f3_x vss {0.15f*wire_scale}
Cw_f3_y f3_y vss {0.15f*wire_scale}
Cw_f3_b f3_b vss {0.15f*wire_scale}
Cw_f3_c f3_c vss {0.15f*wire_scale}
Cw_t3 t3 vss {0.15f*wire_scale}
Cw_f4_a f4_a vss {0.15f*wire_scale}
Cw_f4_x f4_x vss {0.15f*wire_scale}
Cw_f4_y f4_y vss {0.15f*wire_scale}
Cw_f4_b f4_b vss {0.15f*wire_scale}
Cw_f4_c f4_c vss {0.15f*wire_scale}
Cw_t4 t4 vss {0.15f*wire_scale}

.ends divider
