Control logic
=============

The control logic is synthesisable SystemVerilog in rtl/. The top, pll_ctrl, holds the register block on bus_clk and the reference-domain core, pll_core, with the crossings between them. pll_core runs the start-up sequencer, the band search, the handover between the pumps, the lock watch with its failure paths and the duty-trim search. It takes every register value as an input, so the transistor decks run it alone through pll_cosim.

==================  ==================================================================
Module              Contents
==================  ==================================================================
pll_ctrl            top, reset synchronisers of both domains, packing of the crossings
pll_core            reference domain, with the div and div_q counters and the watchdog
pll_regs            register block and reference-activity detector on bus_clk
pll_bundle_sync     handshake crossing of a register bundle between two clocks
pll_sync            two-flop synchroniser
pll_reset_sync      reset synchroniser, asserted asynchronously and released on the clock
pll_cosim           cosimulation wrapper of pll_core for d_cosim
==================  ==================================================================

Ports
-----

===========================================  =========  ====================================================
Port                                         Direction  Description
===========================================  =========  ====================================================
ref_clk                                      input      reference, clocks pll_core
rst_n                                        input      asynchronous reset, released on each clock
div, div_q                                   input      divided clock and its quarter-period tap
lock_ind                                     input      lock indicator
dcomp[3:0]                                   input      duty detector decisions, high when the duty is above half
band[5:0]                                    output     band code
search_half                                  output     half-step capacitor, held low
n[4:0]                                       output     division ratio
restart                                      output     holds the divider in restart
pre                                          output     precharge of vctrl and C1's node to vmid
en_strong, en_weak                           output     pump enables
icp[2:0]                                     output     hold pump code
lock, hold                                   output     lock flag, hold mode
dd_clk                                       output     duty detector clock
trim0..trim3[4:0]                            output     duty trim codes
bus_clk, bus_addr[4:0], bus_wdata[7:0],      bus        register bus, bus_rdata registered one cycle after bus_re
bus_we, bus_re, bus_rdata[7:0]
===========================================  =========  ====================================================

Sequence
--------

After reset the core precharges the filter, searches the band, and then acquires with the strong pump. The weak pump takes over when lock_ind is trusted, and lock is declared from the div_q count. Every count below is in reference cycles.

=========  ==========================================  =================================================================
State      Outputs                                     Exit
=========  ==========================================  =================================================================
precharge  restart and pre high, pumps off             after 50 cycles (200 ns) to the search
search     pre high, gates on restart                  after seven gates to acquisition, with restart released
acquire    strong pump on from the second cycle        lock_ind high on two samples, 16 or more cycles after the release
settle     weak pump on, hold high                     after the settle wait (16 cycles at reset)
watch      weak pump on, lock high after a match       stays until a failure
=========  ==========================================  =================================================================

Band search
~~~~~~~~~~~

The divider is held in restart between gates and released on the reference edge that opens a gate. A counter clocked by div counts the divider's periods from the release and sets a flag when the gate's count is reached, which is 16 periods in a gate of 16 reference cycles and 128 periods in the final gate of 128 cycles. Every gate runs its first half on the code below the trial code and its second half on the trial code, and the divider counts on across the change. The gate is closed by restart, which stops div before the flag is read. The flag crosses on a two-flop synchroniser, is decided three cycles after the close, and the counter is then cleared asynchronously by a reference-domain flop while div is stopped. A ring that reaches the count is fast.

=====  ==========  ============================================================
Cycle  Final gate  Event
=====  ==========  ============================================================
0      0           decision of the previous gate, code below the trial applied
4      4           release, gate opens
12     68          trial code applied
20     132         restart, gate closes
23     135         decision
=====  ==========  ============================================================

The search is binary over the six bits with one 16-cycle gate a bit, and a fast ring clears the bit under test. A gate reaches its count when the mean of its two bands' frequencies is above N x fref, so each gate compares the target with the midpoint of the trial code and the code below it, and the last decision leaves the band whose centre is nearer. The mean of two frequencies a step apart differs from their geometric midpoint by less than 0.001% at a 1.65% step. At code 0 the whole gate runs on code 0. The final gate then repeats the decision on the code above the binary result, and a slow ring there moves the result up by one. No final gate is run after a result of 63. The search takes 273 cycles (1.09 us). A search that ends at code 0 or 63 sets the band search failed bit, since the target may lie outside the bank. Acquisition is still tried there, because the varactor reaches past the end band's centre.

