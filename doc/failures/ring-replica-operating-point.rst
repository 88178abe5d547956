Operating point lost at tt with the varactor bias replica
========================================================

With the vbvar replica in the ring, the oscillator deck (ring, bank, bias block, eight output buffers, ring nodes held by .ic) found no operating point at tt, with band 0, band 32 or band 33 at the start. Gmin stepping and source stepping failed, and the transient operating point stopped with a singular matrix at the bank's internal drain node (xring.xbank0.nb3). The same deck solved at ss_hot and ff_cold, and at tt with vbvar from an ideal source at band 33.

Holding the eight varactor gates (xring.g0 to xring.g7) at vdd/2 + 0.21 V by .ic, beside the ring nodes that the deck already holds, lets source stepping finish at tt. Holding vbvar and the divider node alone, or giving them .nodeset values, did not. The tt decks of the ring's exploration therefore hold the gates for the operating point only. The replica has since been replaced by a plain divider (see the note on the time step lost with coupled varactor gates), and the oscillator, quad and duty benches still hold the gates near vbvar for the operating point only. Whether the divider alone lets Newton find the operating point with the gates free has not been tried.
