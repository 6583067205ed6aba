# HESPER datasheet (pre-layout)

HESPER is a deskew DLL for the sampling clock of a 3.2 GS/s converter on ASAP7 predictive models, 0.7 V ±5%,
-40 to 125 C. It locks an eight-cell delay line to one period of the converter's 3.2 GHz reference (T =
312.5 ps) and delivers the sampling clock at any of eight phases, T/8 = 39.06 ps apart, plus a fine deskew
offset of 32 steps. The chip moves the sampling instant by whole phase steps while the converter runs: a step
lengthens one output period by T/8 and never shortens one. References of 2.8 to 3.6 GHz lock.

Corners: tt (0.70 V, 25 C), ss (0.665 V, 125 C, R and C +20%), ff (0.735 V, -40 C, R and C -20%); rows with both
temperature ends run each corner at -40 C and 125 C. Every local net carries 0.15 fF (times the corner's C scale).

## Block diagram

```
 refp/refn ─[rx]─ ck ─[ibuf]─ ph0 ─[dcell]─ ph1 ─ … ─[dcell]─ ph8     (ibuf and 8 cells on the codes c[2:0] f[3:0])
                  │             ├── clk ─────────[sampler]◄── d ──────────────┘
                  │             │                   └── early ──► logic
                  └─[div8]── clk_dll (ref/8) ──► logic, and the code drivers [cdrv] (codes released at its fall)
 ph0..ph7 ─[psel]─ pa ─[ogate]─[dskew]─[obuf]─ clk_smp (15 fF)        pb ─┐
 logic step_req ─[tflop: retime on pa rise, load on pb fall]─ q, qb ─[ring]─ s[7:0] ─► psel
 self-test: clk_smp ─[rcavg]─[stcmp]◄─[ladder]        clk_reg (100 MHz, the chip's) ─► logic registers, watchdog
 ph2 ─► rx (rel): the receiver holds each high phase of ck until ph2 has risen (3T/8 and its release)
```

ibuf is a replica of the delay cell at the same codes, so that ph0 and ph8 reach the sampler with the same edge
at every code and corner; every tap ph0..ph8 carries the same load (the line carries dummies for the loads a tap
lacks).

## Pins

| pin | direction | what |
|---|---|---|
| refp, refn | in | differential reference, 2.8 to 3.6 GHz, common mode vdd/2, 0.5 V p-p a leg; the duty figures need a differential slope at the crossing of at least 0.032 V/ps (1 V in 31 ps; ss sets it, tt 0.026, ff 0.021): a sine of that amplitude (0.010 V/ps) gives 46.47 / 44.92 / 47.24% at tt / ss / ff (rx bench, run CI-14; 46.46 / 45.00 / 47.17% in run CI-13) |
| clk_smp | out | the sampling clock into the converter's 15 fF sampling switch |
| clk_reg | in | the chip's 100 MHz register clock (registers, watchdog, self-test, frequency counter) |
| rst_n | in | chip reset, active low (asynchronous assert, synchronous release in each clock domain) |
| reg_addr[3:0], reg_wdata[15:0], reg_we | in | register bus, sampled on clk_reg's rising edge |
| reg_rdata[15:0] | out | register read data (combinational from reg_addr) |
| vdd, vss | supply | 0.7 V |

## Registers

16-bit registers on clk_reg; unlisted bits read 0; writes to read-only registers are ignored. Writes are taken from
the third rising edge of clk_reg after rst_n rises; earlier ones are lost. Writes cross to the 400 MHz clk_dll
domain by a toggle handshake (the whole bank at once, about 30 ns a crossing); nothing crosses while the reference
is stopped, and a write waits (STATUS.wpend).

| addr | name | access | bits |
|---|---|---|---|
| 0x0 | CTRL | rw | [0] RUN (1: the loop runs; 0: codes held, lock and out_en cleared) · [1] LOAD (write 1: PRELOAD into the codes; acts only if RUN was 0) · [2] RX_EN (receiver enable, reset 1) · [3] CLR_LOSS (write 1: clear STATUS.loss) · [4] COLD (with RUN 0→1: cold start through the sequencer) · [5] ST_GO (write 1: a self-test sweep, after lock and out_en) |
| 0x1 | PRELOAD | rw | [3:0] fine, [6:4] coarse |
| 0x2 | CODE | ro | [3:0] fine, [6:4] coarse, [12:8] deskew code (snapshot every 16 clk_dll cycles) |
| 0x3 | XPOS | ro | [8:0] the filter's position X in quarter LSB, X = 4(C·coarse + fine) + fraction |
| 0x4 | SHIFT | rw | [2:0] N: a write asks for N phase steps (0..7), paced over 8 clk_dll cycles; ignored while busy or during a self-test sweep; waits for lock |
| 0x5 | DESKEW | rw | [4:0] target of the deskew code, walked 1 LSB a clk_dll cycle |
| 0x6 | CUNIT | rw | [3:0] C, the coarse unit in fine LSBs (reset 12) |
| 0x7 | STATUS | ro | [0] lock · [1] loss (sticky loss of lock) · [2] busy (shift) · [5:3] phase · [6] ref_lost (live) · [7] range_fail · [8] wpend · [9] out_en · [11:10] filter mode (0 stopped/start/sequencer, 1 slew, 2 settle, 3 fine) · [12] seq · [13] st_busy · [14] sat_fail (sticky: the filter ran into a saturated end and restarted the sequencer, as a sampler stuck early does; cleared by the next start) |
| 0x8 | STPASS | ro | [7:0] pass bit of each phase (reading within 46..54%) · [8] done · [9] busy |
| 0x9 | FREQ | ro | [10:0] clk_dll edges in 256 clk_reg cycles (1024 at 3.2 GHz; 0 with the reference stopped) · [15] pass (892..1156) |
| 0xA | STPH | rw | [2:0] the phase whose reading STREAD shows |
| 0xB | STREAD | ro | [5:0] that phase's duty reading in half ladder steps: duty = 40% + STREAD/2 · 20%/31 |

## Operation

- **Start from a preload.** Write PRELOAD = {coarse, fine}, then CTRL = 0x7 (RX_EN, LOAD, RUN). The watchdog
  leaves reset in "lost" and lets the loop start once it has seen three heartbeat changes (about 80-95 ns after
  reset); writes made before that cross as soon as clk_dll runs.
- **Cold start.** CTRL = 0x15 (RX_EN, COLD, RUN): the sequencer raises the coarse band from (0,0), one band every
  8 clk_dll cycles with a 3-of-4 vote of the sampler, and hands over one band above the first early band (band 7
  fine C if that is band 7). The handover code can lie above T (at ss and 3.6 GHz D(1,0) = 279.5 ps against
  T = 277.8 ps): it reads late and the filter slews down to T. If band 7 never reads early it sets range_fail and
  starts again; 16 one-sign decisions at a saturated end of the filter restart it too and set sat_fail (a sampler
  stuck early does this for ever: sat_fail is how it shows).
- **Lock.** The bang-bang filter slews 1 LSB a cycle to its first reversal, settles at the midpoint, then moves a
  quarter LSB every 3 cycles with a first-order modulator dithering the fine LSB. Lock: X within ±1 LSB for 8
  updates (24 clk_dll cycles) with at least 3 sign changes; out_en follows, and the output gate applies it at a
  falling edge. Loss of lock: 16 one-sign updates. A noiseless bang-bang detector only learns which two codes
  straddle its threshold, so the locked mean lies within LSB/2 of the sampler's threshold.
- **Shift.** SHIFT = N moves the sampling instant later by N·T/8: each step lengthens one output period by T/8.
  Moving it earlier by m steps is 8 - m steps. STATUS.busy is set from the write to the last step.
- **Deskew.** DESKEW sets a target; the code walks 1 LSB a clk_dll cycle; the code drivers release every code
  bit at clk_dll's falling edge, so a carry's or a deskew step's bits reach their loads together.
- **Self-test.** CTRL.ST_GO: for each of the 8 phases in turn, one phase step, a wait of 320 ns for the R-C
  average of clk_smp to settle, a 5-compare binary search of the ladder with the comparator's inputs straight and
  again swapped; the reading is the mean of the two, reported at mid-step; pass = 46% to 54%. A sweep takes about
  5.8 µs. FREQ reads the clk_dll count over 256 clk_reg cycles.
- **Reference loss.** The watchdog (on clk_reg) watches a clk_dll counter bit that toggles every 8 cycles. Lost =
  4 clk_reg cycles with no change, flagged 60-70 ns after the heartbeat's last toggle, which comes up to 8 clk_dll
  cycles (20 ns at 3.2 GHz) before the stop. Then out_en falls (the gate stops the output
  after a whole pulse at its next falling edge), gate_clr follows 2 clk_reg cycles later and applies only while
  the gate's input is low; the lock pin falls with lost (STATUS.lock too). The lock flop clears and codes and X
  are held from the freeze, which reaches clk_dll through two
  flops: at the 3rd clk_dll edge after lost, or after the return if clk_dll was stopped (the two edges before it
  are ordinary loop steps on decisions sampled before the stop). Back = 3 heartbeat changes: the
  interrupted mode resumes (the filter from its held X; the sequencer from band 0), lock requalifies, then out_en
  rises and the gate re-enables at a falling edge. A stop of 20 ns or less at 3.2 GHz is ridden through.
- **A reference cut off inside a high phase.** The receiver holds each high phase that it begins until the line's
  ph2 has risen and its release has run (3T/8 plus three gates), so a reference that stops part-way through a
  high phase, its legs at the common mode, still sends the line a high phase that every block passes: clk_smp's
  shortest high phase through cuts 20 to 120 ps after a rising crossing is 140.0 / 138.1 / 131.9 ps at tt / ss /
  ff (cut bench, run CI-17). At ss the release comes a few ps after the reference's own fall, so there the hold ends
  every running high phase too.

## Design budgets

The block budgets that the project's own rows (`signoff/hesper.toml`) check, schematic with wire loads, every
corner unless said.

| quantity | budget | row it protects |
|---|---|---|
| line delay at code (0,0) / (7,15) | <= 250 ps / >= 390 ps, every corner and both temperature ends | range_short, range_long |
| fine LSB of the whole line | <= 3 ps at tt, <= 4.5 ps at every corner, monotonic | lock_error |
| coarse unit / fine LSB | 12 ± 1 | band_overlap |
| sampler aperture offset, systematic, with the real drivers and loads | <= 1.0 ps (systematic + 3 sigma of mismatch <= 1.0 ps aimed) | lock_error |
| pb fall to pa on the new half (tflop + 2:1) | <= 70 ps at ss | min_pulse, min_period |
| ring advance and select decode after pb falls | settled within 120 ps at ss | min_pulse |
| duty error shares: rx / line / psel + gate / dskew / obuf | 1.0 / 0.5 / 0.8 / 0.4 / 0.3% | duty_low, duty_high |
| self-test reading: half ladder step / R-C ripple / comparator after swap | 0.32 / 0.2 / 0.3% | selftest_read |
| clk_smp 20-80% edge into 15 fF | <= 15 ps | ripple_jitter |
| relock from held codes / cold start (model) | <= 250 ns / <= 600 ns aimed | relock, cold_lock |
| locked error: sampler in the loop + LSB/2 + 3 sigma sampler mismatch | <= 0.5 + 2.25 + 0.7 ps; <= 2.0 ps aimed | lock_error |
| any single code update (filter step, dither, carry, deskew step) | moves a period by at most one fine LSB | min_period |

## Measured

Every figure below is from run **CI-17** (`.ci/run` on a clean clone of commit c76c81b with an empty HOME,
2026-12-26 00:43-02:22 UTC; `build/signoff/hesper-base/spec/values.csv` in that clone), written into this table
by `tools/results_table.py` (`make results-table`), which prints each figure with as many decimals as its comparison
with the limit needs. Rows with both temperature ends give -40 C / 125 C at each corner. Deck A is the whole
transistor DLL with the logic in d_cosim, from codes preset about 15 ps long to the end of the locked window;
deck B (the events bench) takes the same DLL through a two-step shift, the reference's loss and its return. The
`*_doubled` rows are the select and line benches with the selector's and the line's wire loads doubled.

<!-- results_table: table -->
| row | limit | unit | tt | ss | ff | status (run CI-17) |
|---|---|---|---|---|---|---|
| range_short (-40 / 125 C) | <= 277.8 | ps | 188.3 / 220.1 | 233.0 / 272.8 | 153.9 / 179.4 | met |
| range_long (-40 / 125 C) | >= 357.1 | ps | 398.3 / 483.2 | 454.3 / 556.1 | 364.0 / 437.1 | met |
| band_overlap (-40 / 125 C) | >= 10 | % | 16.6 / 16.6 | 16.6 / 16.6 | 16.6 / 16.6 | met |
| lock_error | <= 4 | ps | 0.326 | 0.163 | 0.0893 | met |
| lock_tt | <= 4 | ps | 0.326 |  |  | met |
| spacing | <= 6 | ps | 4.08 | 4.42 | 3.42 | met |
| min_pulse | >= 125 | ps | 154 | 153 | 154 | met |
| min_period | >= 297 | ps | 312 | 311 | 312 | met |
| duty_low | >= 46 | % | 49.4 | 47.2 | 49.5 | met |
| duty_high | <= 54 | % | 50.0 | 49.2 | 50.3 | met |
| ripple_jitter | <= 12 | ps | 6.14 | 8.72 | 4.15 | met |
| power | <= 600 | uW | 681 |  |  | missed, on signoff/pending |
| relock | <= 400 | ns | 155 | 165 | 155 | met |
| deskew_span (-40 / 125 C) | >= 45 | ps | 49.7 / 56.5 | 49.9 / 54.2 | 50.9 / 58.3 | met |
| model_step | <= 20 | % | 1.68 | 0.684 | 1.72 | met |
| selftest_read | <= 1.5 | % | 0.195 | 0.283 | 0.321 | met |
| logic_failures | <= 0 |  | 0 |  |  | met |
| logic_cases | >= 10 |  | 237 |  |  | met |
| flow_setup | >= 0 | ps | | | | no figure in this run (on signoff/pending) |
| flow_hold | >= 0 | ps | | | | no figure in this run (on signoff/pending) |
| flow_violations | <= 0 |  | | | | no figure in this run (on signoff/pending) |
| random_jitter | <= 200 | fs | | | | no figure in this run |
| cold_lock | <= 1500 | ns | 366 | 255 | 443 | met |
| logic_lock | <= 0 |  | 0 |  |  | met |
| logic_watchdog | <= 0 |  | 0 |  |  | met |
| logic_detect | <= 70 |  | 69.6 |  |  | met |
| logic_sequencer | <= 0 |  | 0 |  |  | met |
| select_spacing | <= 6 | ps | 2.30 | 3.10 | 1.84 | met |
| select_steps | >= 1 |  | 1 | 1 | 1 | met |
| select_switch | <= 70 | ps | 31.3 | 44.9 | 23.1 | met |
| select_ring | <= 120 | ps | 54.1 | 73.7 | 41.6 | met |
| select_mbb | >= 0 | ps | 2.81 | 2.23 | 2.87 | met |
| select_pulse | >= 125 | ps | 137 | 136 | 138 | met |
| select_lost | >= 1 |  | 1 | 1 | 1 | met |
| select_lost_pulse | >= 125 | ps | 137 | 136 | 138 | met |
| deskew_lsb (-40 / 125 C) | <= 3 | ps | 1.67 / 2.02 | 1.72 / 2.11 | 1.70 / 2.02 | met |
| deskew_monotonic (-40 / 125 C) | >= 1 |  | 1 / 1 | 1 / 1 | 1 / 1 | met |
| deskew_duty (-40 / 125 C) | <= 0.4 | % | 0.360 / 0.279 | 0.360 / 0.305 | 0.351 / 0.363 | met |
| ogate_pulse | >= 125 | ps | 158 | 158 | 158 | met |
| ogate_errors | <= 0 |  | 0 | 0 | 0 | met |
| ogate_clr | >= 1 |  | 1 | 1 | 1 | met |
| ogate_clr_in_high | >= 1 |  | 1 | 1 | 1 | met |
| stophigh_low | <= 30 | ns | 20.2 | 20.3 | 20.2 | met |
| stophigh_min_pulse | >= 125 | ps | 155 | 152 | 153 | met |
| stophigh_ok | >= 1 |  | 1 | 1 | 1 | met |
| cut_min_high | >= 125 | ps | 140 | 138 | 132 | met |
| cut_min_low | >= 125 | ps | 155 | 159 | 153 | met |
| cut_min_period | >= 297 | ps | 310 | 304 | 310 | met |
| cut_ok | >= 1 |  | 1 | 1 | 1 | met |
| codestep_period | >= 309.5 | ps | 303.5 | 300.9 | 308.7 | missed, on signoff/pending |
| codestep_pulse | >= 125 | ps | 147 | 142 | 152 | met |
| obuf_edge | <= 15 | ps | 9.17 | 12.9 | 6.69 | met |
| obuf_duty | <= 0.3 | % | 0.108 | 0.153 | 0.0702 | met |
| st_ladder | <= 0.1 | % | 0.0438 | 0.0648 | 0.0473 | met |
| st_ladder_off | <= 0.1 | uA | 0.00182 | 0.0541 | 0.000204 | met |
| st_rcavg | <= 0.05 | % | 0.00295 | 0.0597 | 0.0289 | missed, on signoff/pending |
| st_ripple | <= 0.2 | % | 0.00761 | 0.00577 | 0.0184 | met |
| st_compare | >= 1 |  | 1 | 1 | 1 | met |
| st_offset | <= 2.1 | mV | 0.248 | 0.0734 | 0.425 | met |
| line_budget_short (-40 / 125 C) | <= 250 | ps | 188 / 220 | 233 / 273 | 154 / 179 | missed, on signoff/pending |
| line_budget_long (-40 / 125 C) | >= 390 | ps | 398 / 483 | 454 / 556 | 364 / 437 | missed, on signoff/pending |
| line_lsb (-40 / 125 C) | <= 4.5 | ps | 2.06 / 2.59 | 2.18 / 2.81 | 2.10 / 2.53 | met |
| line_ratio_low (-40 / 125 C) | >= 11 |  | 12.5 / 12.5 | 12.5 / 12.5 | 12.5 / 12.5 | met |
| line_ratio_high (-40 / 125 C) | <= 13 |  | 12.5 / 12.5 | 12.5 / 12.5 | 12.5 / 12.5 | met |
| line_monotonic (-40 / 125 C) | >= 1 |  | 1 / 1 | 1 / 1 | 1 / 1 | met |
| line_duty (-40 / 125 C) | <= 0.5 | % | 0.178 / 0.182 | 0.239 / 0.298 | 0.260 / 0.185 | met |
| rx_duty | <= 1.0 | % | 0.591 | 0.142 | 0.817 | met |
| rx_idle | <= 0.05 | V | 0.00000293 | 0.0000465 | 0.00000130 | met |
| rx_idle_edges | <= 0 |  | 0 | 0 | 0 | met |
| rx_offset | >= 27.5 | mV | 49.3 | 63.7 | 41.7 | met |
| sampler_aperture | <= 1.0 | ps | 0.117 | 0.174 | 0.132 | met |
| div8_ratio (-40 / 125 C) | >= 1 |  | 1 / 1 | 1 / 1 | 1 / 1 | met |
| div8_stop (-40 / 125 C) | <= 0 |  | 0 / 0 | 0 / 0 | 0 / 0 | met |
| div8_resume (-40 / 125 C) | >= 1 |  | 1 / 1 | 1 / 1 | 1 / 1 | met |
| events_shift | >= 1 |  | 1 | 1 | 1 | met |
| events_lock | >= 1 |  | 1 | 1 | 1 | met |
| events_phase | >= 1 |  | 1 | 1 | 1 | met |
| events_out_en | >= 1 |  | 1 | 1 | 1 | met |
| mismatch_aperture | <= 1.0 | ps | 1.68 | 2.20 | 1.73 | missed, on signoff/pending |
| mismatch_rx_offset | >= 5 | mV | 21.0 | 35.2 | 13.6 | met |
| mismatch_rx_low | <= 0 |  | 0 | 0 | 0 | met |
| mismatch_rx_chatter | <= 0 |  | 0 | 0 | 0 | met |
| duty_pulse | >= 125 | ps | 153 | 140 | 153 | met |
| dither_tie | <= 4 | ps | 2.28 | 2.77 | 2.09 | met |
| ripple_dc_sensitivity | <= 0.8 | ps/mV | 0.639 | 0.918 | 0.453 | missed, on signoff/pending |
| ripple_rx_chatter | <= 0 |  | 0 | 0 | 0 | met |
| selftest_band | >= 1 |  | 1 | 1 | 1 | met |
| select_doubled_spacing | <= 6 | ps | 2.27 | 3.09 | 1.85 | met |
| select_doubled_steps | >= 1 |  | 1 | 1 | 1 | met |
| select_doubled_switch | <= 70 | ps | 38.8 | 58.2 | 27.4 | met |
| select_doubled_ring | <= 120 | ps | 65.0 | 91.5 | 47.8 | met |
| select_doubled_mbb | >= 0 | ps | 4.33 | 3.84 | 3.51 | met |
| select_doubled_pulse | >= 125 | ps | 137 | 134 | 138 | met |
| select_doubled_lost | >= 1 |  | 1 | 1 | 1 | met |
| select_doubled_lost_pulse | >= 125 | ps | 137 | 134 | 138 | met |
| line_doubled_lsb | <= 4.5 | ps | 2.29 | 2.78 | 2.06 | met |
| line_doubled_ratio_low | >= 11 |  | 12.5 | 12.5 | 12.5 | met |
| line_doubled_ratio_high | <= 13 |  | 12.5 | 12.5 | 12.5 | met |
| line_doubled_monotonic | >= 1 |  | 1 | 1 | 1 | met |
| line_doubled_spacing | <= 6 | ps | 0.183 | 0.154 | 0.122 | met |
| line_doubled_duty | <= 0.5 | % | 0.0746 | 0.0654 | 0.172 | met |
<!-- results_table: end -->

The dither at the worst phase (row dither_tie: ph7, the selector's last input, against the reference over deck A's
locked window, run CI-17): 2.28 / 2.77 / 2.09 ps peak to peak at tt / ss / ff, its strongest tone at 166.5-167.0 MHz
with 1.05 / 1.28 / 0.96 ps amplitude, a sideband of -45.5 / -43.8 / -46.4 dBc on a full-scale 1.6 GHz input sampled
by clk_smp. The total deterministic jitter in lock, the dither and the supply ripple's (ripple_jitter: 6.14 / 8.72 /
4.15 ps p-p for 10 mV p-p at 100 MHz) added peak to peak: at most 8.41 / 11.49 / 6.25 ps (the two are not
simulated together; their sum bounds the p-p of both). At ss the ripple's worst is on the falling edges (8.72 ps
against 6.32 on the rising ones, run CI-17), which there follow ph2 and the receiver's release.

