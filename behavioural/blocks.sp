* behavioural blocks of the loop, for settling runs only

* logic levels
.model bhv_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model bhv_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=20p t_fall=20p)
.model bhv_dff d_dff(clk_delay=1p set_delay=1p reset_delay=1p ic=0 rise_delay=1p fall_delay=1p)
.model bhv_one d_pullup(load=0)
.model bhv_zero d_pulldown(load=0)

* ring as a phase integrator
* theta carries the excess phase in ring cycles, so the node stays small and its solution stays exact.
.subckt bhv_ring vctrl theta p0 p2 p4 p6 vdd vss params: f0=4g kvco=500meg v0=0.35 cycles0=0
Bphase vss theta I={1n*kvco}*(v(vctrl,vss)-v0)
Ctheta theta vss 1n ic={cycles0}
Bp0 p0 vss V=v(vdd,vss)/2*(1+tanh(3*sin(2*pi*(f0*time+v(theta,vss)))))
Bp2 p2 vss V=v(vdd,vss)/2*(1+tanh(3*sin(2*pi*(f0*time+v(theta,vss)-0.25))))
Bp4 p4 vss V=v(vdd,vss)/2*(1+tanh(3*sin(2*pi*(f0*time+v(theta,vss)-0.5))))
Bp6 p6 vss V=v(vdd,vss)/2*(1+tanh(3*sin(2*pi*(f0*time+v(theta,vss)-0.75))))
.ends bhv_ring

* divide by n, div_q n/4 ring cycles after div
* The divider reads the ring's phase rather than counting its edges, because a counter behind an
* adc_bridge moves every edge by up to one time step and that noise shows in the drift.
.subckt bhv_divider theta div div_q vdd vss params: f0=4g n=16 start=0
Bdiv div vss V=v(vdd,vss)/2*(1+tanh(64*sin(2*pi*(f0*time+v(theta,vss)-start)/n)))
Bquad div_q vss V=v(vdd,vss)/2*(1+tanh(64*sin(2*pi*(f0*time+v(theta,vss)-start-n/4)/n)))
.ends bhv_divider

* three-state pfd with a reset delay
.subckt bhv_pfd ref div up dn vdd vss params: reset_delay=50p
.model reset_and d_and(rise_delay={reset_delay} fall_delay=1p)
Ain [ref div] [ref_d div_d] bhv_adc
Aone one bhv_one
Aup one ref_d NULL reset up_d NULL bhv_dff
Adn one div_d NULL reset dn_d NULL bhv_dff
Areset [up_d dn_d] reset reset_and
Aout [up_d dn_d] [up dn] bhv_dac
.ends bhv_pfd

* xor detector on logic levels
.subckt bhv_xorpd ref div_q x xb vdd vss
Ba a vss V=min(max(v(ref,vss)/v(vdd,vss),0),1)
Bb b vss V=min(max(v(div_q,vss)/v(vdd,vss),0),1)
Bx x vss V=v(vdd,vss)*(v(a,vss)+v(b,vss)-2*v(a,vss)*v(b,vss))
Bxb xb vss V=v(vdd,vss)-v(x,vss)
.ends bhv_xorpd

* acquisition pump, up sources into vctrl
.subckt bhv_cp_strong up dn en vctrl vdd vss params: is=200u
Bpump vss vctrl I=is*(v(up,vss)-v(dn,vss))*v(en,vss)/(v(vdd,vss)*v(vdd,vss))
.ends bhv_cp_strong

* hold pump, x sources and xb sinks
.subckt bhv_cp_weak x xb en vctrl vdd vss params: iw=20u
Bpump vss vctrl I=iw*(v(x,vss)-v(xb,vss))*v(en,vss)/(v(vdd,vss)*v(vdd,vss))
.ends bhv_cp_weak

* series rc filter with shunt c2
.subckt bhv_filter vctrl vdd vss params: r=10k c1=30p c2=0.8p vinit=0.35
Rzero vctrl zero {r*res_scale}
C1 zero vss {c1*cap_scale} ic={vinit}
C2 vctrl vss {c2*cap_scale} ic={vinit}
.ends bhv_filter

* nor of up and dn, rc average, schmitt trigger on the pulse fill
* The trigger sets when the fill falls below fill_on and clears when it rises above fill_off, as shares of the
* reference period. It is a latch behind two comparators, because the hyst code model switches on the
* direction of its input and chatters on the ripple of the average.
* The defaults follow circuits/lockind.sp: 32 ns is its time constant at the assert level.
.subckt bhv_lockind up dn lock_ind vdd vss params: r_avg=100k c_avg=0.32p fill_on=0.06 fill_off=0.12
.model level_on adc_bridge(in_low={vdd*(1-fill_on)} in_high={vdd*(1-fill_on)} rise_delay=1p fall_delay=1p)
.model level_off adc_bridge(in_low={vdd*(1-fill_off)} in_high={vdd*(1-fill_off)} rise_delay=1p fall_delay=1p)
.model trigger d_srlatch(sr_delay=1p enable_delay=1p set_delay=1p reset_delay=1p ic=0 rise_delay=1p fall_delay=1p)
Bnor idle vss V=v(vdd,vss)*(1-v(up,vss)/v(vdd,vss))*(1-v(dn,vss)/v(vdd,vss))
Ravg idle average {r_avg*res_scale}
Cavg average vss {c_avg*cap_scale} ic=0
Aon [average] [above_on] level_on
Aoff [average] [above_off] level_off
Aone one bhv_one
Azero zero bhv_zero
Alatch above_on ~above_off one zero zero lock_d NULL trigger
Aout [lock_d] [lock_ind] bhv_dac
.ends bhv_lockind

* handover after lock_ind is seen high on two reference edges
* weak_delay holds back the weak pump's enable after the reference edge (at least 1 ps).
.subckt bhv_handover ref lock_ind en_strong en_weak vdd vss params: weak_delay=1p
.model both_and d_and(rise_delay=1p fall_delay=1p)
.model weak_buffer d_buffer(rise_delay={max(weak_delay,1p)} fall_delay={max(weak_delay,1p)})
Ain [ref lock_ind] [ref_d lock_d] bhv_adc
Afirst lock_d ref_d NULL NULL first NULL bhv_dff
Asecond first ref_d NULL NULL second NULL bhv_dff
Aboth [first second] both both_and
Ahold hold ref_d both NULL hold hold_b bhv_dff
Aweak hold weak_d weak_buffer
Aout [hold_b weak_d] [en_strong en_weak] bhv_dac
.ends bhv_handover
