Latched start at ff_cold with the larger buffer input stage
===========================================================

After the output buffer's input stage grew to 48 + 144 fins, the oscillator bench's start from the latched state at band 0 found no operating point at ff_cold in the clean-clone run of commit 6fb8441 (gmin and source stepping failed, then the transient operating point stopped on a singular matrix inside the bank). In the latched state half of the buffers see a low input, so both the cut device and the pull-up of their last stage are off and the node between them (um) has no DC path at -40 C.

The bench already held each buffer's open trim capacitor (c4) at vdd for the operating point. It now holds um at vdd as well, which is its value whenever the input is high. The latched starts at bands 0 and 63 at ff_cold then ran to their stop time and reached full swing within 0.28 and 0.10 ns (the sign-off decks of that run, rerun by hand with only the added initial conditions).
