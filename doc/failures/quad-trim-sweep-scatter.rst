Trim sweep lost in the ring deck's cycle scatter
================================================

The first trim sweep of the quadrature testbench stepped the ph0 buffer's code from 0 to 31 inside the seed-1 ring run, 2.2 periods a code, and took the falling edge of ph0 against ph3 in one cycle of each code. At tt it reported a largest move of 0.218 ps for one code (codes 24 to 25), over the 0.1 ps limit, although the buffer on ideal edges moves its falling edge by 0.003 ps a code. The positions showed no trend with the code. The ring deck at its 2 ps maximum step scatters each falling edge at the switch gates by about 0.05 ps rms from cycle to cycle, because the edge there falls in about 3 ps, and a difference of two single cycles can reach 0.2 ps. Neither reltol = 1e-4 (0.26 ps, at twice the CPU) nor trtol = 1 (0.20 ps) reduced it.

The sweep now runs in a deck of its own with 32 copies of the ph0 buffer, each at one code and each with the same threshold draw, all driven by one period of p0 taken from the seed-1 ring run and repeated four times. The copies share the time grid, so the scatter is common to all of them. The same sweep then gives 0.003 ps at tt (benches/quad.py at band 32, 0.336 V, schematic) for 66 s of CPU. The spacings themselves are still taken from the ring deck, as the mean over four cycles. At ff_cold the same scatter follows the period's phase on the time grid and alternates from cycle to cycle, by up to 1 ps peak to peak on one spacing (seed 13, 235 ps period), so each seed's spacings are averaged over an even number of whole cycles.
