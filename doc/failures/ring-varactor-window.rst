Varactor gain below the control window
======================================

In the oscillator bench's sign-off run of commit 27064f0, Kvco of the band nearest 4 GHz fell from 805 MHz/V at vctrl = 0.2 V to 47 MHz/V at vdd - 0.2 V at tt and to 2 MHz/V at ff_cold. Each varactor had its gate on a ring node and its channel on vctrl. The nmos_slvt capacitor's C-V transition is centred near 0.2 V of gate-to-channel voltage (0.18 V at ss_hot, 0.22 V at ff_cold), and with the node swinging 0 to 0.63 V the capacitance stopped moving once vctrl passed about 0.45 V.

Each varactor gate is now coupled to its node through 240 fF and biased through 2 kOhm from vbvar, with the channel still on vctrl. vbvar is one slvt threshold above vdd/2, from a diode-connected nmos_slvt of the varactor's own length on a vdd/2 divider, fed from the header's pbias. With vbvar from an ideal source at vdd/2 + 0.20 V (tt), + 0.18 V (ss_hot) and + 0.22 V (ff_cold), 240-fin varactors gave 514 and 497 MHz/V at the two window ends at tt (band 33, 3.79 to 3.95 GHz), 591 and 578 MHz/V at ss_hot (band 51) and 390 and 453 MHz/V at ff_cold (band 20), from the exploration decks y_tt, y_ss_hot and y_ff_cold (schematic, 20 mV steps). At tt a bias 0.05 V low left 755 and 586 MHz/V (340 fins), so the replica need only track the transition to a few tens of millivolts.

The replica's first divider (2 x 2 kOhm) put vbvar about 12 mV above those balance points at every corner, and the low window end lost gain: 243 against 551 MHz/V at ss_hot in band 44 (exploration deck main_ss_hot) and 223 against 451 MHz/V at ff_cold in band 12 (k3_ff_cold_12). A 1.2 kOhm divider lowers the diode current's lift by about 12 mV and brings every band used to a ratio of 1.06 to 1.41 at the three corners. Readings at the low end also came out 10 to 35% low when they were taken within 6 ns of the start, because the ring was still settling by about 0.01% a nanosecond. They are taken after 15 ns.
