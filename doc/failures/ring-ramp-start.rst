Ring starved after a supply ramp
================================

The first supply-ramp start at band 63 (tt) failed its check 4 ns after a 1 ns ramp. The ring was oscillating, but only at about 0.8 GHz on 0.55 mA with a differential swing of 0.6 V, so it was neither latched nor at full swing. The bias block had not started yet. nbias stayed near 0 V for about 20 ns while the start-up branch (rstart and nkick) pulled pbias down, and pring sat at 0.51 V, holding the 8000-fin header nearly off. Once nbias was up, the 10 uA ring sink pulled pring down over another 10 ns. The ring reached full swing 28 ns after the ramp at tt, 43 ns at ss_hot and 16 ns at ff_cold (band 0, seed 1). The bench now requires full swing 50 ns after the ramp and reports when it was first reached. At ss_hot the header was still settling at that point, and the ring ran at 1.93 GHz against 2.33 GHz in the sweep, so a window of three expected periods held too few crossings. The measurement after a ramp now allows six. The bias block has not been changed, because this start-up time is small against the lock time.
