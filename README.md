# HESPER: a deskew DLL for a 3.2 GS/s converter's sampling clock (ASAP7, 0.7 V)

HESPER takes the converter's 3.2 GHz reference (T = 312.5 ps), locks an eight-cell delay line to one period, and
delivers the sampling clock at any of eight phases, T/8 = 39.06 ps apart, plus a fine deskew offset. The chip can
move the sampling instant by whole phase steps while the converter runs: a step lengthens one output period by
T/8 and never shortens one. Analog blocks are hand-written BSIM-CMG transistor subcircuits on the ASAP7 kit, the
control logic is synthesisable SystemVerilog, and the model and the measurements are C++17. This is a pre-layout
design on predictive models. The datasheet is `doc/datasheet.md`.

```
 ref_p/ref_n ─[rx]─ ck ─[ibuf]─ ph0 ─[dcell]─ ph1 ─ … ─[dcell]─ ph8     (ibuf and 8 cells share the codes c[2:0] f[3:0])
                    │              ├── clk ─────────[sampler]◄── d ───────────────┘
                    │              │                    └── early ──► logic (synchroniser, sequencer, filter, lock)
                    └─[div8]── clk_dll (400 MHz) ──► logic, and [cdrv]: code drivers releasing the codes at its fall
 ph0..ph7 ─[psel: even 4:1, odd 4:1, 2:1 by q → pa, 2:1 by qb → pb]── pa ─[ogate]─[dskew]─[obuf]── clk_smp (15 fF)
 logic step_req ─[tflop: retime on pa rise, load on pb fall]─ q, qb ─► psel's 2:1s, and ─[ring]─ s[7:0] ─► psel
 self-test: clk_smp ─[rcavg]─[stcmp]◄─[ladder]     clk_reg (100 MHz, the chip's) ─► registers, watchdog, self-test
```

## Results

