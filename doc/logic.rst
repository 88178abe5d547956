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
search_half                                  output     half-step capacitor, high in the 16-cycle search gates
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
search     pre high, gates on restart                  after seven or eight gates to acquisition, with restart released
acquire    strong pump on from the second cycle        lock_ind high on two samples, 16 or more cycles after the release
settle     weak pump on, hold high                     after the settle wait (16 cycles at reset)
watch      weak pump on, lock high after a match       stays until a failure
=========  ==========================================  =================================================================

Band search
~~~~~~~~~~~

The divider is held in restart between gates and released on the reference edge that opens a gate. A counter clocked by div counts the divider's periods from the release and sets a flag when the gate's count is reached, which is 16 periods in a gate of 16 reference cycles and 128 periods in a final gate of 128 cycles. The gate is closed by restart, which stops div before the flag is read. The flag crosses on a two-flop synchroniser, is decided three cycles after the close, and the counter is then cleared asynchronously by a reference-domain flop while div is stopped. A ring that reaches the count is fast.

The search is binary over the six bits with one 16-cycle gate a bit, and a fast ring clears the bit under test. search_half is high in these gates. The half-step capacitor slows every band by about half a band step, so a gate on code c runs near the midpoint of bands c - 1 and c and compares the target with that midpoint rather than with the edge of band c. The result b of the six gates is then checked by a final stage with search_half low, which keeps the nearest of b - 1, b and b + 1.

Each final gate is a split gate. It runs 64 cycles on the lower code of a pair of neighbouring codes and 64 on the upper code, and the divider counts on across the change of band. The count reaches 128 when the mean of the two bands' frequencies is above N x fref, so the gate compares the target with the true midpoint of the two bands, however uneven the bank's local step. The mean of two frequencies a step apart differs from their geometric midpoint by less than 0.001% at a 1.65% step. The first final gate is on b and b + 1, and a slow ring there ends the search at b + 1. A fast ring is followed by a second final gate on b - 1 and b, which ends the search at b - 1 when the ring is fast and at b when it is slow. After a result of 63 only the gate on 62 and 63 is run, and after a result of 0 only the gate on 0 and 1.

=================================================  ============  ==========
Event                                              16-cycle      Final
=================================================  ============  ==========
decision of the previous gate, next codes applied  0             0
release, gate opens                                4             4
upper code of the pair applied                                   68
restart, gate closes                               20            132
decision                                           23            135
=================================================  ============  ==========

The search takes 273 cycles (1.09 us) with one final gate and 408 cycles (1.63 us) with two. A target near a band's centre needs both when the binary result is right. A search that ends at code 0 or 63 sets the band search failed bit, since the target may lie outside the bank. Acquisition is still tried there, because the varactor reaches past the end band's centre.

The architecture (section Normal operation) specifies a seventh gate that keeps the nearer of the last two codes. The final stage is that gate. It compares the binary result with the code above on their true midpoint, and when the code above loses it compares the result with the code below in the same way, so each final gate keeps the nearer of its two codes. The second gate is needed because the binary result can be off by one band in either direction. The half-step capacitor slows every band by a fixed fraction of its frequency (0.59 to 0.74% in the case files), while the bank's steps at vmid run from 0.78 to 1.65% over the bands that N = 14 to 18 use on the committed curves. Over the bands from 3.4 to 4.6 GHz a binary gate's threshold therefore lies below the midpoint by up to 0.17 of a step at tt, 0.11 at ss_hot and 0.26 at ff_cold, and above it by up to 0.08 of a step. A target between the threshold and the midpoint leaves b one band high where the threshold is below and one band low where it is above, and the 16-cycle gate's own error can also leave b one band low. A final gate with the half step would carry the same offset (see the failure note on the band search against uneven band steps).

The divider starts counting on the first ring edge after its release, so the part of a ring period that has passed at the release is lost. A gate of M cycles therefore calls a ring fast when it runs above N x fref x (1 - p / (M N)), where p is the ring's phase at the release, between 0 and 1 period. The offset does not come from the restart latency, which is the same at the release and at the close, nor from the sampling of the flag. It cannot be centred by a fixed change of the gate, because the logic neither sees nor sets the ring's phase. The error is one-sided. A gate can call a ring fast that is slow by up to 1/(M N), and never calls a fast ring slow. Note that this holds only while the divider's release and stop latencies match to a small part of a ring period. A mismatch of d periods moves the threshold by d / (M N) and can make a 16-cycle gate call a fast ring slow.

