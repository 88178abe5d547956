Loop values
===========

Both modes share one series-RC filter on vctrl. In acquisition the three-state PFD drives the strong pump, and in hold the XOR detector drives the weak pump. The values below are those of the plan's loop budget. They were checked on two models that stand before any transistor: a continuous-time linear loop (``behavioural/loop_linear.py``) and a behavioural loop in ngspice (``behavioural/settle.py`` with the blocks of ``behavioural/blocks.sp``). Every figure on this page comes from one of these models, never from the schematic, and names the run that made it. The oscillator gain is the plan's figure until the oscillator bench gives a measured one.

Values
------

======================  ======================  =============================================
Quantity                Value                   Note
======================  ======================  =============================================
N                       16                      4.0 GHz from 250 MHz
Kvco                    2 pi x 500 MHz/V        also run at 250 and 1000 MHz/V
Iw, hold pump           20 uA                   icp = 4
Is, acquisition pump    200 uA                  10 x Iw
R                       10 kohm
C1                      30 pF                   zero at 0.53 MHz
C2                      0.8 pF                  pole at 20.4 MHz
XOR gain                2 Iw / pi               12.7 uA per radian
PFD gain                Is / (2 pi)             31.8 uA per radian
PFD reset delay         50 ps                   behavioural
Lock indicator          RC of 32 ns             sets below 6% pulse fill, clears above 12%
Handover                two reference edges     lock_ind sampled high on both
======================  ======================  =============================================

Linear figures
--------------

The open loop is Kd Z(s) Kvco / (N s), with Z(s) the filter's impedance. The table comes from the run ``build/venv/bin/python behavioural/loop_linear.py`` (linear model). Passives at 0.8 and 1.2 are the ff_cold and ss_hot spreads of R, C1 and C2 together.

=====  ==========  ========  =========  ==========  =========  =======
Mode   Kvco MHz/V  Passives  Unity MHz  Margin deg  Bandwidth  Peaking
=====  ==========  ========  =========  ==========  =========  =======
hold   250         1.0       2.00       69.5        2.68 MHz   1.45 dB
hold   500         1.0       3.84       71.5        5.30 MHz   0.87 dB
hold   1000        1.0       7.32       66.1        11.23 MHz  0.53 dB
hold   500         0.8       3.19       69.7        4.28 MHz   1.43 dB
hold   500         1.2       4.45       67.8        6.67 MHz   0.58 dB
acq    250         1.0       4.75       70.5        6.73 MHz   0.74 dB
acq    500         1.0       8.90       63.0        14.08 MHz  0.46 dB
acq    1000        1.0       15.46      50.9        25.19 MHz  1.41 dB
acq    500         0.8       7.59       70.4        10.80 MHz  0.72 dB
acq    500         1.2       9.63       53.6        15.69 MHz  1.05 dB
=====  ==========  ========  =========  ==========  =========  =======

The hold loop gives the plan's 3.8 MHz unity gain with 71 degrees of margin. Over loop gains of 0.45 to 2.24 x nominal and passives of 0.8 to 1.2, its bandwidth stays within 2.2 to 14.4 MHz and its peaking under 2.50 dB (same run). The strong pump's loop has 2.3 x the unity gain of the hold loop and sits closer to the C2 pole, so its margin falls to 51 degrees at 2 x Kvco. It serves only for pull-in, where that margin is enough.

Behavioural loop
----------------

The behavioural blocks are for settling runs and debugging only. They never go into a transistor deck.

===============  ==================================  ==============================================================
Subcircuit       Ports                               Model
===============  ==================================  ==============================================================
bhv_ring         vctrl theta p0 p2 p4 p6 vdd vss     excess phase integrated on a capacitor, f = f0 + Kvco (vctrl - v0)
bhv_divider      theta div div_q vdd vss             div and div_q taken from the ring phase, div_q N/4 ring cycles later
bhv_pfd          ref div up dn vdd vss               XSPICE flip-flops, reset through an AND gate with 50 ps delay
bhv_xorpd        ref div_q x xb vdd vss              analog XOR of the normalised inputs
bhv_cp_strong    up dn en vctrl vdd vss              Is (up - dn), gated by en
bhv_cp_weak      x xb en vctrl vdd vss               Iw (x - xb), gated by en
bhv_filter       vctrl vdd vss                       R with C1 in series, C2 in shunt, scaled by res_scale and cap_scale
bhv_lockind      up dn lock_ind vdd vss              NOR of up and dn, RC average, latch behind two comparators
bhv_handover     ref lock_ind en_strong en_weak      two flip-flops on ref and a sticky hold flip-flop
                 vdd vss
===============  ==================================  ==============================================================

A settling run starts in acquisition with vctrl and C1 preset to vdd/2, where the ring runs at 4.0 GHz, and with div 20 degrees of the reference (222 ps) behind ref. The lock indicator's average starts at zero. The run uses trap integration with a 1 ps maximum step. Drift is measured with ``model.edges.drift_ps`` on every ten-cycle window, from each reference edge to the next rising edge of p0. A run is called settled at the end of the first window after the handover from which every later window stays within 1 ps. ``build/venv/bin/python behavioural/settle.py --table`` makes every run below, and each can be repeated alone with its options.

The timeline at tt with the plan's values (run settle_tt_k500, behavioural model):

================================================  ========
Event                                             Time
================================================  ========
phase step, acquisition starts                    0
lag first within 10% of the step                  28.7 ns
lock_ind rises                                    100.6 ns
handover                                          104.7 ns
drift within 1 ps from here on                    524.7 ns
================================================  ========