The divider starts counting on the first ring edge after its release, so the part of a ring period that has passed at the release is lost. A gate of M cycles therefore calls a ring fast when it runs above N x fref x (1 - p / (M N)), where p is the ring's phase at the release, between 0 and 1 period. The offset does not come from the restart latency, which is the same at the release and at the close, nor from the sampling of the flag. It cannot be centred by a fixed change of the gate, because the logic neither sees nor sets the ring's phase. The error is one-sided. A gate can call a ring fast that is slow by up to 1/(M N), and never calls a fast ring slow. With 16-cycle gates only the decision at the boundary nearest the target can be wrong, because 1/(16 N) (0.45% at N = 14) is less than the spacing of two midpoints (0.78% or more on the committed curves), and that decision is the fast one on the code above the binary result. The final gate repeats it with an error of at most 1/(128 N), which is 0.056% at N = 14 (0.04 of a 1.5% band step). Note that this holds only while the divider's release and stop latencies match to a small part of a ring period. A mismatch of d periods moves the threshold by d / (M N) and can make a 16-cycle gate call a fast ring slow.

====================  ================  ==========================  ====================
Decision              Gates             Threshold error, N = 14     Search time
====================  ================  ==========================  ====================
six gates             6 x 16 cycles     0 to -0.45%                 138 cycles (0.55 us)
six and a final gate  6 x 16, 1 x 128   0 to -0.056%                273 cycles (1.09 us)
====================  ================  ==========================  ====================

The bank's half-step capacitor is not used, and search_half stays low. The capacitor slows every band by a fixed fraction of its frequency (0.59 to 0.74% in the case files), while the bank's steps at vmid run from 0.78 to 1.65% over the bands that N = 14 to 18 use on the committed curves. A gate with the capacitor therefore missed the midpoint by up to 0.26 of a step where a step is small, and the search missed the nearer band there (see the failure note on the band search against uneven band steps). The split gate follows the bank's own steps.

The change of band falls inside a counting gate, so the bank's settling is counted. A change that leaves the ring k steps off for a time t moves the threshold by about k x t / (M x 4 ns) of a step in a gate of M cycles, and the binary search's changes flip up to six bits (31 to 32). The bank's bits must therefore settle together and within a small part of a half gate. The stepping model switches the band at once, and no transistor run of a change inside a gate has been made.

The final gate costs 135 cycles (0.54 us) in every search and walk. Six gates of 128 cycles would reach the same resolution in 3.2 us. In the logic bench (``benches/logic.py``, stepping model, working tree of h-logic) every one of the 82 search cases finds the nearer band, the search takes 273 cycles (1.09 us) in each, and reset to lock takes 1.50 to 1.96 us, against 1.00 to 1.42 us with six gates and the half step.

A walk after a failure also ends with the final gate, so a return spends at least 231 cycles (0.92 us) in precharge and gates before the next acquisition. The stepping model's lock time from reset (``model.lock_time`` on the logic bench's case files, seed 1) is given below. The first two columns are from the search with the half-step capacitor. There the first acquisition at ff_cold and N = 15 failed, because the strong pump drove vctrl to the rail in the cycle after the release and lock_ind dropped in hold, and the lock came after one return. The split gates' column comes from the working tree of h-logic, where every corner and N locked without a return, within the specification's 3 us.

=======  ============================  =============================  ==============================
Corner   Six gates, N = 14 to 18 (us)  Final gate, N = 14 to 18 (us)  Split gates, N = 14 to 18 (us)
=======  ============================  =============================  ==============================
tt       1.06 to 1.11                  1.59 to 1.74                   1.59 to 1.72
ss_hot   1.10 to 1.12                  1.62 to 1.68                   1.62 to 1.73
ff_cold  1.15 to 1.75                  1.58 to 2.82                   1.56 to 1.72
=======  ============================  =============================  ==============================

A count of each candidate on its own would have to resolve a fraction of a band step on each, which takes about 1 us a candidate at 250 MHz, against a lock budget of 3 us. The split gate needs only the sum of the two counts, so one gate of the usual length decides.

After a failure the search starts from the current band when the last search did not end at a code limit. It gates the current band and then walks one code at a time in the direction of the first decision until the decision changes, and the final gate then repeats the decision on the code above the result. A walk that has not ended after three moves falls back to the full binary search. A write to NDIV or BAND, a soft reset and a reference outage during a search always run the full search.

Acquisition and handover
~~~~~~~~~~~~~~~~~~~~~~~~

