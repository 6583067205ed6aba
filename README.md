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
 ph2 ─► rx (rel): the receiver holds each high phase of ck until ph2 has risen (3T/8 and its release)
```

## Results (run CI-17)

Run **CI-17**: `.ci/run` on a clean clone of commit c76c81b with an empty HOME, 8 cores, 2026-12-26 00:43-02:22
UTC; its last line `SIGNOFF OPEN` (every item that failed stands on the pending list: not a sign-off). The table
gives the specification's rows (the locked limits file) at tt, ss and ff from that run's figures, written by
`tools/results_table.py` with the decimals each limit needs; rows with both temperature ends give -40 C / 125 C.
The project's own rows are in the datasheet's table, and every row not met or not built stands in
`signoff/pending` with its reason.

<!-- results_table: binding -->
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
<!-- results_table: end -->

Run CI-17 took 5936 s and 41,341 CPU-seconds (41,209 user + 132 sys, /usr/bin/time of `.ci/run`, the machine
otherwise idle), against the sign-off's budget of 38,000: over it (pending: loop_bench_cost). Earlier runs and
their history: design notes, "Run CI-17", "Run CI-16", "Earlier runs".

![lock transient](doc/img/lock_transient.png)

Deck A at tt in run CI-17 (tools/plot_lock.py on that run's loop folder).

![line tuning](doc/img/line_tuning.png)

![events: the shift, the loss and the return](doc/img/events.png)

Decks B1 and B2 at tt in run CI-17 (tools/plot_events.py on that run's events folder).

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
