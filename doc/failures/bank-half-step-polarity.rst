Half-step capacitor switched the wrong way
==========================================

The bank's half-step device (Nhalf, 52 fins, half the b0 unit) is a MOS capacitor with its channel on the half pin, like the band bits, so it is in while search_half is low and out while it is high. The oscillator bench at commit 1214b55 (schematic) measured search_half high at 0.48 to 0.50 of the step to the next band faster at tt, ss_hot and ff_cold, in every band that N = 14 to 18 uses.

The logic's search compares the gated ring with the target and keeps the highest code that is slow. To pick the band whose frequency is nearest the target, the ring must run half a band step slower during the gates, which is how the logic bench's synthetic banks model it (their 40 search cases pass). With the measured half step, which speeds the ring, the search still ends one band low whenever the target lies in the upper half of a band step.

Fix, not built yet: switch the capacitor in during the gates, either through an inverting kit buffer between search_half and the half pin or with a pmos capacitor whose channel is on the half pin, and measure the tuning curves with it out. The item stands in the open list as search_half_polarity.
