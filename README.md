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

RESULTS_TABLE

## Tools the project needs

- **signoff** (on PATH): the project's sign-off. `signoff run signoff/hesper.toml` runs every check; its last line
  is its verdict, and only **SIGNOFF PASS** is signed off (SIGNOFF OPEN means that all that failed is on the
  pending list).
- ngspice-45 with the BSIM-CMG OSDI model of the ASAP7 kit ($PDK_ROOT), Verilator 5.046, g++ (C++17), make,
  python3 (matplotlib only for the plots).

## Commands

- Main job: `make loop` runs deck A of the whole transistor DLL at the typical corner (about 45 minutes on one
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
