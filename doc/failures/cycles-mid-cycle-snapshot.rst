Ring restarted fast from a snapshot taken part way through its cycle
====================================================================

The ten-cycle run first aligned div with ref_i by moving the ring on within its own period: the block run was restarted from a snapshot taken 37.4 ps after a rising edge of p0 instead of at the edge. At tt (band 31, vctrl 0.3127 V) that restart ran at a period of 248.2 ps, rising to 249.5 ps over 6 ns, while the same state continued without a restart ran at 250.0 to 250.1 ps. In the snapshot the ring header's gate node (pring) was 2.4 mV below its value at the edge, and it settles slowly because the 4-fin diode that sets it drives the 8000-fin header. Snapshots taken at a rising edge of p0 restart within 0.1 ps of the run they were taken from. The cause of the step at a mid-cycle restart was not isolated.

The ring now always starts from the snapshot at a rising edge of p0, and the reference and the divider's release are moved instead. The ring's frequency is no longer required to be steady in the alignment runs, which measure only div against ref_i.
