Divider bench stopped at release at ff_cold
===========================================

With a maximum step of a fiftieth of the ring period (5 ps at 4 GHz), ``benches/tb_div.py`` stopped at ff_cold with a time step too small at N = 14, 4 GHz and release phase 0.3. The stop came 26 ps after the release, where restart, c0 and the first stage of cell 0 all switch within a few picoseconds. The run stopped at the same point with trtol at 1 and at 7, and with the bridge removed, so neither the XSPICE device nor the tolerance was the cause. With a maximum step of a hundredth of the period (2.5 ps at 4 GHz) the same point runs through and divides by 14. The bench now uses that step at every corner and frequency, and every figure was taken again with it.

At ff_cold that step was still too long. The model bench's divider run (N = 16, 4 GHz, release phase 0.3) stopped with a time step too small at 1.276 ns, before the release, on the falling edge of the clock buffer driven by p3, and the ff_cold_rc_high crossing stopped at 4.17 ns on another buffer's edge. One buffer with its source alone stopped at the same instant, and leaving out any one of many devices or wire capacitors, some of them far from that edge, let it run through, so the stop is numerical rather than a fault of one device. Gear integration passed the first point and stopped at the crossing at 3.11 ns. With a maximum step of a two-hundredth of the period (1.25 ps at 4 GHz) both runs reach their stop time, in about 280 s of analysis time each.
