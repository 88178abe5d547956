Datasheet
=========

himmel-tick multiplies a 250 MHz reference by N = 14 to 18 and gives four phases 90 degrees apart at 3.5 to 4.5 GHz. The ring is tuned coarsely by a 6-bit band bank and finely by MOS varactors on vctrl. Acquisition uses a three-state PFD and a strong pump, and hold uses an XOR detector and a weak pump, both into one series-RC filter. This page holds the figures of the first transistor cut. Every figure is from the transistor schematic unless it is marked as a model, and each names the bench and corner that made it. No block is drawn, so there is no layout, no figure comes from extraction, and no layout fault can be planted.

Ports
-----

==================================  =========  ==================================================
Port                                Direction  Description
==================================  =========  ==================================================
ref_in                              input      250 MHz reference, 50 ohm source, 20 ps edges
band0..5_l, n0..4_l, restart_l,     input      logic outputs, buffered inside by kit cells
pre_l, en_strong_l, en_weak_l,
icp0..2_l, dd_clk_l, lock_l
ref_i, div, div_q, lock_ind,        output     to the logic's inputs
dcomp0..3
ph0, ph1, ph2, ph3                  output     0, 90, 180 and 270 degree clocks at N x fref
lock                                output     lock flag
vdd, vss                            supply     0.7 V +/- 5%
==================================  =========  ==================================================

Blocks
------

The FinFET count sets the cost of every transistor loop deck, because every device is evaluated at every Newton iteration. Counts include the devices inside kit cells.

==========  =======  ======  ==========================================================================
Block       FinFETs  Copies  Function
==========  =======  ======  ==========================================================================
bias        21       1       beta multiplier with start-up, own mirror branch for the ring header
                             (pring), vmid from a follower, vref_duty
refbuf      4        1       reference receiver
pfd         67       1       three-state PFD of hand-written static latches, NAND reset with a
                             long-device delay inverter
xorpd       18       1       XOR detector with complementary outputs
lockind     8        1       ratioed average of up and dn into an inverter pair with resistive
                             feedback
cp_strong   40       1       acquisition pump, about 200 uA
cp_weak     48       1       hold pump, 2.5 uA x (4 + icp)
filter      6        1       10 kohm, 30 pF, 0.8 pF, precharge switches on vctrl and on C1's node
ring        89       1       four pseudo-differential stages, keepers, varactors, eight banks
outbuf      24       8       phase and divider-clock buffers, 5-bit rising-edge trim
divider     211      1       four hand-written TSPC 2/3 cells with range extension, retiming flop and
                             a four-period delay for div_q
dutydet     19       4       RC average and StrongARM comparator, idle in the lock runs
ctrlbuf     84       1       kit buffers for the logic's outputs, trim tie cells
==========  =======  ======  ==========================================================================

The whole transistor deck holds 864 FinFETs in the IP and four more in the ADC sampling switches.

Block figures
-------------

Each bench below is a plain deck or a small loop over it, run with ``build/venv/bin/python benches/corner.py DECK CORNER`` or the script named, at the corners given.

================================================  ====================================  ==========================
Figure                                            Value (tt / ss_hot / ff_cold)         Bench
================================================  ====================================  ==========================
Bias start after a 1 ns supply ramp, within 1%    169 / 292 / 97 ns                     ``tb_bias.sp``
Bias supply current (without the ring header)     82.6 / 87.4 / 84.7 uA                 ``tb_bias.sp``
Ring header current into 46 ohm, bias driving     13.5 / 10.8 / 17.2 mA                 ``tb_bias.sp``
Precharge to within 2 mV of vmid, either rail     79 to 90 / 124 to 142 / 49 to 55 ns   ``tb_filter.sp``
PFD reset pulse at zero offset                    36.4 / 48.8 / 27.0 ps                 ``tb_pfd.sp``
PFD lock point (div pin offset)                   -2.6 / -3.5 / -1.7 ps                 ``tb_pfd.sp``
PFD Newton iterations a point                     2.10 / 2.12 / 2.09                    ``tb_pfd.sp``
Lock indicator asserts below (phase error)        17.5 / 13.7 / 21.3 degrees            ``tb_lockind.py``
Lock indicator releases above                     36.7 / 37.0 / 36.5 degrees            ``tb_lockind.py``
Lock indicator, tt, mismatch seed 20261           19.5 and 39.2 degrees                 ``tb_lockind.py``
Divider ratio at N = 14 to 18                     right at every N and corner           ``tb_div.py``
Divider delay, ring edge to div, 4 GHz            85.4 / 116.4 / 65.1 ps                ``tb_div.py``
div_q duty at N = 14 / 16 / 18, tt                42.98 / 50.11 / 55.65%                ``tb_div.py``
XOR lock point from the PFD's, every N            0.24 to 0.44 / 0.35 to 0.64 /         ``tb_div.py``
                                                  0.17 to 0.30 degrees
