Settling run stopped in hold at tt
==================================

The first full settling run at tt (make lock CORNER=tt, preset band 30 at 0.385 V) went through pull-in, lock_ind at 67.0 ns, the handover at 80.6 ns and the lock flag at 208.7 ns, with vctrl between 0.385 and 0.467 V. It then stopped at 380.6 ns with a time step too small ("cause unrecorded", 1414 Newton iterations at the last point), 28 ps after a reference edge of the source, where ref_i crosses mid-supply. In hold, div ran 16 ps ahead of ref_i at that edge and was still closing on it, so the PFD saw its two inputs 16 ps apart. The cause has not been found, so the run gives no figure, and doc/lock_tt.png shows this run up to its stop. A start with div 16 ps ahead of ref_i in acquisition ran 20 ns without a stop.
