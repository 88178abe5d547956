Divider bench stopped at release at ff_cold
===========================================

With a maximum step of a fiftieth of the ring period (5 ps at 4 GHz), ``benches/tb_div.py`` stopped at ff_cold with a time step too small at N = 14, 4 GHz and release phase 0.3. The stop came 26 ps after the release, where restart, c0 and the first stage of cell 0 all switch within a few picoseconds. The run stopped at the same point with trtol at 1 and at 7, and with the bridge removed, so neither the XSPICE device nor the tolerance was the cause. With a maximum step of a hundredth of the period (2.5 ps at 4 GHz) the same point runs through and divides by 14. The bench now uses that step at every corner and frequency, and every figure was taken again with it.

A hundredth of the period was still too long at ff_cold. The bench (N = 16, 4 GHz, release phase 0.3) stopped with a time step too small at 1.276 ns, before the release, naming p3, and the model bench's divider run stopped at the same point. The stop lies in the clock buffers rather than in the divider. With the divider, the detectors and the bridge removed, the four buffers and their sources stopped at 1.2135 ns, on the first falling edge of the buffer driven by p1, and ngspice named p1. At the last accepted point that buffer's g had risen from 0.12 to 0.52 V and its output had fallen from 0.78 to 0.47 V within one 2.4 ps step, and from there Newton failed at every step down to 3e-24 s.

The buffer's nodes without a DC path are not the cause. A copy of the buffer with um tied to the output, gm to the supply and the fourth trim capacitor to ground stopped at the same instant, and so did trim code 0, which leaves no capacitor open, and a ring source resistance of 1 kOhm instead of 0.8 kOhm. With reltol at 1e-4 the same deck stopped at its first time point, which suggests that the kit's model fails to converge at -40 C on this edge, but this was not pursued further. A 41 ps source edge instead of 35 ps also ran through the first edge, but the edge stands for the ring's, so it was not changed.

With a maximum step of a two-hundredth of the period (1.25 ps at 4 GHz) the falling edge takes at least two steps, and the deck ran through. Gear integration also did, and a step of an eightieth of the period did not. The bench now uses a two-hundredth at every corner and frequency, and it no longer holds the buffers' um at the supply for its operating point. With the divider of commit 64ccaee, tb_div.sp then gave ratio 16, the XOR lock point 0.184 degrees from the PFD's and a first div edge 16.07 periods after the release at ff_cold, with or without that initial condition (``benches/corner.py``, schematic). The loop deck drives the same buffers with its own step and was not checked at ff_cold.
