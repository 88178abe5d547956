Settling run stopped at the first PFD reset
===========================================

With a 10 ps maximum step the settling deck stopped with a time step too small 20 ps after the first div edge, while the PFD reset itself, with singular-matrix warnings inside the PFD. The same deck with div from a PWL source and the logic replaced by sources stopped in the same place, so the behavioural divider and the cosimulation were not the cause. With a 5 ps maximum step (and with 2 ps) the deck runs on, so the settling run uses a fixed 5 ps maximum step. At tt this costs about 2.4 CPU seconds a simulated nanosecond (40 ns in 97 s, 8153 time points, 2.4 Newton iterations a point). The time step between reference edges is set by this limit, not by the waveforms.
