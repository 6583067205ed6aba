# HESPER review table

CI-1 is the run of `.ci/run` on a clean clone of commit 5499c10 (2026-12-21). The design review of the plan ("HESPER design review of the plan") found R1..R14; a second review of the plan
added four cases (see doc/design_review.rst). For each, the test or run in this project that answers it, or
"pending" with the reason. A run named here is one that was made; what was not run says so.

| | finding | test or run that answers it | status |
|---|---|---|---|
| R1 | watchdog heartbeat aliasing; frequency counter's count | logic bench cases at 2.8/3.2/3.6 GHz with clk_reg at the exact ratio and ±100 ppm | pending: the watchdog and the frequency counter are not built |
| R2 | lock test cannot fire at the loop's delay d = 2 | logic bench: `lock64_*` (lock within 64 clk_dll cycles, lock point at 8 positions over one LSB and at a carry) and `hold1000_*` (no loss in 1000 cycles); the project row `logic_lock`, guarded by the planted fault `no_gearing`; deck A locks in transistors | answered: CI-1, 22 of 22 cases pass, the fault is caught; lock in deck A at tt and ss |
| R3 | selector B two phases ahead | select bench: pb - pa = T/8 in all 8 states and across the 7 -> 0 wrap, 3.2 and 3.6 GHz (row select_spacing); planted fault `pb_two_ahead` | answered: CI-1, worst 3.28 ps (ss) against 6; the fault is caught |
| R4 | lock and out_en in the stopped clock domain | logic bench with a 60 ns stop; deck B | pending: the watchdog and deck B are not built |
| R5 | the transistor loop run cannot fit CI | the timed 20 ns slice of the whole deck at tt (design notes), and signoff's per-bench times | the slice: 8.5 s a ns at 2 ps; deck A fits CI (CI-1: 70 minutes in all) but takes about 60 minutes a corner against the plan's 30: pending (loop_bench_cost) |
| R6 | the model comparison measured the dither's phase | step_diff_pct on the slew; rerun with the start moved ±0.3 LSB | pending: the model is not built |
| R7 | a reference cut mid-high passes a short pulse | deck B as defined; model sweep of the stop phase | pending: deck B and the model are not built |
| R8 | below T/2 the filter has no way out | logic bench: loss at each sequencer band, late after handover, late at the bottom, early at the top; model cold start 2.8-3.6 GHz | partly: saturation at both ends is a logic-bench case (`saturate_top`, `saturate_bottom`); the sequencer and its restart are not built |
| R9 | divider, toggle flop and ring after a stop | div8 bench with ph0 stopped 100 ns and 10 us, held low and high, every corner and both temperature ends; deck B phase check | div8: CI-1, no output edge in any stop and whole cycles after, at every corner and temperature end; deck B pending |
| R10 | fine LSB and sampler offset barely fit 4 ps | loop deck A at every corner (lock_error); the sampler bench's aperture offset | CI-2 (commit f9754b1): 2.39 ps at tt and at ss, 3.10 ps at ff; sampler bench 0.04-0.09 ps; the filter reaches LSB/2, not LSB/4 (logic_failures pending), and the sampler's in-loop offset is larger than its bench's (design notes) |
| R11 | select change after a step too slow at ss | select bench: pb-fall to pa-switch delay, shortest pa pulse over 8 steps at 3.2 and 3.6 GHz; deck B | select bench, CI-1: 43.7 ps at ss against 70, shortest pa pulse 137.8 ps; the -40 C end of ss was run only as a scratch run (38.1 ps); deck B pending |
| R12 | supply-ripple jitter margin | DC sensitivity deck; ripple bench at ss, ph7, deskew 31 | pending: not built |
| R13 | duty budget one lump, deskew never moved | duty bench at ss and ff, deskew 0 and 31, pulse width at each block boundary | pending: the duty bench is not built |
| R14 | self-test accuracy | selftest bench at ss and ff with 46, 48, 50, 53, 54% | pending: the self-test bench and controller are not built; the blocks have a smoke bench (`stblocks`) |
| 2nd-1 | watchdog clear can cut a returned clock | events deck with outages of 20-80 ns | pending: watchdog and events deck not built (rule recorded) |
| 2nd-2 | code-bit skew can shorten a period | deck moving deskew 15 -> 16 and band 3 -> 4 at the flow's skew | pending: still open |
| 2nd-3 | mismatch can cancel the receiver's built-in offset | rx bench (row rx_offset, every corner); seeded mismatch script `benches/mismatch_seeds.sh hesper_rx rx offset_mv` (20 seeds at ff: mean - 3 sigma = 8.9 mV) | still open, listed: thin margin, not yet a signoff bench |
| 2nd-4 | a second shift before the first has finished | logic bench `shift_while_busy_ignored` | fixed |
