Bias node pbias stops the filter and PFD benches at ss_cold
===========================================================

At the ss_cold crossing (slow process, -40 C, 0.665 V, passives at 1.2) two plain decks that carry the bias block stop on its pbias node:

======================  ==========================================================================
Bench                   Result at ss_cold
======================  ==========================================================================
``tb_filter.sp``        precharge from 0 V runs (vctrl within 2 mV of vmid in 115 ns, C1's node in 120 ns); precharge from vdd stops at 5.07 ns, as pre rises, with a time step too small at pbias
``tb_pfd.sp``           no operating point after gmin and source stepping, then a time step too small at pbias at the initial time point
======================  ==========================================================================

The bias block alone solves at ss_cold from an operating point (nbias 0.331 V, pbias 0.308 V, in the oscillator bench's bias point run), and ``tb_bias.sp``, which ramps the supply from zero, starts in 217 ns after a 1 ns ramp and 977 ns after a 1 us ramp. Neither failing deck guides the bias block's operating point with ``.nodeset``, as ``tb_pump_ring.sp`` and the oscillator bench do, and in the filter deck the stop comes when the precharge switch pulls vmid's follower toward a rail. Both decks run at the three other crossings.

No fix is in place. The filter's precharge from the upper rail and the PFD's reset pulse and gain are not shown at ss_cold.