restart and pre are released on the same reference edge, and the strong pump is enabled one cycle later. While the divider is held in restart the PFD's up stays high, so a strong pump enabled on the release edge would drive the filter for a whole reference period (see the failure note on the strong pump at the release). An idle PFD reads as locked, so lock_ind is ignored for the first 16 cycles after the release. lock_ind passes a two-flop synchroniser and must then be high on two consecutive samples, and the handover turns the strong pump off and the weak pump and hold on in the same cycle.

The hold pump code falls with N as icp = (24 - N) / 2, rounded down, so Iw = 2.5 uA x (4 + icp) is 22.5, 20, 20, 17.5 and 17.5 uA at N = 14 to 18 and Iw x N stays within 297.5 to 320 uA. The ICP register can override it.

Lock
~~~~

div_q is counted in its own domain by a binary counter with a gray copy, which crosses on a two-flop synchroniser and is decoded in the reference domain. div_q is used because div's edges fall on the reference edges at lock. The counter has 11 bits and wraps, so it is sized for a div_q at up to eight times the reference rate over the longest window. After the settle wait the core compares the div_q count over each window with the window length, and the first match sets lock. The watch continues after lock, and every later window is checked.

Duty trim
~~~~~~~~~

After lock the core trims each phase in turn by a 5-bit successive approximation on dcomp, unless CTRL sets skip trim or trim override. For each bit the trial code is applied, the duty detector's average is given 16 cycles to settle, dd_clk is high for one cycle, and dcomp is decided four cycles after dd_clk rises, through a two-flop synchroniser. A high dcomp means the duty is above half, so the bit is cleared, because a higher code raises the duty. Each phase takes 100 cycles. The search ends on the highest code whose duty is below half, which leaves a residual of up to one code step. A phase whose code ends at 0 or 31 sets trim failed. The found codes are kept, and with trim override the DTRIM values drive the outputs. A trim in progress is dropped when the loop leaves hold, and it runs again after the next lock.

Failure paths
-------------

Every failure returns the core to precharge and then to the search, with pumps off, restart high and lock low. Each return is counted. When the count reaches or passes the retry limit in LOCKCFG the core sets acquisition failed and stays in the search state with the divider held, the filter precharged and the pumps off, and never claims lock. A limit written below the count therefore stops the core at the next failure. The count is cleared by a lock, a write to NDIV or BAND, a soft reset, and a change of enable.

=======================================  =================================================  =====================================
Event                                    Detection                                          Action
=======================================  =================================================  =====================================
acquisition time-out                     no handover within 250 cycles (1 us) of release    counted return, walk search
no match in hold                         eight windows without a match before lock          counted return, walk search
loss of lock                             a window count that differs after lock             counted return, walk search, sticky bit
lock_ind dropping                        low on two samples in settle or watch              counted return, walk search, sticky bit after lock
reference outage                         div_q watchdog, seen in the reference domain       lock cleared at once, counted return, full search when in the search
reference outage, bus side               configuration handshake stalled for 31 bus cycles  ref_lost sticky bit
write of NDIV or BAND, soft reset        bus write                                          full search, count cleared
NDIV outside 14 to 18                    bus write                                          old value kept, sticky bit
=======================================  =================================================  =====================================

The watchdog runs on div_q. A reference flop toggles on every edge and crosses into the div_q domain on a two-flop synchroniser. When eight div_q edges pass without a change, the watchdog clears the lock output directly, because the reference-domain logic can no longer do so. The watchdog's flag crosses back, and its rising edge starts the failure path once reference edges return. The flag is held until the reference domain's copy of it crosses back to div_q, so it falls only after lock_flag has been cleared, and the lock output cannot pulse while the reference returns. An outage shorter than about eight div_q periods inside a search gate can go unseen and spoil that one decision, and the acquisition time-out then catches a wrong band. While the divider is held in restart div_q stops, so the watchdog sees nothing between gates, and the search simply resumes when the reference returns.

With the band override set the band comes from the BAND register, precharge and search are skipped, and every return goes straight to acquisition at that band.

Registers
---------

The registers are on bus_clk. Sticky bits are cleared by a read of STATUS. Unused bits read 0 and unlisted addresses read 0.

=======  =======  ======  ==========================================================  ======
Address  Name     Bits    Field                                                       Reset
=======  =======  ======  ==========================================================  ======
0x00     CTRL     0       enable                                                      1
                  1       soft reset, restarts the sequence and reads 0               0
                  2       band override                                               0
                  3       trim override                                               0
                  4       skip trim                                                   0
