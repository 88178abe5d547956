Loop model and model bench
==========================

The loop model is the Python package ``model``. Its linear form (``model/linear.py``) is the phase-domain loop of both modes, and its noise form (``model/noise.py``) turns simulated device noise into an integrated jitter estimate. The stepping form (``model/stepping.py``) gives the lock time. The model bench (``benches/model_bench.py``, run by sign-off as the ``model`` bench) takes every input from transistor block runs at the corner it runs at, fills ``LoopParameters`` and writes it to ``parameters.json`` in its run folder.

Linear loop
-----------

Both modes drive one filter, R in series with C1, shunted by C2, whose impedance is Z(s). The open loop is G(s) = Kd Z(s) 2 pi Kvco / (N s), with Kd = 2 Iw / pi per radian for the XOR and the hold pump, and Kd = Is / (2 pi) per radian for the PFD and the strong pump. Bandwidth is the -3 dB point of G / (1 + G) and peaking its largest gain. The transfer functions to the output phase are:

=========================  ==================================================
Source                     Transfer function to the output phase
=========================  ==================================================
reference phase            N G / (1 + G)
divider phase              -N G / (1 + G)
pump current               Z(s) 2 pi Kvco / s / (1 + G)
filter resistor voltage    C1 / (C1 + C2 + s R C1 C2) x 2 pi Kvco / s / (1 + G)
ring phase                 1 / (1 + G)
frequency-control voltage  2 pi K / s / (1 + G), K the ring's gain from the node
=========================  ==================================================

``Loop.build(values, mode, N, band, vctrl)`` is the one place where a loop is made from block runs, and the model bench and the loop bench's comparison both call it. The pump current is the mean of up and down at vctrl, from the strong pump in acquisition and from the hold pump at the logic's code for N in hold (``hold_code``: icp 5, 4, 4, 3 and 3 for N = 14 to 18, so that Iw falls as 1 / N). Kvco is the band's own slope at vctrl from its ring sweep, and the varactors' load on vctrl at that band and vctrl is added to C2. ``values`` is a ``LoopValues``, which holds the pumps, the filter and a table of Kvco and varactor load against vctrl for every ring-swept band. ``LoopParameters`` extends it with what the stepping model needs and keeps it in ``parameters.json``. A band without a ring sweep, or a vctrl outside its table, is refused.

``Loop.step_response(times)`` gives the output phase after a unit reference phase step as a fraction of N times the step. The detectors act at edges, so the response is stepped: every update (each reference edge for the PFD, each edge of ref or div_q for the XOR) puts Kd times the error times the update period onto vctrl, and the filter and ring run freely between updates. This leads the continuous-time response by about half an update period.

Block runs of the model bench
-----------------------------

================================  ===============================================================  ================================
Parameter                         Block run                                                        Deck or function
================================  ===============================================================  ================================
half step                         ring at band 32 and vmid after the first settling, search_half    ``ring_half``
                                  low and then high
tuning surface and bands in use   ring, bank, varactors and eight buffers, vctrl swept up and      ``blocksim.sweep_ring``
                                  down in 2 ns each way at every band that the search ends on for
                                  N = 14 to 18; other bands from a quadratic of the period in the
                                  code at nine control voltages; frequency and Kvco from a local
                                  quadratic through each sweep's periods, varactor load from the
                                  charge into vctrl on the two ramps
pump currents                     both pumps against vctrl rail to rail, weak pump at every code,  ``pump_dc``
                                  bias block driving
pump current noise                .noise with the weak pump on (x high and low) at icp 3, 4 and    ``pump_noise``
                                  5, strong pump disabled, Sparse solver
precharge                         bias block, filter and both pumps from the low rail; time        ``precharge``
                                  constant from the tail of the slower node
lock indicator, PFD reset pulse   PFD into the lock indicator, bisection of the assert and         ``tb_lockind`` deck
                                  release levels; time constant from an unlocked run's average
divider delays                    divider at N = 16 and 4 GHz from ring-like edges                 ``tb_div.sp``
ring sensitivity                  20 charge kicks of 10 fC into p0 and 4 empty slots in one        ``ring_isf``
                                  transient of the ring at the band that N = 16 ends on, at the
                                  vctrl that gives 4.0 GHz there
ring device noise                 .noise of the four devices that drive p0, held at 16 bias        ``ring_noise``
                                  points across the cycle
