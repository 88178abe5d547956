Bias start-up bench stopped on the fast supply ramp
===================================================

The bias bench (``benches/tb_bias.sp``) ramps the supply in 1 ns and again in 1 us. At tt the fast ramp stopped with a time step too small at pring 0.26 ns into the run, while the slow ramp ran through. The bench's maximum step was 0.2 ns, a fifth of the ramp, so the solver met the 8000-fin ring header's gate on pring (0.58 pF) and the mirror diode turning on within one step.

The fast ramp now runs with a 20 ps maximum step, and the slow ramp keeps 0.2 ns. At tt the bias then settles within 1% 169 ns after the start of the fast ramp, and the two ramps end at the same nbias within 0.1 uV (``benches/corner.py benches/tb_bias.sp tt``, schematic).

With pre driven through its kit buffer from the start of the ramp, a 0.1 ns maximum step on the fast ramp stopped at tt 0.51 ns in, with a time step too small at pre, so the fast ramp keeps 20 ps and now runs to 800 ns rather than 2 us to bound its CPU time (200 s for both ramps at tt).
