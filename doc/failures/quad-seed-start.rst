Seed 166 stops at its first time point
======================================

The 200-seed run of the quadrature testbench at tt (make quad-seeds, schematic, window sized for a ring at 0.75 of the target) stopped at seed 166. Its operating point was found by gmin stepping with the ring held at one instant of its cycle, but the first transient step failed with a time step too small at the internal node of npp2 in the ring. Seeds 1 to 165 ran, so the run gave no groups after the eighth.

No change has been made. Every seed starts the ring from the same raised-cosine instant, and this draw leaves that state too far from a consistent one for the first step. A start from a settled snapshot of the nominal ring, or an instant picked per seed, would be the next thing to try. Solver fallbacks and retries are not used, so the seed stays a failure of the run.
