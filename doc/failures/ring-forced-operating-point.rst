Operating points lost in the oscillator bench
=============================================

With the eight output buffers and the bias block in place, the first sweep deck found no operating point at tt. Gmin stepping and source stepping both failed with the ring nodes free, because the symmetric point of a ring with cross-coupled keepers leaves Newton on a nearly singular matrix. The sweeps now solve their operating point with the ring nodes held by .ic at one instant of the cycle (p0 to p7 on a raised cosine), so the ring runs from the first step and needs no charge kick. The latched start holds every node at a rail instead, and KLU found no operating point for it, with or without a 1 pA shunt on every node. Sparse with the shunt does (start_latched_band0 at tt), so that run alone uses both. The earlier solver fallbacks, damped retries and shunts on the sweep runs are gone, and every run keeps a fixed 2 ps maximum step.
