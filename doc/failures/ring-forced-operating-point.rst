Operating points lost in the oscillator bench
=============================================

With the eight output buffers and the bias block in place, the first sweep deck found no operating point at tt. Gmin stepping and source stepping both failed with the ring nodes free, because the symmetric point of a ring with cross-coupled keepers leaves Newton on a nearly singular matrix. The sweeps now solve their operating point with the ring nodes held by .ic at one instant of the cycle (p0 to p7 on a raised cosine), so the ring runs from the first step and needs no charge kick.

At ff_cold that was not enough. Each output buffer holds its bit-4 trim capacitor (c4) behind a pmos switch that trim_hi keeps open, so the node has no DC path, and at -40 C its leakage is too small for gmin stepping to settle it. The sweep decks therefore also hold every buffer's c4 at vdd by .ic and take .nodeset values from an operating point of the bias block alone. Neither stays in force once the transient starts.

The latched start holds every ring node at a rail instead, and KLU found no operating point for it, with or without a 1 pA shunt on every node. Sparse with the shunt does (start_latched_band0 at tt and ff_cold), so that run alone uses both. The earlier solver fallbacks, damped retries and shunts on the sweep runs are gone, and every run keeps a fixed 2 ps maximum step.
