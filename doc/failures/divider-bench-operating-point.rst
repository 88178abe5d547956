Divider bench operating point at ff_cold
========================================

At ff_cold and N = 16 the operating point of ``benches/tb_div.py`` failed after gmin and source stepping, with a singular matrix reported first at the clock buffers. With the ring nodes low, node um of each buffer lies between two pmos devices that are both off, so it has no DC path, and at -40 C its leakage is too small to define it. The bench now holds um of the four buffers at the supply with ``.ic`` while the operating point is solved, and releases it at the start of the transient. The same point then solved and ran through its release.
