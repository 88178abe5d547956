Lock indicator levels
=====================

The first lock indicator asserted below about 12.7% pulse fill, so with the PFD's reset pulses it flagged lock at phase errors up to about 37 degrees. Its Schmitt trigger also held a node between two pmos devices that were both off while the average sat at vdd, which is the idle state at the op. That node was set by leakage alone, and with the PFD held idle the op of tb_pfd failed gmin stepping at ff_cold.

The ratioed average is kept, and the Schmitt trigger is replaced by two inverters with a resistor (rfb) from the output back to the average. The hysteresis then comes from resistor ratios, which track over the corners, and every node has a driven path at the op. With a pull-down of 64 kohm and rfb of 2 Mohm, the inverter threshold came out near 0.47 vdd instead of 0.5 vdd, and tb_lockind at tt asserted between 22.5 and 24.5 degrees (7.2 to 7.8% fill) and released between 40.5 and 45.5 degrees. The pull-down is now 55 kohm and rfb 1.78 Mohm. tb_lockind at tt then asserts between 16.5 and 18.5 degrees (5.5 to 6.1% fill) and releases between 35.5 and 38.0 degrees (10.8 to 11.5% fill).
