vmid pulled off vdd/2 by the open divider switches
==================================================

vmid comes from a 600 ohm divider switched in by pre, with a weak divider that holds it while pre is low. In the first cut the switches were lvt (400 pmos and 300 nmos fins) and the weak divider was 2 x 300 kohm. The bias block's operating point with pre low (scratch deck, bias block and an 8000-fin header) put vmid 176 mV above vdd/2 at ss_hot, because the open pmos switch leaks about 2.5 times as much as the open nmos switch at 125 C and the weak divider's 150 kohm turns the difference into volts.

The switches are now rvt (460 and 340 fins, 12 to 15% more on-resistance and a sixth to an eighth of the leakage) and the weak divider is 2 x 60 kohm (5.8 uA). With pre low vmid now sits 10.4 mV above vdd/2 at ss_hot and 9.7 mV at the ff_hot crossing, and within 0.1 mV at tt, ff_cold and ss_cold (``benches/tb_filter_leak.sp``, vmid_open_error, schematic). While pre is low vmid only meets the filter's open switches, and while pre is high the strong divider holds it within 0.7 mV of vdd/2.