0x01     STATUS   0       lock                                                        0
                  1       hold mode                                                   0
                  2       band search failed (search ended at code 0 or 63)           0
                  3       acquisition failed after the retry limit                    0
                  4       trim failed                                                 0
                  5       loss of lock seen, sticky                                   0
                  6       ref_lost, sticky                                            0
                  7       NDIV refused, sticky                                        0
0x02     NDIV     4:0     N, 14 to 18, other values refused                           16
0x03     BAND     5:0     found band (read), override value (write)                   32
0x04     ICP      2:0     hold pump code override value                               4
                  3       hold pump code override                                     0
0x05     DTRIM0   4:0     found trim code (read), override value (write)              16
0x06     DTRIM1   4:0     as DTRIM0                                                   16
0x07     DTRIM2   4:0     as DTRIM0                                                   16
0x08     DTRIM3   4:0     as DTRIM0                                                   16
0x09     LOCKCFG  1:0     settle wait, 16 x 2^value cycles                            0
                  3:2     loss-of-lock window, 16 x 2^value cycles                    0
                  7:4     retry limit                                                 3
=======  =======  ======  ==========================================================  ======

The strong pump has no current code input, so ICP carries no acquisition pump code. A write to NDIV with an accepted value or any write to BAND restarts the search. A write to CTRL that sets the band override applies the BAND value at once, and a write of BAND afterwards restarts acquisition at the new band.

Crossings
---------

Three clocks meet in the logic besides the reference (div, div_q and bus_clk).

==================================  ================  ==========================================================================
Signal                              From, to          Scheme
==================================  ================  ==========================================================================
rst_n                               pad, every clock  asserted asynchronously, released by a two-flop synchroniser on each clock
gate counter flag                   div, ref_clk      read only while div is stopped by restart, two-flop synchroniser
gate counter clear                  ref_clk, div      asynchronous clear that changes only while div is stopped
div_q count                         div_q, ref_clk    gray code, two-flop synchroniser, decoded after the crossing
reference toggle                    ref_clk, div_q    two-flop synchroniser, watchdog counts div_q edges without a change
watchdog flag                       div_q, ref_clk    two-flop synchroniser and edge detector, and directly into the lock output
watchdog acknowledge                ref_clk, div_q    two-flop synchroniser, the watchdog flag is cleared only after it
lock_ind                            pin, ref_clk      two-flop synchroniser and a third sample for the two-sample rule
dcomp[3:0]                          pin, ref_clk      two-flop synchroniser on each bit, decided four cycles after dd_clk rises
register values and write requests  bus_clk, ref_clk  bundle handshake, requests held in the bus domain until taken
status, found band and trim codes   ref_clk, bus_clk  bundle handshake
lock into STATUS                    div_q, bus_clk    loaded into the status bundle on ref_clk, settled before the bus side reads it
==================================  ================  ==========================================================================

The bundle handshake holds a copy of the bundle still from the request toggle until the acknowledge returns, and the receiving side loads the copy when the synchronised request toggles. The copy's paths must stay under two receiving clock periods, and the gray code's bit paths must stay under one div_q period. Both run continuously, so a register write reaches the core within about ten bus cycles. The configuration handshake stalls when ref_clk stops, and the bus side counts the stall as the reference-activity detector. A toggle in the status bundle carries each loss of lock to the sticky bit.

Cosimulation wrapper
--------------------

pll_cosim packs the inputs into din[20:0] and the outputs into dout[20:0] in the order that the loop decks read, and instantiates pll_core alone. The decks drive band_override, band_value and ndiv through din. bus_clk does not run in the decks, so every other register input is tied to its reset value, except skip trim, which is tied high because dout carries no trim code and dd_clk would otherwise clock the duty detectors after lock. search_half is not carried.

=========  ===========================================================
din bits   Signal
=========  ===========================================================
0          ref_clk
1          rst_n
2          div
3          div_q
4          lock_ind
8:5        dcomp
9          band_override
15:10      band_value
20:16      ndiv
=========  ===========================================================

=========  ===========================================================
dout bits  Signal
=========  ===========================================================
5:0        band
10:6       n
11         restart
12         pre
13         en_strong
14         en_weak
17:15      icp
18         lock
19         hold
20         dd_clk
=========  ===========================================================

With band_override high from reset, band_value is on band and pre is low during reset. restart is released on the first reference edge after the reset synchroniser lets go, the strong pump follows one cycle later, and lock_ind is trusted 16 cycles after the release. The handover needs lock_ind high on two samples, the settle wait is 16 cycles and the first window is 16 cycles. This is the start of the previous logic cycle for cycle, except that en_strong now rises one cycle later.

Verification
------------