Every figure names the run that made it.
Run **CI-12**: `.ci/run` on a clean clone of commit ecfdeab with an empty HOME, 8 cores, 2026-12-24 03:23 to 04:46:
4987 s (83 minutes, over the 60-minute aim; 37857 CPU-seconds, 36385 of them ngspice: the events bench 3324 / 3160 /
3580 s at tt / ss / ff, the loop bench 2171 / 2057 / 2326 s, the self-test bench 2456 / 2269 / 2637 s in four decks
side by side; the events bench at ff started 24 minutes in and took 53; the sampler and line_doubled benches, started
last by signoff's order, ended at 80 minutes), last line `SIGNOFF OPEN`, exit 0, 76 of 87 spec items met, both planted
faults caught, the measurement tests 382 passed, 0 failed. Against run **CI-11** (commit db5d659, 98 minutes) only the
benches' cost changed (design notes, "Where CI's time goes"): model_step moved by deck A's stop one reference period
after its window (1.32 / 0.51 / 0.39 to 1.34 / 0.53 / 0.38%), selftest_read by the self-test's four decks (0.160 /
0.283 / 0.328 to 0.195 / 0.283 / 0.321%: phases 3, 4 and 7 now start from a deck of their own), the code-step figures
by the codestep bench's clock printed to 1 fs (at most 0.07 ps), the line's figures at most 0.004 ps; every other
figure is CI-11's to its printed digit. The commits after ecfdeab change documents and the duty bench's lock-code
search (the same codes and delays at every corner, design notes). Its table is
`build/signoff/hesper-base/spec/table.md` in that clone. Against run **CI-10** (commit baa8ffc, 88 minutes):
lock_error moved by the loop deck's 3 ps step (0.66 / 0.05 / 0.33 to 0.50 / 0.21 / 0.15 ps, model_step 1.31 / 0.50 /
0.30 to 1.32 / 0.51 / 0.39%, power by up to 0.5 uW; the step trial in the design notes), selftest_read by the real
output buffer (0.315 / 0.329 / 0.476 to 0.160 / 0.283 / 0.328%: its reference is now the duty at clk_smp after
hesper_obuf), spacing at ff by the receiver now driving the mismatch deck's input buffer (3.38 to 3.46 ps), the line's
figures by its 1.25 ps step (at most 0.1 in the last printed digit); every other figure is CI-10's to its printed
digit. Earlier runs: **CI-3** (commit 075c5f0, 39 minutes, before the events, mismatch, duty, ripple and self-test
benches), **CI-4** (coarse devices at 62.5 nm: failed in the sampler bench, taken back, design notes), **CI-7**
(commit 07a900f, 85.3 minutes), **CI-9** (commit d9fd9df, 104 minutes, the events decks at a pinned 2.5 ps step: B1
4367 / 4749 / 4444 s; the self-test bench stopped at ff; ripple_jitter from ph1, ph3, ph5 and ph7 only; lock_error
over 24 cycles; model_step from the model's own fit). The figures of the rows in the table below that both CI-9 and
CI-10 print are equal to their printed digits, but model_step, whose comparison now takes the transistors' own
crossings (design notes, model section), and selftest_read, whose decks now integrate by Gear (0.282 / 0.245% to 0.315
/ 0.329% at tt / ss; design notes, self-test section).

| row | limit | tt | ss | ff | status (CI-12) |
|---|---|---|---|---|---|
| range_short, line at (0,0), -40 / 125 C, ps | <= 277.8 | 156.5 / 189.3 | 193.5 / 234.5 | 128.8 / 155.7 | met |
| range_long, line at (7,15), -40 / 125 C, ps | >= 357.1 | 429.8 / 562.8 | 469.0 / 620.7 | 413.8 / 533.7 | met |
| band_overlap, least of -40 / 125 C, % | >= 10 | 14.13 | 15.49 | 13.30 | met |
| lock_error (lock_tt at tt; 48 clk_dll cycles), ps | <= 4 | 0.50 | 0.21 | 0.15 | met |
| power, uW | <= 600 at tt | 229.6 | 168.6 | 336.5 | met |
| relock (model), ns | <= 400 | 162.3 | 164.8 | 162.0 | met |
| model_step (the deck's own crossings against the model), % | <= 20 | 1.34 | 0.53 | 0.38 | met |
| deskew_span, -40 / 125 C, ps | >= 45 | 49.5 / 61.0 | 48.6 / 61.0 | 53.3 / 63.9 | met |
| logic_failures / logic_cases | 0 / >= 10 | 0 / 237 | | | met; 5 listed misses (the locked mean within LSB/2, not LSB/4) |
| cold_lock (stretch, model), ns | <= 1500 | 329.2 | 260.7 | 377.7 | met |
| min_pulse (events bench, deck B), ps | >= 125 | 154.1 | 151.7 | 154.0 | met |
| min_period (events bench, deck B), ps | >= 297 | 311.3 | 311.0 | 311.9 | met |
| spacing (mismatch bench, 30 seeds), ps | <= 6 | 3.70 | 4.08 | 3.46 | met |
| duty_low / duty_high (duty bench), % | >= 46 / <= 54 | 49.42 / 49.76 | 48.58 / 49.12 | 49.00 / 49.98 | met |
| ripple_jitter (ripple bench, worst of the 8 phases: ph7), ps | <= 12 | 4.82 | 6.80 | 2.79 | met |
| selftest_read / selftest_band (self-test bench), % / - | <= 1.5 / 1 | 0.195 / 1 | 0.283 / 1 | 0.321 / 1 | met |
| flow_setup, flow_hold, flow_violations | | | | | not built yet (pending) |
| random_jitter (stretch) | | | | | not built yet |

Runs **E-tt** (18:09), **E-ss** and **E-ff** (19:05): the events bench (`signoff sim signoff/hesper.toml events
--corner C`) on the working tree of commit e35f2e6, 2026-12-22; deck B split at the return into B1 (294 ns) and
B2 (302 ns) side by side, B1 2614 / 2873 / 2667 s and B2 2247 / 2439 / 2347 s at tt / ss / ff on a shared machine.
Runs **M-**, **D-** and **R-** (tt, ss, ff): the mismatch, duty and ripple benches the same way, the same day, from
commits d3a6c7e / e9da327, 43e2f39 and 6294303; the ripple bench then ran ph7 alone at ss and ff, at a 1 ps step.
Runs **S-** (tt, ss, ff, base and doubled wires): the select bench on the selector of commit 99b3416, 17:56-18:06.
Run **ST-tt**: the self-test bench (`signoff sim signoff/hesper.toml selftest --corner tt`) on commit f0daf04,
2026-12-23 01:14-01:29 (two decks side by side, 878 / 677 s).
Run **W-2**: `make doubled` in the clone of CI-9 (commit d9fd9df) right after it, 2026-12-23 04:50 to 06:20 (89
minutes alone on the machine), against CI-9 as its base run; the sampler bench at ss and ff and the mismatch bench
at tt and ss then ran alone on the same tree (`signoff sim ... -D wires=doubled`) and fill the rows whose run at
another corner failed: `doc/wire-doubling.md` and `doc/img/margins.png`. Of 290 row-corners, 19 miss with doubled
wires, 18 of them missed with base wires too (deskew_duty, codestep_period, st_rcavg, line_ratio_high at ff -40 C,
line_duty at every corner, mismatch_aperture at tt and ss, line_doubled_ratio_high and line_doubled_duty at ff), and
one is new: line_ratio_high at ff 125 C, 12.9955 to 13.0029 against 13; 30
have no doubled figure: the rows not built (flow, random_jitter) and the self-test rows (none with base wires
either), and three bench runs that stopped with doubled wires: two on the bench's own terms, the events bench at ff (the
loop locked, dithering between (4,14) and (4,15), the band below the preset (5,2) at about the same delay, and B1 stops the
reference only on the preset code) and the sampler bench at tt (a resolve cycle at code (7,15), design notes), and
one not analysed yet, the mismatch bench at ff (seed 14: "the sweeps disagree on the side of the flip"). The events bench at tt and ss printed min_pulse
153.8 / 149.9 ps and min_period 311.3 / 311.0 ps with every event flag 1, outside the table since a row takes
its corners together. The margins that move most: the line's shortest delay at ss 125 C, 234.4 to 249.7 ps
against the 250 ps budget (row line_budget_short, 0.3 ps left; range_short keeps 28 ps); the selector's switch
44.8 to 58.1 ps (<= 70) and ring 71.8 to 89.4 ps (<= 120) at ss; lock_error 0.66 / 0.05 / 0.33 to 0.98 / 0.44 /
0.95 ps (<= 4). Run W-1 (commit 07a900f, beside another whole run) left 125 row-corners without a doubled figure.
The selector and the line's lock band run with doubled wires in every run (rows select_doubled_*, line_doubled_*).

In CI-12 (as in CI-11 and CI-10) the 11 items not met are all on `signoff/pending`: five project rows missed since CI-3 (deskew_duty,
line_duty, line_ratio_high, st_rcavg and codestep_period: the deskew line's 15→16 step with 40 ps of logic skew
shortens a period to 306.2 ps against T - 1 LSB = 309.5 ps), the sampler's aperture under mismatch (1.75 / 2.11 /
1.87 ps against 1.0), the line's lock band with doubled wires at ff (ratio 13.001 against 13, duty 0.90% against
0.5%) and the three rows of the logic's flow (not built).

