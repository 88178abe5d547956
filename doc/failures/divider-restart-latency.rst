Divider restart latency
=======================

The first divider released its 2/3 chain from a state that no search of the 256 states of four cells could fit to every N. Its first div edge came 9.2 periods after the first clock edge past release at N = 16 (tt, schematic), where the plan asks for N periods within one.

The chain is now held in a state chosen per cell. Cell 0 holds out and mod_out low, cell 1 holds out high, cell 2 holds out at n4 and mod_out high, and cell 3 holds every node low. From this state the last active mod_out rises on the (N - 1)th rising edge of c0 that cell 0 takes after release, and the retiming flop places the first div edge on the Nth, at every N. A latch that is cleared in restart and set when the mod_out of cell 2 first falls keeps the high mod_out that N below 16 starts from out of div.

The first div edge therefore comes N periods after release within one. The table gives the time from release to the first div edge, less N ring periods, from ``benches/tb_div.py`` (schematic). It is the same within 0.01 period for every N from 14 to 18 at a given corner, frequency and release phase. The second release phase was run at N = 16 only.

=======  =========  =============  ===============
Corner   Frequency  Release phase  Latency - N
=======  =========  =============  ===============
tt       4.0 GHz    0.3            0.15 periods
tt       4.0 GHz    0.7            -0.25 periods
tt       5.2 GHz    0.3            -0.15 periods
ss_hot   4.0 GHz    0.3            -0.73 periods
ss_hot   4.0 GHz    0.7            -0.13 periods
ss_hot   5.2 GHz    0.3            0.00 periods
ff_cold  4.0 GHz    0.3            0.09 periods
ff_cold  4.0 GHz    0.7            -0.31 periods
ff_cold  4.8 GHz    0.3            -0.46 periods
=======  =========  =============  ===============
