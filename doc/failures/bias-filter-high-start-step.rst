Filter bench stopped on the precharge from vdd
==============================================

With the vmid source changed to a switched divider, the filter bench (``benches/tb_filter.sp``) stopped at tt 5.23 ns into the precharge from vdd, as pre rises, with a time step too small named at pbias. The precharge from 0 V ran through. With the bench's maximum step cut from 0.5 ns to 20 ps the run at tt went through, but at ff_cold it stopped again at 5.044 ns. The last points showed vmid jumping from 0.37 to 0.50 V in one 22 ps step while the filter's switches turned on, because vmid then had only its wire load between the divider and 37 pF. The node that ngspice names is only the first one it checks.

vmid now carries 2 pF to vss in the bias block, and the bench keeps the 20 ps maximum step. A scratch copy of the bench at ff_cold then ran through the edge with 20 ps steps, and still stopped at 5.17 ns with 0.5 ns steps.
