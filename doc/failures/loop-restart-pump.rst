Strong pump on during the divider's restart
===========================================

In the whole transistor run at tt (``make lock-full``), vctrl rose from 0.351 to 0.679 V within 4 ns of the divider's release, above the top of its control window. While the divider is held in restart, div stays low, so the reference edge sets the PFD's up output and nothing resets it. The logic enables the strong pump on the release edge, so up drives 200 uA into the filter for a whole reference period, and the zero resistor alone turns that into a jump of about 2 V that the rail clips.

Not fixed yet. The PFD must be held reset during restart, or the logic must enable the strong pump only after the first div edge. The settling run does not show the fault because its behavioural divider has no restart state.
