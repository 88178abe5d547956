Ring sweep after a step of vctrl
================================

The model bench's first ring run holds band 32 at vmid and measures the half step, and the sweeps then start from its end state. In its first form that run ended at vmid, so the first sweep (band 34 at tt) began with vctrl stepping from 0.35 V to the sweep's 0.1 V. That sweep read 470 MHz/V at 0.2 V and 490 MHz/V at 0.5 V, where its neighbours fell from the bottom of the window to the top (447 to 425 MHz/V at band 29, 574 to 542 MHz/V at band 39), and the same band swept after another sweep had read 514 and 475 MHz/V. Its varactor load read 247 fF at 0.2 V against 243 to 244 fF at every other band, and its frequency at mid-window 0.14% below the same band's earlier sweep (model bench at tt on a development copy that preceded commit 3316fc5, model on transistor block runs).

Which node carried the step into the sweep was not looked into. The half-step run now returns search_half low and brings vctrl back to 0.1 V at the sweeps' own rate before it ends, as every sweep does. In the next run at tt band 34 read 502 and 472 MHz/V and 243 fF.
