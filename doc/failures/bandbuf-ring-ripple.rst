Band nets never settled to 1% of vdd
====================================

The first version of the band buffer bench (benches/tb_bandbuf.sp) counted a band net as settled once it stayed within 1% of vdd of its new rail. At ss_hot, with BUFx2 to BUFx24 on the band nets, every rising net passed in 0.34 to 1.22 ns, but every falling net was reported at about 4.96 ns, the end of its window. The waveforms of that run showed each low net swinging from -8.5 to +6.5 mV at about 18 GHz for as long as the ring ran, on band0 as much as on band5. At ff_cold the swing was -11.9 to +5.9 mV against a 7.35 mV band, and a high net carried only 1 to 4 mV.

The ripple comes from the ring. A low band net holds its bank channels on, so each ring node couples into it through the full gate capacitance, and the edges of the eight nodes add up at eight times the ring frequency. Because each buffer was sized to its load, the ripple is about the same on every net.

The bench now uses a band of 2% of vdd (14 mV at tt) and prints the peak error over the last 0.5 ns of each window as ripple_rise and ripple_fall. A net whose ripple leaves the band fails the run. The measure is pessimistic for the falling nets, since the ripple takes up to 12 of the 14.7 mV at ff_cold, so a falling net is counted as settled only once its mean lies within about 3 mV of the rail. This is why band5 reads 1.67 to 1.73 ns at all three corners although its buffer is fastest at ff_cold.
