DC paths in the divider and output buffer, reverted
===================================================

Every node of the divider and of the output buffer was given a DC path at commit 07fc966: one minimum restart-driven device on each stack node of the divider cells that restart left cut off at both ends (9 to 16 nodes at tt, depending on n and the clock level), and in the buffer a device tying um to the low output, one holding gm at the supply while x is high, and one holding each disconnected trim capacitor at ground. ``benches/tb_div.sp`` then ran without initial conditions at tt, ss_hot, ff_cold, ss_cold and ff_cold_rc_high (ratio 16 at each, with noopiter and a maximum step of period/200), the ten-cycle run's ring block run with the divider solved at tt, and the model bench's divider run at ff_cold ran to its end.

The clean-clone sign-off run of commit 4493ebe then stopped the oscillator bench at tt and ff_cold. At tt its bands_high run stopped with a time step too small at 26.6 ns on the trim tie source's branch, and at ff_cold the same run found no operating point (gmin and source stepping failed, the transient operating point stopped on the bias block's degen node). The oscillator bench at commit 4abd328, whose ring, bank and bias are the same and whose buffer had none of the new devices, ran through at all three corners. The band rows are met only through that bench, so the commit was reverted, and the run was stopped.

The ten-cycle deck at tt also showed the next stop behind the divider: with the divider solving, the whole deck found no operating point at the PFD's state nodes (nn_q_up, nn_q_dn), whose reset loop has no defined state until the PFD is held in reset during restart.

The divider's restart devices did not touch the oscillator bench, which has no divider, so they can return alone. The buffer's ties must come back with the oscillator bench run at every corner before they land, and the trim capacitors' holding devices are the first suspects, because the tt stop named the trim ties.
