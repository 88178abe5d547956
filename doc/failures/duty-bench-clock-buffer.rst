Offset runs without an operating point at ff_cold
=================================================

The detector offset runs first clocked the four detectors through the kit's HB1xp67 buffer, as ctrlbuf does in the top level. At ff_cold some of them found no operating point: gmin and source stepping failed with a singular matrix at xclk.n_m0_g, a node of the buffer's extracted input network (runs offset_seed3_2 and offset_seed6_3 at ff_cold), and a guess for the reset nodes with .nodeset moved the failure to another seed. dd_clk now comes from a 220 ps ramp through 1 kOhm, which gives a 178 ps edge (10 to 90%) into the four detectors at tt against 184 ps from the kit buffer, and the ff_cold runs solve.