=================  ==========================================================================================
Target             Check
=================  ==========================================================================================
make rtl-test      Icarus testbench of pll_cosim with the override start and of pll_ctrl around a ring and divider model: search to the nearer band, a target 0.1 band step above a boundary with the divider released late in a ring period (found only by the final gate), the strong pump held off at every release, lock, trim codes, refused NDIV, a drift of two bands found by the walk, a new N, a reference outage in lock with the ring running 1.5 times fast (the lock pin must be low 12 periods into the outage and stay low for 100 cycles after the reference returns), a target outside every band ending in acquisition failed, and a retry limit of 2 written when the count is 5, which must stop the core at the next return. Passes when the log ends ``pll_ctrl_tb: failures 0 unknowns 0``.
make reset-test    Icarus reset of pll_ctrl with every input driven, reads of all 32 addresses in reset, after release and with the dividers running. Every output bit, bus_rdata included, is sampled on every falling edge of both clocks from the reset edge on, and the log prints ``reset_unknowns = N``, the number of x or z bits over all samples. A crash, a missing line or N above 0 fails.
make rtl-lint      ``verilator --lint-only -Wall`` on pll_ctrl and on pll_cosim
make rtl-synth     yosys ``synth -top pll_ctrl`` with ``check -assert`` and no latch allowed
=================  ==========================================================================================

Logic bench
~~~~~~~~~~~

``benches/logic.py`` runs pll_ctrl in Icarus closed around the stepping model, one cocotb test a case, on the committed tuning curves of the three corners and on four synthetic banks, and then runs make reset-run. It prints each case's figures, the band search's length and the reset-to-lock time over the search cases, ``failures`` and ``reset_unknowns``. A case that misses stays in the count and writes its cycle record to build/runs/logic.

===========================  =====  ===============================================================================================
Cases                        Count  Passes when
===========================  =====  ===============================================================================================
search beside a boundary     70     lock within 750 cycles at the nearer band, for targets 0.1 band step either side of the boundary nearest N x fref, N = 14 to 18, on each of the seven curves
release phase                12     as above, target at a band's centre at N = 16, four seeds a corner
NDIV while locked            4      lock low within 40 cycles of the write and relock at the new N within 750 cycles
outage in the first gate     3      no lock in the 250-cycle outage, precharge within 4 cycles of the reference's return and held for 40 cycles, the search ended at the nearer band within 327 cycles of the return, lock at that band within 450 cycles, ref_lost set
outage in lock               3      lock cleared 9 to 11 cycles into the outage and low to its end, then as above
band shift after lock        9      the curve moved three bands down, two bands up and three bands up: first lock at the nearer band, loss of lock within 1000 cycles, relock at the band that a fresh search finds, loss of lock in STATUS
hold windows                 3      no loss of lock in 1000 windows with edge jitter, N = 15 to 17
reset in every state         6      lock after a reset in precharge, search, acquisition, settle, lock and trim
target outside every band    2      acquisition failed in STATUS within 8000 cycles and never a lock
===========================  =====  ===============================================================================================

The bounds follow the design. The watchdog clears the lock pin after its two-flop synchroniser and eight quiet div_q edges, 10 cycles at N = 16. Precharge starts on the third reference edge after the return. A fresh search is 50 cycles of precharge and 273 of gates, and reset to lock at N = 16 takes 374 to 412 cycles on the three corners' curves. In the run of the working tree of h-logic (signoff sim signoff/pll.toml logic) all 112 cases passed (100 CPU seconds), the watchdog took 10 cycles and precharge 2 cycles at every corner, the search after an outage in a gate ended 325 cycles after the return, and lock came 374 to 416 cycles after it.

Each bound was tried against a planted slip. The patch was applied to a copy of the working tree of h-logic with its own build/cosim, and the logic bench was run there once.

==============================  ==============================================  ===============================================
Patch in tests/faults/          Slip                                            Cases missed
==============================  ==============================================  ===============================================
watchdog-doubled.patch          watchdog waits for 16 quiet div_q edges         3 of 112, the outage in lock at every corner
search-outage-ignored.patch     no failure on an outage in search or acquire    3 of 112, the outage in a gate at every corner
search-walk-result.patch        an upward walk's result one band high           6 of 112, the outage in lock and the two-band upward shift at every corner
search-gate-off-by-one.patch    17-cycle search gates                           110 of 112
==============================  ==============================================  ===============================================

The two-band upward shift relocked one band high with the walk slip (band 37 for 36 at tt), which the earlier bound of one band either way let pass.

