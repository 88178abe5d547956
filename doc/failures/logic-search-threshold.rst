Band search threshold below the target
======================================

The logic bench (``benches/logic.py`` on the stepping model, commit 945e3b4) missed 40 of its 106 cases, all in the band search, and each missed case found the band below the nearer one. On the synthetic curves with the half step, 13 of the 20 targets 0.1 band step above a boundary were missed and none of the 20 below.

The divider starts counting on the first ring edge after its release, so a 16-cycle gate calls a ring fast above N x fref x (1 - p / (16 N)), where p is the ring's phase at the release. The threshold lies up to 0.45% below the target at N = 14, and a ring 0.08 to 0.21% slow was called fast whenever p was above 0.17 to 0.62. The cycle record of each missed synthetic case shows the wrong decision on the gate of the code just above the boundary. A gate run on the stepping model alone at 20 release phases put the change of decision at the predicted phase for every synthetic curve at N = 14, 16 and 18.

The search now ends with a final gate of 128 cycles on the code above the binary result, which moves the result up by one when the ring there is slow. The threshold error at N = 14 is at most 0.056%, and the search takes 273 cycles instead of 138.

=================================  =====  =============  ============
Cases                              Count  Missed before  Missed after
=================================  =====  =============  ============
synthetic curves, 0.1 step above   20     13             0
synthetic curves, 0.1 step below   20     0              0
measured curves, 0.1 step above    15     15             15
measured curves, 0.1 step below    15     0              0
release phase at a band's centre   12     12             12
every other case                   24     0              0
=================================  =====  =============  ============

The cases on the measured curves still miss, because the bank has no half-step capacitor (half_step = 0 in the case files). There each gate compares the target with a band's centre, so a target just above a boundary or at a band's centre cannot find the nearer band until the capacitor is added.
