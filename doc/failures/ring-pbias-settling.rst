Slow settling through the header gate
=====================================

The ring header takes its gate from the bias block's pring branch, a 4-fin diode at 10 uA that drives the header's 8000 fins. The operating point is solved with the ring stopped, so the header current settles over several nanoseconds once the ring runs. In the frame run at tt, band 0 at 0.2 V read 355.2 ps in its first period and 353.4 ps 5.7 ns later, and after each step of vctrl the period still crept by about 0.015% a period. The bench therefore waits 6 ns before its first window and two periods after each step, and it fails when the two periods of a window differ by more than 0.1%. The largest difference in the tt frame run was 0.022%.
