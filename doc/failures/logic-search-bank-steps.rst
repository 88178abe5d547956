Band search against uneven band steps
=====================================

The logic bench (``benches/logic.py`` on the stepping model, working tree of h-logic) missed 3 of its 106 cases on the measured tuning curves. Each was a target 0.1 band step below the boundary nearest N x fref, and each found the band above the nearer one.

=========  =====  ======================  =========================  =========
Corner     N      Boundary                Step at vmid               Half step
=========  =====  ======================  =========================  =========
tt         14     bands 22 and 23         0.96%                      -0.64%
ff_cold    14     bands 10 and 11         0.78%                      -0.59%
ff_cold    15     bands 16 and 17         0.97%                      -0.59%
=========  =====  ======================  =========================  =========

The half-step capacitor slows every band by a fixed fraction of its frequency, close to half the mean band step. Over the bands that N = 14 to 18 use, the bank's steps at vmid run from 0.96 to 1.46% at tt, 1.24 to 1.65% at ss_hot and 0.78 to 1.41% at ff_cold. Where a step is small, a gate's threshold lies below the midpoint of the two bands, by up to 0.26 of that step at ff_cold (bands 10 and 11), and a target between the threshold and the midpoint ends one band high. A final gate on the two candidate bands alone does not cure this, because the binary result is then itself one band high and the final gate compares the wrong pair. Such a search, with the half step kept in the six binary gates and the final gate split over the result and the code above, was run on a copy against the logic bench's 30 search cases on the measured curves at six further release seeds (201 to 206, stepping model). It found the nearer band in all 106 cases of the bench, but missed 5 of these 180, each a target 0.1 step below the boundary at N = 14 that ended one band high (tt at seeds 201 and 205, ss_hot at 205, ff_cold at 203 and 206).

Every gate now runs its first half on the code below the trial code and its second half on the trial code, without the half step, and the divider counts across the change of band. The count reaches the gate's length when the mean of the two bands' frequencies is above the target, so each gate compares the target with the true midpoint whatever the step. The final gate repeats the last decision for 128 cycles as before, and the search still takes 273 cycles. Afterwards the logic bench passed all 112 of its cases, the 106 before and six new band-shift cases, and the same 180 cases at seeds 201 to 206 all found the nearer band (working tree of h-logic).

The change of band now falls inside a counting gate, so the bank's settling adds to the threshold error. The stepping model switches the band at once, and this has not been run on transistors.
