Half-step capacitor switched the wrong way
==========================================

The bank's first half-step device (Nhalf, 52 fins, half the b0 unit) was a MOS capacitor with its channel on the half pin, like the band bits, so it was in while search_half was low and out while it was high. The oscillator bench at commit 1214b55 (schematic) measured search_half high at 0.48 to 0.50 of the step to the next band faster at tt, ss_hot and ff_cold, in every band that N = 14 to 18 uses. The logic's search keeps the highest code whose gated count is slow, so it needs the ring half a band step slower during the gates to pick the band nearest the target. With the speeding half step the search ended one band low whenever the target lay in the upper half of a band step.

The first repair inverted search_half inside the ring (a 4 + 4-fin inverter driving the devices' channel line), so the capacitor was in during the gates and out otherwise. With the channel line held at vdd, the oscillator bench's first curve run stopped with a time step too small 0.1 ns after a band change at tt (6.33 ns, node pring named) and at ff_cold (4.01 ns, node band0 named), at commit 99e8fcd. The same tt deck stopped at the same instant with a 1.5 ps maximum step, with gear integration and with 100 fF on the line. With the line tied to vss it ran through, and tied to vdd it stopped earlier (2.69 ns). A 1 kohm resistor between the inverter and the line moved the stop to 3.98 ns. So the stops come with the MOS capacitor held out by a stiff line, the state in which the band bits' own devices have stopped decks before (see the note on the time step in oscillator decks with coupled varactor gates).

A 4.2 fF metal capacitor from each node to a plate that an 8-fin nmos switch grounds while search_half is high ran both stopped decks through, but it could not follow the band step, which comes from MOS capacitors and moves with the threshold. The oscillator bench at commit 5bf96ac (schematic) measured it at 0.59 to 0.70 of the step at tt, 0.86 to 0.89 at ss_hot and 0.35 to 0.64 at ff_cold.

Fix: the half step is the units' own device (nmos_slvt, l = 48 nm) with its channel on the plate that the switch grounds, and 1 Mohm holding the plate near vss while the switch is open. Its polarity is the pin's own, so no inverter is needed, and while it is out its channel floats rather than being held at vdd by a stiff line. Both stopped decks ran through with it. At 52 fins it gave 0.58 to 0.70 of the step at tt, 0.60 to 0.62 at ss_hot and 0.56 to 0.92 at ff_cold (commit 1788034), because a floating channel leaves less capacitance in than a unit held off at vdd, so the device is 44 fins. The tuning curves are measured with search_half low.
