Hold bandwidth at the top of the control window
===============================================

The model bench takes Kvco at the 4.0 GHz band at both ends of the control window (0.2 V and vdd - 0.2 V) and runs the hold loop at each, for N = 14 to 18. At tt it chose band 31 (4.0 GHz at vctrl 0.314 V) and measured 805 MHz/V at 0.2 V but only 47 MHz/V at 0.5 V. With 47 MHz/V the hold loop's closed-loop bandwidth is 0.76 to 0.79 MHz and its peaking 4.3 to 4.4 dB, below the specification's 2 MHz and above its 3 dB (model bench run at tt, model on transistor block runs).

The ring's tuning curve flattens above about 0.45 V. In the sweep of band 31 the frequency rises from 3.862 GHz at 0.125 V to 4.060 GHz at 0.475 V and then by only 0.8 MHz more up to 0.575 V, in both sweep directions. The bench first took Kvco from the sweep's cubic fit, which gave 52 MHz/V at tt and turned over to -48 MHz/V at ff_cold, so that the hold loop there came out unstable. Kvco now comes from a local quadratic through the sweep's own periods within 50 mV of each window end, which gives 47 MHz/V at tt and 2 MHz/V at ff_cold (band 18, 4.0 GHz at 0.416 V, flat within 0.1 MHz from 0.50 V up). Which part of the ring stops responding (the varactors or the stages) was not looked into by the model bench. At ss_hot the same reading gives 885 and 184 MHz/V (band 49), and the hold loop stays within 2.39 to 11.79 MHz with at most 1.20 dB of peaking. At ff_cold, with 2 MHz/V at the top, the hold loop's bandwidth falls to 0.16 MHz with 18.3 dB of peaking, and the jitter estimate there rises to 9.19 ps, almost all of it the ring's.

The same flattening leaves a band less than one band step of range above its mid-window frequency at tt (band 18 reaches 3.493 GHz against 3.461 GHz at mid-window), so a target half a band step above a band's centre cannot be reached from that band.

The fix belongs to the ring: a varactor whose capacitance keeps changing up to vdd - 0.2 V at every corner, or a control window that stops where the gain does. Until then hold_bandwidth and hold_peaking fail at tt and ff_cold, and the jitter fails at ff_cold.
