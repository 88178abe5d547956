Band nets slewed by the hold buffers
====================================

In the first frame run of the oscillator bench at tt, the band nets were driven by ctrlbuf's HB1xp67 cells, as in the PLL. After band 0 changed to band 32 the period fell from 349 ps to 301 ps over 5 ns and was still falling. The band5 net carries the channel side of eight 3328-fin MOS capacitors, about 2.3 pF while their channels are on, and the hold buffer slewed it at about 32 mV/ns. A full swing of band5 therefore takes over 20 ns, and every code change of the sweep would have needed some 150 ns of waiting in all. The same run stopped with a time step too small inside the band0 buffer (node n_m0_g) when five band inputs switched together on 10 ps edges.

The bench now drives each band net through 200 ohm with 20 ps edges. band5 then reaches 0.64 V within 0.5 ns and settles within 1 ns, and the bench waits 0.2 ns to 3 ns after a change, depending on the highest bit that changed. It also checks that every band net's mean over each window lies within 10 mV of its rail. ctrlbuf has not been changed. In the PLL the band search must wait for band4 and band5 to settle before it opens a gate, or those two nets need a stronger kit buffer.