=====================  ===============  ==========================
Gate                   Cycles           Threshold error, N = 14
=====================  ===============  ==========================
binary or walk         16               0 to -0.45%
final                  64 + 64          0 to -0.056%
=====================  ===============  ==========================

With the half step's offset and an error of up to 1/(16 N), every binary threshold on the committed curves lies at least 0.6 of a step inside the midpoints on either side of it (a calculation on the logic bench's case files at N = 14 over the bands from 3.4 to 4.6 GHz), so the binary result is within one band of the nearer band, which the final stage reaches. The final gates' error of 0.056% is 0.04 of a 1.5% band step. A count of each candidate on its own would have to resolve a fraction of a band step on each, which takes about 1 us a candidate at 250 MHz, against a lock budget of 3 us. The split gate needs only the sum of the two counts.

The split gates change the band while the divider counts, and no transistor run has checked such a change. The stepping model switches the band at once. In the band-buffer bench the band bits settle within 2 ns of their buffers' inputs. A change that leaves the ring k steps off for a time t moves the threshold by about k x t / (M x 4 ns) of a step in a gate of M cycles. The final gates change the code by one, which can flip all six bits (31 to 32), so bits settling up to 2 ns apart could leave the ring up to 32 steps off for that time and move the threshold by up to 0.125 of a step. The bank's bits must therefore settle together. The binary and walk gates change the band and search_half three cycles before their release.

In the logic bench (``benches/logic.py`` on the stepping model with the measured tuning curves, commit 97d0c76) every one of the 262 search cases found the nearer band. The search took 273 cycles in 58 and 408 cycles in 164 of the 222 cases on the measured curves. Reset to lock, search included, is given below in us.

=======  ============  ============  ============  ============  ============
Corner   N = 14        N = 15        N = 16        N = 17        N = 18
=======  ============  ============  ============  ============  ============
tt       1.60 to 2.29  1.72 to 2.28  1.53 to 2.19  1.60 to 2.23  1.60 to 2.22
ss_hot   1.64 to 2.30  1.64 to 2.28  1.58 to 2.21  1.65 to 2.27  1.64 to 2.22
ff_cold  1.75 to 2.30  1.57 to 2.28  1.50 to 2.21  1.58 to 2.26  1.57 to 2.25
=======  ============  ============  ============  ============  ============

On the four synthetic banks reset to lock took 1.60 to 2.46 us. Every case is within the specification's 3 us. The margin on the measured curves is 0.70 us, less than a return to the search takes, so a first acquisition that fails cannot end in lock within 3 us.

After a failure the search starts from the current band when the last search did not end at a code limit. It gates the current band with search_half high and then walks one code at a time in the direction of the first decision until the decision changes. The final stage then runs on the walk's result as it does on a binary result. A walk that has not ended after three moves falls back to the full binary search. A write to NDIV or BAND, a soft reset and a reference outage during a search always run the full search. A return spends 50 cycles in precharge, 23 cycles a walk gate and 135 a final gate, at least 231 cycles (0.92 us), before the next acquisition.

Acquisition and handover
~~~~~~~~~~~~~~~~~~~~~~~~

restart and pre are released on the same reference edge, and the strong pump is enabled one cycle later. While the divider is held in restart the PFD's up stays high, so a strong pump enabled on the release edge would drive the filter for a whole reference period (see the failure note on the strong pump at the release). The delay removes only that first period. A first div edge that comes before the second reference edge (a ring slightly fast, or an early release phase) still resets the stale up, and the PFD then pumps up for most of every period until a cycle slips, which can take vctrl to the rail (listed as pfd_restart_pump). An idle PFD reads as locked, so lock_ind is ignored for the first 16 cycles after the release. lock_ind passes a two-flop synchroniser and must then be high on two consecutive samples, and the handover turns the strong pump off and the weak pump and hold on in the same cycle.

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
make rtl-test      Icarus testbench of pll_cosim with the override start and of pll_ctrl around a ring and divider model: search to the nearer band, search_half high in every 16-cycle gate and low in every 128-cycle final gate, a target 0.1 band step above a boundary with the divider released late in a ring period (found only by the final stage), the strong pump held off at every release, lock, trim codes, refused NDIV, a drift of two bands found by the walk, a new N, a reference outage in lock with the ring running 1.5 times fast (the lock pin must be low 12 periods into the outage and stay low for 100 cycles after the reference returns), a target outside every band ending in acquisition failed, and a retry limit of 2 written when the count is 5, which must stop the core at the next return. Passes when the log ends ``pll_ctrl_tb: failures 0 unknowns 0``.
make reset-test    Icarus reset of pll_ctrl with every input driven, reads of all 32 addresses in reset, after release and with the dividers running. Every output bit, bus_rdata included, is sampled on every falling edge of both clocks from the reset edge on, and the log prints ``reset_unknowns = N``, the number of x or z bits over all samples. A crash, a missing line or N above 0 fails.
make rtl-lint      ``verilator --lint-only -Wall`` on pll_ctrl and on pll_cosim
make rtl-synth     yosys ``synth -top pll_ctrl`` with ``check -assert`` and no latch allowed
=================  ==========================================================================================

