Noise run at pring and vbvar with the supply as its input source
================================================================

The first deck for the noise at pring and vbvar named the supply (Vdd) as the input source of both noise analyses. Vdd has no ac value, and ngspice stopped the first analysis with "Too many iterations without convergence" and the second with "ac input not found", although the operating point of the same deck had converged just before (pring 0.348 V with the header at 15.3 mA, tt). The message points at convergence, and the cause is only the missing ac value.

The ring nodes' ac ground (the source that holds the couplers' far plates) now carries ac 1 and is the input source of both analyses. The output noise does not depend on the input source, and both analyses finish (run ring_bias_noise in a development folder at tt, 0.2 s CPU).
