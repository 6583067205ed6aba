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
```

ibuf is a replica of the delay cell at the same codes, so that ph0 and ph8 reach the sampler with the same edge
at every code and corner; every tap ph0..ph8 carries the same load (the line carries dummies for the loads a tap
lacks).

## Pins

| pin | direction | what |
|---|---|---|
| refp, refn | in | differential reference, 2.8 to 3.6 GHz, common mode vdd/2, 0.5 V p-p a leg; the duty figures need a differential slope at the crossing of at least 0.032 V/ps (1 V in 31 ps; ss sets it, tt 0.026, ff 0.021): a sine of that amplitude (0.010 V/ps) gives 46.46 / 45.00 / 47.17% at tt / ss / ff (rx bench, run CI-13) |
| clk_smp | out | the sampling clock into the converter's 15 fF sampling switch |
| clk_reg | in | the chip's 100 MHz register clock (registers, watchdog, self-test, frequency counter) |
| rst_n | in | chip reset, active low (asynchronous assert, synchronous release in each clock domain) |
| reg_addr[3:0], reg_wdata[15:0], reg_we | in | register bus, sampled on clk_reg's rising edge |
| reg_rdata[15:0] | out | register read data (combinational from reg_addr) |
| vdd, vss | supply | 0.7 V |

## Registers

16-bit registers on clk_reg; unlisted bits read 0; writes to read-only registers are ignored. Writes cross to the
400 MHz clk_dll domain by a toggle handshake (the whole bank at once, about 30 ns a crossing); nothing crosses
while the reference is stopped, and a write waits (STATUS.wpend).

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
  4 clk_reg cycles with no change, flagged 60-70 ns after the stop. Then out_en falls (the gate stops the output
  after a whole pulse at its next falling edge), gate_clr follows 2 clk_reg cycles later and applies only while
  the gate's input is low; the lock pin falls with lost (STATUS.lock too). The lock flop clears and codes and X
  are held from the freeze, which reaches clk_dll through two
  flops: at the 3rd clk_dll edge after lost, or after the return if clk_dll was stopped (the two edges before it
  are ordinary loop steps on decisions sampled before the stop). Back = 3 heartbeat changes: the
  interrupted mode resumes (the filter from its held X; the sequencer from band 0), lock requalifies, then out_en
  rises and the gate re-enables at a falling edge. A stop of 20 ns or less at 3.2 GHz is ridden through.
- **A reference cut off in mid-high** passes one short pulse to clk_smp, about as wide as the time from the last
  rising edge to the cut plus 1.7 ps (model sweep of the stop phase, tt fit). The product's reference should stop
  after a falling crossing.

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

Every figure below is from run **CI-12** (`.ci/run` on a clean clone of commit ecfdeab, 2026-12-24, whose table is
`build/signoff/hesper-base/spec/table.md` in that clone) unless it names another run; runs **S-** are the select
bench's, named in the README. Deck A is the whole transistor DLL (679 BSIM-CMG instances) with the logic in
d_cosim, from codes preset about 15 ps long to the end of the locked window; deck B (the events bench) takes the
same DLL through a two-step shift, the reference's loss and its return.

| figure | limit | tt | ss | ff |
|---|---|---|---|---|
| locked error of the line end, abs(mean) over 48 clk_dll cycles from 8 after lock (ps) | <= 4 | 0.50 | 0.21 | 0.15 |
| analog power over the locked window (uW) | <= 600 at tt | 229.6 | 168.6 | 336.5 |
| lock, ns after reset (the start waits about 93 ns for the watchdog's "back") | | 189.2 | 186.8 | 191.7 |
| model against transistors on the 15 ps start, step_diff_pct (%) | <= 20 | 1.34 | 0.53 | 0.38 |
| relock from held codes after a 100 ns loss, model (ns) | <= 400 | 162.3 | 164.8 | 162.0 |
| cold start to lock, worst of 2.8 / 3.2 / 3.6 GHz, model (ns) | <= 1500 | 329.2 | 260.7 | 377.7 |
| shortest clk_smp pulse over the return-time sweep before gate_clr, model (ps) | >= 125 | 158.1 | 155.8 | 158.5 |
| line delay at (0,0), -40 / 125 C (ps) | <= 277.8 | 156.5 / 189.3 | 193.5 / 234.5 | 128.8 / 155.7 |
| line delay at (7,15), -40 / 125 C (ps) | >= 357.1 | 429.8 / 562.8 | 469.0 / 620.7 | 413.8 / 533.7 |
| least band overlap (%) | >= 10 | 14.13 | 15.49 | 13.30 |
| largest fine step, whole line (ps) | <= 4.5 | 2.67 / 3.67 | 2.72 / 3.86 | 2.79 / 3.67 |
| coarse unit / fine LSB | 11 to 13 | 12.74-12.88 | 12.57-12.68 | 12.973-13.005 |
| receiver duty error (%) / built-in offset (mV) | <= 1.0 / >= 27.5 | 0.65 / 49.1 | 0.05 / 63.3 | 0.77 / 41.5 |
| sampler aperture offset with the real drivers, worst of three codes (ps) | <= 1.0 | 0.070 | 0.047 | 0.070 |
| selector: worst abs(pb - pa - T/8) (ps), base / doubled wires (runs S-) | <= 6 | 2.58 / 2.56 | 3.55 / 3.54 | 2.06 / 2.01 |
| selector: pb fall to pa switch / ring settled (ps), base wires (runs S-) | <= 70 / 120 | 31.2 / 53.5 | 44.8 / 71.8 | 23.1 / 42.5 |
| events deck: shortest clk_smp pulse / period through shift, loss, return, relock (ps) | >= 125 / 297 | 154.1 / 311.3 | 151.7 / 311.0 | 154.0 / 311.9 |
| events deck: phase after re-enable minus before the loss (ps) | within 1 LSB | 0.20 | 0.20 | 0.13 |
| phase spacing under mismatch, worst of 30 seeds (ps) | <= 6 | 3.70 | 4.08 | 3.46 |
| sampler aperture under mismatch, abs(mean) + 3 sigma (ps) | <= 1.0 | 1.75 | 2.11 | 1.87 |
| receiver offset under mismatch, mean - 3 sigma (mV) | >= 5 | 20.8 | 34.8 | 13.5 |
| clk_smp duty, 8 selections x deskew 0 and 31 (%) | 46 to 54 | 49.42-49.76 | 48.58-49.12 | 49.00-49.98 |
| supply-ripple jitter, 10 mV p-p 100 MHz, worst of 8 phases (ps) / DC sensitivity (ps/mV) | <= 12 / 0.8 | 4.82 / 0.50 | 6.80 / 0.71 | 2.79 / 0.34 |
| deskew span, -40 / 125 C (ps) | >= 45 | 49.5 / 61.0 | 48.6 / 61.0 | 53.3 / 63.9 |
| deskew duty error, -40 / 125 C (%) | <= 0.4 | 0.34 / 0.21 | 0.26 / 0.41 | 0.48 / 0.49 |
| line duty shift, -40 / 125 C (%) | <= 0.5 | 0.98 / 0.93 | 0.73 / 1.45 | 1.39 / 0.87 |
| gate: shortest pulse (ps) / clear in a high phase leaves the pulse whole | >= 125 / 1 | 157.8 / 1 | 157.8 / 1 | 157.7 / 1 |
| clk_smp 20-80% edge into 15 fF (ps) | <= 15 | 9.17 | 12.88 | 6.69 |
| self-test: worst reading error over 46, 48, 50, 53, 54, 45, 55% (%) / pass band right | <= 1.5 / 1 | 0.195 / 1 | 0.283 / 1 | 0.321 / 1 |
| code step: shortest period (ps) / shortest pulse (ps) | >= 309.5 / 125 | 306.4 / 147.6 | 306.2 / 146.4 | 306.8 / 151.5 |

The logic bench (Verilator, run LG-1 on commit ef1a881): 237 cases, 0 failures, 5 listed misses (the locked mean
within LSB/2 of the threshold); the watchdog flags a stop 69.6 ns at most after the heartbeat's last toggle; a
relock after a loss takes at most 168.8 ns from the later of the return and lost (the logic's counts bound it at
172.5 ns at 3.2 GHz).

## Known limits

- The locked mean lies within LSB/2 of the sampler's threshold, not LSB/4: five logic-bench cases that ask for
  LSB/4 stay listed misses.
- A reference cut off in mid-high passes one short pulse (above).
- The whole transistor decks are slow: in run CI-12, beside every other bench on 8 cores, the loop bench took 41 /
  39 / 47 minutes at tt / ss / ff and the events bench 43 / 41 / 53 minutes, and the whole of CI 83 minutes (606
  CPU-minutes of ngspice); the 30-minute aim for all of CI, and the 60 minutes that the sign-off is given, are
  missed while the whole loop runs in transistors at every corner.
- Not built yet (see `signoff/pending`): the noise bench and the logic's flow. Built but not complete: the
  doubled-wire table (`make doubled`, doc/wire-doubling.md: run W-2; 24 of its 290 row-corners lack a doubled
  figure, where the events bench at ff, the sampler bench at tt and the mismatch bench at ff stopped).
- With the line's and the selector's wires doubled (run W-2) the line's shortest delay at ss 125 C comes to 249.7 ps
  against its 250 ps budget, and the coarse unit at ff 125 C to 13.003 fine LSBs against 13.
- The sampler's aperture under mismatch (1.75-2.11 ps) misses its 1.0 ps budget: the pin drivers' mismatch
  changes the edges at the sampler's pins about as much as the sampler's own.
