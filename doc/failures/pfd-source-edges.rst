PFD testbench stopping near source edges
========================================

With a 5 ps maximum step, tb_pfd stopped with a time step too small at ff_cold (13 ns, node nbias) and, with a 2 ps step, at ss_hot (19 ns, the vctrl source) and tt (25 ns, pbias). Every stop came within 50 ps of a corner of the ref or div source, and the point moved with unrelated changes to the deck. This is the stall of the BSIM-CMG models after a sharp source corner that the detector benches met before. Each source now reaches the circuit through a 1 kohm and 5 fF rc (5 ps), which rounds the corners of the 20 ps ramps, and the deck keeps a fixed 2 ps maximum step. tb_pfd then runs to 121 ns at all three corners with no retry.
