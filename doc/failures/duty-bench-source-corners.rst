Ring edges as a PWL source set the buffer runs' step
====================================================

The first duty bench drove each buffer with the ring's recorded period as a PWL source, sampled every 2 ps. ngspice places a time point on every corner of a PWL source and cuts the step after each one, so a buffer run of 4.5 periods took 2498 time points (0.45 ps apart) and about 3.4 s of CPU at tt. The 400 runs of a trim search would have cost some 1400 s at one corner. Thinning the corners to 0.5 mV and then 2 mV of error helped only by half.

Each phase node is now a B source built from the harmonics of its recorded period, which has no corners. The bench takes the fewest harmonics, from 24 up to 64 in steps of 8, that rebuild the recorded wave within 3 mV. At ff_cold the ring's edges are sharper and 24 harmonics left 5.2 mV (run ring_n14_band5 of make duty-range), so about 40 are used there. A run at one trim code then takes 571 time points and about 0.5 s, and the mean of ph moves by less than 0.4 mV against the PWL source (try runs dec_16 at tt, schematic).
