Divider bench without an operating point in the cold crossings
==============================================================

At the ss_cold crossing (slow process, -40 C, 0.665 V, passives at 1.2) and at ff_cold_rc_high (fast devices, -40 C, 0.735 V, passives at 1.2) the divider bench (``benches/tb_div.sp`` at N = 16 and 4 GHz) stops before its transient. Gmin stepping, true gmin stepping and source stepping all fail, and the transient operating point ends with a time step too small. The singular nodes that ngspice names are inside the divider's clock buffers (outbuf): ``um`` between the output pull-up and the cut device, and the internal nodes of ``Ncut`` and ``Ng_px``. The same deck solves and runs at ss_hot (ratio 16, offset 0.40 degrees, 150 CPU s) and at the ff_hot and ss_hot_rc_low crossings, and the sign-off corner ff_cold solves with the passives at 0.8.

With the ring nodes low, ``um`` and the nodes behind the open trim switch and the NOR pull-up of each buffer have no DC path, and at -40 C on slow devices their leakage is too small to define them. The bench already holds ``um`` with ``.ic`` for ff_cold (see the note on the divider bench operating point at ff_cold). Holding ``c4``, ``gm`` and ``km`` of every clock buffer as well was tried at ss_cold on a copy of the deck in the crossing's run folder, and the operating point still failed, now with a node of the PFD named too.

The buffer and the divider now give every node a DC path (see the notes on buffer nodes without a DC path and on divider stack nodes open in restart), and the bench has no ``.ic``. That alone did not solve ss_cold. Newton's first pass from zero diverges on the kit's models at -40 C (three inverters in a row already need gmin stepping there), and in the whole deck it left gmin stepping a start from which it failed, while the same deck solved as a plain ``op``. The bench therefore starts the operating point with gmin stepping (``noopiter``). With the original buffer and divider, that option alone still failed at ss_cold.

At both crossings the deck then divides by 16 (N = 16, 4 GHz, release phase 0.3, schematic). The XOR's lock point sits 0.31 degrees from the PFD's at ss_cold and 0.18 degrees at ff_cold_rc_high, and the first div edge comes 16.18 and 16.13 periods after restart falls.