The logic bench (Verilator, run LG-1 on commit ef1a881): 237 cases, 0 failures, 5 listed misses (the locked mean
within LSB/2 of the threshold); the watchdog flags a stop 69.6 ns at most after the heartbeat's last toggle; a
relock after a loss takes at most 168.8 ns from the later of the return and lost (the logic's counts bound it at
172.5 ns at 3.2 GHz).

## Known limits

- The locked mean lies within LSB/2 of the sampler's threshold, not LSB/4: five logic-bench cases that ask for
  LSB/4 stay listed misses.
- A reference that stops high leaves clk_smp high until the watchdog's clear: the output gate's long-high
  detector then ends the high phase, about 20 ns after lost (stophigh bench, run CI-17: 20.16-20.27 ns, shortest
  pulse 151.8 ps).
- The line's delays at one gate length: range_short and range_long are met with 1.8% and 1.9% margin (272.8 ps at ss
  125 C, 364.0 ps at ff -40 C, run CI-17), but the design budgets under them (250 / 390 ps) are missed.
- A deskew step or the line's carry can shorten one period below T - 1 LSB (row codestep_period).
- Analog power at tt is 680.5 uW against 600 (run CI-17), 50 uW of it the line's ph8 dummy cell, which keeps the
  whole-DLL deck's start converging.