Divider restart, first div edge after release     N periods within one, every corner    ``tb_div.py``
Strong pump up current at vdd/2, tt               194 uA                                ``tb_pumps.py``
Hold pump Iw at icp = 4                           20.15 / 21.30 / 20.54 uA              ``tb_pumps.py``
Buffer duty at trim 0 / 16 / 31, 4 GHz, tt        43.50 / 50.01 / 56.20%                ``tb_outbuf.py``
Largest trim step at 4.5 GHz, tt                  0.481%                                ``tb_outbuf.py``
Falling-edge move per trim code, 4 GHz, tt        at most 0.003 ps                      ``tb_outbuf.py``
Hold pump current moved by the ring on the same   -2.2e-6 / 9.5e-6 / -4.4e-5% (up),     ``tb_pump_ring.sp``
bias block, icp = 4                               1.3e-5 / -4.0e-7 / 4.1e-5% (down)
Ripple with the ring running, pring / nbias       5.8 / 4.3 / 5.4 mV, 0.25 / 0.16 /    ``tb_pump_ring.sp``
                                                  0.38 uV
================================================  ====================================  ==========================

The pump and buffer figures of ``tb_pumps.py`` and ``tb_outbuf.py`` were made before the bias block gained its own ring branch and its vmid follower, and have not been run again since. ``tb_pump_ring.sp`` (run at commit f426f83) places the hold pump on a bias block whose ring branch drives the running ring near 4.0 GHz, beside a second bias block with the same pump and no ring, and subtracts the two pumps' currents point by point over 28 whole ring periods. The separate ring branch keeps the ring's kicks off the pumps' bias, and the pump's up/down match (0.05, -0.29 and 0.10%) is the same in both copies. The supply is ideal in that bench, so a supply impedance shared with the ring is not modelled. The divider bench runs at 4 GHz and at the highest frequency that the band search visits (5.2 GHz at tt and ss_hot, 4.8 GHz at ff_cold), from ring-like edges through the clock buffers. div_q's duty is (N - 8)/N, because div_q is div delayed by four ring periods and div stays low for eight periods at every N. This centres div_q's high phase half a reference period after div's rising edge, where the XOR locks.

Oscillator
----------

The oscillator bench (``signoff sim signoff/pll.toml osc --corner CORNER``) measures every band at both ends of the control window at a fixed 2 ps step, with the ring loaded by its eight buffers, the ADC switches and the divider's clock gates, and the header driven from the bias block's pring. It also starts the ring from the latched state and from a 1 ns supply ramp at bands 0 and 63 with a fixed mismatch draw (seed 1, every FinFET, 20 mV over the square root of the fin count).

========  ==========  ==========  ==========  ==============================================  ========
Corner    Lowest      Highest     Least       Near 4 GHz at mid control                       CPU
                                  overlap
========  ==========  ==========  ==========  ==============================================  ========
tt        2.848 GHz   6.791 GHz   65.6%       band 31, 4.018 GHz, 544 MHz/V, ring 9.11 mW     1580 s
ss_hot    2.326 GHz   5.081 GHz   65.4%       band 49, 4.003 GHz, 670 MHz/V, ring 5.95 mW     1596 s
ff_cold   3.240 GHz   8.568 GHz   63.7%       band 18, 3.982 GHz, 412 MHz/V, ring 13.01 mW    1592 s
========  ==========  ==========  ==========  ==============================================  ========

Every start reached full swing: from the latched state within 0.36 ns, and after a supply ramp within 27, 43 and 16 ns at tt, ss_hot and ff_cold, the time the bias block takes to turn the header on. The tuning curves are in ``doc/tuning_tt.png``, ``doc/tuning_ss_hot.png`` and ``doc/tuning_ff_cold.png``.

Loop values
-----------

The loop values are those of the plan's budget: Iw = 20 uA, Is = 200 uA, R = 10 kohm, C1 = 30 pF and C2 = 0.8 pF at N = 16. The linear model (``behavioural/loop_linear.py``) gives the hold loop 3.84 MHz of unity gain with 71.5 degrees of margin, 5.30 MHz of bandwidth and 0.87 dB of peaking at Kvco = 500 MHz/V. The behavioural settling run (``behavioural/settle.py``, tt, lock indicator of 32 ns, 6% and 12%) asserts lock_ind at 100.6 ns after a 20 degree step, hands over at 104.7 ns and keeps its drift at most 1 ps from 524.7 ns. The page ``doc/loop_values.rst`` gives the full tables.