At the handover the lag is -6.6 ps and the cycle mean of vctrl moves by 9.6 mV. vctrl stays within 0.337 to 0.442 V over the whole run, inside the control window. The drift over the last ten cycles at 700 ns is 0.51 ps. The lock indicator rises about 100 ns after the start, once pull-in has taken the pulse fill below the 6% threshold.

Settling runs (behavioural model, 20 degree step unless the change says otherwise):

=======================  =======  =======================  ========  ========  ========  ===========  ========
Run                      Corner   Change                   lock_ind  Handover  Settled   Drift at     vctrl
                                                           ns        ns        ns        end, ps      move, mV
=======================  =======  =======================  ========  ========  ========  ===========  ========
settle_tt_k500           tt       none                     100.6     104.7     524.7     0.505        9.63
settle_tt_k250           tt       Kvco 250 MHz/V           100.6     104.7     784.7     0.311        8.52
settle_tt_k1000          tt       Kvco 1000 MHz/V          99.1      104.7     280.7     0.321        9.41
settle_ss_hot_k500       ss_hot   none                     142.9     148.7     332.7     0.391        8.70
settle_ff_cold_k500      ff_cold  none                     64.3      68.7      556.7     0.295        9.29
settle_tt_is160          tt       Is 160 uA                100.1     104.7     528.7     0.509        9.17
settle_tt_is240          tt       Is 240 uA                99.5      104.7     524.7     0.502        9.45
settle_tt_is400          tt       Is 400 uA                99.1      104.7     520.7     0.497        9.79
settle_tt_rc20           tt       lock RC 20 ns            50.9      56.7      520.7     0.494        7.92
settle_tt_rc10           tt       lock RC 10 ns            26.9      32.7      516.7     0.487        31.73
settle_tt_stepm20        tt       step -20 degrees         99.9      105.1     533.1     0.519        8.70
settle_tt_step10         tt       step 10 degrees          98.9      104.8     352.8     0.369        9.50
settle_tt_step5          tt       step 5 degrees           98.4      104.8     268.8     0.266        9.48
settle_tt_step0          tt       no step                  98.0      104.9     244.9     0.008        9.40
settle_tt_c1_45          tt       C1 45 pF                 99.6      104.7     396.7     0.608        9.51
settle_tt_c1_60          tt       C1 60 pF                 99.5      104.7     264.7     0.453        9.54
settle_tt_k500_wd        tt       weak enable +0.5 ns      99.8      105.2     528.7     0.512        2.25
settle_ss_hot_k500_wd    ss_hot   weak enable +0.5 ns      142.9     149.2     336.7     0.394        1.63
settle_ff_cold_k500_wd   ff_cold  weak enable +0.5 ns      64.3      69.2      560.7     0.309        2.12
settle_tt_step10_wd      tt       step 10, enable +0.5 ns  98.9      105.3     340.8     0.380        1.01
settle_tt_step5_wd       tt       step 5, enable +0.5 ns   98.4      105.3     180.8     0.281        0.45
settle_tt_step0_wd       tt       no step, enable +0.5 ns  98.0      105.4     108.9     0.000        0.42
=======================  =======  =======================  ========  ========  ========  ===========  ========

The behavioural corner runs change only the supply and the passives (filter and lock-indicator RC), not Kvco or the pump currents. Run settle_tt_k500 was repeated with the lock indicator of the transistor cut (32 ns, 6% and 12%). Every other row was run with the earlier indicator (40 ns, 10% and 20%) and has not been repeated.

Run length
----------

The end of the settling run is set by the hold loop's slow pole, which sits next to the filter zero (R C1 = 300 ns). Correcting a phase step leaves C1 charged away from its final voltage by an amount that does not depend on the pump current, and the hold loop then bleeds that charge through a lag of about the step x (zero / unity-gain frequency). The linear model, with its handover at 105 ns, gives the same ends as the behavioural runs to within 16 ns (532, 788, 288, 332 and 572 ns for the first five runs above, run ``behavioural/loop_linear.py``, linear model).

No value inside the plan's budget shortens the run by more than 8 ns. Is from 160 to 240 uA (the plan's 8 to 12 x Iw), Is at 400 uA beyond it, and a lock-indicator RC from 40 down to 10 ns move the lock indicator and the handover but leave the end within 9 ns of 525 ns (runs settle_tt_is160 to settle_tt_rc10). Is at 400 uA also takes vctrl to 0.504 V, past the top of the control window, and a 10 ns lock RC hands over before pull-in ends, so vctrl moves 32 mV at the handover. The levers that do work lie outside the plan's budget or outside the loop values:

* A smaller phase step at the start of the run. With 10 degrees the run settles at 341 ns and with 5 degrees at 181 ns (settle_tt_step10_wd and settle_tt_step5_wd).
* A larger C1, which lowers the zero. C1 = 45 pF settles at 397 ns, but the hold bandwidth at the low-gain end falls from 2.2 to 2.0 MHz, onto the specification's limit, and C1 = 60 pF takes it to 1.9 MHz (``loop_linear.py --c1 45e-12`` and ``--c1 60e-12``, linear model).
* Enabling the weak pump an eighth of a reference period after the reference edge. This removes the handover's own kick of 9.2 ps and 9.4 mV (runs settle_tt_step0 and settle_tt_step0_wd), which sets a floor of about 245 ns when the step is small. With a 20 degree step it changes the end by only 4 ns, because the step's own tail dominates.

At 5 minutes of CPU for 60 ns of the transistor loop, a run of 525 ns takes about 44 minutes at tt. A 10 degree step with the delayed enable brings it to about 28 minutes, and a 5 degree step to about 15 minutes.
