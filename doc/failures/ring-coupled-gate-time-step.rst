Time step lost in oscillator decks with coupled varactor gates
==============================================================

With the varactor gates coupled to the ring nodes, four of about twenty short oscillator decks (ring, bank, bias block, eight output buffers, fixed 2 ps maximum step, trap) stopped with a time step too small well after their operating point. frame_tt and frame_ff_cold stopped at 21.4 ns and 19.6 ns near a change from band 32 to band 48 (node band0 named), and k3_tt_36 stopped at 27.4 ns after a vctrl step back to mid control (node xbias.prebuffer named). The same sequences had run through with vbvar from an ideal source, and the first cut's sweeps ran through every band. Runs that hold one band, or that step only vctrl by 20 mV, have not stopped.

The oscillator bench then stopped the same way at ff_cold in the curve run at 0.22 V (``signoff sim osc`` at commit 2ec8f82, curves_1, 3.767 ns, node band1 named), 0.2 ns after a change from band 10 to band 12. The same deck stopped at the same time with the band edges slowed from 20 to 100 ps, stalled near 3.63 ns with the band nets driven through 200 ohm instead of 50, and stopped at 0.57 ns with gear integration. With the replica diode and its divider replaced by a plain divider that holds vbvar at the same level, the deck ran through. The replica's diode ran at 0.13 uA a fin, in weak inversion, and the stops came with it, so the cause is taken to be that node.

Fix: vbvar comes from a 1.5 kohm over 5 kohm divider (0.77 of vdd, 1.15 kohm Thevenin) with 2 pF, and the replica diode is gone. At tt, ss_hot and ff_cold the replica had put vbvar 0.186, about 0.18 and 0.211 V above vdd/2, and the divider puts it 0.189, 0.180 and 0.199 V above. No solver option was changed.
