Ring still settling in its first window at ff_cold_rc_high
==========================================================

At the ff_cold_rc_high crossing (fast devices, -40 C, 0.735 V, passives at 1.2) the ring's reach sweep stopped on its first segment: band 0 at vctrl 0.2 V still moved 0.241% over one window, against the 0.1% that the oscillator bench allows. The segment follows the operating point after 6 ns, as in the oscillator bench's own sweep (``benches/osc.py``). Over those 6 ns the ring fell from 2.97 to 2.84 GHz, about 0.8% a nanosecond at the end, because the header's gate (pring) recovers slowly from the operating point. The bias block's capacitors and resistors at 1.2 lengthen that recovery beyond the ff_cold corner's.

The crossing's ring run (``benches/crossings.py``) now gives its first segment 16 ns. Run again on commit 058899d, band 0 at 0.2 V then moved 0.058% over its window, and the run went through its reach sweep and all three starts. The oscillator bench keeps 6 ns and would stop the same way at this crossing, so its first settle must grow before it can run there.
