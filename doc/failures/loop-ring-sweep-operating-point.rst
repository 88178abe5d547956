Ring sweep operating point away from code 32
============================================

The loop bench's ring sweeps (ring, bank, varactors, eight buffers and the bias block, with band bits and vctrl from ideal sources) found no operating point at most band codes at tt. Gmin stepping and source stepping failed with singular matrices at the internal drain nodes of the bank and varactor devices, for example at code 33 (run ring_band33) and with every bit low. A charge kick into the ring's symmetric point solved at code 32, and a .nodeset near that point did not help elsewhere. Every sweep now solves its operating point at code 32 and moves the band bits to the swept code 10 ps into the transient, before the ring has left its symmetric point. The first move of the band search assumed that a higher code lowers the frequency, but a bit that is high switches its bank capacitance off, so the sweep now takes the direction from the curves it has measured.
