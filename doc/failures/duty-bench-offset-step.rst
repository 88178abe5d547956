Offset runs stopped in the clock buffer at ff_cold
==================================================

The detector offset runs used a maximum step of 4 ps, which ran through at tt and ss_hot. At ff_cold the first runs stopped about 80 ps after the clock edge with a time step too small at node xclk.n_m0_g, inside the extracted network of the kit buffer that then drove dd_clk (run offset_seed1_2 at ff_cold). The offset runs now take the same 2 ps maximum step as the buffer runs, and the stopped deck then ran through in 229 time points and 0.65 s.