Model
-----

The model (``model/``, described in ``doc/model.rst``) is the loop in three forms: a linear phase-domain loop of both modes with the transfer function of every noise source, a jitter estimate from simulated device noise, and a stepping form, one reference period a step, that runs the RTL through cocotb. The model bench (``benches/model_bench.py``, the ``model`` bench of sign-off) takes every parameter from transistor block runs that it makes at the corner (ring sweeps and tuning surface, pump currents from rail to rail, pump and ring device noise, the ring's impulse sensitivity from 20 charge kicks, precharge, lock indicator levels and time constant, divider delays). Hold bandwidth and peaking are taken over N = 14 to 18 with Kvco and the hold pump's current at both ends of the control window.

========================  ====================  ====================  ====================
Figure (model)            tt                    ss_hot                ff_cold
========================  ====================  ====================  ====================
4.0 GHz band, vctrl       31, 0.314 V           49, 0.328 V           18, 0.416 V
Kvco at 0.2 V / vdd-0.2V  805 / 47 MHz/V        885 / 184 MHz/V       803 / 2 MHz/V
hold_bw_mhz, lowest       0.761                 2.391                 0.163
hold bandwidth, highest   8.438 MHz             11.791 MHz            6.544 MHz
hold_peaking_db           4.446                 1.195                 18.31
jitter_ps (estimate)      1.475                 1.367                 9.192
lock_time_us              no lock at N = 14     2.468                 3.524 (N = 15)
                          (band 18), 5.476 at
                          N = 16
CPU of the block runs     929 s                 863 s                 934 s
========================  ====================  ====================  ====================

The tt and ff_cold columns come from the model bench run by hand at commit 3af1658 and the ss_hot column from ``signoff sim`` at commit cb6362d, each with sign-off's header and netlist. Only ss_hot meets the model's rows. The ring's tuning curve flattens above about 0.45 V, so at the top of the control window Kvco falls to 47 MHz/V at tt and 2 MHz/V at ff_cold, and the hold loop there has 0.76 and 0.16 MHz of bandwidth with 4.4 and 18.3 dB of peaking. The jitter estimate at ff_cold is almost all the ring's noise, which that narrow loop no longer suppresses. The same flattening leaves each band less than one band step of reach above its mid-window frequency, so with no half-step capacitor in the bank the search can end on a band whose top misses the target. At tt and N = 14 the search ends on band 18, which reaches 3.493 GHz against 3.5 GHz, and the stepping model does not lock within 2500 reference cycles. The fix belongs to the ring's varactor (see the failure note on the hold bandwidth at the top of the control window).

Logic
-----

The control logic (``rtl/``, described in ``doc/logic.rst``) is one top, pll_ctrl, with the reference-domain core, the register block on bus_clk and listed crossings. After reset it precharges the filter for 200 ns, searches the band with six 16-cycle gates and a final 128-cycle gate on the divider's restart, acquires with the strong pump (enabled one reference cycle after the divider's release), hands over to the weak pump when lock_ind has held for two samples after 16 cycles, and sets the lock flag from the div_q count. The hold pump code follows N. Every failure path returns to the band search, and STATUS flags a failure after the retry limit.

The logic bench (``benches/logic.py``, the ``logic`` bench of sign-off) runs pll_ctrl in Icarus through cocotb, closed around the stepping model on the three corners' tuning curves (``tests/cases/tuning_*.csv``, written by ``make tuning-cases`` from the oscillator bench) and on four synthetic curves at the ends of the plan's bank, and then runs the Icarus reset test. Its figures come from the RTL and the stepping model, never from transistors.

========================================================  ====================================================
Case family                                               Result (logic bench at commit 8d1a4d6)              
========================================================  ====================================================
search, synthetic curves, 0.1 band step either side       40 of 40 find the nearer band
of a boundary, N = 14 to 18
search, measured curves, 0.1 band step below a boundary   15 of 15
search, measured curves, 0.1 band step above a boundary   0 of 15, each one band low (no half-step capacitor)
release phase, target at a band's centre                  0 of 12, each one band low (no half-step capacitor)
NDIV changed while locked                                 4 of 4 relock within 3 us (253 to 292 cycles)
reference removed for 1 us, in a gate and in hold         6 of 6 recover, ref_lost set
tuning curve shifted three bands after lock               3 of 3 lose lock and search again
1000 hold windows with 4 ps edge jitter, N = 15, 16, 17   3 of 3, no false loss of lock
reset in each of six states                               6 of 6
target above and below every band                         2 of 2, failure flagged, lock flag never high
Icarus reset test                                         0 unknown output bits after reset
========================================================  ====================================================

