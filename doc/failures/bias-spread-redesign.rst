Bias redesign for the ring's spread, not taken
==============================================

The ring's header takes its gate from pring, a 64-fin diode at 160 uA whose sink is mirrored off a 40 uA beta multiplier of 16, 16, 16 and 64 fins at 40 nm over 1.55 kohm. Over the quadrature bench's 20 seeds the ring ran before any retuning at -10.42 to +3.47% (sigma 3.48%) at tt, -2.60 to +1.59% (1.07%) at ss_hot and -27.25 to +8.23% (9.43%) at ff_cold (``benches/quad.py --corner CORNER --no-sweep``, schematic). An operating point of the bias block and the header with the bench's threshold draws put most of it in the core: one sigma moved pring by 13.6 mV in nn1 and about 10 mV in np1 and np2, against 3.1 mV in the sink and 2.4 mV in the diode, because the core's current moves by about twice a core threshold difference over I*R (62 mV). pring also settled 271 ns after a supply ramp at ss_hot, after the 200 ns precharge, because pbias carried the pumps' gates inside the core's loop.

A redesign was built on a copy of the block: the core at 400 fins and 1.28 um (nn2 1600 fins at 320 nm over 2.6 kohm, 104 mV), pbias from its own 8-fin diode fed by a half copy of nn1, and the sink and diode at 224 fins and 160 nm. It gave a spread of -0.68 to +1.25% (sigma 0.53%), -0.31 to +0.56% (0.25%) and -2.48 to +3.31% (1.55%) at tt, ss_hot and ff_cold, pring within 0.2 mV in 84, 129 and 48 ns after the ramp, and 0.204 to 0.221 mW with pre low. The sink's larger gate leakage through the 6.4 Mohm filter moved pring by 0.36 mV when pre fell at ss_hot, against 66 uV before.

It was not taken, because ``benches/tb_filter.sp`` then found no operating point at ff_cold and at the ss_cold crossing. Gmin and source stepping failed and the transient operating point stopped on the core's diode node with NaN on every bias node. The solution exists (a study-only nodeset and a supply sweep from 0.1 V both reach it, and ``tb_bias.sp`` reaches it after its ramp), no node lacks a DC path and the start-up device is off there, so the search rather than the circuit fails. Whether gmin stepping succeeds changed with parts that do not move the solution (the pumps, the header, the open vmid switches, the place of a capacitor in the netlist). 2 pF from the core's diode node to vdd with the diode back at 64 fins made the filter bench pass at all four corners, but the leakage bench then lost its operating point at ff_cold, and the quadrature bench at ff_cold stopped at seed 8 on its first time point. A 448-fin 320 nm diode had earlier stopped the oscillator deck at ff_cold.

The block stays as it was. Every later bias change must be followed by the filter and leakage benches at ff_cold and ss_cold, and the decks' operating point search needs a start that does not depend on gmin stepping luck (a supply ramp, or restart and pre high from a defined state) before a larger core can be taken. The spread stands in the open list as bias_pring_mismatch and the settling as power_up_settling.
