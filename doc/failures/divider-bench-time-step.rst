Divider bench stopped at release at ff_cold
===========================================

With a maximum step of a fiftieth of the ring period (5 ps at 4 GHz), ``benches/tb_div.py`` stopped at ff_cold with a time step too small at N = 14, 4 GHz and release phase 0.3. The stop came 26 ps after the release, where restart, c0 and the first stage of cell 0 all switch within a few picoseconds. The run stopped at the same point with trtol at 1 and at 7, and with the bridge removed, so neither the XSPICE device nor the tolerance was the cause. With a maximum step of a hundredth of the period (2.5 ps at 4 GHz) the same point runs through and divides by 14. The bench now uses that step at every corner and frequency, and every figure was taken again with it.
