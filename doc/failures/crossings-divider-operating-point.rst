Divider bench without an operating point in the cold crossings
==============================================================

At the ss_cold crossing (slow process, -40 C, 0.665 V, passives at 1.2) and at ff_cold_rc_high (fast devices, -40 C, 0.735 V, passives at 1.2) the divider bench (``benches/tb_div.sp`` at N = 16 and 4 GHz) stops before its transient. Gmin stepping, true gmin stepping and source stepping all fail, and the transient operating point ends with a time step too small. The singular nodes that ngspice names are inside the divider's clock buffers (outbuf): ``um`` between the output pull-up and the cut device, and the internal nodes of ``Ncut`` and ``Ng_px``. The same deck solves and runs at ss_hot (ratio 16, offset 0.40 degrees, 150 CPU s) and at the ff_hot and ss_hot_rc_low crossings, and the sign-off corner ff_cold solves with the passives at 0.8.

With the ring nodes low, ``um`` and the nodes behind the open trim switch and the NOR pull-up of each buffer have no DC path, and at -40 C on slow devices their leakage is too small to define them. The bench already holds ``um`` with ``.ic`` for ff_cold (see the note on the divider bench operating point at ff_cold). Holding ``c4``, ``gm`` and ``km`` of every clock buffer as well was tried at ss_cold on a copy of the deck in the crossing's run folder, and the operating point still failed, now with a node of the PFD named too.

No fix is in place. The divider was not simulated at these two crossings, so its ratio and div_q offset there are unknown. The crossing run records both failures (``make crossings``).
