# HESPER: a deskew DLL for a 3.2 GS/s converter's sampling clock (ASAP7, 0.7 V)

HESPER takes the converter's 3.2 GHz reference (T = 312.5 ps), locks an eight-cell delay line to one period, and
delivers the sampling clock at any of eight phases, T/8 = 39.06 ps apart, plus a fine deskew offset. The chip can
move the sampling instant by whole phase steps while the converter runs: a step lengthens one output period by
T/8 and never shortens one. Analog blocks are hand-written BSIM-CMG transistor subcircuits on the ASAP7 kit, the
control logic is synthesisable SystemVerilog, and the measurements are C++17. This is a pre-layout design on
predictive models.

```
 ref_p/ref_n ──[rx]── ph0 ──[dcell]── ph1 ── … ──[dcell]── ph8          (8 cells, shared codes c[2:0] f[3:0])
                       ├── clk ─────────[sampler]◄── d ─────────────────┘
                       │                    └── early ──► logic (2-flop synchroniser, bang-bang filter, lock)
                       └──[div8]── clk_dll (400 MHz) ──► logic
 ph0..ph7 ──[psel: even 4:1, odd 4:1, 2:1 by q → pa, 2:1 by qb → pb]── pa ──[ogate]──[dskew]──[obuf]── clk_smp (15 fF)
 logic step_req ──[tflop: retime on pa rise, load on pb fall]── q, qb ──► psel's 2:1s, and ──[ring]── s[7:0] ──► psel
 self-test: clk_smp ──[rcavg]──[stcmp]◄──[ladder]        clk_reg (100 MHz, the chip's) ──► logic registers
```

The receiver's output stage drives ph0 itself (there is no separate input buffer).

## Results

Every figure names the run that made it. "CI" is the sign-off run of `.ci/run` on a clean clone; its table is
`build/signoff/hesper/spec/table.md` after the run. Rows not met, or not built yet, are on `signoff/pending`,
which CI prints.

Run **CI-1**: `.ci/run` on a clean clone of commit 5499c10 with an empty HOME, 2026-12-21, 8 cores: 70 minutes
(spec 64 min, faults 4 min), last line `SIGNOFF OPEN` (all that failed is on the pending list), exit 0. The block
figures of `docs/datasheet.md` come from the same run. Run **CI-2**: the same on commit f9754b1, whose loop deck
starts from zero state with a supply ramp (for ff): 75 minutes (spec 70 min, faults 3 min), `SIGNOFF OPEN`, exit
0, 42 of 57 spec items met; every CI-1 figure below came out the same in CI-2, and lock_error was met at ff too.

| row | limit | measured (worst corner) | status |
|---|---|---|---|
| range_short | <= 277.8 ps | 214.4 ps (ss, 125 C) | met |
| range_long | >= 357.1 ps | 400.2 ps (ff, -40 C) | met |
| band_overlap | >= 10% | 13.41% (ff) | met |
| lock_tt | <= 4 ps | 2.39 ps (tt; lock at 236.7 ns, two stepped periods in the window) | met |
| lock_error | <= 4 ps, every corner | CI-2: tt 2.39 ps, ss 2.39 ps, ff 3.10 ps (CI-1: ff did not start, operating point) | met |
| power | <= 600 uW at tt | 208.5 uW (tt, locked window; ss 152.2 uW, ff 301.7 uW; CI-2) | met |
| deskew_span | >= 45 ps | 49.07 ps (ss, -40 C) | met |
| logic_cases | >= 10 | 54 | met |
| logic_failures | 0 | 5 (the mean_* cases: LSB/4 is not reachable with a noiseless sampler) | pending |
| spacing, min_pulse, min_period, duty_low, duty_high, ripple_jitter, relock, model_step, selftest_read, flow_setup, flow_hold, flow_violations | | not built yet | pending |
| random_jitter, cold_lock (stretch) | | not built yet | not measured |

The project's own rows (block budgets and design-review tests, `signoff/hesper.toml`) all met in CI-1 except
deskew_duty (0.45% against 0.4% at ss 125 C) and line_duty (0.59% against 0.5% at ss 125 C), both pending. The
planted faults `pb_two_ahead` (caught by select_spacing) and `no_gearing` (caught by logic_lock) were both caught.

![lock transient](docs/img/lock_transient.png)

![line tuning](docs/img/line_tuning.png)

## Tools the project needs

- **signoff** (on PATH): the project's sign-off. `signoff run signoff/hesper.toml` runs every check; its last line
  is its verdict, and only **SIGNOFF PASS** is signed off (SIGNOFF OPEN means that all that failed is on the
  pending list).
- ngspice-45 with the BSIM-CMG OSDI model of the ASAP7 kit ($PDK_ROOT), Verilator 5.046, g++ (C++17), make,
  python3 (matplotlib only for the plots).

## Commands

- Main job: `make loop` runs deck A of the whole transistor DLL at the typical corner (about an hour on one
  core) and writes the lock-transient plot `docs/img/lock_transient.png`.
- Tests: `make test` builds, checks the locked files, runs the logic bench, then `signoff run
  signoff/hesper.toml` whole, and prints `signoff/pending`. `.ci/run` installs what it needs and calls it.

## Layout of the project

| folder | what |
|---|---|
| `spice/` | one block a file (`hesper_<block>.sp`), the parents `hesper_dline.sp` and `hesper_top.sp`, wire loads |
| `rtl/` | `hesper_logic.sv` (the logic; its register map is at its top) and `hesper_cosim.sv` (the d_cosim wrapper) |
| `tb/` | the logic's Verilator bench, closing the loop through a behavioural line and sampler |
| `benches/` | one folder a bench: a bash command writing plain ngspice decks; `lib.sh` is shared |
| `meas/` | the benches' measurements (C++17) |
| `signoff/` | `hesper.toml` (cells, benches, the project's rows, faults), the locked limits, `pending` |
| `tests/faults/` | planted faults: patches applied to a copy by signoff, each a deliberate test bug |
| `docs/` | `datasheet.md`, `design-notes.md` (each design failure, its cause and fix), `review.md` (R1..R14) |
| `doc/` | `design_review.rst`: the cases of the second review of the plan |
| `tools/` | the plot script |