The bench therefore printed failures = 27 and reset_unknowns = 0 (89 CPU s). The misses need the half-step capacitor in the bank, which the logic already drives (search_half).

Lock runs
---------

The whole transistor lock run costs hours of CPU a corner, so the loop bench (``benches/loop.py``, the ``loop`` bench of sign-off) uses the two runs that the specification allows in its place, at N = 16. First it sweeps the transistor ring (with bank, varactors, buffers and the bias block) at the corner and picks the band and control voltage for 4.0 GHz. The settling run then replaces the oscillator and dividers by behavioural blocks fitted to those sweeps, which emit only div and div_q, keeps every other block as transistors with the logic in d_cosim clocked from ref_i, and runs at a 4 ps maximum step from a 20 degree start error through pull-in, the handover and hold, a second reference step of 10 degrees in hold at 300 ns, and on to 1000 ns. The ten-cycle run (``benches/cycles.py``) takes the whole transistor deck in hold, presets band, vctrl and C1's node from the ring's own block run, starts the ring from its own snapshot and releases the divider on a reference edge, then applies a 10 degree reference offset in its last cycles. The two runs share nothing, so the bench runs the ten cycles in a second ngspice process beside the settling run.

The figures below come from the clean-clone sign-off run of commit abf0ce3 (schematic, except the settling run's behavioural oscillator and divider). The ring sweeps and the first ring block run of the ten cycles start from one instant of the ring's cycle with the buffers' trim capacitors held (see the note on the loop bench at ff_cold), which moved the tt preset from band 30 at 0.385 V to band 31 at 0.3125 V. The step_error_pct comparison with the linear model is described in ``doc/loop_bench.rst``.

==============================  =====================================  =====================================  ======================================
Figure                          tt                                     ss_hot                                 ff_cold
==============================  =====================================  =====================================  ======================================
Preset (ring's own sweep)       band 31, 0.3125 V (settling run);      band 49, 0.3278 V (settling run);      band 18, 0.4075 V (settling run);
                                band 31, 0.3128 V (ten cycles)         band 49, 0.3281 V (ten cycles)         band 18, 0.4268 V (ten cycles)
Settling run                    start +18.2 degrees, hold step +9.1    start +18.4 degrees, hold step +9.7    stopped at 4.8 ns with a time step
                                degrees at 300 ns (both measured)      degrees at 300 ns (both measured)      too small
Events                          handover 72.6 ns, lock flag 200.7 ns   handover 72.6 ns, lock flag 200.7 ns   none
vctrl, whole run                0.299 to 0.386 V, inside its window    0.300 to 0.400 V, inside its window    none
drift_ps, lock_flag             0.463 ps, 1                            0.288 ps, 1                            none
Model comparison                acquisition 11.4%, hold step 1.9%,     acquisition 12.3%, hold step 16.2%,    ten cycles 0.6%, the settling run's
                                ten cycles 1.3%; step_error_pct 11.36  ten cycles 6.3%; step_error_pct 16.19  two are not made
Ten cycles: start phase         -0.61 degrees                          -0.64 degrees                          -0.16 degrees
count_error                     0.0992 periods                         0.0109 periods                         0.0368 periods
correction_sign                 1 (+8.35 mV for 10 degrees)            1 (+7.85 mV)                           1 (+9.67 mV)
spur_dbc                        -72.6 dBc                              -63.8 dBc                              -75.5 dBc
power_mw                        9.79 mW                                6.61 mW                                13.75 mW
CPU, ring sweeps                220 s                                  230 s                                  251 s
CPU, settling run               2608 s (253040 points, 596415          2579 s (253040 points, 606310          24 s, to its stop
                                Newton iterations)                     Newton iterations)
CPU, ten-cycle run              2272 s (ring block runs 1087 s,        2125 s (ring block runs 957 s,         2420 s (ring block runs 1313 s,
                                whole deck 1185 s)                     whole deck 1167 s)                     whole deck 1108 s)
CPU, pump run                   14 s                                   5 s                                    13 s
==============================  =====================================  =====================================  ======================================

The loop bench exits with an error at ff_cold because its settling run stops, so sign-off counts none of that corner's loop figures, the ten cycles' included. The stop is numerical (see the note on the settling run stopped at ff_cold): a 3 ps step stops at 8.62 ns, and a 2 ps step runs through acquisition and the handover but would cost about 4900 CPU s for the whole run.

At tt and ss_hot lock_ind is high from the operating point (no PFD pulses there) and stays high, because a 20 degree start error lies below its release level (36.7 degrees at tt). The logic ignores lock_ind for the first 16 reference cycles of acquisition, so the handover comes at the end of that time, 72.6 ns, when pull-in has brought div within about 30 ps of ref_i at tt (``doc/lock_tt.png``, plotted from the sign-off run of commit abf0ce3). The hold loop then bleeds the charge that acquisition left on C1 through its filter zero (R C1 = 300 ns), which sets the run's length: the linear loop with the measured 411 MHz/V at tt gave 0.55 ps over the last ten cycles for the earlier preset, and that run gave 0.549 ps. The earlier timeline (a 20 degree step at 600 ns, to 1100 ns) left 2.02 ps at tt. The settling run stays at a 4 ps maximum step because 5 ps stopped twice in hold at tt with a time step too small (see the failure note on the stops in hold).

The whole transistor run (``make lock-full``, ``benches/lock_full.py``) runs the whole deck with the logic in d_cosim at tt from the end of precharge, with band 31 preset from the ring's own block run and a 20 degree start error, to 700 ns. Its third run, at commit a451310 (circuits and logic as in every later commit of this page), ran to its end in the background: 387 CPU s of ring block runs, a 21.8 ns timing slice in 478 s (11000 time points, 43869 Newton iterations), and the whole run of 715.7 ns in 12204 CPU s (360000 time points, 1438366 Newton iterations, no rejected point), about 17 CPU s a simulated nanosecond. It released the divider with div 20.0 degrees after ref_i, asserted lock_ind at 86.3 ns, handed over to hold at 99.8 ns and raised the lock flag at 227.8 ns, which stayed high. Over its last ten reference cycles, to 703.8 ns, div moved from 28.3 to 24.6 ps before ref_i: a drift of 3.70 ps, with the lock flag high, a spur of -50.0 dBc and 9.79 mW. The run has not locked by the specification's measure (drift at most 1 ps). Two causes show in it. vctrl reached 0.679 V, above its window, within 4 ns of the release, because the PFD's up output stays high while the divider is held in restart and the strong pump is enabled at the release edge (see the note on the strong pump running through the restart); pull-in from there ended in a handover with div about 6.4 degrees early (at 99.4 ns), which grew to 14.6 degrees early in hold at 179 ns. The hold loop then bleeds that error through its filter zero (R C1 = 300 ns): the phase error fell with a time constant of about 282 ns, so by its own decay the drift would reach 1 ps near 1070 ns (an estimate from the run, not a run). The reference source ends one period after the stop, so lock_ind fell at 711 ns, after the measured cycles. The whole transistor lock at tt therefore stays open as lock_full.

Sign-off run
------------

A clean clone of commit abf0ce3 with ``.ci/run`` (empty HOME, the whole ``signoff run signoff/pll.toml``) ended with exit 0 and SIGNOFF OPEN after 3362 s of wall time on an 8-core machine. It met the three band rows, lock_typical (0.463 ps at tt), power (9.79 mW at tt) and logic_reset (0 unknown bits), and the planted trim-reset fault turned logic_reset from pass to fail. Every other row stands in ``signoff/pending`` with its figures. The unit tests, ``make rtl-test``, ``make rtl-lint`` and ``make rtl-synth`` ran before the sign-off and passed. The CPU seconds of each bench at each corner in that run:

=========  ===============================================  ==========  ============================  ==========
Corner     loop                                             osc         model                         logic
=========  ===============================================  ==========  ============================  ==========
tt         ring sweeps 220, settling run 2608; ten-cycle    1644        936 (block runs), no lock     92
           run 2272 and pump run 14 beside it                           at N = 14, bench failed
ss_hot     ring sweeps 230, settling run 2579; ten-cycle    1655        853 (block runs)              none
           run 2125 and pump run 5 beside it
ff_cold    ring sweeps 251, settling run 24 to its stop;    1657        941 (block runs)              none
           ten-cycle run 2420 and pump run 13 beside it
=========  ===============================================  ==========  ============================  ==========

A second clean-clone run, of commit 2cd557c, whose changes since abf0ce3 touch only the benches' log check, the testbenches and the docs, gave the same figures and verdict in 3097 s of wall time, with settling runs of 2487 and 2469 CPU s at tt and ss_hot. The logic bench runs once, because no transistor corner bears on it. The model bench's CPU is that of its ngspice block runs, two at a time; the stepping model's lock runs in Icarus add about 20 s. The benches of all corners ran side by side, so the wall time is set by the loop bench's settling run at tt and ss_hot (about 50 minutes each under that load).
