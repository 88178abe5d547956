Operating point of the divider in restart
=========================================

The four flops of the div_q delay had no restart devices. With the clock held, a flop's output floats while ck is low and its first stage floats while ck is high, so nothing set t1 to t4. The operating point of ``benches/tb_div.sp`` failed at tt after gmin and source stepping, with NaN on every node of the divider. Restart devices now hold t1 and t3 low, t2 and t4 high, and the first stages of the four flops at the matching levels, so every node of the divider is driven in restart at either clock level. The operating point then solved at tt with c0 held low and with c0 held high.