reference receiver                .noise at its switching point over its edge rate                 ``refbuf_noise``
pring and vbvar noise             .noise at pring (bias block with its filter, the header copied   ``ring_bias_noise``
                                  with its drain at the ring's mean vr) and at vbvar (the ring's
                                  divider, gate resistors, couplers and varactors)
ring gain from pring and vbvar    three 4.25 ns ring transients at the preset band and             ``ring_gain_base``,
                                  vctrl, pring and vbvar held by sources, one stepped 5 mV         ``ring_gain_pring``,
                                  in each of the others; frequency from the periods after 2 ns     ``ring_gain_vbvar``
================================  ===============================================================  ================================

R, C1 and C2 are read from the filter in the netlist with the corner's scales. The two groups of block runs (the ring group: precharge, half step, sweeps, pump noise, sensitivity and ring noise; the other group: pump currents, reference receiver, lock indicator and divider) run side by side, one ngspice run each at a time, and the bench prints every run's CPU time and each group's sum.

Figures
-------

``hold_bw_mhz`` and ``hold_peaking_db`` come from the hold loop at N = 14 to 18, each in the band that the logic's search ends on at that N, and at both ends of the control window (0.2 V and vdd - 0.2 V). The search keeps the highest code whose ring, slowed by the half step, runs below N fref with vctrl precharged to vmid, which is the logic's rule (``search_band``). The first ring run (``ring_half``, band 32 at vmid) settles the ring from its operating point and measures the half step, which the stepping model uses as well. The sweeps then take the bands in use one at a time, nearest to a band already measured first, until every N ends on a swept band, so that Kvco and varactor load are simulated wherever the figures read them. The same sweeps make the tuning surface, and the bench prints which bands were swept and which N ends on each. The bench prints the lowest and the highest bandwidth and gives as ``hold_bw_mhz`` the one nearer to its limit by ratio. ``jitter_ps`` is the largest total over the same cases. ``lock_time_us`` is the longest lock of the stepping model over N = 14 to 18. The stepping model takes the divider's measured restart latency with its sign. A negative latency (the first div edge earlier than N ring periods and the divider delay after the release) cannot act before the reference edge, so the divider then counts from the ring's phase that much before the edge.

The jitter is an estimate, because ngspice has no periodic noise analysis and its devices are silent in transient. The ring's phase noise is the sum over its eight nodes, which carry the same devices and sensitivity shifted in time. White noise enters through the mean square of the sensitivity weighted by the noise at each bias point, and flicker noise through the square of its mean. The reference receiver's figure overstates its jitter, because its edge crosses the high-gain region in picoseconds.

The ring's frequency also moves with the header's gate (pring) and with the varactor gates' bias (vbvar), so both nodes are noise sources of their own. Each one's .noise is multiplied by the ring's gain from that node and enters the loop as frequency noise, through the same transfer as a voltage beside vctrl. pring's noise is taken with the bias block's ring branch and its filter, and with the header drawing the ring's current. Its gain is measured with pring held by a source, so that the runs need no settling of the bias block. The gain from vbvar is close to Kvco with the opposite sign, because the varactors see the difference of vctrl and their gate bias. The bench prints every source on its own line at the worst case, writes the output phase noise by source to ``phase_noise.csv`` in its run folder (``benches/plot_noise.py`` plots it), and prints the ring's free-running phase noise at 1 MHz with its figure of merit, PN - 20 log10(f0 / 1 MHz) + 10 log10(P / 1 mW), where P is the ring's own supply power from the base run. The divider, the XOR, the header's own channel noise, the gate resistors' noise at each varactor and gate noise are not simulated, and the divider is printed as such, with no figure and outside the total.

Results
-------

The model bench was run by ``signoff sim signoff/pll.toml model`` at commit 7ce9817 at each corner, with three corners running side by side. Every figure comes from the model on transistor block runs at that corner. CPU is the sum of the block runs' ngspice CPU time in the two groups.

=======  ===========  ===========  ===============  =========  ============  ===============  ====================
Corner   hold_bw_mhz  hold_peak    Bands for        jitter_ps  lock_time_us  Half step        CPU s (ring, other)
                      ing_db       N = 14 to 18
=======  ===========  ===========  ===============  =========  ============  ===============  ====================
tt       4.803        0.997        23 29 34 39 43   1.366      2.296         -0.619%          959 (447, 512)
ss_hot   8.449        0.596        42 47 52 56 60   1.111      2.324         -0.589%          916 (391, 525)
ff_cold  3.296        1.884        10 17 22 27 31   3.486      2.344         -0.655%          1026 (491, 535)
=======  ===========  ===========  ===============  =========  ============  ===============  ====================

