Band search against uneven band steps
=====================================

The logic bench (``benches/logic.py`` on the stepping model, commit a677263) missed 3 of its 106 cases on the measured tuning curves. Each was a target 0.1 band step below the boundary nearest N x fref, and each found the band above the nearer one.

=========  =====  ======================  =========================  =========
Corner     N      Boundary                Step at vmid               Half step
=========  =====  ======================  =========================  =========
tt         14     bands 22 and 23         0.96%                      -0.64%
ff_cold    14     bands 10 and 11         0.78%                      -0.59%
ff_cold    15     bands 16 and 17         0.97%                      -0.59%
=========  =====  ======================  =========================  =========

The half-step capacitor slows every band by a fixed fraction of its frequency, close to half the mean band step. Over the bands that N = 14 to 18 use, the bank's steps at vmid run from 0.96 to 1.46% at tt, 1.24 to 1.65% at ss_hot and 0.78 to 1.41% at ff_cold. Where a step is small, a gate's threshold lies below the midpoint of the two bands, by up to 0.26 of that step at ff_cold (bands 10 and 11), and a target between the threshold and the midpoint ends one band high. The final gate of that search ran with the half step on the code above the binary result, so it carried the same offset and could only move the result up.

A final gate on the two candidate bands alone does not cure this, because the binary result is then itself one band high and the final gate compares the wrong pair. Such a search, with the half step kept in the six binary gates and the final gate split over the result and the code above, was run on a copy against the logic bench's 30 search cases on the measured curves at six further release seeds (201 to 206, stepping model). It found the nearer band in all 106 cases of the bench, but missed 5 of these 180, each a target 0.1 step below the boundary at N = 14 that ended one band high (tt at seeds 201 and 205, ss_hot at 205, ff_cold at 203 and 206).

The next design ran every gate as a split gate, its first half on the code below the trial code and its second half on the trial code, with search_half held low. It passed the bench's 112 cases and the 180 at seeds 201 to 206, but it was not kept. It left the half-step capacitor unused, while the architecture (section Normal operation) switches that capacitor in during the binary gates so that each gate compares the target with a band's centre, and it changed the band inside every gate.

The search now follows the architecture in its six binary gates, with search_half high, and ends in a final stage of split gates with search_half low. The first final gate compares the binary result b with b + 1 on their true midpoint and moves to b + 1 on a slow ring. On a fast ring a second final gate compares b - 1 with b and moves to b - 1 on a fast ring. The final stage therefore reaches one band either side of the binary result, which on the committed curves is within one band of the nearer band at every N. The search takes 273 or 408 cycles. The 180 cases at seeds 201 to 206 are now part of the logic bench, with 30 cases of an outage in lock at the same targets, because the walk after a return also ends in the final stage. In the bench's run at commit 97d0c76 all 322 cases passed, with reset to lock from 1.50 to 2.30 us on the measured curves.

The split gates change the band while the divider counts. The stepping model switches the band at once, and no transistor run has checked a change inside a gate. The band bits settle within 2 ns of their buffers' inputs in the band-buffer bench, and bits that settle apart on a change such as 31 to 32 could move a final gate's threshold by up to 0.125 of a step.
