Bias power over 0.2 mW at the hot crossings with low passives
=============================================================

The header's reference branch now carries 160 uA at tt (64 fins at the beta multiplier's density), against 10 uA before, so the bias block draws 137.5 uW at tt with pre low. The beta multiplier's current goes as one over its degeneration resistor squared, so with the passives at 0.8 every branch carries about 1.6 times its tt current. With pre low the bias bench (``benches/tb_bias.sp``, power_fast, schematic) gave:

=================  ==========
Corner             Power
=================  ==========
tt                 137.5 uW
ss_hot             136.8 uW
ff_cold            150.3 uW
ss_cold            84.1 uW
ff_hot             210.0 uW
ss_hot_rc_low      207.6 uW
ff_cold_rc_high    90.3 uW
=================  ==========

The crossing run holds this figure to 0.2 mW, so ff_hot and ss_hot_rc_low miss it by about 5%, while the plan's own bound for the block is 0.5 mW. While pre is high the switched vmid divider adds about 0.4 mW (534 uW in all at tt, 699 uW at ff_cold).

No fix is in place. The branch could run at a lower density with more fins, at the cost of a different pring, or the crossing check could take the plan's bound.

These figures predate the 40 uA core, which adds about 42 uW at tt (0.18 mW with pre low, ``benches/tb_bias.sp`` at tt); the crossings have not been run on it.
