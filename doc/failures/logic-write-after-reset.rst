Register write lost after reset
===============================

In the first run of the logic bench on the split logic (``benches/logic.py``, commit 3446fe5), every case at N = 14, 15, 17 and 18 searched for N = 16.
The bench wrote NDIV on the first bus clock after rst_n rose, and the register block leaves reset two bus clocks later, through its own reset synchroniser, so the write was dropped without a flag.
The bench now waits eight reference cycles after reset before its first write and reads NDIV back, and a case whose read-back differs is a miss.
Bring-up code must wait at least two bus clocks after reset before it writes a register.