At tt and ff_cold the figure is the lowest bandwidth (N = 17 in band 39 and N = 15 in band 17, both at 0.2 V), and at ss_hot the highest (N = 18 in band 60 at vdd - 0.2 V), the one nearer its limit. The hold code's 1 / N steps keep the bandwidth within 4.80 to 5.28 MHz over N and window at tt, 7.07 to 8.45 MHz at ss_hot and 3.30 to 3.83 MHz at ff_cold. Kvco at 0.2 V runs from 380 to 628 MHz/V over the bands in use at tt, 441 to 733 at ss_hot and 304 to 506 at ff_cold, and the two window ends stay within 1.07 x of each other in every band. The varactors add 243 to 244 fF at 0.2 V and 147 to 148 fF at vdd - 0.2 V to C2 at tt, 191 to 193 and 124 to 125 fF at ss_hot, and 320 to 321 and 176 to 177 fF at ff_cold. The stepping model locks at every N at every corner, in 1.60 to 2.30 us at tt, 2.19 to 2.32 us at ss_hot and 2.11 to 2.34 us at ff_cold. The divider's restart latency is -6.4 ps at tt, +3.4 ps at ss_hot and -11.3 ps at ff_cold, so the stepping model takes the negative case at two corners.

The block runs take 916 to 1026 CPU s a corner, over the 800 s that two thirds of the bench's 20-minute limit allow. The lock indicator's six runs (257 to 281 s), the divider run (227 to 245 s, at a maximum step of a two-hundredth of the ring period since the clock buffers' edge at ff_cold needs it), the ring sweeps (215 to 250 s), the sensitivity transient (92 to 151 s) and the three ring gain runs (79 to 95 s) take most of it. A maximum step of 8 ps in the lock indicator runs stopped at the first reference edge (see the failure note on it). The runs took place with about eight ngspice processes on the machine, which raises every run's CPU time.

Jitter by source
----------------

The largest total at every corner comes at N = 14 with Kvco at 0.2 V, where the sources give (ps rms, 10 kHz to 100 MHz, same runs). The divider's noise is not simulated, so it has no figure and stays out of the total.

==================  ========  ========  ========
Source              tt        ss_hot    ff_cold
==================  ========  ========  ========
reference           0.183     0.279     0.104
weak pump           0.797     0.822     0.726
strong pump         0.001     0.003     0.000
filter resistor     0.145     0.178     0.114
ring devices        0.409     0.505     0.385
pring               1.001     0.427     3.383
vbvar               0.085     0.105     0.077
divider             none      none      none
total               1.366     1.111     3.486
==================  ========  ========  ========

==============================  ===================  ===================  ===================
Figure                          tt                   ss_hot               ff_cold
==============================  ===================  ===================  ===================
Ring at the gain runs' band     band 34, 0.340 V     band 52, 0.335 V     band 22, 0.370 V
pring, header current           0.348 V, 13.2 mA     0.315 V, 9.1 mA      0.379 V, 17.8 mA
Ring gain from pring            -6.98 GHz/V          -2.78 GHz/V          -20.56 GHz/V
Ring gain from vbvar            -597 MHz/V           -679 MHz/V           -562 MHz/V
Noise at 1 MHz, pring / vbvar   5.37 / 4.36 nV/rtHz  6.28 / 5.51 nV/rtHz  5.42 / 3.45 nV/rtHz
Ring's own supply power         9.31 mW              6.14 mW              13.18 mW
==============================  ===================  ===================  ===================

pring's gain on the ring is 14, 5 and 51 times Kvco at 0.2 V at the three corners, so the header's reference is the largest source at tt and ff_cold. At ff_cold it alone gives 3.38 ps, which holds the estimate within the specification's 4 ps but over its 3 ps stretch goal. The sink's and the diode's own noise reach pring unfiltered, because the reference filter sits on the sink's gate (see the review of the bias block). At tt the ring free-running at 4.0006 GHz gives -100.7 dBc/Hz at 1 MHz from its devices alone (figure of merit -163.1 dB) and -91.0 dBc/Hz with pring and vbvar (-153.4 dB). The output phase noise by source at tt is plotted in ``phase_noise_tt.png`` (model, same run, made by ``benches/plot_noise.py`` from the bench's ``phase_noise.csv``).
