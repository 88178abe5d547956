Design review
=============

The plan was reviewed four times and each of the two transistor cuts once. Each finding was worked as a concrete failing case, and the tables below give its fix and the bench or run of this project that covers it. A bench that has not been run is marked as not run, a fix that is not built yet is marked so and stands in ``signoff/pending``, and a run names its corner. Every figure comes from the transistor schematic unless it is marked as a model, and no block is drawn, so nothing comes from extraction.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A band search on free-running divided-clock counts is uncertain by one edge, so short gates end up to 15 bands off and gates long enough for every bit take 4.8 us.
     - blocking
     - The divider is restarted on the reference edge that opens each 16-cycle gate, so one gate resolves 0.45% at N = 14. The same gate serves every bit. A 16-cycle gate can call a ring fast that is slow by up to 1/(16 N), so a final 128-cycle gate tests the code above the binary result again.
     - restart latency in the divider bench (``benches/tb_div.py``, run at tt, ss_hot and ff_cold); the logic bench's search cases (run, see case 2); ``model.lock_time_us`` in the model bench (run at tt, ss_hot and ff_cold)
   * - 2
     - A handover between detectors that lock 90 degrees apart is a phase step that drives vctrl out of its window for up to 1.3 us.
     - serious
     - The XOR detector compares the reference with div_q, whose high phase the divider centres half a reference period after div's rising edge, so both detectors lock at the same phase.
     - offset of the XOR's lock point from the PFD's in the divider bench (run at three corners); the handover in the settling run at tt and ss_hot, which logs vctrl (run); the stepping model's handover in the logic bench and the model bench (run)
   * - 3
     - Hold-mode peaking reaches 4.3 dB at the low-gain end and the bandwidth 16.3 MHz at the high-gain end with C1 = 12 pF.
     - serious
     - C1 = 30 pF, R = 10 kohm, C2 = 0.8 pF, Iw = 20 uA, and the hold pump code follows N.
     - ``model`` bench over N = 14 to 18 at every corner (run: 2.39 to 11.79 MHz and 1.20 dB at ss_hot; at tt and ff_cold the ring's Kvco at vdd - 0.2 V is 47 and 2 MHz/V, which gives 0.76 and 0.16 MHz, so the row fails there, see the note on the hold bandwidth at the top of the control window)
   * - 4
     - Mismatch budgets held at 2.3 sigma fail the worst of 80 quadrature spacings about half the time.
     - serious
     - Budgets are held at 3.2 sigma, with more fins on the timing devices of ring and buffers.
     - ``quad`` bench with 20 seeds at every corner (run: worst spacing error 0.652, 0.943 and 1.238 ps at tt, ss_hot and ff_cold, spacing sigma 0.25 to 0.34 ps)
   * - 5
     - After a loss of lock, an NDIV write, drift past the varactor's reach or a reference outage, the loop can rest at a rail with no flag.
     - serious
     - Every failure path returns to the band search, retries are counted, and STATUS flags the failure after the limit.
     - logic bench cases (run: NDIV changed while locked relocks within 3 us, the reference removed for 1 us in a gate and in hold recovers with ref_lost set, a tuning curve shifted three bands searches again, a target outside every band ends flagged and never locked)
   * - 6
     - A tt range of 2.8 to 5.8 GHz misses the band rows at ss_hot and ff_cold.
     - blocking
     - The bank is sized for about 2.5 to 6.6 GHz at tt, and the oscillator bench measures the real corner spread.
     - ``osc`` bench at tt, ss_hot and ff_cold (run: 2.85 to 6.79, 2.33 to 5.08 and 3.24 to 8.57 GHz)
   * - 7
     - A switched-load duty trim moves the sampling (falling) edge by 3 to 6 ps.
     - serious
     - The trim switches pull-up fingers in the last stage, so only the rising edge moves.
     - ``benches/tb_outbuf.py`` falling-edge move per code (run at tt); ``quad`` bench trim sweep of ph0 over its range on the ring's own edges (run: at most 0.0031, 0.0050 and 0.0021 ps a code at tt, ss_hot and ff_cold)
   * - 8
     - The transistor lock run through a 90 degree handover spans 1.4 to 1.6 us and takes up to 0.9 hours.
     - blocking
     - With no handover step the run is about 0.5 us. Its cost was later measured at two to five CPU hours a corner, which finding 12 answers.
     - see finding 12
   * - 9
     - Thirty-one trim steps over plus or minus 6% at 3.5 GHz give 0.5% steps at 4.5 GHz.
     - minor
     - Step at most 0.5% at 4.5 GHz, which the duty budget holds with a 0.25% half step.
     - ``benches/tb_outbuf.py`` step at 4.5 GHz (run at tt); ``make duty-range``, nominal buffers on the ring's own edges at N = 14 and 18 (run: range -5.37/+5.30%, -8.05/+6.38% and -2.72/+4.54% at 3.5 GHz, largest step 0.470%, 0.731% and 0.355% at 4.5 GHz at tt, ss_hot and ff_cold, so the range misses at tt and ff_cold and the step at ss_hot; open as trim_range)
   * - 10
     - The stock flow repairs one library corner only.
     - minor
     - The flow script sets both the slow and the fast corner.
     - ``flow`` bench (not built, not run)
   * - 11
     - In hold, div's edges fall on the reference edges, so counting div gives false losses of lock.
     - serious
     - Lock and loss-of-lock counts use div_q, a quarter period away from the reference edges.
     - the lock flag in the settling run at tt and ss_hot (run); 1000 hold windows with 4 ps of edge jitter at N = 15, 16 and 17 in the logic bench (run: no false loss of lock)

Cases of the second review of the plan
--------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 32 30

   * - Case
     - Failing case
     - Fix
     - Covered by
   * - 1
     - The band is fixed at lock and the varactor spans about 2.7 band steps. A supply falling from 0.7 to 0.665 V, or temperature moving across its range, moves the ring by more than that, so the loop runs out of range and searches again while the ADC clock is in use.
     - Not fixed yet. The varactor span, or a supply- and temperature-compensated header, must cover the drift after lock.
     - ``make drift`` keeps the band of a lock at tt while temperature and supply move, on the stepping model with transistor ring sweeps (run at commit 67ef95a, outside CI: one calibration holds from -2.6 to 33.1 C at 0.7 V and from 0.694 to 0.724 V at 25 C, never at 125 C, so the case stays open as drift_after_lock)
   * - 2
     - The last gate of the band search counts whole divided periods, so it cannot pick the nearer of two bands, and the error reaches 1.3 band steps.
     - A half-step capacitor on every ring node, switched in by search_half during the six binary gates. The measured bank has local steps of 0.76 to 0.93% beside neighbours of 1.05 to 1.1%, where the half step passes the midpoint, so the search ends with split gates of 64 + 64 cycles on the binary result and each neighbour, search_half low, which compare the target with the true midpoint of two bands and keep the nearest.
     - logic bench with targets 0.1 step either side of code boundaries on the synthetic and the three measured curves, release seeds 201 to 206 and outages in lock (run: ``signoff sim logic`` at commit 97d0c76, 322 of 322 cases, stepping model on the committed tuning curves; reset to lock at most 2.30 us). No transistor run has changed the band inside a gate.
   * - 3
     - Model agreement never tests the hold loop, so a factor of 2 in the XOR gain or the weak pump passes the agreement row.
     - A second reference phase step in hold, and step_error_pct is the largest error of three responses.
     - the settling run takes a second reference step of 10 degrees in hold at 300 ns, and the loop bench compares the linear model with it (clean-clone run of commit 27064f0: 3.1% of the step after the hold step and 6.8% in acquisition at tt, 16.8% and 13.0% at ss_hot); at ff_cold the settling deck finds no operating point, so neither step is compared there
   * - 4
     - The four-stage ring has a latched state with both nodes of each stage equal, and a preset start hides it.
     - Keepers at 0.625 of the main inverters. The oscillator bench starts the ring from that state and from a supply ramp at bands 0 and 63 with a fixed mismatch draw, and fails when it does not start.
     - ``osc`` bench at tt, ss_hot and ff_cold (run: every start reaches full swing, the latched start within 0.36 ns)

Review of the first transistor cut
----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - The whole transistor lock run does not fit CI. A 20 ns slice took 466 s of CPU, so the run costs two to five CPU hours a corner.
     - blocking
     - Two runs stand in at every corner: the settling run with behavioural oscillator and dividers fitted at that corner, and ten transistor cycles started in lock. The whole transistor run at tt is ``make lock-full``, with ``set xtrtol=7`` and the probes only saved.
     - the loop bench's two runs (clean-clone run of commit 27064f0: drift 0.497 ps at tt and 0.268 ps at ss_hot, lock flag 1 at both; the ten cycles' count, sign, spur and power met at all three corners; at ff_cold the settling deck finds no operating point, so that corner has no drift or lock flag); ``make lock-full`` at tt (run at commit a451310, see the datasheet)
   * - 13
     - Lock presets came from a table, a band off at ss_hot and ff_cold, and the uic start gave vctrl two values.
     - blocking
     - The loop bench takes band and vctrl from its own ring simulation at the corner and fails when the preset is more than a band from 4.0 GHz. The logic drives the one band preset.
     - the loop bench prints the preset band, vctrl and ring frequency from its own sweep (clean-clone run of commit 27064f0, with the buffers' larger input stage: band 32 at 0.3769 V at tt, band 51 at 0.3237 V at ss_hot, band 20 at 0.3473 V at ff_cold)
   * - 14
     - Precharge through a 7.5 kohm divider and the 10 kohm zero resistor takes 1.9 us to settle.
     - serious
     - Precharge switches on vctrl and on C1's node, and vmid from a follower.
     - ``benches/tb_filter.sp`` from both rails (run: within 2 mV of vmid in 79 to 90 ns at tt, 124 to 142 ns at ss_hot and 49 to 55 ns at ff_cold)
   * - 15
     - The lock indicator asserted below 12.7% pulse fill, so it rose at phase errors up to 37 degrees.
     - serious
     - Threshold near 6% with the PFD's real reset pulses, and the same time constant in model and transistors (32 ns).
     - ``benches/tb_lockind.py`` (run: asserts below 17.5, 13.7 and 21.3 degrees at tt, ss_hot and ff_cold, and below 19.5 degrees at tt with mismatch seed 20261); the model bench measures the same levels and the indicator's time constant at each corner and the stepping model uses them (run)
   * - 16
     - The buffer bench drives 0 to vdd with 20 ps edges, while the ring swings 0 to 0.63 V with 41 ps edges, so the quadrature error is underrated.
     - serious
     - Drive buffer benches from the ring, and enlarge the input stage.
     - the input stage is 48 + 144 fins and every device on the falling edge's path grew, so one buffer's falling-edge sigma on the ring's own edges fell from 0.75 to 0.19 ps at tt (``benches/quad.py --sensitivity``, run at tt and ss_hot); the ``quad`` and ``duty`` benches drive the buffers from the ring or from its recorded node waveforms (run at every corner, see finding 1)
   * - 17
     - The divider was tested only at N = 16 from ideal edges at ss_hot and ff_cold, and at N = 15 div_q's duty moved the XOR's lock point 6 degrees.
     - serious
     - Divider bench at N = 14 to 18 at every corner, at 4 GHz and at the highest frequency the search visits, from ring-like edges.
     - ``benches/tb_div.py`` (run at tt, ss_hot and ff_cold, N = 14 to 18, at 4 GHz and at 5.2, 5.2 and 4.8 GHz: every ratio right, div_q duty 43.0 to 55.7%, lock points 0.17 to 0.65 degrees apart)
   * - 18
     - The oscillator bench stopped numerically at its 5 to 6.7 ps step, and solver fallbacks hid it.
     - blocking
     - A fixed 2 ps maximum step and no fallbacks.
     - ``osc`` bench at tt, ss_hot and ff_cold (run, about 26.5 CPU minutes a corner)
   * - 19
     - Figures were claimed without their runs.
     - serious
     - Each figure names its run and corner, or is marked as not run.
     - this page, the datasheet and the README
   * - 20
     - The ring header and the hold pump's mirror shared one pbias node, and the oscillator bench held pbias with an ideal source.
     - serious
     - The bias block has its own mirror branch for the ring header (pring), and the oscillator bench takes pring from the bias block.
     - ``osc`` bench (run at three corners); ``benches/tb_pump_ring.sp``, the hold pump on the bias block with the ring running beside a copy with no ring (run at tt, ss_hot and ff_cold: the ring moves the pump's up and down currents by at most 4.4e-5%, and puts 4 to 6 mV of ripple on pring but under 0.4 uV on nbias and pbias)
   * - 21
     - The logic was clocked from the reference source ahead of the pin, because a bridge on ref_i stopped the run.
     - minor
     - The logic is clocked from ref_i.
     - the settling run and the whole transistor run clock the logic from ref_i (run at tt and ss_hot; at a 5 ps step the settling run at tt stopped in hold 14 to 60 ps after a reference edge, cause not found; at 4 ps it runs through at tt and ss_hot but stops at 4.838 ns at ff_cold, and with the PFD held in reset during restart it stopped at 1.013 ns at tt, so that PFD change was taken out)
   * - 22
     - The ten transistor cycles could not fail on count, and with a free divider state the correction's sign was a coin toss.
     - blocking
     - Ring periods in ten reference periods from interpolated edges, the ring started from its own snapshot, the divider released on a reference edge, the start phase error printed and limited to 10 degrees, and the sign from the step of cycle-averaged vctrl.
     - ``benches/cycles.py`` (run at tt, ss_hot and ff_cold: start phase -0.61, -0.64 and 0.16 degrees, count error 0.0992, 0.007 and 0.0368 periods, correction sign 1 at all three)
   * - 23
     - Agreement judged against a fit of itself, and the whole transistor loop no longer had to lock.
     - serious
     - The model is also compared with the ten transistor cycles' response, and the whole transistor run at tt stays open until a recorded ``make lock-full`` locks.
     - the loop bench compares the linear model with the settling run's acquisition and hold step and with the ten cycles' vctrl step (clean-clone run of commit 27064f0: 6.8, 3.1 and 0.4% at tt, step_error_pct 6.83, and 13.0, 16.8 and 6.0% at ss_hot, step_error_pct 16.82; at ff_cold only the ten cycles' comparison, 5.9%, because the settling deck finds no operating point); ``make lock-full`` at tt ran to its end (715.7 ns, 12204 CPU s) with drift 3.70 ps and the lock flag high, not locked by the 1 ps measure (see the datasheet), so the whole transistor lock stays open
   * - 24
     - At odd N the lock indicator could drop in hold, because div_q put the XOR's lock point 6 degrees from the PFD's.
     - serious
     - The indicator releases only above about 12%, and the divider keeps the two lock points within 2 degrees at every N.
     - ``benches/tb_lockind.py`` (run: releases above 36.7, 37.0 and 36.5 degrees at tt, ss_hot and ff_cold); ``benches/tb_div.py`` lock point offsets of 0.17 to 0.65 degrees at every N and corner (run)
   * - 25
     - The benches' CPU would take CI past 120 minutes.
     - serious
     - The behavioural oscillator emits only the divided clocks, and each bench's budget is set from a timed run.
     - timed slices (run: settling deck 280 s for 100 ns at ss_hot, whole deck 612 s for 20 ns at tt, oscillator bench about 26.5 CPU minutes a corner); in the clean-clone sign-off run of commit 27064f0 (63 minutes of wall time, six bench runs at a time) the loop bench took ring sweeps of 184 to 244 CPU s and settling runs of 1748 and 1717 s at tt and ss_hot, with the ten cycles (1862 to 2248 s) beside them, about 36 minutes a corner against the plan's 30 and its 58-minute limit; the oscillator bench took 1750 to 1840 s, the model bench's block runs 428 to 838 s, the quad and duty benches 544 to 671 s a corner and the logic bench about 108 s; the logic bench reads the committed tuning curves (``make tuning-cases``)
   * - 26
     - A layout fault was listed although no block is drawn.
     - serious
     - The datasheet says that there is no layout, and the item leaves the open list.
     - the datasheet
   * - 27
     - The kit-cell PFD made the loop decks stiff, with no operating point.
     - blocking
     - A three-state PFD of hand-written latches with a delayed reset, and a divider of hand-written cells, and decks that start from a solved operating point.
     - ``benches/tb_pfd.sp`` from an operating point (run at tt, ss_hot and ff_cold: 2.1 Newton iterations a point, no dead zone, reset pulse 36.4, 48.8 and 27.0 ps); the divider bench; the settling slice at ss_hot (run, 2.3 Newton iterations a point against 25 to 45 with the kit flip-flops)

Review of the second transistor cut
-----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 28
     - The varactor's C-V transition sat below the control window (gate on the ring node, channel on vctrl), so Kvco at 4 GHz fell from 805 MHz/V at 0.2 V to 47 MHz/V at vdd - 0.2 V at tt and 2 MHz/V at ff_cold.
     - blocking
     - Each varactor gate is coupled to its node through 240 fF and biased through 2 kohm from vbvar, a replica one slvt threshold above vdd/2 inside the ring, so the transition is centred in the window. The varactor shrank to 240 fins to keep Kvco near 500 MHz/V.
     - ``osc`` bench, Kvco at both window ends in the bands that N = 14 to 18 use (run at tt, ss_hot and ff_cold at commit 1214b55: the two ends within 1.15, 1.09 and 1.19 x of each other, 374 to 691, 453 to 811 and 320 to 609 MHz/V); ``benches/tb_varactor.sp`` (run at tt, ss_hot and ff_cold on the ring of commit c8f60fb: vbvar 0.538, 0.512 and 0.565 V, the gates within 1 mV 154, 210 and 83 ns after a 1 ns supply ramp with pre falling at 200 ns); the model bench has not been run on the new ring
   * - 29
     - The hold pump code rises with N while Kvco grows as f squared, and the model takes the 4 GHz band's Kvco at every N, which hides 1.93 MHz at N = 14 at ss_hot.
     - serious
     - Iw scales as 1/N (icp 5, 4, 4, 3, 3 for N = 14 to 18), and hold bandwidth and peaking are taken at each N in the band the search ends on, with that band's swept Kvco and varactor load at both window ends.
     - ``model`` bench (run at commit 7ce9817 at tt, ss_hot and ff_cold: 4.80 to 5.28, 7.07 to 8.45 and 3.30 to 3.83 MHz over N and window, peaking at most 1.00, 0.60 and 1.88 dB; ``hold_bw_mhz`` 4.80, 8.45 and 3.30 MHz)
   * - 30
     - The ring's 8000-fin header was mirrored about 2000:1 from a 4-fin diode, which moved the ring +5% to -35% across seeds, and pring's noise was left out of the jitter estimate.
     - serious
     - pring comes from a 64-fin diode at 125:1. The quad bench prints the ring's frequency spread over its seeds before any retuning. pring's noise enters the jitter estimate through the ring's measured gain from pring.
     - ``quad`` bench frequency spread (run at tt on commit c8f60fb: -10.63 to +3.45% off 4.0 GHz, sigma 3.53% over 20 seeds, so the ring still moves by more than a few percent (listed)); ``model`` bench jitter by source (run at commit 7ce9817: pring gives 1.00, 0.43 and 3.38 ps at tt, ss_hot and ff_cold, the last over the 3 ps stretch goal (listed))
   * - 31
     - The settling run starts on frequency with lock_ind high, count_error measures the preset ring, nothing ties the divider's ratio to N, and a constant offset from the lock point reads as no drift.
     - serious
     - Settling run from the search's end, lock_phase, and divider ratio checks in the ten cycles.
     - not built yet (loop bench); lock_phase listed
   * - 32
     - The band override skips the event that sank the whole transistor run (the stale PFD up through a restart), and the behavioural oscillator has no restart.
     - serious
     - The behavioural oscillator obeys restart with the divider's measured latency, and the logic releases it.
     - not built yet (loop bench settling run, ``make lock-full``); listed
   * - 33
     - step_error_pct is blind to the ring's gain, and the compared loop is not the model bench's.
     - serious
     - One loop-building function for every bench; the ten cycles measure df/dvctrl against the model's Kvco.
     - ``Loop.build`` serves the model bench and the loop bench's comparison (unit tests; the model bench at commit 7ce9817); the ten cycles' df/dvctrl is not built yet (ring_gain listed)
   * - 34
     - The PFD has no restart input, so its up stays high while the divider is held, and the first div edge after the release pairs with it.
     - serious
     - The PFD is held in reset while restart is high.
     - not built yet (PFD bench, settling run, ``make lock-full``); listed
   * - 35
     - The band search had no half-step capacitor and returned the band below the target, and the HB1xp67 buffers slewed the top band bit at 32 mV/ns.
     - serious
     - A half step on every ring node, switched in by search_half on its own buffer (BUFx2), and band bits on BUFx2 to BUFx24 sized to settle within 2 ns. The half step is a 44-fin device of the units' kind behind an 8-fin switch, because a device switched out by a stiff line stopped the oscillator decks and a metal capacitor could not follow the band step over the corners.
     - ``osc`` bench half step (run at commit 4abd328 at tt, ss_hot and ff_cold: search_half high slows the ring by 0.499 to 0.607, 0.511 to 0.529 and 0.471 to 0.811 of the step to the next band in the bands in use, the largest where that step is small); ``benches/tb_bandbuf.sp`` (run at commit 4abd328 at tt, ss_hot and ff_cold: every bit and search_half within 2% of vdd in at most 1.78 ns, band5 falling the slowest, search_half within 0.08 ns); the logic bench on the new tuning curves (run at commit 5cda2a4: 3 of 106 cases missed, each 0.1 band step below the midpoint of two bands whose measured step is 0.76 to 0.93%; listed)
   * - 36
     - Nodes without a DC path (outbuf's um and gm, trim nodes behind open switches, the PFD's reset loop) lose the operating points at ff_cold and at the cold crossings.
     - serious
     - A DC path on every node in every state, decks that start with restart high and no per-deck initial conditions.
     - not built yet in the outbuf, trim and PFD: DC paths on every divider and buffer node (commit 07fc966) let ``benches/tb_div.sp`` run without initial conditions at tt, ss_hot, ff_cold, ss_cold and ff_cold_rc_high and the ten-cycle run's ring block run with the divider solve at tt (run), but the buffer ties stopped the oscillator bench at tt and ff_cold, so the change is reverted (see the note on it); the new bias and ring nodes (vmid's weak divider, the reference filter's bypass, the varactor gates' resistors) each have one; listed
   * - 37
     - vmid's shifter stacked about 0.66 V at a 0.665 V supply, which fits the stops on pbias at ss_cold.
     - serious
     - vmid comes from a 600 + 600 ohm divider switched in by pre, with a 60 + 60 kohm divider that holds it while pre is low.
     - ``benches/tb_filter.sp`` at tt, ss_hot, ff_cold and ss_cold (run: within 2 mV of vmid from either rail in 64.8 to 69.4, 97.7 to 105.7, 40.8 to 43.0 and, on the bias block of commit 2ec8f82, 92.7 to 100.6 ns; run again at commit 4493ebe on the present block, the ss_cold precharge from vdd finds no operating point, listed); ``benches/tb_bias.sp`` at the three corners and four crossings (run at tt, ss_hot, ff_cold and ss_cold on the 40 uA core: starts in 116 to 341 ns, 0.11 to 0.20 mW with pre low; ff_hot, ss_hot_rc_low and ff_cold_rc_high were run only on the earlier 10 uA core with the 64-fin branch); ``benches/tb_pfd.sp`` still finds no operating point at ss_cold with the bias block replaced by fixed sources, so its cause lies in the detector deck (listed)
   * - 38
     - The duty detector's offset is 3.0 to 3.2 mV, it averages the mean of ph, and the trim search ends up to a whole code low.
     - serious
     - Square ph up before the average, offset at most 1.3 mV or a chopped decision, a final decision half a code off, trim codes wired to the buffers.
     - not built yet (duty bench); listed
   * - 39
     - The logic bench's watchdog, outage and band-shift cases pass the slips they should catch.
     - serious
     - Tighter cases, each tried against its slip on a copy.
     - logic bench (run at commit 97d0c76: 322 of 322 cases; on copies the doubled watchdog missed 33, the ignored outage 3, the walk result one band high 2 and the 17-cycle gate 320 cases); the last is a registered fault
   * - 40
     - The retry count compares with equality, and the lock pin mixes two clock domains when the reference returns.
     - moderate
     - Compare with greater or equal; hold ref_stopped until the reference domain acknowledges it.
     - ``make rtl-test`` (run at commit 97d0c76: passes; with equality put back it fails on the retry count, and without the acknowledge the lock pin pulses at 9.56 us)
   * - 41
     - The phase-tap-swap fault stops the quad bench's settling check, the logic fault waits although rtl-test fails under it, and the hold-pump fault targets a row that fails without it.
     - serious
     - Register the logic fault, plant a circuit slip that the quad or duty bench measures after settling, and register the model-row fault once its row passes.
     - sign-off's faults check runs the 17-cycle search gate against logic_bench (320 of 322 cases missed on a copy at commit 97d0c76) and the hold pump's mirror ratio against hold_bandwidth (20.4 MHz at ss_hot under it, ``signoff sim model`` on a patched copy of commit 7ce9817); the circuit slip for the quad or duty bench is not planted yet (listed as fault_circuit)
   * - 42
     - CI took 63 minutes without its circuit faults; the settling run sits at a 4 ps step and the osc bench took 1750 s a corner.
     - serious
     - The osc bench reads every band at each window end in a run of its own with shorter windows, and ends each start once full swing holds. The settling run's step is not lengthened yet.
     - the ``osc`` bench's CPU at each corner (run at commit 1214b55 with seven ngspice processes on the machine: 1223, 1393 and 1233 CPU s at tt, ss_hot and ff_cold, under two thirds of the 40-minute limit but over the plan's 1000 s); CI's wall time in the clean-clone run (the clean-clone run of commit 9f927bf in the datasheet's sign-off run)
   * - 43
     - The ring has no supply or temperature rejection, so one calibration holds about 36 C.
     - moderate
     - The datasheet states the range that one calibration holds and the recovery by a new search.
     - ``make drift`` (not run on the new ring); listed as drift_after_lock
   * - 49
     - CI was red on a clean clone: the osc bench at ss_hot and ff_cold passed its 40-minute limit with up to nine processes on eight cores.
     - blocking
     - The osc bench is cut (see 42), and sign-off starts half as many bench runs as the machine has cores, because the loop and model benches run two ngspice processes each.
     - the clean-clone run of .ci/run at commit 9f927bf (datasheet, sign-off run)

