First ring block run at the swept band
======================================

When the ten cycles began to take their band from the ring sweeps, their first ring block run was made at the swept band directly. Its operating point was solved at code 32 and the band bits moved to the swept code 10 ps into the run, as the ring sweeps do. At tt (band 31, vctrl 0.3125 V, sign-off's header and netlist of the clean-clone run of commit 2cd557c) the ring's period still grew from 218.3 to 228.7 ps between 11 and 14 ns, and the run failed its check of a steady ring with 2.5% between the halves of its measurement (run ring1_b31, 187 CPU s). The same run at code 32 with no move gave a steady 4.04895 GHz (247.0 ps) over the same span. The cause inside the ring was not looked for.

The first run now stays at code 32, at the swept vctrl, and the swept band follows in a 5.5 ns run from its snapshot. When the swept band is 32, the first run is also the check of the preset.

The run that then moves the band was first 5.5 ns long and measured after 3 ns, as every later block run is. At ff_cold, where the header's gate settles with a time constant near 5 ns, it gave 4.00051 GHz at band 18 and 0.4075 V after the move from code 32, and the whole deck at that preset counted 159.840 ring periods in ten reference periods (run of commit 2fe94de in Loop bench, section Runs). The run that moves to the swept band now lasts 14 ns and is measured over its last 3 ns, like the first run.