![lock transient](doc/img/lock_transient.png)

![line tuning](doc/img/line_tuning.png)

![events: the shift, the loss and the return](doc/img/events.png)

## Tools the project needs

- **signoff** (on PATH): the project's sign-off. `signoff run signoff/hesper.toml` runs every check; its last line
  is its verdict, and only **SIGNOFF PASS** is signed off (SIGNOFF OPEN means that all that failed is on the
  pending list, `signoff/pending`).
- ngspice-45 with the BSIM-CMG OSDI model of the ASAP7 kit ($PDK_ROOT), OpenVAF (the events bench compiles its
  step bound), Verilator 5.046, Icarus Verilog
  (`iverilog -g2012`, the reset test), g++ (C++17), make, python3; the plots use Debian's python3 with
  python3-matplotlib, which the plotting targets (`make model-run` among them) install with apt-get when it is missing.

## Commands

- Main job: `make model-run` runs the event-driven model at tt from the committed fit `model/fits/tt.txt`, in
  well under a second: cold start, lock, a two-step shift, a 100 ns loss of the reference and its return. It
  prints the cold-lock time, the steps, the relock time and the shortest output pulse, and writes
  `doc/img/model_lock.png`. `make loop` runs deck A of the whole transistor DLL at tt (about 26 minutes on one
  core of this machine) and writes `doc/img/lock_transient.png`.
- Tests: `make test` builds, checks the locked files, runs the logic bench, the model comparison's tests and the
  measurement programs' tests (`N passed, N failed`), then `signoff run signoff/hesper.toml` whole, and prints
  `signoff/pending`. `.ci/run` installs what it needs and calls it.
- Wire doubling: after `make test` on the same tree, `make doubled` runs every bench again with the line's and the
  selector's wire loads doubled (about as long as CI) and writes `doc/wire-doubling.md` and `doc/img/margins.png`
  (matplotlib); a bench that stopped may be run again alone and given to `tools/doubled_table.py` and
  `tools/plot_margins.py` as `--fill DIR` (see their heads).

## Layout of the project

| folder | what |
|---|---|
| `spice/` | one block a file (`hesper_<block>.sp`), the parents `hesper_dline.sp` and `hesper_top.sp`, wire loads |
| `rtl/` | `hesper_logic.sv` (the logic; its register map is at its top), `hesper_selftest.sv`, `hesper_freq.sv`, and `hesper_cosim.sv` (the d_cosim wrapper) |
| `tb/` | the logic's Verilator benches (the whole logic in a behavioural loop; the self-test and the frequency counter) |
| `model/` | the event-driven C++ model around the Verilated logic, its comparison with the transistors, committed fits |
| `benches/` | one folder a bench: a bash command writing plain ngspice decks; `lib.sh` is shared |
| `meas/` | the benches' measurements (C++17) |
| `signoff/` | `hesper.toml` (cells, benches, the project's rows, faults), the locked limits, `pending` |
| `tests/` | the measurement programs' tests (`meas/`, `cases/`), the reset test in Icarus (`reset/`), planted faults (`faults/`: patches applied to a copy by signoff, each a deliberate test bug) |
| `doc/` | `datasheet.md`, `design-notes.md` (each design failure, its cause and fix), `design_review.rst` (the review findings and the test that covers each), `img/` |
| `tools/` | plot scripts |