- A stop of 25 to 60 ns can complete a lock window after the return: the lock pin then carries a false lock of up to
  about 31 ns and out_en can open clk_smp before the relock closes it again (logic bench's short-stop cases; a mend
  is built but not landed, pending lock_pin_short_stop).
- The locked loop's dither moves the sampling instant by up to 2.8 ps p-p (above; not reduced yet).
- The whole transistor decks are slow: run CI-17 took 41,341 CPU-seconds against the project's 38,000 budget and the specification's 30-minute aim, while the whole loop runs in
  transistors at every corner.
- Not built yet: the logic's flow, the noise estimate (random jitter), the planted faults.
- The doubled-wire table (doc/wire-doubling.md, run W-3 on commit 9cfc677) and the corner crossings (design notes,
  on the same commit) are of the 21 nm cells before the line's whole ph8 dummy and the gate's detector on ck: with
  doubled wires range_short at ss 125 C kept 0.5 ps (277.3 ps) and duty_low at ss fell to 44.74% (with the
  detector's R on the gate's input); at the crossings rx_duty (3.595% at xs_cold), codestep_period, the line's
  budgets, st_rcavg, deskew_duty at xf_hot -40 C and the divider at xs_light -40 C miss or stop (pending).

Every row of `signoff/pending` (what is not met or not built yet, with its reason), as the list stands:

