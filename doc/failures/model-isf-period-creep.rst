Ring impulse sensitivity read against a creeping period
========================================================

The first reading of the ring's impulse sensitivity fitted one period to every edge of the kick transient (ring, bank, varactors and eight buffers at band 30, vctrl 0.385 V, tt, 24 slots of which 4 carry no kick) and took each kick's phase shift as the step between the offsets before and after it. The empty slots then showed shifts of up to 39 mrad, against 90 mrad for the largest kick, and the bench refused the result.

The ring's period was not constant. It grew from 248.1 to 250.6 ps over the 20 ns run while the ring's bias settled after the operating point, so a single period left a drift in every offset that was as large as the kick's own shift.

Each kick is now read from its own edges: a quadratic in the edge count, an offset between rising and falling crossings and a step at the kick, fitted to the two periods before the kick and the edges from one period after it up to the next slot. On the same run the empty slots moved at most 0.12 mrad, and the largest kick of 10 fC moved the phase by 16.8 mrad (run ring_isf in the model bench's development folder at tt).
