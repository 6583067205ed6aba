HESPER review table
===================

Every finding of the design reviews ("HESPER design review": R1 to R14 from the review held on the design before any
circuit existed, R15 to R18 from the review of the first landing, R19 to R23 from a reading of the updated design,
R24 to R39 from the review of the logic, model and corner landings, R40 to R45 from the review of the three landings
after them) and the four cases of a second review ("Cases
from a second review"; 2nd-1 to 2nd-4, restated below the table), with its severity, its fix, the test or run that
covers it and its status.

Severity is judged from the failing case: **high** when the product fails a requirement or stops working in use
(no lock, a runt or short period at clk_smp, a wrong phase, a failed duty budget); **medium** when a margin is thin,
a figure could pass or fail by luck, or the verification cannot show the case in the time CI has; **low** when only
a figure's resolution or a document is at stake.

Runs: **CI-1** is `.ci/run` on a clean clone of commit 5499c10 (2026-12-21); **CI-2** the same on commit f9754b1,
whose loop deck starts from zero state with a supply ramp; **L-3** the loop bench at tt, ss and ff side by side
(``signoff sim``) on a clean clone of commit d831918 (2026-12-22); **CI-3** ``.ci/run`` on a clean clone of commit
075c5f0 (2026-12-22; its verdict FAIL came from two project rows not yet listed, now on the pending list; every
figure quoted from it stands for the tree as it is); **CI-4** the same on commit 1615599, with coarse devices at
62.5 nm, which failed in the sampler bench and was taken back; **CI-9** the same on commit d9fd9df (2026-12-23), the
whole run, every bench at tt, ss and ff; **LG-1** the logic bench alone (``signoff sim signoff/hesper.toml logic``)
on commit ef1a881 (2026-12-23, 20:23 UTC). "Not run yet" means that no run of the test has been
made. The measurement programs behind the benches' figures have their own tests on synthetic waveforms with known
answers (`make meastest`, `tests/meas/run.sh`); these were not part of CI-1 or CI-2.

.. list-table::
   :header-rows: 1
   :widths: 6 20 7 24 24 19

   * -
     - Finding
     - Severity
     - Fix
     - Test or run that covers it
     - Status
   * - R1
     - The watchdog's heartbeat aliases; the frequency counter's expected count was wrong (8192 reference cycles
       where clk_dll gives 1024).
     - high: at exactly 3.2 GHz the reference is declared lost 20 ns after start, the gate is cleared mid-pulse
       and "back" never comes.
     - Heartbeat = a clk_dll counter bit toggling every 8 cycles; lost after no change for 4 clk_reg cycles (7
       since R21), back after 3 changes; counter pass band 896-1152 (892-1156 since R22), reading 0 when clk_dll
       stops.
     - Logic bench: reference at 2.8, 3.2 and 3.6 GHz with clk_reg at the exact ratio and at ±100 ppm, no false
       loss (``heartbeat_*``); a stop detected in time (``detect_*``); the first "back" after reset
       (``back_after_reset_*``); the frequency counter's own bench (``tb/hesper_freq_tb.cpp``).
     - CI-3: every heartbeat case (2.8, 3.2, 3.6 GHz, exact ratio and ±100 ppm) without a false loss; the
       frequency counter's 15 cases pass (row logic_watchdog met).
   * - R2
     - The lock test cannot fire at the loop's own delay.
     - high: a 10-cycle, 5-LSB limit cycle; lock and out_en never rise and no loop row has a figure.
     - Loop delay d = 2 stated; after the first reversal one update every d + 1 cycles (a 1-LSB dither of
       period 6); lock judged on X = C·coarse + fine; a locked window of whole dither periods (24 cycles since
       R19).
     - Logic bench cases ``lock64_*`` (lock within 64 clk_dll cycles, lock point at 8 places over an LSB and at
       a carry) and ``hold1000_*`` (no loss in 1000 cycles), row logic_lock, planted fault ``no_gearing``; deck A
       of the loop bench.
     - CI-1: 22 of 22 cases pass and the fault is caught. CI-3: 22 of 22 with lock on 8 updates; deck A locks at
       tt, ss and ff; the fault no_gearing is caught.
   * - R3
     - Selector B was written two phases ahead.
     - high: on a step pa gives a ~12 ps pulse and a 39 ps period.
     - B's input ph j is selected by s[j-1]: in state k, pa = ph k and pb = ph k+1.
     - Select bench, pb - pa = T/8 in all 8 states and across the 7→0 wrap at 3.2 and 3.6 GHz (row
       select_spacing); planted fault ``pb_two_ahead``; measurement test ``select_pb_two_ahead`` (the measure
       reads pb two phases ahead as a 40 ps spacing error and steps_ok = 0).
     - CI-1: worst 3.28 ps (ss) against 6. CI-3, phases through cell-sized drivers: worst 5.12 ps (ss); the fault
       pb_two_ahead is caught; the measurement test passes.
   * - R4
     - Lock and out_en live in the stopped clock domain.
     - high: at the reference's return the stale out_en re-enables the output before any relock.
     - "Lost" clears lock, its counters and out_en in the clk_dll domain (asynchronous assert, synchronous
       release), keeping the codes; out_en rises only after lock requalifies; relock is timed from the return.
     - Logic bench with a stop (100 ns since R21): lock low until requalified, out_en after lock
       (``loss_and_relock``, ``relock_time``, ``write_waits_while_stopped``); deck B the same in transistors.
     - Logic bench, CI-3: the outage cases (out_en before gate_clr, lock low until requalified, out_en after
       lock, codes and X held) pass. Deck B, events bench (deck B, runs E-tt, E-ss, E-ff of the README): lock low from the loss's detection (59 ns after the
       stop) to the re-enable, out_en only after lock requalified (rows events_lock, events_out_en met at every
       corner).
   * - R5
     - The transistor loop run cannot fit CI.
     - medium: the whole-DLL deck cannot be signed off in CI's time.
     - Two decks side by side (A: start, lock, window; B: shift, loss, return, relock); self-test blocks left
       out; the whole deck timed on a 20 ns slice first, which sets lengths and step.
     - The timed slice (design notes); signoff's per-bench times in CI.
     - Slice: 8.5 s a simulated ns at a 2 ps step (548 instances). Run L-3: deck A of 272 ns with 679 instances
       in 1390-1488 s a corner. CI-3: 39 minutes in all (pending: loop_bench_cost).
   * - R6
     - The model comparison measured the dither's phase.
     - medium: step_diff_pct could reach 20-30% by luck.
     - Compare on the slew, the dither's period and amplitude reported apart (refined by R23).
     - The comparison rerun with the model's start moved by ±0.3 LSB.
     - Run L-3 at ss and ff, the model's line moved by ±0.3 LSB against the same transistor run: ff 0.07% both
       ways; ss 0.10% and 24.2% (the threshold crossed a code, R23). Listed on the pending line `model`.
   * - R7
     - A reference cut off mid-high passes a short pulse.
     - high: a 70-80 ps pulse reaches clk_smp before the watchdog clears the gate (min_pulse).
     - The receiver holds each high phase it begins until ph2 has risen (3T/8 plus three gates).
     - Cut bench (rows cut_min_high, cut_min_low, cut_min_period, cut_ok).
     - Run CI-17: shortest high 140.0 / 138.1 / 131.9 ps at tt / ss / ff (before: 57.4 / 77.8 / 34.1).
   * - R8
     - Below T/2 the filter has no way out.
     - high: a loss during the sequencer, a handover near T/2 or a borrow past band 0 reads late for ever: no
       lock, no output.
     - "Back" resumes the interrupted mode; handover one band above the first early band; saturation at (0,0)
       and (7,15); 16 one-sign decisions at a saturated end restart the sequencer; the watchdog leaves reset in
       "lost".
     - Logic bench: a loss at each sequencer band, late forced after handover, late at the bottom, early at the
       top; the model's cold start at every corner from 2.8 to 3.6 GHz.
     - CI-3: the sequencer cases (a loss at each band, late after handover, the saturation restarts, range_fail,
       the 3-of-4 vote) pass (row logic_sequencer); the model's cold start at 2.8, 3.2 and 3.6 GHz locks with no
       false lock at every corner (cold_lock 377.7 ns worst).
   * - R9
     - Divider, toggle flop and ring come back wrong after a stop.
     - high: clk_dll may edge during a stop, or the output returns 39 ps late after an unrequested step.
     - div8 with keepers; tflop and ring static, with a shared reset released while the reference runs.
     - div8 bench with ph0 stopped 100 ns and 10 µs, held low and high, at every corner and both temperature
       ends (rows div8_stop, div8_resume); deck B's phase check after re-enable; measurement tests ``div8_*``
       (a pulse or a droop inside a stop, a divide by 6, the worst droop in either order).
     - CI-1 and CI-3: no output edge in any stop and whole cycles after, at every corner and temperature end; the
       measurement tests pass. Deck B: clk_smp's phase after the re-enable within 0.21 / 0.21 / 0.17 ps of its
       phase before the loss at tt / ss / ff, no stray period (row events_phase).
   * - R10
     - The fine LSB and the sampler's offset barely fit 4 ps.
     - medium: the locked-error budget adds up to 4.0 ps against 4.
     - The filter keeps 2 fractional bits and a first-order modulator dithers the fine LSB; sampler aperture
       budget 1.0 ps.
     - Deck A at every corner (lock_error); the sampler bench's aperture offset.
     - CI-2: 2.39 ps at tt and ss, 3.10 ps at ff. CI-3 (after R15's fix): 0.61 / 0.11 / 0.31 ps at tt / ss / ff;
       the filter reaches LSB/2, not LSB/4 (R16).
   * - R11
     - The select change after a step is too slow at ss.
     - high: a switch after ph k rises gives a ~33 ps pulse on a step.
     - Two 4:1 halves and two 2:1s driven by q and qb; the ring re-points the idle half afterwards; the tflop is
       a D flop loading the retimed request.
     - Select bench: pb's fall to pa's switch (row select_switch, ≤ 70 ps) and the shortest pa pulse over 8 steps
       at 3.2 and 3.6 GHz (row select_pulse); deck B at every corner.
     - CI-3: 43.7 ps at ss against 70, shortest pa pulse 136.1 ps. Select bench after the doubled-wire fix:
       44.8 ps at ss (58.1 ps with doubled wires). Deck B: the two shifted periods 351.6-352.5 ps against T + T/8 =
       351.6 ps, shortest period 311.0 ps (ss) against 297 (rows events_shift, min_period).
   * - R12
     - Supply-ripple jitter has little margin.
     - medium: 8.6-10.7 ps peak to peak against 12.
     - A per-block sensitivity budget summing to ≤ 0.8 ps/mV at ss; an RC supply filter where needed; the ripple
       bench at the longest deskew code.
     - A DC sensitivity deck; the ripple bench at ss, ph7, deskew 31.
     - Ripple bench (runs RP-tt/ss/ff of the design notes, commit ec3d65d, all eight selections): jitter 4.82 /
       6.80 / 2.79 ps at tt / ss / ff, worst at ph7; DC sensitivity 0.50 / 0.71 / 0.34 ps/mV; no receiver edge in
       100 ns with the reference lost. No supply filter needed.
   * - R13
     - The duty budget was one lump and the bench never moved the deskew.
     - high: the blocks' systematic skews add to 3-7.6% against 4%.
     - Per-block shares (rx 1.0, line 0.5, psel and gate 0.8, dskew 0.4, obuf 0.3%); tap-load dummies on each
       cell's inner node; dskew loads on paired nodes.
     - Duty bench at ss and ff, deskew 0 and 31; the block rows rx_duty, line_duty, deskew_duty, obuf_duty.
     - CI-3: deskew_duty 0.49% (ff 125 °C) and line_duty 1.45% (ss 125 °C) against 0.4 and 0.5%, both pending,
       now that the benches carry the real loads. Duty bench (runs duty-tt/ss/ff): clk_smp's duty 48.58-49.98%
       over the 16 cases at every corner (rows duty_low, duty_high met), shortest pulse at any block boundary
       150.6 ps; shares over budget: selector and gate 1.10% at ss (0.8), line 0.57% at ff (0.5), deskew 0.55% at
       ff (0.4); the receiver's input buffer 1.60% at ff has no share yet (pending: duty_shares).
   * - R14
     - Self-test accuracy had no budget and the parts exceeded 1.5%.
     - medium: about 2.3% of error, and a swapped pass clips near 54%: the self-test misjudges parts.
     - Budget ≤ 1%: the mid-step is reported, rcavg is a plain R-C from clk_smp, stcmp's input pair split into 4
       or more instances each.
     - Self-test bench at ss and ff with 46, 48, 50, 53 and 54% duty; the blocks' smoke bench ``stblocks``
       (rows st_*).
     - CI-3: the self-test controller's 41 cases pass (reading error 0.271% against a half step of 0.323%);
       stblocks rows met except st_rcavg (0.060% at ss with real edges, pending). The self-test bench
       (benches/selftest) completes at tt and ss, run CI-9: worst reading error 0.282% and 0.245% over the seven
       duties, 48, 50 and 53% pass, 45, 54 and 55% fail (band_ok 1); at ff its transient stopped with "timestep
       too small" at 35 ns under trap. With Gear (runs ST2-tt, ST2-ss, ST2-ff of the design notes, self-test
       blocks): 0.315 / 0.329 / 0.476%, band_ok 1 at every corner. The selftest measure has its own
       known-answer and garbled-input cases in ``make meastest``.
   * - R15
     - The sampler's offset in the loop is 2.4-3.1 ps, not the 0.05-0.09 ps of its own bench.
     - high: ff's locked error is 3.10 ps against 4 before mismatch and doubled wires.
     - ph0 and ph8 reach the sampler with the same edge rate and load at every corner; the sampler bench uses
       the real drivers.
     - Loop deck at every corner (locked error ≤ 2.0 ps aimed, row 4 ps); the sampler bench with the real
       drivers at every corner.
     - CI-2 (before the fix): 2.39 / 2.39 / 3.10 ps. Run L-3: 0.61 / 0.11 / 0.31 ps. CI-3: 0.61 / 0.11 / 0.31 ps
       at tt / ss / ff; sampler bench with the real drivers 0.070 ps worst. Fixed.
   * - R16
     - R10's quarter-LSB claim cannot hold.
     - medium: a budget claim; five logic-bench cases fail at 0.31-0.44 LSB against 0.25.
     - The budget is LSB/2 plus the sampler; the ``mean_*`` cases stay in the logic bench as listed misses that
       don't fail CI, and logic.failures counts the others.
     - Logic bench: the ``mean_*`` cases printed as listed misses; deck A's locked error.
     - CI-3: the five mean_* cases are printed as listed misses (each on the pending list), logic.failures counts
       the other 180 cases: 0 failures.
   * - R17
     - The loop decks cost more than CI can carry.
     - medium: CI would take 90 minutes on 8 cores against a 120-minute wall, with deck B still to come.
     - Deck A loads its preset at the first accepted clk_reg edges and carries no shift (deck B does); each deck
       under 40 minutes a corner; CI under 90 minutes.
     - signoff's per-bench times; the whole ``.ci/run`` time.
     - Run L-3: deck A 1405 / 1390 / 1488 s at tt / ss / ff. CI-3: 39 minutes in all on 8 cores. Deck B, split
       at the return (B1 294 ns, B2 302 ns): 2614 / 2873 / 2667 s for B1 and 2247 / 2439 / 2347 s for B2 at tt /
       ss / ff, each corner's pair side by side on a shared machine; B1 comes near 50 minutes (pending:
       events_bench_cost, loop_bench_cost).
   * - R18
     - Code changes are simulated with all bits switching at once.
     - high: a carry or deskew 15→16 passes through far codes, and a period can shrink by up to 22 ps.
     - Codes retimed beside their loads, or changed only while no edge is in flight; a stated bit skew in the
       decks. Built after CI-2: code drivers (``hesper_cdrv``, a latch a bit released at clk_dll's fall), not yet
       in ``hesper_top``.
     - A bench moving deskew 15→16 and the band 3→4 carry at that skew (the ``codestep`` bench, 40 ps of logic
       skew, rows codestep_*): no period under T - 1 LSB, no pulse under 125 ps; measurement tests
       ``codestep_*``.
     - CI-3: the code drivers are in hesper_top; codestep: the line's carry meets T - 1 LSB; deskew 15→16 gives
       306.3 ps against 309.5 (pending: codestep_period); shortest pulse 147.3 ps.
   * - R19
     - The loop decks still cannot fit a 40-minute corner.
     - medium: deck A about 410 ns and deck B 515-540 ns; CI would take 100 minutes.
     - Lock on 8 updates (24 cycles) with 3 sign changes; a 24-cycle locked window; deck B may split at the
       return; each deck under 50 minutes a corner, CI under 85.
     - signoff's per-bench times; the whole ``.ci/run`` time; measurement tests ``loop_*`` (the loop measure's
       window: 24 clk_dll cycles from 8 after lock, with other errors, currents and steps placed just outside
       it).
     - Lock on 8 updates, a 24-cycle window, deck A stops itself 90 ns after lock. Run L-3: 272 ns, 1390-1488 s a
       corner. CI-3: 39 minutes in all. Deck B split at the return into B1 and B2 side by side; in CI-7 B1 took
       3447-3772 s a corner (over 50 minutes) and CI 85.3 minutes: with the reference stopped a time point takes
       about 12.7 Newton iterations against 4 (runs X-tt), not cured yet (pending: events_bench_cost). CI-9: B1
       4367 / 4749 / 4444 s, B2 3815 / 4033 / 3996 s, deck A 1709 / 1631 / 2472 s at tt / ss / ff, CI 104 minutes.
       The receiver at equal inputs is not the stop's cost: with both legs held 60 mV apart the stop took 14.5
       iterations a point against 12.7 (B2 cut at 58 and 100 ns, scratch copies of CI-9's tt deck).
   * - R20
     - A delayed clear still cuts a clock that returns just before it.
     - high: a 42 ps pulse at clk_smp.
     - The gate applies the clear only while its input is low (a latch transparent while the input is low).
     - The model's sweep of the return time in 25 ps steps over the ns before gate_clr; the ogate bench at the
       worst point (rows ogate_clr, ogate_clr_in_high).
     - CI-3: ogate_clr_in_high met at every corner (the pulse in flight ends whole); the model's return-time
       sweep: shortest pulse 155.8 ps at every corner (≥ 125).
   * - R21
     - A 60 ns outage is shorter than the watchdog's detection.
     - medium: lock may drop after the reference is back; deck B's check fails and the corner has no event
       figures.
     - Lost bounded at 7 clk_reg cycles after the last toggle (≤ 70 ns); deck B stops the reference for at least
       100 ns and checks that lock fell; shorter stops are ridden through.
     - Logic bench: 60 ns stops at 8 phases of the heartbeat at 2.8, 3.2 and 3.6 GHz, printing the latency
       (``stop60_*``, ``detect_*``, ``outage_*``); the model's outages of 20-120 ns.
     - CI-3: detection 69.6 ns worst after the last toggle (row logic_detect, ≤ 70); 60 ns stops at 8 phases at
       2.8, 3.2 and 3.6 GHz all detected. The model's outages: the model bench's relock after a 100 ns loss.
   * - R22
     - The frequency counter fails at the ends of the range.
     - medium: at 2.8 GHz with clk_reg 100 ppm fast the count reads 895 in about 9% of windows: a legal reference
       fails.
     - Pass band 892 to 1156.
     - The frequency counter's bench (``tb/hesper_freq_tb.cpp``): 2.8 GHz with clk_reg +100 ppm and 3.6 GHz
       with -100 ppm, 50 windows each at random start phase; 2.7 and 3.7 GHz must fail.
     - CI-3: 50 windows at 2.8 GHz +100 ppm (895-896) and at 3.6 GHz -100 ppm (1152-1153) all pass; 2.7 and 3.7
       GHz fail.
   * - R23
     - model_step counted in whole decisions.
     - medium: one decision moves the figure by 14% at ss (11% at ff), so the row passes or fails by luck.
     - Compare continuous trajectories in ps (time to half the step, rms over the slew), each against its own
       settled mean; the threshold difference printed apart.
     - R6's rerun with the start moved ±0.3 LSB, at ss and ff.
     - CI-3: step_diff_pct 0.12 / 0.10 / 0.07% at tt / ss / ff (row model_step met). The ±0.3 LSB rerun (run
       L-3): see R6; the figure jumps by about one LSB's share when the threshold crosses a code.
   * - R24
     - The sign-off cannot carry the last parts of the specification.
     - medium: CI-9 took 104 of its 120 minutes on 8 cores, CPU-bound; the flow, the noise estimate and four more
       ripple phases are still to come.
     - The step grows where nothing switches (a breakpoint source keeps the small step while edges run); the
       chatter deck holds the receiver and the input buffer alone; the loop decks' step from a recorded trial;
       each bench over 10 minutes a corner says where its time goes.
     - Per-bench CPU times in the closing note; the whole ``.ci/run`` time.
     - In progress. The events decks carry a step bound (2.5 ps where edges run, up to 20 ps in the stop) and a
       1 Tohm node shunt (B1 1115 s and B2 1386 s at tt alone, run EV-tt, against 4367 and 3815 s in CI-9); deck A
       runs at 3 ps (step trial LC-30/35-tt, EV-30/35-tt); a larger step where no figure reads the run (the
       watchdog's start, the settling before lock) held at tt and ss but did not converge at ff (runs EV-c5-ff,
       LS-win-ff); the line bench holds each code only the periods its edge needs, the self-test runs four decks,
       the codestep cycle is shorter, one lock-code search serves three benches. Run CI-12 (clean clone of
       ecfdeab, 2026-12-24): 83 minutes (CI-11 98, CI-10 88), 36385 CPU-seconds of ngspice, of which the events,
       loop and self-test benches take 75%; not yet under 60 (signoff/pending, loop_bench_cost).
   * - R25
     - ripple_jitter measures 4 of its 8 phases.
     - medium: the selector's even half and pa's q = 0 leg are never measured under ripple.
     - All 8 selections, one ripple period each.
     - Ripple bench at every corner, worst of 8.
     - Fixed: the ripple bench runs all 8 selections, one ripple period each; worst ph7, 4.819 / 6.798 / 2.786 ps
       at tt / ss / ff (runs RP-tt/ss/ff, commit ec3d65d).
   * - R26
     - lock_error's window is half its row's.
     - medium: the row averages 48 clk_dll cycles after lock; the measure took 24.
     - 48 cycles, as the row says; deck A ends once its window is over.
     - Loop bench at every corner.
     - Fixed: lock_error over 48 clk_dll cycles, deck A stopping one reference period after its window (one
       clk_dll cycle until run CI-12); at tt 0.657 ps at 2.5 ps, as with 24 cycles (the dither repeats every 6
       cycles; loop run at tt on commit 76663f7); at its 3 ps step 0.503 / 0.208 / 0.154 ps at tt / ss / ff
       (run CI-11).
   * - R27
     - The 100 ns outage is never simulated in one piece.
     - medium: B1's stopped tail and B2's stop were added; the held DLL never came back after 100 ns.
     - B2 holds its own stop of at least 100 ns before the return; the events measure refuses a shorter one.
     - Events bench at every corner; measurement tests of the events measure.
     - Fixed: B2's return at 169.56 ns, its own stop 110.9 ns at tt (run EV-tt); the events measure refuses a B2
       stop under 100 ns (measurement test).
   * - R28
     - Five measurement programs behind binding rows have no tests.
     - medium: events, ripple, duty, mismatch (its statistics in awk) and selftest carry binding rows; the loop
       program's tests passed with falling edges taken for rising ones.
     - Known-answer, both-orders and garbled-input cases for each; the mismatch statistics in a tested program;
       ph8's falling edge given its own offset in the synthetic runs.
     - ``make meastest`` (``N passed, N failed``).
     - Fixed: the events, ripple, duty, selftest and mismatch-statistics measures have known-answer,
       both-orders and garbled-input cases; the mismatch statistics moved from awk into ``mismatch stats``; ph8's
       falling edge has its own offset in the loop cases.
   * - R29
     - model_step compares the logic with itself.
     - high: a stand-in transistor line with every code weight 15% larger scored 0.0002% against the model.
     - The transistor trajectory from the deck's own ph0/ph8 crossings, the model's from its own equations, both
       in ps from the same start; the offset between their settled means printed apart.
     - Loop bench at every corner; a comparison test where a line 15% off fails.
     - Fixed in the comparison: the transistor trajectory from the deck's own ph8/ph0 crossings, the model's
       from its line equations from the same preset; a line 15% off in its weights fails the comparison's test
       (90-104%). At tt model_step is 1.31% (was 0.12%), and R6's rerun at tt gives 1.31% and 19.5% (loop run at
       tt on commit 76663f7); run CI-12: 1.34 / 0.53 / 0.38% at tt / ss / ff, and R6's rerun (the model's line
       -0.3 / +0.3 LSB) 1.34 / 19.5%, 0.53 / 24.0% and 0.38 / 12.7%: at ss the +0.3 LSB start misses 20%.
   * - R30
     - The watchdog's freeze enters clk_dll unsynchronised.
     - high: an outage of 25-60 ns can hold a carry half-done or toggle step_req without the phase count.
     - The freeze (codes, X, mode, sequencer, pacer) and the clear of lock and its counters through a two-flop
       clk_dll synchroniser; only out_en keeps the asynchronous clear (the gate retimes it). After a stop the
       freeze is seen at the 2nd edge after the return and freezes the 3rd, the first edge whose decision was
       sampled after the return (the early synchroniser has the same two flops); the 1st and 2nd are ordinary
       loop steps on decisions sampled before the stop.
     - Logic bench: lost at 16 phases of a running clk_dll cycle and once with the coinciding edge catching it,
       locked with a shift of 7 running (``freeze_locked_*``) and slewing through the carry (4,15) to (5,3) at the
       freeze's edge (``freeze_slew_*``): hold at the 2nd edge after lost, every update a legal encoder step,
       codes and X still while frozen, the code within 1 LSB of X, 7 step_req toggles with the step count and
       the phase, busy falling after the last step; the outage, stop-in-slew and sequencer-loss cases check the
       freeze at the 2nd edge after the return. The flow's crossing report comes with the flow.
     - Fixed in the logic; LG-1: the 34 freeze cases pass, watchdog 0 failures of 66 (row logic_watchdog met);
       a planted split freeze in a scratch copy failed 31 of them. A cycle-based bench cannot show the old
       fault itself. Not yet: the flow's crossings (flow not built); the transistor decks with the logic in
       d_cosim (loop, events) not rerun on this logic.
   * - R31
     - Two logic-bench checks cannot fail, and sequencer cases are missing.
     - medium: relock_time passes on any relock; shift_while_busy_ignored compares an index always in range; no
       case puts the handover above T; a stuck sampler restarts the sequencer with no flag.
     - Relock bounded by the logic's own counts (3 heartbeat changes within 24 clk_dll cycles and 3 clk_reg
       cycles of the later of the return and lost, then 33 edges to lock: 172.5 ns at 3.2 GHz, lock 32 to 33
       clk_dll cycles after back); busy's fall after the last step and within 8 clk_dll and 3 clk_reg cycles
       of it; STATUS.sat_fail (bit 14, sticky) set by a saturation restart.
     - Logic bench: relock_time, shift_while_busy_ignored; cold_thr_band0..7_hi/lo (T 0.4 LSB under the
       handover code and 0.4 LSB over band k fine 0, band 7 included), cold_above_T_ss3.6GHz (T 1.7 ps under
       D(1,0) at 3.6 GHz), seq_stuck_early (sat_fail set, no lock, cleared by the next start).
     - Fixed; LG-1: 80 relocks within the bound (at most 168.8 ns, lock 32.1 to 32.9 cycles after back), busy
       fell 22.5 ns after the last step, the 17 handover cases and seq_stuck_early pass (row logic_sequencer: 0
       failures of 40); 237 cases, 0 failures, 5 listed misses.
   * - R32
     - 96 devices use gate lengths the kit cannot draw.
     - high: the line's, banks', keepers' and deskew loads' delays rest on the model extrapolated in length.
     - Every device at l = 21 nm; a longer device becomes a stack, a larger capacitor more fins.
     - Every row at every corner on the new cells; ``make test`` refuses another length.
     - Built: every device of spice/ and of the benches' decks at 21 nm; ``make gatelength`` (in ``make test``,
       tools/gate_length.py) fails any other length and lists no file now. Delay cell attempt 2 (slvt inverters
       15 n + 10 p in both stages, a 3-fin tap-load dummy, slvt banks 4-8-16-32 and 50-100-200 fins): line bench
       at tt, ss, ff and both temperature ends (runs kc2.line.*): range_short 273.04 ps worst (ss 125 C),
       range_long 364.19 ps worst (ff -40 C), ratio 12.473-12.509, line duty 0.43% worst, met; the budgets 250 /
       390 ps missed (pending). Deskew loads, code drivers' and divider's keepers at 21 nm (deskew attempt 2).
       Every row at every corner on these cells: runs CI-14 and CI-15 (README).
   * - R33
     - A deskew step shortens a period by two LSBs.
     - high: deskew 15 to 16 gives 306.2-306.8 ps against T - 1 LSB = 309.5 ps (codestep bench, CI-9).
     - The complements driven from the code drivers, released with their bits.
     - Codestep bench at every corner and at the crossings.
     - Not met after five recorded attempts: complements from the code drivers, released with their bits, at one
       fan-out (deskew attempt 2): 302.61 / 300.36 / 308.23 ps at tt / ss / ff (runs F2.codestep.*): a load
       switching off is fully on and pushes an edge in flight at once, one switching on couples only late in its
       line's edge (design notes, kit-legal devices); row codestep_period stays on the pending list.
   * - R34
     - The ring can hold a state that nothing restores.
     - high: 0000 leaves clk_smp dead while lock is 1; 1111 holds it high; two ones give a 62-75% duty.
     - A self-correcting feed, or a read-back of s0 that re-asserts the ring's reset while the gate is cleared.
     - Select bench started from 0000, 1111 and two ones.
     - Fixed in hesper_ring (attempt 2): 14 clears that keep the highest one of the holding half, read from the
       other half's copies, and a reset gate that acts when no even latch holds a one. Select and select_doubled
       benches at tt, ss, ff start from 0000, 1111 and two ones: one-hot before the gate opens, shortest pulse
       133.7 ps, every step row met (runs SEL2-F-*; rows select_lost, select_lost_pulse and their doubled
       twins, run CI-14).
   * - R35
     - A reference that stops high leaves clk_smp high.
     - high: the gate's clear acts only while its input is low; every phase stays high.
     - At "lost" the watchdog drops rx_en for a clk_reg cycle or two.
     - A short deck with the reference stopped high at every corner; a logic-bench case for the rx_en pulse.
     - Fixed in the output gate (attempt 3): a long-high detector (an RC from the gate's input, reset while the
       gate is closed or its input low) lets the watchdog's clear land on an input held high after about 0.7 RC
       (1.3-2.9 ns over the corners), and can only close the gate. The stophigh bench (receiver to clk_smp, the
       reference stopped high, out_en and gate_clr as the logic moves them) at tt, ss and ff: clk_smp low 20.20 /
       20.27 / 20.16 ns after lost (at most 30), shortest pulse 155.17 / 150.68 / 152.97 ps, run CI-15. Attempts 1
       (the rx_en cut in the logic: a running pulse cut short) and 2 (in the receiver: its DC sweep stopped beside
       the 21 nm loads) not kept (design notes). With its R on the gate's input the detector cost 0.38 points of
       duty at ss (run CI-15: 45.854%); with R on the gate's clock node duty_low reads 46.215% at ss and the
       stophigh rows 20.16-20.27 ns, 151.2 ps shortest pulse (runs G5-*).
   * - R36
     - The receiver's built-in offset turns input slew into duty error.
     - medium: a sine of the same amplitude gives 46.5% at tt and 45.1% at ss.
     - The datasheet's pin table states the input slope its duty figures need.
     - Rx bench with a sine reference at every corner.
     - Measured: the rx bench prints the duty with a sine (46.46 / 45.00 / 47.17% at tt / ss / ff) and with
       40, 60 and 80 ps edges; the receiver's 1% share needs at least 0.032 V/ps differential at the crossing
       (ss), which the datasheet's pin table states.
   * - R37
     - The datasheet rounds a miss into a pass and leaves misses out.
     - low: the coarse ratio at ff printed as "12.97-13.00" while its figure was 13.004.
     - As many decimals as a limit needs; every pending row in Known limits.
     - Reading the datasheet against ``signoff/pending``.
     - The datasheet's and the README's tables are written by tools/results_table.py from a sign-off run's
       figures, each printed with the decimals its limit needs, and the datasheet's known limits list every row of
       ``signoff/pending`` (run CI-14); measured figures moved out of the netlists' comments into the design
       notes.
   * - R38
     - Some benches feed blocks from ideal sources.
     - medium: the mismatch deck's input buffer from a pulse source, the self-test's clk_smp from a PWL into two
       inverters, the logic's outputs through 0-ohm bridges, clk_dll with a wire and a bridge only.
     - The real drivers and loads at each of those inputs. The mismatch bench's spacing deck: the receiver ahead
       of the input buffer. The self-test deck: clk_smp from hesper_obuf into 15 fF. The duty bench: every logic
       output into the DLL passes the port buffer that the flow places (the kit's BUFx2, rvt, from its schematic
       netlist); clk_dll drives the CLK pins of the synthesised logic's 187 clk_dll flops and early the D pin of its
       synchroniser flop (the kit's extracted DFFASRHQNx1; the counts from ``tools/logic_loads.sh``, yosys on the
       RTL). Left: the whole-DLL decks (deck A, deck B: the cells' functions are in ``benches/dll_deck.sh`` but not
       placed, for their cost, about a quarter more CPU), the ripple bench (codes tied to rails, step_req a
       source into the toggle flop, clk_dll and early unloaded), the select bench (req a source into the toggle
       flop), the codestep, deskew and ogate benches (bench inverters, not the kit's cells).
     - The benches' decks; runs M1-tt (mismatch), ST4-tt (self-test), DT-tt-2 (duty) at tt (design notes).
     - Partly fixed.
   * - R39
     - The main job fails on a new machine.
     - medium: ``make model-run`` stopped at its plot; matplotlib was on no Python of a new machine.
     - The main job installs Debian's python3-matplotlib when it is missing; ``.ci/run`` runs the main job on the
       clean clone before the tests.
     - ``.ci/run``.
     - Fixed: ``make model-run`` installs python3-matplotlib when it is missing; ``.ci/run`` runs it first.
   * - R40
     - model_step passes or fails with where the threshold falls inside one LSB.
     - medium: the ss model against itself with its line 0.3 LSB longer scored 18.5%, 0.4-1.0 LSB longer 24.2%,
       while the loop's dynamics were the same; the comparison's test moved trajectory and dither together.
     - A comparison that a loop designer accepts on the response to a phase step: a few percent for the same loop
       with its line moved by up to half an LSB either way; a line 15% off in its weights fails at every offset.
     - compare_test (``make model-test``) at each committed fit; the loop bench's model_step at every corner.
     - Fixed: model_step is the least figure over the model's line moved by k/20 LSB, k = -10..10 (ties within
       0.01 point to the offset nearest the fit's own line), with a step-size term, printed with its offset.
       compare_test: the same loop at sub-LSB offsets at most 0.0007%; weights x1.15 and x0.85 28-166% at every
       offset. Loop bench: model_step 1.877 / 0.649 / 1.783 % at tt / ss / ff, at offsets 0 / -0.05 / 0 LSB (run CI-16).
   * - R41
     - A stop of 25 to 60 ns pulses the lock pin and opens clk_smp before the relock.
     - high: 29 of 68 probes pulsed lock for 0.8 to 30.8 ns, most with out_en opening clk_smp for up to 28 ns.
     - The lock pin from a clk_reg flop; lock and out_en rise only once the heartbeat has run after lock_q.
     - Logic bench: 35 ns stops while the lock window counts, at several stop phases (16 short_stop cases).
     - Open: built on branch r41, not landed. The pin is a clk_reg flop that rises at the first heartbeat change
       evaluated one clk_reg edge after lock_q is seen (any stop before lock_q has then ended or been flagged),
       cleared at lost; out_en and a pending shift wait for it. It waits for one heartbeat change, not for the
       watchdog's whole bound (7 clk_reg cycles), which the branch's design notes argue is enough. The 16
       short-stop cases fail on the landed logic (pin pulses of 9.4-30.6 ns) and pass on the branch's (run LG-R41:
       253 cases, 0 failures); relock to the pin at most 207.4 ns (168.8 before; row relock 400 ns). Not landed:
       the pin lags lock_q by 3-6 clk_reg cycles, which lengthens deck A's run to its locked window and the events
       decks by 30-60 ns each, some 2,500 CPU-seconds over the three corners that the sign-off's budget does not
       have (design notes, the lock pin).
   * - R42
     - The check "lock not cleared at the first frozen edge" cannot fail.
     - medium: it read the pin, whose fall equals lost's rise whatever lock_q does.
     - Check lock_q itself.
     - Logic bench; planted fault late_lock_clear (lock_q cleared at the 5th frozen edge).
     - Open: on branch r41 with R41: the outage and freeze cases ask lock_q to fall at the first frozen edge and
       the pin at lost; the planted fault makes 50 of 82 watchdog cases fail (run on a patched copy of the
       branch).
   * - R43
     - The sign-off's CPU is the project's landing risk on a two-core machine.
     - medium: run CI-12 used 37,857 CPU-seconds, over five hours on two cores against CI's 120 minutes.
     - Each closing note gives the total and each bench's CPU at each corner; at most 38,000, aiming at 28,000.
     - /usr/bin/time of ``.ci/run``; a sampler of the ngspice processes by bench and corner.
     - Open: run CI-16 took 44,264 CPU-seconds, over the budget, on a machine shared in part with other runs (its
       benches' CPU at each corner in the design notes, Run CI-16); no whole sign-off was run alone. Levers tried and recorded in the design notes (larger steps where no figure reads the run,
       windowed self-test decks: neither converged at ff); kept: the events deck's stop code and its step window
       that leads the logic's outputs.
   * - R44
     - The whole-DLL deck's start converges by chance.
     - medium: deck A at ff with T = 277.8 ps stopped 2.165 ns in; 277.9 and 278.5 ps ran.
     - Find the stiff or floating node and mend the circuit or the deck's start.
     - The first 5 ns of deck A at ff at periods across 2.8 to 3.6 GHz (benches/loop/start.sh).
     - Fixed in the delay line: ph8's dummy next-cell input is a whole cell on the codes (its inverter alone into
       a wire was the deck's fastest node, where the stops gathered). Before: 5 of 20 periods stopped at ff (run
       ST-B); after: 14 periods at ff, 277.8 ps among them, and 277.8 / 357.1 ps at tt and ss ran (run ST-A). The
       events deck's stop at ff (run CI-15, at gate_clr's rise) had another cause: its step window came 25 ps
       after a logic output's change; the window now leads (run EVL-ff: every events row met at ff).
   * - R45
     - The locked loop's own dither moves the sampling clock and no figure counts it.
     - medium: the line end's error spans 3.1-3.9 ps p-p in lock, a tone near 166 MHz at -43 to -41 dBc on a
       1.6 GHz input.
     - The time-interval error of clk_smp against the reference in lock at the worst phase, a project row at every
       corner with its tone; a reduction weighed against lock_error.
     - Loop bench: ph7's time-interval error over deck A's locked window (row dither_tie, at most 4 ps p-p).
     - Measured, not reduced: dither_tie 2.29 / 2.80 / 2.10 ps p-p at tt / ss / ff, the tone at 166.5 MHz with
       1.06 / 1.29 / 0.96 ps amplitude, -45.5 / -43.7 / -46.4 dBc on a 1.6 GHz input (run CI-16). ph7, the selector's
       last input, moves by the line's whole step; deck A keeps the selector at ph0, so the figure is read at ph7
       itself, and the path after the selector adds a constant delay there (ideal supply). The reduction (holding
       one code once the alternation is seen, or a finer step in lock) is not made yet.
   * - 2nd-1
     - The watchdog's asynchronous clear can cut a clock that has already returned.
     - high: a pulse far under 125 ps at clk_smp after a short outage.
     - On loss, drop the enable through the gate's own retiming first; assert the asynchronous clear only some
       clk_reg cycles later (and the gate's clear acts only while its input is low, R20).
     - Events deck with outages of 20 to 80 ns; the ogate bench's clear in a high phase (row
       ogate_clr_in_high).
     - The watchdog drops out_en first and gate_clr 2 clk_reg cycles later (logic bench, CI-3); the gate's clear
       acts only while its input is low (ogate bench, CI-3). The events deck runs one outage of about 122 ns (B1's
       stopped tail plus B2's stop), not the 20-80 ns outages: those stay with the logic bench and the model.
   * - 2nd-2
     - Skew between binary code bits can shorten an output period.
     - high: one period can shrink by many LSBs (below 297 ps).
     - Retime the codes in matched flops beside their loads, the deskew code changing only between output edges;
       a bit-to-bit skew limit for the routed logic.
     - Deskew 15→16 and band 3→4 simulated at that skew (the ``codestep`` bench, as R18).
     - Still open: CI-3, deskew 15→16 gives 306.3 ps against 309.5 (pending: review2_case2, codestep_period); the
       line's carry meets it.
   * - 2nd-3
     - Mismatch can cancel the receiver offset that keeps a lost reference quiet.
     - high: some parts would rest near the trip point and chatter while the reference is lost.
     - Each input device drawn as four parallel instances; the built-in offset set by fin ratios (4:1 on the n
       pair, 3:1 on the p pair).
     - rx bench, row rx_offset at every corner; the mismatch bench (``benches/mismatch``, 30 seeds, every
       device drawn: rows mismatch_rx_offset, mismatch_rx_low, mismatch_rx_chatter); measurement tests ``rx_*`` (the offset's sign, edges while lost).
     - CI-1: offset 41.5 mV (ff) to 63.3 mV (ss). The script (run outside CI): mean - 3 sigma 16.4 mV (tt),
       30.5 mV (ss), 8.9 mV (ff). Still open: thin margin at ff, not yet a signoff bench (pending:
       review2_case3).
   * - 2nd-4
     - A second shift written before the first has finished has no defined result.
     - medium: software that writes twice gets an undefined phase.
     - A shift-busy status bit from the write to the last step; a shift written while busy is ignored; the
       status register reports the selected phase.
     - Logic bench ``shift_while_busy_ignored``.
     - Fixed; the case passes in CI-1.

The second review's cases
-------------------------

These cases came from a second reading of the HESPER design and its requirements ("Cases from a second review").
Reading the design again confirmed each failing case.

**2nd-1. The watchdog's asynchronous clear can cut a clock that has already returned.** The watchdog declares the
reference lost after four clk_reg cycles with no heartbeat change and clears the output gate asynchronously. If
the reference comes back before that clear (an outage shorter than the detection time), clk_smp is already running
again through the still-open gate, and the clear can land inside a high phase, giving a pulse far under the 125 ps
minimum. The loop run's 60 ns outage always clears before the return, so it cannot show this. Rule for the
watchdog: on loss, first drop the enable through the gate's own retiming, which only acts while the gate's input
is low; assert the asynchronous clear only some clk_reg cycles later, so it can only act on an output that has
already stopped low. The events deck sweeps outages of 20 to 80 ns.

**2nd-2. Skew between binary code bits can shorten an output period.** A multi-bit binary change of the deskew
code (15 to 16) or of the line code at a carry (band 3 to band 4) passes through intermediate codes when the bits
arrive at different times; an output edge crossing the deskew line in that gap sees a code far from both ends
(code 0 instead of 15 or 16), so one output period can shrink by many LSBs (below 297 ps), not by the one LSB that
a single update promises. The co-simulation bridges switch every bit together and no deck moved the deskew code,
so nothing showed it. Rule: retime the codes in matched flops beside their loads, with the deskew code changing
only between output edges; set a bit-to-bit skew limit for the routed logic, and simulate deskew 15 to 16 and band
3 to 4 at that skew.

**2nd-3. Mismatch can cancel the receiver offset that keeps a lost reference quiet.** With 15 mV sigma per device
instance, a single-instance input pair has about 21 mV of input offset sigma, so a 20-40 mV built-in offset is
only one or two sigma: some parts would rest high or near the trip point, and noise would make the output chatter
while the reference is lost. The receiver now draws each input device as four parallel instances and sets its
built-in offset by fin ratios. Its bench measures the offset at every corner (41.5 mV at ff, the least; 49.1 mV
at tt; 63.3 mV at ss, CI-1), and the seeded mismatch script (every device instance given a DELVTRAND from
N(0, 15 mV), seeds 1 to 20) gave at ff a mean of 44.0 mV, a sigma of 11.7 mV and mean - 3 sigma = 8.9 mV, the
least seed 21.3 mV: every seed rests low, but the noise margin is thin, and the offset lies above the first aim of
20-40 mV. The duty error stays within the receiver's 1.0% share (0.25 to 0.79%).

**2nd-4. A second shift written before the first has finished has no defined result.** The register map had no
busy bit and did not say what a second write does. The logic now sets a shift-busy status bit from the write until
the last step is done, ignores a shift written while busy, and reports the selected phase in its status register.
