Latched ring start without an operating point at ss_cold
========================================================

At the ss_cold crossing (slow process, -40 C, 0.665 V, passives at 1.2) the oscillator bench's start from the latched state at band 63 found no operating point. Gmin and source stepping failed, and the transient operating point stopped with a time step too small, with the internal drain node of bank device ``Nb4`` named as singular. The latched start at band 0 solved and started at the same crossing, and band 63 solved at ff_hot and ss_hot_rc_low.

At band 63 every bank bit is high, so each of the eight banks hangs 6552 fins of MOS capacitor on its ring node, and the ring is held at the rails by ``.ic`` for the operating point. The kit's MOS capacitors tie their internal drain nodes to the terminals through a 1 mOhm branch (see the toolchain notes), and at -40 C on slow devices the leakage that defines the other nodes is small. The start uses ``.options sparse rshunt=1e12`` for its operating point in ``benches/osc.py``, which is not enough here.

A second run of the ring at this crossing, on commit 058899d (after the output buffer's input stage was enlarged in commit bd9bfb7), solved the same start at band 63 and reached full swing 0.14 ns after the start. The stop is therefore marginal and was not traced to one cause. Nothing in the oscillator bench was changed.
