Settling run stopped in hold at tt
==================================

The settling run at tt (make lock CORNER=tt, preset band 30 at 0.385 V) stops with a time step too small ("cause unrecorded") while the loop is in hold and still closing a phase error of a few picoseconds. Both stops fell within 60 ps after a reference edge of the source, where ref_i rises into the PFD, the XOR and the logic's clock bridge.

======  ==========================================  ====================  ======
Run     Events                                      Stop                  CPU
======  ==========================================  ====================  ======
first   lock_ind 67.0 ns, handover 80.6 ns,         380.6 ns, div 16 ps   1027 s
        lock flag 208.7 ns                          ahead of ref_i
second  lock_ind high from the start, handover      572.7 ns, div 7.5 ps  1377 s
        20.6 ns, lock flag 148.7 ns                 ahead of ref_i
======  ==========================================  ====================  ======

The first stop came 14 ps after a div edge that also reached the logic. The second run held the logic's div input low (pll_ctrl does not use it) and stopped anyway, so that change was taken back. The lock indicator had been changed between the two runs, which moved the handover. vctrl stayed between 0.373 and 0.467 V in both runs. At ss_hot the same deck ran its full 1100 ns. The cause has not been found, so the bench fails at tt and prints no figure, and doc/lock_tt.png shows the second run up to its stop.
