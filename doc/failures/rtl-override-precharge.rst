Precharge against a preset control voltage
==========================================

The settling run starts at the end of precharge with vctrl and C1's node at the voltage where the ring's own sweep gives 4.0 GHz. The logic left reset in precharge with pre high for at least three reference cycles, even with the band overridden, and the precharge switches would have pulled both nodes to vmid in about 4 ns. The band register also read 32 through reset and took the override value only at the end of precharge. With band_override set, pll_ctrl now drives band_value onto the band outputs directly and holds pre low, so a preset band and control voltage are kept from reset into acquisition. Without the override nothing changes. The RTL testbench checks both outputs in reset with and without the override.
