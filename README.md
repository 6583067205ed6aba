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

## Results (runs CI-12 and CI-13)

Every figure names the run that made it. Run **CI-13**: `.ci/run` on a clean clone of commit 9514f46 with an empty
HOME, 8 cores, 2026-12-24 14:35 to 16:05 (90 minutes): last line `SIGNOFF FAIL`, 75 of 87 spec items; every item
not met is on `signoff/pending` but one, the duty bench's shortest pulse at ff: a 0.26 ps runt at pd (the deskew
line's output; clk_smp's shortest pulse there 153.07 ps), not seen in CI-12, whose blocks differed only in the
keepers: the code drivers' and the divider's keepers at 21 nm move the codes' release against the phases, so
they were taken back after CI-13 (the duty bench at ff then read 150.81 ps, run DU-fix-ff; design notes,
kit-legal devices), so the blocks stand as in CI-12 but for the ring's and the toggle flop's keepers. The table
gives CI-12's figures by corner (commit ecfdeab); CI-13's worst figure of each row agrees to its printed digit but
power (229.26 uW at tt) and the selector's (ring settled 69.8 ps at ss, from the ring's new keepers).

| row | limit | tt | ss | ff | status (CI-12; CI-13 the same) |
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

Not met, all on `signoff/pending` with their figures: deskew_duty, line_duty, line_ratio_high, st_rcavg,
codestep_period (the deskew line's 15→16 step shortens a period to 305.6-307.1 ps against T - 1 LSB = 309.5 ps), the
sampler's aperture under mismatch (1.75 / 2.11 / 1.87 ps against 1.0), the line's lock band with doubled wires at
ff (ratio 13.001, duty 0.90%), the logic's flow (not built) and the noise estimate (not built). Earlier runs and
their history: design notes, "Earlier runs".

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
