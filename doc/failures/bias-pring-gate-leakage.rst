Ring header gate leakage through the pring filter resistor
==========================================================

The header's reference is a 64-fin pmos diode at 160 uA, and pring is filtered by 1.6 Mohm and 10 pF (a corner near 9.4 kHz with the header's gate) with a bypass while pre is high. With pre low, the operating point of the bias block with an 8000-fin header on pring and the ring as 46 ohm puts pring above the diode by the following (``benches/tb_filter_leak.sp``, pring_offset, schematic):

============  =============  ======================
Corner        pring offset   Header gate current
============  =============  ======================
tt            7.2 mV         4.5 nA
ss_hot        19.1 mV        10 nA
ff_cold       2.6 mV         2.0 nA
ss_cold       3.9 mV         2.0 nA
ff_hot        13.2 mV        10 nA 
============  =============  ======================

The offset is gone with the header removed (5 uV), so it is the header's gate-to-channel tunnelling current (the models set igcmod = 1) flowing through rpring. While pre is high the bypass shorts rpring and the offset is near zero, so pring moves by the whole offset with a 16 us time constant after the release. The ring's gain from pring is 20 to 140 times Kvco, so a 7 mV move is 70 to 490 MHz at tt, against about 150 MHz that the 0.3 V control window holds. The bias bench shows the start of that move, 0.14 mV at tt 300 ns after the release (pring_step_fast).

A resistor small enough for a 0.2 mV offset at ss_hot (20 kohm) puts the corner near 800 kHz with 10 pF, which is the noisy case the 10 kHz corner was chosen to avoid. For a corner f and a capacitor C the offset is the gate current over 2 pi f C, so at 10 kHz a 0.2 mV offset at ss_hot would need about 800 pF.

Fix: the 1.6 Mohm and 10 pF filter moved from pring to the gate of the 64-fin sink that sets the diode's current, with the same bypass while pre is high. The sink's gate leaks about a hundredth of the header's, and the diode, not a resistor, now supplies the header's gate current. pring keeps a 10 pF capacitor to vdd for the header's gate kicks. pring then moves by 7.0 to 16.4 uV between pre high and pre low (``benches/tb_filter_leak.sp``, pring_offset, at tt, ss_hot, ff_cold, ss_cold and ff_hot, schematic). The bias core's noise reaches the header through the 10 kHz corner, but the noise of the sink and the diode themselves reaches pring unfiltered, so the jitter estimate must carry them as a source of their own.

With the filter's 10 pF on nbias through the bypass, the 10 uA core took 550 ns to bring nbias within 1% after a 1 ns supply ramp at tt (``benches/tb_bias.sp``, start_fast). The core now runs 40 uA at the same densities, so nbias and pbias are unchanged, and nbias is within 1% at 287 ns and pring within 0.2 mV at 418 ns at tt, with the block at 0.18 mW while pre is low (same bench, schematic).

Through the bypass the filter's capacitor loads nbias while pre is high, and with 10 pF on nbias and 10 pF on pring the oscillator bench's supply-ramp start reached full swing only 79 ns after the ramp at tt (``signoff sim osc`` at commit 2ec8f82, 340 CPU s for that start alone). The filter is now 6.4 Mohm and 2.5 pF (the same 10 kHz corner) and pring's capacitor 2 pF, which brings the bias block within 1% in 99 ns and pring within 0.2 mV in 179 ns at tt (``benches/tb_bias.sp``), and leaves pring 36 and 66 uV from its bypassed value at tt and ss_hot (``benches/tb_filter_leak.sp``). The resistor's own noise below the corner is twice that of 1.6 Mohm, which the jitter estimate must carry.
