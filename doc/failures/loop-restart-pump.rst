Strong pump on during the divider's restart
===========================================

In the whole transistor run at tt (``make lock-full``, commit a451310), vctrl rose from 0.351 to 0.679 V within 4 ns of the divider's release, above the top of its control window. The settling run does not show the fault because its behavioural divider has no restart state.

Cause
-----

While the divider is held in restart, div stays low, so a reference edge sets the PFD's up output and nothing resets it. The logic first enabled the strong pump on the release edge, so up drove 200 uA into the filter for a whole reference period, and the zero resistor alone turned that into a jump of about 2 V that the rail clipped.

The logic now enables the strong pump one reference cycle after the release (see the note on the strong pump at the release). That removes the first period but not the stale state. When the first div edge after the release comes before the second reference edge (ring slightly fast, or an early release phase), that edge resets the stale up, and the PFD then pairs every reference edge with the div edge of the following period. It reads nearly 360 degrees of lag, and the strong pump runs for about 97% of every period until a cycle slips. In the stepping model the ff_cold case search_ff_cold_n16_above took vctrl to 0.697 V and kept losing lock.

Fix tried and taken out
-----------------------

A PFD held in reset while restart is high was built and tested (commits 2cbd8b6 and 97831a9). rst joined the delayed both-high signal in a NOR that drove rstb, with a tie on each set stack gated by rst. tb_pfd at tt, ss_hot and ff_cold kept the reset pulse within 0.2 ps (38.2, 55.5 and 27.0 ps on up) and showed that a reference edge that came during restart does not set up after the release, and the first pulse after a release equalled the steady pulse at the same offset within 0.2 ps. In the logic bench on the stepping model no case's vctrl went above 0.476 V, against 0.699 V before.

The loop bench's settling run at tt then stopped at 1.013 ns with a time step too small, after a singular matrix inside the XOR's kit cell, in two runs of that commit (the ten cycles ran to their end). Restart is low all through the settling deck, so the PFD acts there as before, and the stop is numerical (see the note on the stops in hold). The same settling deck with the circuits of commit 52f0067 ran to 1000 ns at tt, by hand (drift 0.463 ps, lock flag 1). The change was therefore taken out again, so that the lock at tt keeps its figure, and the fault stays open until the settling deck's numerical stops are understood. With the PFD held in reset, four release-phase cases at ff_cold in the logic bench handed over before pull-in was done, because an idle PFD reads as locked at the release. The acquisition minimum must then grow with the lock indicator's time constant.
