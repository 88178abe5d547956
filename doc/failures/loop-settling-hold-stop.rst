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

Reproduction in a detector deck
-------------------------------

The stop was reproduced without the loop, in copies of tb_pfd at tt with the strong pump disabled (en low, as in hold), the lock indicator and the bias block in place, and a 5 ps maximum step. The div edge led ref_i by a different amount in each cycle, up to 17 ps. Deck A kept the rounded sources of tb_pfd. Deck B took the sources of the settling run, with ref through 50 ohm and the 100 fF pad into the receiver and div from the tanh edge of the behavioural divider.

============================================  ==========  ===================
Deck                                          Stop        div ahead of ref_i
============================================  ==========  ===================
A                                             65.08 ns    1.9 ps
B                                             20.67 ns    5.8 ps
B, bias block replaced by ideal sources       40.66 ns    0.9 ps
B, without the pump                           44.67 ns    2.8 ps
B, lock indicator replaced by a resistor      48.66 ns    6.8 ps
B, without the pump and the lock indicator    none        
B, gear integration                           20.66 ns    5.8 ps
B, source and drain resistance at 0.5 ohm     40.66 ns    0.9 ps
B, 4 ps maximum step                          none        
B, 3 ps maximum step                          none        
A, 4 ps maximum step                          36.98 ns    17 ps
A, 2 ps maximum step                          none        
B at ss_hot                                   none        
============================================  ==========  ===================

A run without a stop covers the whole 121 ns and every offset of its deck. Every stop came 30 to 42 ps after ref_i crossed mid-supply, while both state latches had just been set and the reset was starting, so most of the PFD switches inside one 5 ps step.

Cause
-----

The stop is numerical. With ngspice's debug output the Newton solution at the failed point is NaN at every node, so the trouble node ngspice names (pbias, or ref_in once the bias block was ideal) is only the first node it checks, which fits the settling run's stop with KLU and no cause recorded. No node was far outside the rails at the last good point. The highest node of the run was the lock indicator's series node between its two pmos devices, kicked to 0.84 V while up and dn were both high. The stop moved with changes that cannot matter to the circuit. A 1 Tohm shunt on every node, or only on the four stack nodes of the pump's switch drivers, let deck B run through, and these are far below any leakage at tt.

The float of those four stack nodes while en is low was the one circuit suspect, because it exists only in hold. A tie device on each of them (as the PFD has on its own stack nodes) did not help. Deck A still stopped at 65.08 ns and deck B at 20.66 ns, so the pump was left as it was.

Two numerical suspects were ruled out. Gear integration stopped at the same reset, and so did a copy of the model card whose source and drain resistance was raised from the model's 1 mohm floor to 0.5 ohm (the kit sets no sheet resistance, so every FinFET has internal drain and source nodes tied to its terminals through that floor). Deck A at a 4 ps step stopped at the start of a div source ramp rather than in a reset, which is the stall described in PFD testbench stopping near source edges.

No change to the PFD was found that removes the stop, so the circuits are unchanged. Deck B runs through at a 4 ps maximum step and deck A at 2 ps, so the settling run at tt would need a smaller maximum step than its present 5 ps, at a cost in CPU that the loop bench's budget does not cover (see Loop bench over its CPU budget).

A third tt run, of the settling deck written by the clean-clone run of .ci/run with only its maximum step cut from 5 to 4 ps (run by hand, 3494 CPU s), ran through hold to the stop time. It handed over at 72.6 ns, raised the lock flag at 200.7 ns, took the 19.5 degree step in hold at 600 ns and kept vctrl between 0.374 and 0.466 V. Over its last ten reference cycles the drift was 2.02 ps with the lock flag high, so 500 ns after the hold step the loop had not settled within 1 ps. ngspice then reported a time step too small at exactly the stop time, the same stop at a breakpoint that the whole transistor run showed. The bench still uses 5 ps.

Solver settings at longer steps
-------------------------------

The tt settling deck of the clean-clone run was run again by hand with a longer maximum step and one
setting changed at a time, each to 50 or 100 ns (run by hand outside the repository; the decks are not committed). Every one of them except the
charge tolerance stopped at the first PFD reset, 0.84 ns after the start, with a time step too small:

==========================================================  ==============================  ========
Change, at a 10 ps maximum step                              Stop                            CPU
==========================================================  ==============================  ========
none (the first review's finding)                            first PFD reset                 
rshunt = 1e12 on every node                                  0.84 ns
Sparse in place of KLU                                       0.80 ns
gmin = 1e-10                                                 0.84 ns
gear, order 2                                                0.86 ns
trap with xmu = 0.4                                          0.84 ns
trtol cut to 1 (xtrtol = 1)                                  0.86 ns
chgtol = 1e-17                                               0.84 ns
chgtol = 1e-18                                               none to 100 ns                  334 s
chgtol = 1e-18 at a 20 ps maximum step                       0.84 ns
chgtol = 1e-18 at a 40 ps maximum step                       0.24 ns
without the four idle duty detectors                         no operating point
==========================================================  ==============================  ========

With the default charge tolerance of 1e-14 C the truncation error of nodes of a few femtofarads is never
seen, so the step stays at its maximum through every edge. A tolerance of 1e-18 C lets the truncation
error shorten the steps at the edges (about 320 points a reference period under 4 ps), and the 10 ps run
then needed 201 points a simulated nanosecond over its 100 ns, no fewer than the 203 over 545 ns of the 5 ps
run without it in the clean-clone run, so it saves no CPU. The settling run uses a 4 ps maximum step with the default tolerance instead.