<!-- results_table: pending -->
- `logic_mean_frac0_up`: a noiseless bang-bang sampler judging whole codes lets the locked mean settle within LSB/2 of its threshold, not LSB/4 (listed miss of the logic bench: 0.44 LSB)
- `logic_mean_frac1_dn`: a noiseless bang-bang sampler judging whole codes lets the locked mean settle within LSB/2 of its threshold, not LSB/4 (listed miss of the logic bench: 0.31 LSB)
- `logic_mean_frac6_up`: a noiseless bang-bang sampler judging whole codes lets the locked mean settle within LSB/2 of its threshold, not LSB/4 (listed miss of the logic bench: 0.31 LSB)
- `logic_mean_frac7_dn`: a noiseless bang-bang sampler judging whole codes lets the locked mean settle within LSB/2 of its threshold, not LSB/4 (listed miss of the logic bench: 0.44 LSB)
- `logic_mean_carry_up`: a noiseless bang-bang sampler judging whole codes lets the locked mean settle within LSB/2 of its threshold, not LSB/4 (listed miss of the logic bench: 0.38 LSB)
- `hesper:spec:flow_setup`: the OpenROAD flow of the logic is not built yet
- `hesper:spec:flow_hold`: the OpenROAD flow of the logic is not built yet
- `hesper:spec:flow_violations`: the OpenROAD flow of the logic is not built yet
- `hesper:spec:ripple_dc_sensitivity`: 0.918 ps/mV at ss against 0.8 (ripple bench, run CI-17: tt 0.639, ff 0.453; 0.835 at ss in run CI-16, before the receiver's minimum high phase, whose release at ss comes a few ps after the reference's fall and ends the running high phase, so the falling edge there follows ph2 and the release's three gates (design notes, the receiver's minimum high phase); run CI-15 0.828 at ss, tt 0.623, ff 0.461; 0.835 at ss in run CI-14, 0.71 in run CI-12 with the 30-63 nm cell): by block at ss (run rd0.ripple.ss on the 21 nm cells, rise / fall ps/mV): receiver 0.048 / 0.144, input buffer 0.041 / 0.050, the line to ph7 0.358 / 0.346, selector 0.083 / 0.082, gate 0.022 / 0.015, deskew line at code 31 0.011 / 0.122, output buffer 0.087 / 0.076: the line is over 40% (design notes, supply's DC sensitivity by block); the 21 nm cell's line moves more with the supply than the 30 nm one did; faster devices in the selector and the output buffer would take about 0.1 ps/mV off (netlists only, not measured); no supply filter tried yet
- `hesper:spec:power`: 680.54 uW at tt against 600 (loop bench, deck A's locked window, run CI-17; 678.94 in run CI-16 before the receiver's minimum high phase; 628.62 in run CI-15 before the delay line's ph8 dummy became a whole cell, which switches every cycle: about 50 uW; 229.26 in run CI-13 with the 30 nm cell): the cell's inverters are 15 n + 10 p slvt fins a stage at 21 nm against 4 + 4 at 30 nm before, and their banks switch more gate capacitance; the line's cells are 468 uW of it (run CI-14); two attempts: the 21 nm cell sized for the range rows and the duty (attempt 1), and the cell at three quarters (attempt 2, branch kl-power: inverters 19 n + 6 p, banks 3-6-12-24 / 37-74-148 fins), which met range_short at ss 125 C (271.48 ps), range_long at ff -40 C (362.94 ps) and power at tt (521.42 uW, run pw2.loop.tt, lock_error 0.845 ps, with the old dummy) but is not merged: the other corners and benches were not run on it (design notes, power attempt 2); a ph8 dummy of the cell's first inverter and node a's banks only gave 650.35 uW at tt (branch ph8-half, loop bench at tt and ff only, deck A at ff ran; not merged: the start check and the other benches not run on it)
- `hesper:spec:line_budget_short`: 272.80 ps at ss 125 C against the 250 ps budget under range_short (line bench, run CI-17, ph2 loaded with the receiver's release input; 272.63 in run CI-16; 273.04 in run LN-ss before ph8's whole dummy cell; range_short itself met, 1.8% margin; 273.04 at the crossing xs_cold, 271.67 at xs_light): with the LSB held to the budget's 3 ps at tt, no cell of this kind reaches both budgets at one gate length, since the span from (0,0) to (7,15) is 99 fine LSBs and the fixed delay at (0,0) must be about 70 LSBs for the locked rows; a bank that switches more (coarse bits as an nmos switch and a MOS capacitor) met both budgets with 30% margin but with an LSB of 4.87 ps at ss 125 C against 4.5 (attempt 3, design notes, kit-legal devices)
- `hesper:spec:line_budget_long`: 363.98 ps at ff -40 C against the 390 ps budget over range_long (line bench, run CI-17; 363.86 in run CI-16; 364.19 in run LN-ff before ph8's whole dummy cell; range_long itself met, 1.9% margin; 364.84 at the crossing xf_heavy, 384.11 at xf_hot): the cause of line_budget_short
- `hesper:spec:codestep_period`: 303.51 ps at tt, 300.87 ps at ss, 308.71 ps at ff against 309.5 (codestep bench, runs CI-17 and CI-16; run CI-15 303.61 / 301.03 / 308.57; run CI-14 303.60 / 300.97 / 308.64; runs F2.codestep.tt/ss/ff on the deskew line alone at 21 nm: 302.61 / 300.36 / 308.23; before it, with the 112 nm loads, 306.4 / 306.2 / 306.8 in run CI-9), at deskew 15 <-> 16, and the line's carry at ss 308.98 ps (310.0 in CI-12 with the code drivers' old keepers): a load switching off is fully on, so its line's motion pushes an edge in flight at once, while a load switching on couples only late in its line's edge; the switching-on line would have to lead by about one line edge in both directions and at every release instant (four recorded attempts, A2-A5, design notes, kit-legal devices, deskew attempt 2); at the crossings (outside CI, commit 9cfc677, 2026-12-25): 306.78 ps xs_cold, 304.17 xf_hot, 304.42 xs_light, 308.62 xf_heavy
- `hesper:spec:st_rcavg`: 0.060% at ss against 0.05% (stblocks bench, run CI-17: tt 0.003%, ss 0.0597%, ff 0.029%; the same in runs CI-3 to CI-16): since the bench drives rcavg from an inverter pair of hesper_obuf's last stage into 15 fF, the waveform's mean differs from its mid-crossing duty by the shape of its unequal rise and fall; met with ideal edges before (CI-2); the cure is in the output buffer's edges, not in rcavg, and has not been tried yet; at the crossing xs_light 0.059%
- `model`: built (model bench: relock and cold_lock met at tt, ss, ff; loop bench: model_step, now the least figure over the model's line moved by up to half an LSB either way, printed with its offset, so that where the threshold falls inside an LSB no longer decides it: compare_test passes the same loop at sub-LSB offsets (at most 0.0007%) and fails weights 15% off at every offset (28-166%)); not yet: the line's pulse threshold in the cell model (a cell drops pulses under its own delay, 38-39 ps, the line none under 50-56 ps; with the receiver's minimum high phase no pulse that short enters the line, and the stop-phase sweep's shortest pulse reads 147.6 / 157.8 / 140.5 ps at tt / ss / ff against the cut bench's 140.0 / 143.6 / 131.9 ps, runs MD and CUT), deskew moves and the self-test sweep in the model; the logic's Verilator bench still closes its loop through its own behavioural line and sampler, not the model's shared blocks (model/blocks.hpp); a line whose slope alone is 15% off scores 6.3-13.1% (under the 20% limit) on run CI-15's data
- `noise_bench`: not built: .noise at the crossing bias points with a charge-kick ISF (stretch row random_jitter)
- `flow`: not built: the logic's OpenROAD flow on asap7, slow and fast corners
- `review2_case2`: hesper_cdrv (in hesper_top) releases every code bit at clk_dll's fall beside the loads; the codestep bench (logic skew 40 ps, both orders): the line's carry meets T - 1 LSB, deskew 15 <-> 16 gives 305.8 ps at tt against 309.5 ps (row codestep_period); the flow's bound on the code outputs' skew comes with the flow
- `duty_shares`: the duty bench meets duty_low and duty_high (run CI-17: 49.44-49.97% at tt, 47.23-49.19% at ss, 49.46-50.29% at ff; duty_low at ss 47.23% since the receiver's minimum high phase, whose release ends the running high phase at ss, 46.20% in run CI-16, 45.854% in run CI-15), but its shares miss their budget lines at ss: selector and gate 1.58% against 0.8%, the deskew line after two stages at code 31 (pd to o2) 1.25% against 0.4%, obuf_share_pct 1.87% against the output buffer's 0.3%: the deskew line's balance at code 31 moves with the shape of its input edge, and its split of n and p loads was set in the deskew bench, which drives it from an inverter pair, not from hesper_ogate (design notes, deskew attempt 2); the receiver's input buffer (clock to ph0) takes 0.54% at ff (1.60% in run CI-16) and has no budget line yet
- `wire_doubling`: built; run W-3 (make doubled on commit 9cfc677 against run CI-15's base, 2026-12-25; doc/wire-doubling.md): 12 of 299 row-corners miss with doubled wires, each missing with base wires too; 12 have no doubled figure: the events rows (the doubled events bench at ff was stopped by hand for time; at tt and ss it met every events row, min_pulse 152.78 / 148.00 ps) and the self-test rows (the windowed self-test decks, since taken back, stopped at ff); the line rows have no base figure in the table (run CI-15's line runs timed out; runs LN-* give them); range_short at ss 125 C reads 277.3 ps with doubled wires against 277.8 (0.5 ps margin); not rerun on the landed tree (the self-test bench and the ogate bench's shunt differ from 9cfc677); a rerun on the landed tree (run W-4: the doubled sign-off on a clean clone of commit c94fdc6, from 2026-12-25 10:30 UTC, beside and after run CI-16) was stopped unfinished at 11:53 UTC, its events decks (B1 then B2 at each corner, run last) some 50 minutes from their end, and gave no table, so the table is still run W-3's, before the line's whole ph8 dummy and the gate's detector on ck
- `hesper:spec:mismatch_aperture`: |mean| + 3 sigma of the sampler's aperture offset over 30 seeds with every device drawn: 1.68 ps (tt), 2.20 (ss), 1.73 (ff) against 1.0 (mismatch bench, run CI-17; 1.70 / 2.20 / 1.72 in run CI-16; 1.81 / 2.26 / 1.71 in runs CI-14 and CI-15 on the 21 nm cell, the aperture deck's code bits through their drivers' output resistance; 1.75 / 2.11 / 1.87 ps in runs CI-9 to CI-13 with the 30-63 nm cell); about half comes from the pin drivers' mismatch (the input buffer's and cell 8's edge shapes at the sampler's pins), half from the sampler's own; the cure (parallel instances in those drivers, or a sampler less sensitive to edge rate) is not made yet; hesper_dcell has 19 instances against its 18-instance budget
- `review2_case3`: answered by the mismatch bench: the receiver's offset over 30 seeds, mean - 3 sigma = 21.0 mV (tt), 35.2 (ss), 13.6 (ff) (run CI-17), every seed a steady low, no chatter edge on a 10 mV 100 MHz supply with the smallest-offset seed; the offset (43-65 mV mean) is above the first aim of 20-40 mV, for the specification's owner
- `crossings_rx_duty`: rx_duty 3.595% at the crossing xs_cold (ss, -40 C, 0.665 V, R and C 1.2; signoff/crossings.toml, outside CI; run crossings.rx.xs_cold on commit 9cfc677, 2026-12-25; 3.545% in the second round) against 1%: o1's fall through its three-NMOS stack and the NAND's single p rise are the slow edges there (design notes, Corner crossings); not mended yet
- `crossings_misses`: at the crossings on commit 9cfc677 (2026-12-25, outside CI; design notes, corner crossings on the 21 nm cells), besides rx_duty and the rows already listed (codestep_period, line_budget_short and _long, st_rcavg): the divider bench at xs_light -40 C stopped in its 10 us stop ('timestep too small', a singular matrix at an inner node of the divider's n stack), and deskew_duty at xf_hot -40 C reads 0.438% against 0.4 (0.36% at the signoff corners); neither analysed nor mended yet
- `crossings_not_run`: at the crossings: the loop and the events, mismatch, duty, ripple and self-test benches were not run (each block's shortest bench was)
- `loop_bench_cost`: run CI-17 (clean clone of c76c81b, 2026-12-26 00:43-02:22 UTC, empty HOME, 8 processors, the machine otherwise idle but for a 5 s /proc sampler): 5936 s wall, 41,341 CPU-seconds (41,209 user + 132 sys, /usr/bin/time of .ci/run) against the 38,000 budget and the 28,000 aim: over the budget; ngspice CPU-s at tt / ss / ff (that sampler, which undercounts short decks; 39,505 in all): events 3443 / 3481 / 3326, loop 2465 / 2507 / 2629, selftest 2264 / 2107 / 2461, ripple 908 / 900 / 1004, mismatch 655 / 632 / 750, duty 424 / 400 / 495, model 408 / 412 / 404, sampler 303 / 292 / 335, select with the faults' reruns 277 / 284 / 302, codestep 229 / 217 / 239, stophigh 574 / 178 / 132 (its lock-code search new), cut 176 / 139 / 139 (new), line 372-411 a run (6 runs, 2340 in all), the rest under 110 a corner; before: run CI-16 (clean clone of c94fdc6, 2026-12-25 09:09-11:03 UTC): 44,264 CPU-seconds (44,129 user + 136 sys, /usr/bin/time of .ci/run) against the 38,000 budget and the 28,000 aim: over the budget; ngspice CPU-s at tt / ss / ff (a 5 s sampler of /proc, which undercounts short decks): events 3818 / 3959 / 3996 (deck B2 now after B1), loop 2641 / 2460 / 2860, selftest 2500 / 2314 / 2712, ripple 898 / 990 / 1015, mismatch 611 / 633 / 684, duty 438 / 411 / 521, sampler 414 / 404 / 470, model 400 / 398 / 404, line 355-422 a run (6 runs, 2329 in all), codestep 320 / 297 / 323, stophigh 316 / 243 / 258, select 154 / 155 / 166, the rest under 160 a corner; other runs shared the machine (two decks of a scratch run to 10:02, the doubled-wire run from 10:30, load up to 17 on 8 processors), and the same benches alone ran 10-30% cheaper (loop at tt 2018 user CPU-s in run I2-loop-tt, events at ff 2686 in run EVL-ff); no whole sign-off was run alone, so the budget is not shown met; before: run CI-15 (clean clone of 9cfc677, 2026-12-25 02:03-03:59, on a machine shared with other runs): 32,791 CPU-seconds (32,683 user + 108 sys) against the 38,000 budget and the 28,000 aim, with windowed self-test decks that stopped at ff and were taken back; with run CI-14's self-test bench (7660 CPU-s over three corners against 2928) the sign-off is about 37,500 CPU-seconds: under the budget, over the aim; ngspice CPU-s at tt / ss / ff: events 3538 / 3991 / 3237, loop 2472 / 2525 / 2596, selftest 2530 / 2349 / 2781 (run CI-14's bench), ripple 756 / 789 / 897, mismatch 616 / 619 / 660, duty 400 / 382 / 415, model 364 / 356 / 382, line 310-319 a run (6 runs), codestep 286 / 274 / 289, stophigh 187 / 271 / 197, sampler 183 / 172 / 180, select 150 / 140 / 155, the rest under 130 a corner (design notes, Run CI-15); the events deck's stop code took 830 CPU-s off B1 at ss; before: run CI-14 (clean clone of 3ebfcc4, the 21 nm cells, 2026-12-24 20:45-22:21): 5779 s (96 minutes), 42,698 CPU-seconds against the 38,000 budget (events 3534 / 4821 / 3598, loop 2517 / 2581 / 2564, selftest 2530 / 2349 / 2781 ngspice CPU-s at tt / ss / ff, the fault reruns included; design notes, Run CI-14); run CI-13 (clean clone of 9514f46, 2026-12-24 14:35-16:05): 5434 s (90 minutes), 41,320 CPU-seconds against the 38,000 budget (loop 2457 / 2323 / 2502, events 3561 / 3364 / 3732, selftest 2686 / 2513 / 2914 at tt / ss / ff; README and closing note); before it, run CI-12 (.ci/run on a clean clone of ecfdeab, 2026-12-24 03:23-04:46, every bench side by side on 8 cores): the whole of CI took 4987 s (83 minutes; CI-11 98) against the 60-minute aim, 37857 CPU-seconds, 36385 of them ngspice (design notes, "Where CI's time goes"); by bench, CPU s at tt / ss / ff: events 3324 / 3160 / 3580, loop 2171 / 2057 / 2326, selftest 2456 / 2269 / 2637, ripple 890 / 832 / 887, line 373-400 a run (6 runs), mismatch 481 / 447 / 512, duty 430 / 417 / 460, model 340 / 319 / 341, sampler 326 / 291 / 330, codestep 294 / 260 / 304, select 208 / 202 / 206, the rest under 140 a corner; under 60 minutes needs under about 28000 CPU-seconds, and the three whole-DLL decks (deck A, B1, B2) are 46% of it: their step is pinned (2.5 ps for B, 3 ps for A) and larger steps where no figure reads the run did not converge at ff (5 ps: runs EV-c5-ff and LS-win-ff; 4 ps: runs EV-c4-ff and LS-win4-ff, design notes) or moved a figure (3.5 ps; 5 ps through the acquisition moved step_diff to 6.87%); the cuts taken (per-code holds in the line bench, four self-test decks, a shorter codestep cycle, one lock-code search for the duty, mismatch and ripple benches, the mismatch sweeps' ends) save about 15% of the CPU; the specification's 30-minute aim for all of CI is missed while the whole loop runs in transistors at every corner
- `watchdog_freeze_sync`: built: the freeze and the lock clear pass a two-flop clk_dll synchroniser, out_en alone is cleared at once (logic bench, run LG-1 on commit ef1a881: the 34 freeze cases, lost at 16 phases of a running clk_dll cycle, pass; the loop and events decks run this logic in d_cosim since run CI-13); not yet: the flow's report of the crossings (the flow is not built)
- `rx_sine_duty`: built in the rx bench (printed figures duty_sine_pct and the 40/60/80 ps edges beside the 20 ps run): a sine gives 46.46 / 45.00 / 47.17% at tt / ss / ff; the receiver's 1% share needs a differential slope at the crossing of at least 0.032 V/ps at ss (interpolated between the edge runs); the datasheet's pin table states it (run CI-13); not yet: a row that bounds the duty with a stated input slope
- `bench_ideal_drivers`: partly built: the mismatch bench's spacing deck clocks the input buffer through the receiver from the reference's 50 ohm legs (run M1-tt, design notes, The short benches' cost); the self-test deck's clk_smp comes from hesper_obuf into 15 fF (run ST4-tt: selftest_read 0.160% at tt, band_ok 1); the duty bench drives the DLL through the logic's port buffers (the kit's BUFx2) and loads clk_dll and early with the synthesised logic's flops (187 CLK pins, 1 D pin; run DT-tt-2 at tt: 49.419-49.762%); not built: the whole-DLL decks (loop deck A, events B1/B2, built by benches/dll_deck.sh) keep their 0-ohm bridges and unloaded clk_dll (the cells cost about a quarter more CPU in a 120 ns slice of deck A and the decks have not been run whole with them), the ripple bench ties the codes to the rails and drives step_req from a source with clk_dll and early unloaded, the select bench drives req from a source into the toggle flop, and the codestep, deskew and ogate benches drive codes, en and clr from bench inverters, not the kit's cells
- `lock_pin_short_stop`: a stop of 25 to 60 ns ends before the watchdog flags it, and a lock window still counting completes after the return: lock_q rises, then lost; the lock pin (lock_q masked by lost) carries a false lock of 0.8 to 30.8 ns and out_en opens clk_smp until the relock closes it (logic bench's short_stop cases: 16 of 16 fail on the landed logic), and the check "lock not cleared at the first frozen edge" reads the pin, whose fall equals lost's rise, so it cannot fail; built on branch r41 (the pin a clk_reg flop that waits for a heartbeat change after lock_q; out_en and shifts wait for it; the freeze check reads lock_q; planted fault late_lock_clear; run LG-R41: 253 cases, 0 failures; deck A at ff on it, run I3-loop-ff: lock 232.01 ns against 196.69, every loop row as before), not landed: the pin's lag of 3-6 clk_reg cycles lengthens deck A and both events decks by 30-60 ns, about 3,000 CPU-seconds over the three corners, which the sign-off's budget does not hold yet
- `dither_reduction`: the locked loop's dither at the worst phase is measured (row dither_tie) but not reduced: holding one of the two codes once the alternation is seen, or a finer step in lock, each weighed against lock_error, is not built (design notes, the locked loop's dither)
<!-- results_table: end -->