Logic bench
~~~~~~~~~~~

``benches/logic.py`` runs pll_ctrl in Icarus closed around the stepping model, one cocotb test a case, on the committed tuning curves of the three corners and on four synthetic banks, and then runs make reset-run. It prints each case's figures, the band search's length and the reset-to-lock time over the search cases and for each measured corner and N, ``failures`` and ``reset_unknowns``. A case that misses stays in the count and writes its cycle record to build/runs/logic.

===========================  =====  ===============================================================================================
Cases                        Count  Passes when
===========================  =====  ===============================================================================================
search beside a boundary     70     lock within 750 cycles at the nearer band, for targets 0.1 band step either side of the boundary nearest N x fref, N = 14 to 18, on each of the seven curves
further release phases       180    as above on the three measured curves, at release seeds 201 to 206
release phase                12     as above, target at a band's centre at N = 16, four seeds a corner
NDIV while locked            4      lock low within 40 cycles of the write and relock at the new N within 750 cycles
outage in the first gate     3      no lock in the 250-cycle outage, precharge within 4 cycles of the reference's return and held for 40 cycles, the search ended at the nearer band within 462 cycles of the return, lock at that band within 585 cycles, ref_lost set
outage in lock               3      lock cleared 9 to 11 cycles into the outage and low to its end, then as above
outage in lock, boundary     30     as above, for the targets of the search beside a boundary on the three measured curves
band shift after lock        9      the curve moved three bands down, two bands up and three bands up: first lock at the nearer band, loss of lock within 1000 cycles, relock at the band that a fresh search finds, loss of lock in STATUS
hold windows                 3      no loss of lock in 1000 windows with edge jitter, N = 15 to 17
reset in every state         6      lock after a reset in precharge, search, acquisition, settle, lock and trim
target outside every band    2      acquisition failed in STATUS within 8000 cycles and never a lock
===========================  =====  ===============================================================================================

The bounds follow the design. The watchdog clears the lock pin after its two-flop synchroniser and eight quiet div_q edges, 10 cycles at every N because div_q runs at the reference rate in lock. Precharge starts on the third reference edge after the return. A fresh search is 50 cycles of precharge, six gates of 23 cycles and one or two final gates of 135, so it must end within 462 cycles of the return, and lock is allowed 123 cycles more. In the run of the commit 97d0c76 (signoff sim signoff/pll.toml logic) all 322 cases passed (215 CPU seconds). The watchdog took 10 cycles and precharge 2 cycles in every outage case. After an outage in a gate the search ended 460 cycles after the return and lock came 511 to 552 cycles after it. After an outage in lock the walk and the final stage ended 233 to 391 cycles after the return and lock came 284 to 466 cycles after it.

Each bound was tried against a planted slip. The patch was applied to a copy of the commit 97d0c76 with its own build/cosim, and the logic bench was run there once.

==============================  ==============================================  =====================================================
Patch in tests/faults/          Slip                                            Cases missed
==============================  ==============================================  =====================================================
watchdog-doubled.patch          watchdog waits for 16 quiet div_q edges         33 of 322, every outage in lock
search-outage-ignored.patch     no failure on an outage in search or acquire    3 of 322, the outage in a gate at every corner
search-walk-result.patch        an upward walk's result one band high           2 of 322, the outage in lock at N = 14 below the boundary at tt and ff_cold
search-gate-off-by-one.patch    17-cycle search gates                           320 of 322, all but the two targets outside every band
==============================  ==============================================  =====================================================

The final stage moves the result down by one band when the code above loses, so it repairs the walk slip wherever the walk's own result was right, and the slip is caught only where the walk itself ends one band high. That happens after an outage in lock beside the boundaries where the half step's offset from the midpoint is largest (bands 22 and 23 at tt, 10 and 11 at ff_cold), and there the slip relocked one band high.
