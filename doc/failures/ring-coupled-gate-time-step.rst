Time step lost in oscillator decks with coupled varactor gates
==============================================================

With the varactor gates coupled to the ring nodes, four of about twenty short oscillator decks (ring, bank, bias block, eight output buffers, fixed 2 ps maximum step, trap) stopped with a time step too small well after their operating point. frame_tt and frame_ff_cold stopped at 21.4 ns and 19.6 ns near a change from band 32 to band 48 (node band0 named), and k3_tt_36 stopped at 27.4 ns after a vctrl step back to mid control (node xbias.prebuffer named). The same sequences had run through with vbvar from an ideal source, and the first cut's sweeps ran through every band. Runs that hold one band, or that step only vctrl by 20 mV, have not stopped.

The cause has not been found. The named nodes are only the first ones that ngspice checks, and the new nodes (the gates, vbvar and the varactor's internal drain nodes on vctrl) are the suspects. No fix is in place, and no solver option has been changed to hide it.
