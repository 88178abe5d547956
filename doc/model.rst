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

``Loop.step_response(times)`` gives the output phase after a unit reference phase step as a fraction of N times the step. The detectors act at edges, so the response is stepped: every update (each reference edge for the PFD, each edge of ref or div_q for the XOR) puts Kd times the error times the update period onto vctrl, and the filter and ring run freely between updates. This leads the continuous-time response by about half an update period.

Block runs of the model bench
-----------------------------

================================  ===============================================================  ================================
Parameter                         Block run                                                        Deck or function
================================  ===============================================================  ================================
tuning surface, band, Kvco        ring, bank, varactors and eight buffers, vctrl swept up and      ``blocksim.sweep_ring``
                                  down at bands 8, 32 and 56 and at the band that puts 4.0 GHz
                                  nearest mid-window; other bands from a quadratic of the period
                                  in the code at nine control voltages; frequency and Kvco from a
                                  local quadratic through each sweep's periods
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
                                  transient of the ring at the preset band and vctrl
ring device noise                 .noise of the four devices that drive p0, held at 16 bias        ``ring_noise``
                                  points across the cycle
reference receiver                .noise at its switching point over its edge rate                 ``refbuf_noise``
pring and vbvar noise             .noise at pring (bias block with its filter, the header copied   ``ring_bias_noise``
                                  with its drain at the ring's mean vr) and at vbvar (the ring's
                                  divider, gate resistors, couplers and varactors)
ring gain from pring and vbvar    three 5 ns ring transients at the preset band and vctrl, pring   ``ring_gain_base``,
                                  and vbvar held by sources, one stepped 5 mV in each of the       ``ring_gain_pring``,
                                  others; frequency from the periods after 2 ns                    ``ring_gain_vbvar``
================================  ===============================================================  ================================

R, C1 and C2 are read from the filter in the netlist with the corner's scales. The bench prints every run's CPU time.

Figures
-------

``hold_bw_mhz`` and ``hold_peaking_db`` come from the hold loop at N = 14 to 18, each with Kvco and the hold pump's current (at its code, icp = (N - 8) / 2) at both ends of the control window. The bench prints the lowest and the highest bandwidth and gives as ``hold_bw_mhz`` the one nearer to its limit by ratio. ``jitter_ps`` is the largest total over the same cases. ``lock_time_us`` is the longest lock of the stepping model over N = 14 to 18.

The jitter is an estimate, because ngspice has no periodic noise analysis and its devices are silent in transient. The ring's phase noise is the sum over its eight nodes, which carry the same devices and sensitivity shifted in time. White noise enters through the mean square of the sensitivity weighted by the noise at each bias point, and flicker noise through the square of its mean. The reference receiver's figure overstates its jitter, because its edge crosses the high-gain region in picoseconds.

The ring's frequency also moves with the header's gate (pring) and with the varactor gates' bias (vbvar), so both nodes are noise sources of their own. Each one's .noise is multiplied by the ring's gain from that node and enters the loop as frequency noise, through the same transfer as a voltage beside vctrl. pring's noise is taken with the bias block's ring branch and its filter, and with the header drawing the ring's current. Its gain is measured with pring held by a source, so that the runs need no settling of the bias block. The gain from vbvar is close to Kvco with the opposite sign, because the varactors see the difference of vctrl and their gate bias. The bench prints every source on its own line at the worst case, writes the output phase noise by source to ``phase_noise.csv`` in its run folder (``benches/plot_noise.py`` plots it), and prints the ring's free-running phase noise at 1 MHz with its figure of merit, PN - 20 log10(f0 / 1 MHz) + 10 log10(P / 1 mW), where P is the ring's own supply power from the base run. The divider, the XOR, the header's own channel noise, the gate resistors' noise at each varactor and gate noise are not simulated, and the divider is printed as such, with no figure and outside the total.

Results
-------

The model bench was run by hand at each corner at commit 2cbd8b6 with the header and netlist that sign-off makes, and the clean-clone sign-off run of commit abf0ce3 gave the same figures except the lock time at ff_cold, 3.524 us, because by then the stepping model's PFD again keeps its state through the divider's restart, as the circuit does (its block runs took 936, 853 and 941 CPU s). Every figure comes from the model on transistor block runs at that corner. CPU is the sum of the block runs' ngspice CPU time, with two runs at a time.

=======  ===========  ==========  ===========  =========  ============  ====  ===============  =======
Corner   hold_bw_mhz  Highest bw  hold_peak    jitter_ps  lock_time_us  Band  Kvco at 0.2 V    CPU s
         (lowest)     MHz         ing_db                                      and vdd - 0.2 V
=======  ===========  ==========  ===========  =========  ============  ====  ===============  =======
tt       0.761        8.438       4.446        1.475      none          31    805, 47 MHz/V    747
ss_hot   2.391        11.791      1.195        1.367      2.468         49    885, 184 MHz/V   559
ff_cold  0.163        6.544       18.31        9.192      3.520         18    803, 2 MHz/V     617
=======  ===========  ==========  ===========  =========  ============  ====  ===============  =======

At tt the stepping model does not lock at N = 14 within 2500 reference cycles (its band search ends on band 18, which tops out at 3.493 GHz) and locks at N = 16 only after 5.456 us, so the bench gives no lock time there. The lowest bandwidth, the largest peaking and the largest jitter at tt and ff_cold all come from Kvco at vdd - 0.2 V, where the ring's tuning curve is flat (see the failure note on the hold bandwidth at the top of the control window).

The block runs take 9 to 12.5 CPU minutes a corner against the plan's 10. The lock indicator's six runs (208 to 229 s), the ring's sweeps (160 to 215 s), the divider run (97 to 151 s) and the sensitivity transient (69 to 126 s) take most of it.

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
