* behavioural ring and divider for the settling run

* The ring's frequency is a cubic in vctrl (f0 to f3, fitted at band preset), scaled by (1 + step)
* for every band code above the preset. theta carries the excess phase over fref_n = n x fref in ring
* cycles on a 1 fF capacitor, so the node stays small. Only div and div_q are drawn, so the time
* step follows reference-rate edges.
.subckt bhv_oscillator vctrl b0 b1 b2 b3 b4 b5 div div_q vdd vss
+ params: fnominal=4g n=16 preset=32 step=0.015 f0=4g f1=0 f2=0 f3=0 vlow=0.1 vhigh=0.6
+ c0=0 c1=0 c2=0 quarter=4 duty=0.5 start=0 sharp=64

* band code from the logic
Bcode code vss V=(v(b0,vss) > v(vdd,vss)/2 ? 1 : 0) + (v(b1,vss) > v(vdd,vss)/2 ? 2 : 0)
+ + (v(b2,vss) > v(vdd,vss)/2 ? 4 : 0) + (v(b3,vss) > v(vdd,vss)/2 ? 8 : 0)
+ + (v(b4,vss) > v(vdd,vss)/2 ? 16 : 0) + (v(b5,vss) > v(vdd,vss)/2 ? 32 : 0)

* tuning curve, held flat outside the fitted span
Bclamp held vss V=min(max(v(vctrl,vss), vlow), vhigh)
Bfrequency frequency vss V=min(max((f0 + f1*v(held,vss) + f2*v(held,vss)**2 + f3*v(held,vss)**3)
+ * (1 + step)**(v(code,vss) - preset), 0.5*fnominal), 2*fnominal) / fnominal

* excess phase
Bphase vss theta I=1f*fnominal*(v(frequency,vss) - 1)
Ctheta theta vss 1f

* varactor load on vctrl, from the fitted capacitance c0 + c1 v + c2 v^2
Bvaractor vctrl vss I=ddt(c0*v(vctrl,vss) + c1*v(vctrl,vss)**2/2 + c2*v(vctrl,vss)**3/3)

* div rises at whole multiples of n ring cycles after start, div_q quarter cycles later with its own duty
Bdiv div vss V=v(vdd,vss)/2*(1 + tanh(sharp*sin(2*pi*(fnominal*time + v(theta,vss) - start)/n)))
Bquad div_q vss V=v(vdd,vss)/2*(1 + tanh(sharp*(cos(2*pi*(fnominal*time + v(theta,vss) - start - quarter)/n
+ - pi*duty) - cos(pi*duty))))
.ends bhv_oscillator
