Charge sharing in the 2/3 cells
===============================

In the first stage of each out flop, the pull-down pair had mod_out on the upper device and p on the lower one. With p low, the node between them kept the charge it had taken while mod_out and xo were high. When mod_out rose during the high clock phase, with xo floating low, that node shared its charge with xo and lifted it to 0.27 V. The precharged stage then discharged slowly, and the cell's output rose in the middle of the phase, which the next cell took as a clock edge. At N = 16 the divider counted 14 and 18 periods in turn (tt, 4 GHz, schematic, ``benches/tb_div.sp``). The pair is now reversed in every cell, so that the static p sits next to xo and the lower node is never isolated while p is high. The same run then gave 16 periods in every cycle.
