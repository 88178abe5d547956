Strong pump on during the divider's restart
===========================================

In the whole transistor run at tt (``make lock-full``), vctrl rose from 0.351 to 0.679 V within 4 ns of the divider's release, above the top of its control window. The settling run does not show the fault because its behavioural divider has no restart state.

Cause
-----

While the divider is held in restart, div stays low, so a reference edge sets the PFD's up output and nothing resets it. The logic first enabled the strong pump on the release edge, so up drove 200 uA into the filter for a whole reference period, and the zero resistor alone turned that into a jump of about 2 V that the rail clipped.

Enabling the strong pump one reference cycle after the release (see the note on the strong pump at the release) removed that first period but not the stale state. When the first div edge after the release comes before the second reference edge (ring slightly fast, or an early release phase), that edge resets the stale up, and the PFD then pairs every reference edge with the div edge of the following period. It reads nearly 360 degrees of lag, and the strong pump runs for about 97% of every period until a cycle slips. In the stepping model the ff_cold case search_ff_cold_n16_above took vctrl to 0.697 V and kept losing lock.

Fix
---

The PFD has an input rst, and pll_top drives it from the buffered restart net that also holds the divider. rst joins the delayed both-high signal in a NOR that drives rstb, so both state latches and both arm latches are held in reset while restart is high, and the PFD leaves restart idle. The reset pulse and the no-dead-zone behaviour are unchanged, because delay1 keeps its load and rstb falls through the same 2-fin nmos as before.

Restart falls on a reference edge of the logic plus the bridge and buffer delays, so ref_i is high at the release. The up arm latch is cleared by any reset while ref is high, so at the release it is disarmed, and the reference edge that came during restart cannot set up. The arm latch is set again only after ref falls, so up is next set by the first reference edge after the release. div is low all through restart, so the dn side is armed and the first div edge sets dn.

With rst high and both inputs low, the node between the reset and clock devices of each set stack had no DC path, so each has a tie to vss gated by rst (Nn_st_tie, Nn_st_tie_dn). The cell's .ic no longer holds rstb, because rst decides it at the operating point.

The stepping model holds its PFD idle from the divider's hold to its release. The hold clears up, dn and any reset in progress, and every edge until the release is ignored.

Runs
----

tb_pfd at the three corners, schematic. Each release comes while ref_i is high, and div then arrives about 20 ps before (case a) or after (case b) the next reference edge. The excess is the first pulse's width less the edge spacing and the zero-offset pulse of the same output. The steady-state lead and lag of 20 ps earlier in the same run give the excess of an ordinary cycle.

==========================================  ============  ============  ============
Figure                                      tt            ss_hot        ff_cold
==========================================  ============  ============  ============
up, dn pulse at zero offset (ps)            38.2, 36.3    55.5, 48.8    27.0, 28.4
same without rst (ps)                       38.2, 36.4    55.3, 48.8    27.0, 28.4
gain at 5, 10, 20 ps offset                 1.14, 1.10,   1.10, 1.09,   1.16, 1.06,
                                            1.04          1.05          1.01
same without rst                            1.11, 1.09,   1.08, 1.08,   1.14, 1.06,
                                            1.03          1.05          1.00
release after the ref_i edge (ps)           72.2          73.8          71.1
up peak during restart (mV)                 0.13          0.14          0.15
up set after the next ref_i edge (ps)       38.8, 38.4    52.1, 51.4    29.8, 29.7
div offset at the first edge, a and b (ps)  -19.9, 20.2   -17.0, 23.0   -21.8, 18.3
first pulse excess a, steady lead 20 (ps)   -4.9, -4.8    -6.1, -6.1    -4.1, -3.9
first pulse excess b, steady lag 20 (ps)    0.96, 0.94    -1.91, -1.89  2.61, 2.57
Newton iterations a point                   2.09          2.10          2.09
ngspice seconds for 153 ns, one thread      196           176           178
==========================================  ============  ============  ============

The first pulse after a release equals the steady-state pulse at the same offset within 0.2 ps at every corner, so the PFD starts with its normal gain and no memory of restart.

Logic bench (``benches/logic.py``, stepping model and RTL, 106 cases) on the logic with the final 128-cycle search gate: 27 cases missed before the change and 27 after. Before it, the missed cases' records reached 0.699 V on vctrl, and search_ff_cold_n16_above (0.695 V) took 684 cycles to its lock flag. After it, no record goes above 0.476 V and search_ff_cold_n16_above locks in 373 cycles. 23 of the misses are the band search ending one band off, which this change does not touch.

The other four are phase_ff_cold_seed101 to 104, which now end with no lock flag instead of one band off. The final gate leaves them on band 18, and the handover comes as soon as the 16-cycle acquisition minimum ends, with vctrl near 0.44 V and pull-in not done, after which hold loses the count and the search starts again. The handover is early because an idle PFD reads as locked, so lock_ind is high at every release and its 32 ns average has not dropped within 16 cycles. Before the change the stale up state held lock_ind low at the release.

Loop bench at tt (``benches/loop.py`` at commit 2cbd8b6, header of the tt sign-off run and a netlist of the kit and the cells from ``benches/corner.py``), run once:

===================  ===================  ========================
Figure               this run             earlier tt figures
===================  ===================  ========================
drift_ps             none                 0.549
lock_flag            none                 1
count_error          0.0992               0.100
correction_sign      1                    1
spur_dbc             -72.7                -73.3
power_mw             9.79                 9.79
===================  ===================  ========================

The ten-cycle run starts in restart from its operating point and releases the divider at 0.40 ns. It ran to its end (1016 CPU s for 60.8 ns, 3.99 Newton iterations a point, no rejected point) with a start phase error of -0.61 degrees. The settling run stopped at 1.0 ns with a time step too small, after a singular matrix at a node inside the XOR's kit cell, so the run gave no drift or lock figure. Restart is low all through that deck, so the PFD works there as before. The stop depends on incidental details of the deck rather than on the circuit. The same deck passes 1.013 ns when ngspice only has to pause at 3 ns, and it fails already in its operating point when the PFD's rst is tied to vss instead of restart. The settling deck at the commit before this change passes 3 ns.
