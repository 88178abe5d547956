Divider DC paths and the ten-cycle deck at tt
=============================================

The divider part of the reverted DC-path change was built again on its own: one minimum restart-driven device on every stack node that restart cuts off at both ends, with outbuf left as it is. With it ``benches/tb_div.sp`` solved its operating point with restart high and divided by 16 at tt, ss_hot, ff_cold, ss_cold and ff_cold_rc_high (XOR lock point 0.18 to 0.39 degrees from the PFD's), and a plain ``.op`` found no open node in any of 15 restart states (N = 14 to 18, c0 low, mid and high) at tt, ss_hot, ff_cold and ff_cold_rc_high. At ss_cold the divider alone still failed 4 of those states.

The loop bench at tt on that divider (``signoff sim loop``, schematic, on a copy of commit a677263 with the change) ran its settling run through (drift 0.394 ps, lock flag 1) and its three ring block runs, but the ten-cycle run's whole deck then found no operating point. ngspice named singular matrices at xpll.xpfd.nn_q_up, xcp_weak.code0 and xxorpd.xxor.nm8, not a divider node, so the cause lies in the PFD's reset loop and the nodes beside it, which still have no DC path.

The divider change is therefore not in the product. It is to return together with the PFD's reset during restart and DC paths on the PFD's and the hold pump's nodes, so that the whole deck solves with restart high. The model bench's divider run at ff_cold is mended in the bench instead (see the note on the divider bench's time step).
