# HESPER datasheet (first cut, pre-layout)

Deskew DLL for the sampling clock of a 3.2 GS/s converter, ASAP7 predictive models, 0.7 V +-5%, -40 to 125 C.
Every figure below names the run that made it:

- **CI**: the sign-off run of `.ci/run` on a clean clone of the project, 2026-12-21 (`signoff run
  signoff/hesper.toml`; its table is `build/signoff/hesper/spec/table.md` in that clone).
- **mm**: the seeded mismatch script `benches/mismatch_seeds.sh` (every device instance of the block given a
  DELVTRAND from N(0, 15 mV), seeds 1 to 20), run with the CI run's corner header and cells, 2026-12-21; the
  receiver at ff was run the same way while the receiver was designed. Not a sign-off bench.

Corners: tt (0.70 V, 25 C), ss (0.665 V, 125 C, R and C +20%), ff (0.735 V, -40 C, R and C -20%); rows with both
temperature ends run each corner at -40 C and 125 C.

## Interface

| pin | direction | what |
|---|---|---|
| refp, refn | in | differential reference, 2.8 to 3.6 GHz, common mode vdd/2 |
| clk_smp | out | the sampling clock into the converter's 15 fF sampling switch |
| clk_reg, reg_addr[3:0], reg_wdata[15:0], reg_we, reg_rdata[15:0] | in/out | the chip's 100 MHz register bus (map at the top of `rtl/hesper_logic.sv`) |
| vdd, vss | supply | 0.7 V |

Starting from a preloaded code: write PRELOAD (0x1) = {coarse, fine}, then CTRL (0x0) = 0x7 (RX_EN, LOAD, RUN)
on the next clk_reg cycle. A shift of N phases (0..7): write SHIFT (0x4) = N; it waits for lock, STATUS (0x7)
bit 2 (busy) is set from the write until its last step, and a shift written while busy is ignored. STATUS bits
5:3 give the selected phase.

## Measured (first cut)

Closed loop, deck A (whole transistor DLL, logic in d_cosim; 15 ps long start, lock, a two-step shift):

| figure | tt | ss | ff | run |
|---|---|---|---|---|
| locked error of the line end, abs(mean) over 48 clk_dll cycles (ps; limit 4) | 2.39 | 2.39 | 3.10 | CI-2 (.ci/run on commit f9754b1) |
| analog power over the locked window (uW; limit 600 at tt) | 208.5 | 152.2 | 301.7 | CI-2 |
| lock from the register write that starts the filter (ns after t = 0; load near 49 ns) | 236.7 | 234.3 | 204.2 | as above |
| stepped periods of T + T/8 in the window (two-step shift) | 2 | 2 | 2 | as above |

| block | figure | tt | ss | ff | run |
|---|---|---|---|---|---|
| delay line | delay at (0,0), -40 / 125 C (ps) | 143.4 / 172.7 | 177.9 / 214.4 | 117.7 / 141.4 | CI |
| delay line | delay at (7,15), -40 / 125 C (ps) | 414.2 / 543.1 | 450.8 / 597.6 | 400.2 / 516.9 | CI |
| delay line | least band overlap (%) | 14.65 | 15.80 | 13.41 | CI |
| delay line | largest fine step, whole line (ps) | 2.61 / 3.58 | 2.66 / 3.78 | 2.68 / 3.58 | CI |
| delay line | coarse unit / fine LSB | 12.79-12.80 | 12.61-12.63 | 12.98-12.99 | CI |
| receiver | duty error (%) | 0.56 | 0.25 | 0.79 | CI |
| receiver | built-in input offset (mV) | 49.1 | 63.3 | 41.5 | CI |
| receiver | offset under mismatch: mean - 3 sigma (mV) | 16.4 | 30.5 | 8.9 | mm |
| sampler | systematic aperture offset (ps) | 0.052 | 0.093 | 0.039 | CI |
| sampler | aperture under mismatch: abs(mean) + 3 sigma (ps) | 0.635 | 1.084 | 0.416 | mm |
| divider | output edges in 100 ns and 10 us stops, clock low and high | 0 | 0 | 0 | CI |
| selector | worst abs(pb - pa - T/8) (ps) | 2.24 | 3.28 | 1.60 | CI |
| selector | pb fall to pa switch (ps; budget 70 at ss) | 30.5 | 43.7 | 22.7 | CI |
| selector | ring settled after pb falls (ps; budget 120) | 71.4 | 92.8 | 56.2 | CI |
| selector | shortest pa pulse through steps, 3.2 and 3.6 GHz (ps) | 138.3 | 137.8 | 138.4 | CI |
| deskew | span, -40 / 125 C (ps) | 49.97 / 61.59 | 49.07 / 61.68 | 53.69 / 64.53 | CI |
| deskew | largest step (ps) | 2.37 / 2.42 | 2.26 / 2.31 | 2.58 / 2.61 | CI |
| output buffer | 20-80% edge into 15 fF (ps) | 9.17 | 12.88 | 6.69 | CI |
| self-test | worst ladder tap error (% of vdd) | 0.044 | 0.065 | 0.047 | CI |
| self-test | comparator offset after swap (mV) | 0.25 | 0.07 | 0.42 | CI |

Block supply power at 3.2 GHz, tt (CI, block benches): receiver 11.6 uW, sampler 3.2 uW, divider 4.4 uW (25 C
not run; 4.40 at -40 C, 4.61 at 125 C), selector + toggle flop + ring 12.5 uW (select bench, phase-input charge
not counted), gate 4.2 uW, deskew 35.4 to 38.1 uW at code 31, output buffer 36.0 uW.

## Behaviour to know

- A reference cut off in mid-high can pass one short pulse to clk_smp before the watchdog clears the gate
  (design review R7). This is the plan's analysis; the model sweep of the stop phase that would show it is not
  built yet, and neither is the watchdog.
- The locked mean lies within half a fine LSB of the sampler's threshold, not a quarter (design notes, the
  logic); the sampler's offset inside the loop adds to it.
- The self-test comparator needs st_clk low for at least 6 ns after each ladder or swap change.
- Not built yet (see `signoff/pending`): the sequencer (cold start), the watchdog, the self-test controller, the
  frequency counter, the C++ model, deck B, and the duty, ripple, mismatch, noise and self-test benches.
