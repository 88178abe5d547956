Strong pump at the divider's release
====================================

In the whole transistor run at tt (``make lock-full``), vctrl rose from 0.351 to 0.679 V within 4 ns of the divider's release. The PFD's up output stays high while the divider is held in restart, because the reference edge sets it and no div edge resets it. The logic enabled the strong pump on the release edge, so the pump drove the filter for a whole reference period.

pll_core now enables the strong pump one reference cycle after the release, on every release, with the band search's and the acquisition minimum's timing unchanged. The RTL testbench fails on a strong pump that is on at any release. The transistor run has not been repeated with this logic.
