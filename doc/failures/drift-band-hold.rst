Held band covers a small part of the supply and temperature range
=================================================================

The band code is fixed at lock, so after lock the varactors alone must follow the ring as supply and temperature move. ``make drift`` (``benches/drift.py``) locks at tt, 0.7 V and 25 C, holds the band, and moves the conditions slowly while the hold loop keeps vctrl on the target. The tuning curve of the held band comes from transistor ring sweeps at tt process (ring, bank, varactors, the eight buffers and the bias block) at -40, 25 and 125 C and at 0.665, 0.7 and 0.735 V, interpolated quadratically in both. The loop is the stepping model in hold at N = 16 with the pumps and filter of the tt loop case, so its figures come from the model on schematic ring runs. The pumps are not measured again at each condition.

The run at commit 67ef95a locked on band 32 at vctrl 0.377 V. The band spans 3.885 to 4.028 GHz over the window at the lock point, 3.6% of 4.0 GHz, while the ring at a fixed control moves as follows:

==========  ============  ======================  ============================
Supply      Temperature   Band at 0.2 V (GHz)     Band at vdd - 0.2 V (GHz)
==========  ============  ======================  ============================
0.665 V     -40 C         3.971                   4.095
0.665 V     25 C          3.713                   3.839
0.665 V     125 C         3.409                   3.530
0.7 V       -40 C         4.141                   4.282
0.7 V       125 C         3.560                   3.698
0.735 V     -40 C         4.281                   4.436
0.735 V     25 C          4.034                   4.194
0.735 V     125 C         3.696                   3.850
==========  ============  ======================  ============================

From one calibration the loop keeps vctrl inside its window from -2.6 to 33.1 C at 0.7 V and from 0.694 to 0.724 V at 25 C (stepping model, 20000 reference cycles a leg). The same surface, read statically, gives the temperature span at each supply:

==========  ====================
Supply      Temperature held
==========  ====================
0.665 V     -40.0 to -17.5 C
0.68 V      -28.5 to 4.0 C
0.7 V       -5.0 to 32.5 C
0.72 V      18.0 to 60.0 C
0.735 V     35.0 to 80.0 C
==========  ====================

Along the box edges the loop leaves the window at once and slips cycles for most of each edge. It comes back inside only between 37.3 and 80.4 C at 0.735 V and below -19.7 C at 0.665 V, and it never holds at 125 C. At -40 C it holds only near 0.665 V. About 36 C of temperature or 30 mV of supply uses the whole window, so the loop cannot hold one band over the specification's range. It relies on the loss of lock and the new band search that follows it, which interrupts the ADC clock. The fix belongs to the ring and varactor (a wider varactor span, or a header that rejects supply and temperature), and none is in place. The ring runs took 734 CPU s, and the model's legs about 3 CPU minutes.
