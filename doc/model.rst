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

The model bench was run by sign-off at tt and ss_hot on the working tree of h-model (``signoff sim signoff/pll.toml model``). Every figure comes from the model on transistor block runs at that corner. CPU is the sum of the block runs' ngspice CPU time, two runs at a time, against the bench's budget of 800 CPU s (two thirds of its 20-minute limit).

=======  ===========  ===========  ===============  =========  ============  ===============  ====================
Corner   hold_bw_mhz  hold_peak    Bands for        jitter_ps  lock_time_us  Half step        CPU s (ring, other)
                      ing_db       N = 14 to 18
=======  ===========  ===========  ===============  =========  ============  ===============  ====================
tt       4.803        0.997        23 29 34 39 43   0.954      1.788         -0.619%          722 (326, 395)
ss_hot   8.449        0.596        42 47 52 56 60   1.052      1.756         -0.589%          649 (281, 369)
=======  ===========  ===========  ===============  =========  ============  ===============  ====================

At tt the figure is the lowest bandwidth (N = 17 in band 39 at 0.2 V), and at ss_hot the highest (N = 18 in band 60 at vdd - 0.2 V), the one nearer its limit. Kvco runs from 380 MHz/V (band 23) to 628 MHz/V (band 43) at 0.2 V at tt, and the hold code's 1 / N steps keep the bandwidth within 4.80 to 5.28 MHz over N and window. The varactors add 243 to 244 fF at 0.2 V and 147 to 148 fF at vdd - 0.2 V to C2 at tt, and 191 to 193 and 124 to 125 fF at ss_hot. At ss_hot N = 18 ends on band 60, three codes from the top of the bank. The stepping model locks at every N at both corners. The divider's restart latency is -6.3 ps at tt, so the negative case is the one the stepping model takes there.

The CPU of a run moves with the machine's load. Two ss_hot runs took 88 and 123 s for the sensitivity transient and 249 and 286 s for the lock indicator, and the earlier one, with 1.5 ns ramps, took 739 s in all, so the margin to 800 s is a few tens of seconds. The bench was not run at ff_cold, where its divider block run stops with a time step too small, so neither its figures nor its CPU there are known for these ring runs.

Jitter by source
----------------

The model bench was run once at tt on the working tree of h-jitter, with the header and netlist that sign-off makes. Its block runs took 847 CPU s, of which the three ring gain transients took 92 s (33, 30 and 29 s) and the noise run at pring and vbvar 0.2 s. Every figure below comes from the model on transistor block runs at tt. The ring ran at band 34 and vctrl 0.3415 V.

==============================  =================================
Figure                          Value at tt
==============================  =================================
pring                           0.348 V, header at 13.2 mA
Ring gain from pring            -6.98 GHz/V (14 x Kvco at 0.2 V)
Ring gain from vbvar            -606 MHz/V
Noise at 1 MHz, pring, vbvar    5.37 and 4.36 nV/rtHz
Ring's own supply power         9.31 mW at 4.0016 GHz
Ring phase noise at 1 MHz       -100.5 dBc/Hz (FOM -162.9 dB)
With pring and vbvar            -91.0 dBc/Hz (FOM -153.4 dB)
==============================  =================================

The largest total, ``jitter_ps`` = 1.282 ps, came at N = 15 with Kvco at 0.2 V, where the sources gave (ps rms, 10 kHz to 100 MHz):

==================  ========
Source              Jitter
==================  ========
reference           0.193
weak pump           0.858
strong pump         0.001
filter resistor     0.173
ring devices        0.357
pring               0.841
vbvar               0.074
divider             not simulated
total               1.282
==================  ========

The output phase noise by source at that case is plotted in ``phase_noise_tt.png`` (model, same run). pring is about as large as the weak pump. The weak pump leads below about 80 kHz, pring from there to about 1.5 MHz, and the two are within 2.5 dB of each other from 60 kHz to 10 MHz.
