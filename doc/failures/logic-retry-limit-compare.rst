Retry limit written below the count
===================================

The core compared its return count with the retry limit for equality. A limit written in LOCKCFG below the count was then passed, and the 4-bit count went on through 15 and wrapped before the core stopped, about thirteen more returns at a limit of 2 written at a count of 5.

The comparison is now greater or equal, so the next failure stops the core. make rtl-test writes a limit of 2 when the count is 5 with the target outside every band and requires exactly one more return and acquisition failed in STATUS. With the equality compare on a copy of the RTL the testbench counted 2 returns in the 1200 cycles after the write, and acquisition failed was not set.