Review of the plan revised after the second cut
-----------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 44
     - With the PFD held in reset by restart, the NOR of up and dn reads as perfect lock, so lock_ind would assert during every restart and a handover on its level would come at 90 degrees.
     - blocking
     - The lock indicator's RC is held at its unlocked level while restart or pre is high, the handover waits for a rise after the release, and the settling run fails unless lock_ind is low at the release.
     - not built yet (lock indicator, logic, loop bench); listed
   * - 45
     - A pring filter near a few hundred kHz adds more noise than it removes.
     - serious
     - The filter corner is near 10 kHz, bypassed while pre is high. On pring itself (1.6 Mohm and 10 pF) the header's gate current through the resistor moved pring by 2.6 to 19 mV after the release, so the filter (6.4 Mohm and 2.5 pF, so that nbias still starts quickly through the bypass) sits on the gate of the 64-fin sink that sets the diode's current, whose gate leaks about a hundredth as much. pring moves by 36 and 66 uV between pre high and low at tt and ss_hot. The sink's and the diode's own noise reach pring unfiltered.
     - ``benches/tb_filter_leak.sp`` (run at tt and ss_hot on the final filter, pring_offset); the failure note on the header's gate leakage; pring's line in the ``model`` bench's jitter estimate (run at commit 7ce9817: 1.00, 0.43 and 3.38 ps at tt, ss_hot and ff_cold, the ring's gain from pring 14, 5 and 51 times Kvco)
   * - 46
     - A 1 Mohm bias resistor on the coupled varactor gates puts their corner at the loop's zero, so the loop sees 0.75 to 0.85 of the static Kvco, and the gates take 0.7 us to settle.
     - serious
     - 2 kohm a gate with 240 fF of coupling and the varactor, a corner near 280 MHz (estimate from the values), the gates following a vctrl step with about 0.6 ns.
     - ``benches/tb_varactor.sp`` (run at tt, ss_hot and ff_cold on the ring of commit c8f60fb: vbvar 0.538, 0.512 and 0.565 V, the gates within 1 mV 154, 210 and 83 ns after a 1 ns supply ramp with pre falling at 200 ns); the loop bench's df/dvctrl is not built yet (listed as ring_gain)
   * - 47
     - Ten cycles are too short for the response alone to reveal a 2 x ring-gain error.
     - moderate
     - The ten cycles measure the ring's frequency step across the offset and fail beyond 20% of the model's Kvco.
     - not built yet; ring_gain listed
   * - 48
     - CI with the flow, the logic and three faults would take about 64 minutes at the first cut's packing.
     - moderate
     - The budgets' cuts are required, and the model-row fault goes on a short hold-loop bench.
     - not built yet beyond the osc bench's cut; CI's wall time in the closing run (the clean-clone run of commit 9f927bf in the datasheet's sign-off run)
