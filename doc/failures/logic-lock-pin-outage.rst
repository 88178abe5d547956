Lock pin at the reference's return
==================================

The lock pin is lock_flag from the reference domain gated by the watchdog's ref_stopped from the div_q domain. ref_stopped fell as soon as div_q saw the reference toggle again, while lock_flag was cleared only by the failure path two to three reference cycles after the return. Where div_q's edges came early enough after the first returning reference edge, the pin rose again for part of a cycle.

ref_stopped is now held until the reference domain's registered copy of it crosses back on a two-flop synchroniser in the div_q domain. That copy rises on the edge that clears lock_flag, so the pin stays low until the failure path has run. While the divider is held after the failure, div_q stops and ref_stopped falls only in the next search gate, when lock_flag is already low.

make rtl-test stops the reference for 40 periods in lock with the ring running 1.5 times fast and fails on any rise of the pin in the outage or the 100 cycles after the return. With the earlier release on a copy of the RTL the testbench saw the pin rise 9.6 us into the run, and with the acknowledge it stays low.
