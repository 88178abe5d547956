Duty detector decisions at the hot crossings with passives at 0.8
=================================================================

The duty detector run of ``tb_outbuf.py`` feeds two detectors with phases of 49.5% and 50.5% duty (after the chain's measured offset is taken out) and reads each comparator at four clock edges. Every decision must follow the sign of the duty error.

==================  ================  ================  ===================
Crossing            ph duty (%)       Decisions         Result
==================  ================  ================  ===================
ss_cold             49.50 / 50.50     0000 / 1111       right
ff_cold_rc_high     49.50 / 50.50     0000 / 1111       right
ff_hot              49.50 / 50.50     0000 / 1100       two of four wrong
ss_hot_rc_low       49.50 / 50.50     0000 / 0000       four of four wrong
==================  ================  ================  ===================

Both failing crossings sit at 125 C and 0.665 V with the passives at 0.8, so the detector's RC average has 0.64 x its time constant and the comparator its weakest drive. A 0.5% duty step is 3.3 mV of average there. The cause has not been separated between the average's ripple, the comparator's settling and a systematic offset, and no fix is in place. The runs used the output buffer before its input stage was enlarged (commit bd9bfb7); the detector was not changed by that commit.
