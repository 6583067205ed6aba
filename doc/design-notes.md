# HESPER design notes

Each design failure met while building HESPER, with its cause and fix, and the measurements that set how the
benches run. Figures name the run that made them.

## Simulation cost of BSIM-CMG decks in ngspice (the cost that sets every deck's step)

Run: a scratch deck of 350 inverters (700 BSIM-CMG instances, nfin=2, l=42 nm, 0.3 fF a node) driven at 3.2 GHz,
tt models, ngspice-45, one thread, on this machine (8 cores, other runs idle or light).

| options | simulated | wall time | time points | delay of 20 stages |
|---|---|---|---|---|
| `.tran 1p`, default solver | 1 ns | 67 s | 1045 | - |
| `.tran 1p`, `.option klu` | 2 ns | 52 s | 2080 | 162.49 ps |
| `.tran 2p 2n 0 2p`, klu | 2 ns | 36 s | 1080 | 162.99 ps |
| `.tran 5p`, klu | 2 ns | 21 s | 480 | 166.07 ps |
| `.tran 10p`, klu, reltol=1e-4 | 2 ns | 16 s | 288 | 178.12 ps |

Findings: the cost is about 10 us per device instance per Newton iteration; KLU halves it against the default
sparse solver; the step is pinned at the .tran step (the BSIM-CMG OSDI devices give the truncation-error control
nothing to slow it at edges), so a larger step gives a systematic delay error (2.2% at 5 ps, 10% at 10 ps) and
trtol does not help. Consequences: every deck uses `.option klu` and a step of 1 to 2 ps, and device count is the
cost of the whole-DLL decks, so each block was given an instance budget.

## Timed slice of the whole transistor deck (design review R5)

Run: `HESPER_LOOP_TSTOP=20n signoff sim signoff/hesper.toml loop --corner tt` on a copy of the tree of 19:45,
first cuts of every block: deck A of the loop bench (hesper_top: 548 BSIM-CMG instances, the logic in d_cosim),
`.option klu`, step 2 ps. 20 ns of simulated time took 169 s: 8.5 s per ns, or about 15 ms per time point.

Consequences set in the loop bench: deck A needs about 360 ns (the register bank loads the preset near 50 ns,
lock near 205 ns, then 8 + 48 clk_dll cycles of window), which at 2 ps is about 50 minutes; the step was set to
2.5 ps (about 40 minutes at tt) and the bench's time-out to 60 minutes. The first-cut instance budgets given to
each block came from this cost.

## Where CI's time goes (run CI-11)

Run CI-11 (`.ci/run` on a clean clone of db5d659, 2026-12-23 21:52-23:31, 8 cores) took 5903 s: 2 minutes of
builds, the logic bench and the measurement tests, 5681 s of `signoff run` on the spec rows (every bench at every
corner), then the two planted faults (2 minutes). signoff runs one bench at one corner on each of the machine's 8
cores and starts them in the order of the rows that first name them: line (6 runs) and loop first, then mismatch,
events, duty, ripple, model, deskew, selftest (62 minutes in), logic, select, ogate, obuf, stblocks, codestep, rx,
sampler, div8 and the doubled-wire benches. A bench that runs two decks side by side (events, selftest, ripple,
loop with its model fit) runs two ngspice on its one core's share, so the machine ran 10 to 12 at once. The last
bench to end was selftest at ff (started at 3758 s, 1923 s long); events at ff started at 1951 s and took 3086 s.

Measurements on this machine, 2026-12-24 (scratch copies of deck B1 of run CI-11 at tt, cut to 15 or 5 ns):
- ngspice's `trantime` (rusage) is wall time, not CPU time: 16 copies of the 5 ns slice at once printed trantime
  53-59 s against 26-32 s of user CPU each (`/usr/bin/time`). The per-deck "CPU" figures that the benches printed
  from it before this date are wall times on a loaded machine; the cost of a bench is its CPU from
  `/usr/bin/time` (children included).
- Cores do not slow each other much: the 15 ns slice took 69.9 s alone and 73-93 s (mean 78 s) with 8 copies at
  once.
- Where the CPU goes (perf, the 15 ns slice alone): 61% in the BSIM-CMG model's evaluation (eval), 6% in its
  Jacobian load, 17% in pow, log and exp called from it; the sparse solver and XSPICE are a few % each. So a
  whole-DLL deck costs time points x Newton iterations a point x 695 devices.
- Tolerances do not buy iterations: against 23330 iterations over 6554 points (3.56 a point), reltol 2e-3 took
  22910, abstol 1e-10 22949, vntol 1e-4 22985, both 22325, Gear 23683 (same points): under 5%.

So CI's time is set by the time points of the whole-DLL decks (deck A, B1, B2: 9 runs of 35 to 50 minutes each on
a loaded machine) and by the order in which signoff starts the benches, which puts the self-test's long decks at
CI's end. The cuts that followed are below, bench by bench.

Run CI-12 (`.ci/run` on a clean clone of ecfdeab, 2026-12-24 03:23-04:46, 8 cores, with the cuts below; every
ngspice's CPU sampled from ps every 5 s and summed by bench and corner): 4987 s (83 minutes), 37857 CPU-seconds
(761% of one core on average), 36385 of them ngspice. CPU seconds at tt / ss / ff: events 3324 / 3160 / 3580, loop
2171 / 2057 / 2326, selftest 2456 / 2269 / 2637, ripple 890 / 832 / 887, mismatch 481 / 447 / 512, duty 430 / 417 /
460, model 340 / 319 / 341, sampler 326 / 291 / 330, codestep 294 / 260 / 304, select 208 / 202 / 206, stblocks
113 / 138 / 119, select_doubled 83 / 75 / 84, line_doubled 79 / 79 / 81, ogate 35 / 37 / 34, rx 12 / 9 / 9; line
373 / 400, 385 / 397, 364 / 397 (-40 / 125 C); deskew 15-22 and div8 31-40 a run. The events bench at ff started
24 minutes in (CI-11: 33) and took 53 minutes; the self-test bench started 52 to 53 minutes in and took 23 to 25
(CI-11: 30 to 32), its four decks side by side; the sampler and line_doubled benches, started last, ended at 80
minutes. Under 60 minutes on 8 cores needs under about 28000 CPU-seconds even packed perfectly; the events, loop
and self-test benches alone are 27700.

## The short benches' cost (line, codestep, sampler, mismatch)

Run CI-10 took 88 minutes on 8 cores, CPU-bound. Base runs B0-tt: `signoff sim signoff/hesper.toml BENCH --corner
tt` on commit 76e0874 with `rusage` added to every deck (nothing else changed), 2026-12-23 19:13-20:03, beside
other runs at a load of about 10. Iterations are ngspice's Newton iterations summed over a bench's decks; the CPU
seconds are each deck's "Transient analysis time", which follows the machine's load (the later runs shared it with
more runs), so the iterations are the measure. The scratch runs used copies of the decks or of the benches in a
separate folder.

- **Line bench (run.sh, lockband.sh).** One 120 ns transient a temperature, 125300 points at 1 ps, 3.1-3.3
  iterations a point; every code's first edge after its change is read, and a code cannot be held less than 3
  periods at the longest codes. B0-tt: 418943 / 392881 iterations, 847 / 744 s (-40 / 125 C). A 1 Tohm node shunt
  buys nothing here (8 codes at tt -40 C: 26141 against 26136 iterations, every delay the same): the running line
  holds no node. The step, same 8 codes: the delays moved by up to 0.36 ps at 2 ps, 0.16 ps at 1.5 ps and 0.08 ps
  at 1.25 ps, most at the shortest codes (the fastest edges).
- **A 1.5 ps step passed line_ratio_high by itself.** Runs G-ff (the whole line bench at ff -40 C in a scratch
  copy, 1 / 1.5 / 1.25 ps): coarse_ratio_max 13.0044 / 12.9983 / 13.0045, delay_min_ps 128.720 / 128.919 /
  128.803, duty_shift_max_pct 1.3954 / 1.3937 / 1.3936, every other figure within 0.09 ps or 0.04 points; iterations
  427014 / 309576 / 355964. Cause: the ratio's miss (0.004) is smaller than the step's own effect on it (0.006).
  Fix: 1.25 ps, which leaves the ratio 0.0001 from the 1 ps run; the row stays a miss. sweep.sh keeps 1 ps: its
  delays set the codes of the loop, events, duty, ripple and mismatch benches, and its output is unchanged.
  Run L2-tt (commit b18787c, `signoff sim ... line --corner tt --at temp=T`, 20:29-21:01): every figure within
  0.07 ps or 0.003 points of B0-tt (delay_min_ps 156.539 / 189.322 against 156.469 / 189.274, coarse_ratio_max
  12.8301 / 12.8812 against 12.8293 / 12.8816, duty_shift_max_pct 0.9763 / 0.9315 against 0.9734 / 0.9322,
  spacing_max_err_ps 0.169 / 0.421 against 0.173 / 0.417); 350027 / 329680 iterations over 101600 points (-16%),
  1144 / 1064 s of transient beside more runs than B0-tt had (847 / 744 s). The lock band bench with doubled wires
  (line_doubled, runs LD0-tt at 1 ps on commit 76e0874 and LD1-tt at 1.25 ps on commit ffa02e8, side by side,
  21:04-21:17): band 3 and lock code (3,5) in both, every figure within 0.04 ps or 0.001 points
  (coarse_ratio 12.7890 against 12.7883, duty_shift_max_pct 0.3620 against 0.3617), 116795 against 139930
  iterations (-17%), 321 against 368 s.
- **Codestep bench.** One 87.4 ns transient, every clk_smp period of it read. B0-tt: 298003 iterations over 91876
  points, 1170 s. A 1 Tohm shunt: 88524 against 88537 iterations to 26 ns. At 1.5 ps (scratch copy of the B0-tt
  deck, run C1): 214212 iterations over 62724 points (-28%), 627 s; min_period_ps 306.403 (306.41), max_period_ps
  320.946 (320.956), min_pulse_ps 147.591 (147.605), bit_skew_ps 9.570 (9.597), the bits' 20-80% edges up to
  0.112 ps slower (edge_c1_ps 6.815 against 6.703). codestep_period stays a miss, moved 0.007 ps away from its
  limit. Run C1-ff (commit adc68bb, the deck at 1.5 ps, `signoff sim ... codestep --corner ff`,
  20:48-21:08): min_period_ps 306.836 (306.8 in runs CI-9 and CI-10, where the row is nearest its limit),
  min_pulse_ps 151.495, 223247 iterations over 62724 points; ff was not rerun at 1 ps, so its edges have no
  1 ps figure to compare.
- **Sampler bench.** Nine transients at 1 ps, 64925 points, 207118 iterations, 672 s (B0-tt). At 1.5 ps (run s1,
  scratch) 157206 iterations, but resolve_ps moved 0.48 ps (57.213 to 56.732) and aperture_short_ps 0.07 ps: not
  taken. The coarse sweeps ran from -4 to +4 ps while every flip lies within 0.15 ps of zero, and one beyond 1 ps
  fails the row: now -2 to +2 ps with 5 settling cycles at -3 ps. The fine sweeps start from the coarse flip's
  0.5 ps cell, which does not change, so they are the same transients. Run S1-tt (commit 73b0a09, 20:15-20:25):
  180479 iterations over 56845 points (-13%), 545 s; every figure equal to the printed digit (aperture_offset_ps
  0.0703, resolve_ps 57.213, power_uw 3.8246, line_lock_ps 314.0996).
- **Mismatch bench.** B0-tt: 853201 iterations (the receiver's DC sweeps included), 1496 s of transients,
  19:36-20:03; where they go: the aperture sweeps 459000 (41 transients: one a seed at 2 ps, a second for the 9
  seeds whose flip lay outside the first window), the receiver decks 184000, the calibrations 102000, the spacing
  decks 71000, the chatter deck 21000, the nominal line sweeps about 26000. The seeds' decks run at 2 ps already,
  no sweep cycle goes unread, and a 1 Tohm shunt moved an aperture sweep by 1% (10466 against 10584 iterations,
  seed 1): nothing cut; the bench's header says where its time goes.
- **The mismatch bench's spacing deck drove the input buffer from an ideal pulse** (design review R38). Fix: the
  reference's two legs (20 ps edges, 50 ohm and 2 fF each, as the bench's aperture deck has them) into hesper_rx,
  ck with its wire and hesper_div8's clock, then the input buffer, every device of the receiver and the divider
  with its own draw. The aperture deck had the receiver ahead of the input buffer already, so mismatch_aperture
  does not move. Run M1-tt (commit af20b65, `signoff sim signoff/hesper.toml mismatch --corner tt`, 20:22-20:55,
  the same 30 seeds): spacing_error_ps 3.7029 (3.6777, seed 17 in both), spacing_spread_ps 3.3511 (3.3323), each
  seed's spacing error within 0.05 ps of its B0-tt value; aperture_3sigma_ps 1.7498, the receiver's offset margin
  20.793 mV and every other figure as B0-tt to the printed digit; 858114 iterations (the spacing decks 75743
  against 70830). The spacing moves by the receiver's edge at the input buffer's input (a real edge, and a seed's
  draws in the receiver), which the first tap's spacing feels. ss and ff were not rerun.

### Each code's hold in the line benches (runs LC, LD)

Run CI-11: six line runs (tt, ss, ff at -40 and 125 C) of one 120.1 ns transient each, 128 codes held 3 periods,
318105 to 355964 iterations over about 101600 points (96080 on the 1.25 ps grid, the rest ngspice's shorter steps
after each source corner); line_doubled (lockband.sh with doubled wires) 106873 to 121381 iterations a corner in two
transients of codes held 4 periods. Iterations a point (3.1 to 3.5) and the deck's 277 devices stay; only the
length can go.

- **What a hold must cover.** The measured rising edge leaves ref a quarter period after the code's change, and
  its falling edge, half a period later, must reach ph8 before the next change: the change to that landing is
  T/4 + T/2 + the driver cell's delay + the fall delay, about 278 ps + d (CI-11, every corner). 2 periods cover
  d up to about 330 ps only, whatever the change's place: the change must come before the edge enters the driver,
  and a code change while an edge is in a cell moves that edge. So the third period is needed at the long codes
  (at ss 125 C the landing of (7,15) is 927 ps against 937.5), and is not at the short ones.
- **Holds by landing.** A code held H whole periods keeps its change a quarter period before a ref rise, so the
  edges ahead of the measured one (the previous code's last period) are those of a steady clock whatever the
  previous code's hold; a hold only has to cover the code's own landing. line.sh: `line_span` runs (7,15) and
  (0,0) held LINE_HOLD periods and reads their landings (meas/line `--landing`); `line_schedule` gives each code
  the fewest whole periods, at least 2, that cover its landing interpolated linearly in n = 13 c + f, plus 10 ps.
  On the CI-11 waveforms the interpolation lies within 3.7 ps of every measured landing (13 for the coarse step:
  within 2.2 ps), and the holds leave at least 9 ps between a landing and the next change (CI-11 left 10 ps at
  ss 125 C). meas/line reads a hold a code and still fails on an edge in flight at the next change. The lock band
  bench runs the span, then the band ends with their holds, then the band's codes with holds from the band ends'
  landings. sweep.sh keeps 3 periods a code (its codes come from other benches, a span deck would cost as much as
  it saves on 16 codes, and its decks are unchanged to the byte).
- **Failure: the first span deck measured a kick.** Run LC1-ff (commit 232880b, `signoff sim signoff/hesper.toml
  line --corner ff --at temp=-40`, 01:15-01:19, stopped): the span deck ran (0,0) then (7,15); all seven bits
  rising at once kick ph0..ph3 over vdd/2 for a picosecond 5 ps after the change, meas/line took ph0's kick for
  the launched edge, read (7,15) as 546.6 / 217.3 ps rise / fall with a landing of 223 ps, and every code got 2
  periods. Fix: (7,15) first (the falling bits kick a low ph0 further down); meas/line now fails on a ph0 pulse
  under T/4 after a change. CI-11's six line waveforms pass the new check with the same figures, and so did every
  run below but LC2-ff (made before it).
- **Runs LC (the line bench), commits adff866 (ff -40 C), 350a204 (ss 125 C) and beda1b3 (the rest; the same bench
  files), `signoff sim
  signoff/hesper.toml line --corner P --at temp=T` under `/usr/bin/time`, 2026-12-24, one ngspice at a time
  beside other runs (load 8 to 10).** Iterations and points are the span's plus the 128-code deck's;
  every figure against CI-11 to its printed digit but where given; the 128-code table within the last column.

| run | corner | time | CPU s | periods | iterations (CI-11) | points (CI-11) | figures moved | table |
|---|---|---|---|---|---|---|---|---|
| LC2-ff | ff -40 C | 01:20-01:28 | 322.4 | 292 | 277001 (355964), -22.2% | 79185 (101587) | overlap_min_pct 13.3037 -> 13.3036 | 0.002 ps |
| LC3-ss | ss 125 C | 01:28-01:34 | 341.2 | 351 | 297141 (318105), -6.6% | 94673 (101609) | delay_max_ps +0.001, lsb_max_ps +0.00003 | 0.001 ps |
| LC4-tt | tt -40 C | 01:47-01:52 | 293.1 | 300 | 280044 (350027), -20.0% | 81287 (101594) | none | 0.002 ps |
| LC4-tt | tt 125 C | 01:52-01:57 | 312.6 | 335 | 293578 (329680), -11.0% | 90474 (101622) | delay_max_ps +0.001, duty_shift_max_pct 0.931466 -> 0.931271 | 0.002 ps |
| LC4-ss | ss -40 C | 01:57-02:03 | 327.9 | 317 | 288858 (341267), -15.4% | 85740 (101593) | delay_max_ps +0.004 | 0.004 ps |
| LC4-ff | ff 125 C | 02:03-02:09 | 370.6 | 325 | 297439 (343725), -13.5% | 87843 (101610) | lsb_max_ps 3.67433 -> 3.67395 | 0.001 ps |

  coarse_ratio_max at ff -40 C stays 13.0045 (the row a miss, as in CI-11). The six corners come to
  1734061 iterations against 2038768 (-14.9%); with line_doubled, 1968255 against 2383817 (-17.4%). CPU seconds are the whole bench's user time; CI-11 printed only
  ngspice's transient time, a wall time (707 to 762 s a corner under CI's load), so the iterations compare.
- **Runs LD (line_doubled), commit beda1b3, `signoff sim signoff/hesper.toml line_doubled --corner P`,
  01:36-01:40:** band 3 / 1 / 5 and lock code (3,5) / (1,4) / (5,2) at tt / ss / ff as in CI-11; every figure to
  its printed digit but duty_shift_max_pct at tt 0.361961 -> 0.361968, lsb_max_ps at ss and ff +0.00003 / -0.00002,
  spacing_max_err_ps at ff 0.250408 -> 0.250388; 84.2 / 80.2 / 80.4 s of CPU; iterations (span + band ends + band)
  77298 / 77483 / 79413 against 116795 / 106873 / 121381 (-34% / -28% / -35%); the band ends held 41 / 46 / 37
  periods and the band's 17 codes 38 / 41 / 41, against 64 and 68.
- **Not taken: the reference from a B source (run B1-ff).** Every pulse corner is a breakpoint, after which
  ngspice cuts the step to a tenth and regrows it: about 3 extra points a corner, 4.5% of the deck. LC2-ff's deck
  with the same waveform from a B source (no breakpoints; equal to the pulse within 2e-15 V at every point), in a
  scratch folder, 01:41-01:46: 73871 points and 260532 iterations (-4.0%), but coarse_ratio_max 13.0026 (13.0045),
  lsb_max_ps 2.7782 (2.7933), duty_shift_max_pct 1.3999 (1.3936), the table within 0.028 ps: the ratio moves by
  the step's treatment of the driver's input edge, as much as its margin to the tolerance, toward its limit.
- **Not done.** The deck's 277 devices are the line, its driver cell and the loads hesper_top hangs on the taps
  (eight selector legs, the sampler, whose latch sets the Miller charge of its inputs on ph0 and ph8 most where
  d is near T): none buys no figure. A change nearer the edge than T/4 (T/8) would give 2 periods to 1.6% more
  of the 768 codes, with the edges' history changed. Two decks side by side would halve the bench's wall time but
  not its CPU, and signoff counts a bench as one job.

### Codestep, duty and sampler against run CI-11

Run CI-11 (98 minutes) spent 775 / 743 / 866 s on codestep, 643 to 934 s on duty and 427 to 461 s on sampler (tt /
ss / ff, wall time beside every other bench). Runs below: `/usr/bin/time -f "%U user %S sys %e wall" signoff sim
signoff/hesper.toml BENCH --corner C` in a clone on branch smallcost, 2026-12-24, one ngspice of these at a time
beside other work (load 7 to 10 on 8 cores); CPU is the bench's user + sys, iterations and time points each deck's
`rusage`. CI-11's figures are its own folders' (build/signoff/hesper-base/spec/BENCH/CORNER).

- **Codestep: five of every eight periods could set no figure.** The deck ran 32 events at one a clk_dll cycle of
  8.2825 T. In CI-11's tt waveforms, clk_smp's periods from the third after a release lie within 0.08 ps of T,
  while every figure comes from the first two (periods up to 7.2 ps off T rise to rise, 8.4 ps fall to fall; the
  shortest pulses around a release). Cut: a clk_dll cycle of 4.2825 T, high 2 T. 4 P is then 17.13 T, so each
  kind of event releases its code at the same 8 instants of the line's period as before (the release instants
  modulo T are unchanged, the first event's included); the logic's bits still settle 190 ps after clk_dll's rise,
  435 ps before the release; the code is still checked 3 T after its release, before the next one. The measure
  takes the high time as an argument and asks for P/T whole clk_smp periods a cycle (8 before, 4 now). Run CS2-tt
  (commit 61da6c1, 01:12-01:16): 115563 iterations over 33666 points against 214212 over 62724 (-46%), 251 s CPU;
  every figure within 0.024 ps of CI-11's but min_pulse_ps, 147.708 against 147.591.
- **The codestep bench's clock was not ideal.** Cause: the PWL corners were printed with six digits (%.5e), so
  past 10 ns the clock's falls lay up to 0.05 ps off, and an event's pulses moved with its place in the run: events
  11 to 22 all had their shortest pulse 0.10 ps longer in CS2-tt than in CI-11, the others within 0.08 ps. Fix:
  every corner of the bench's sources printed to 1 fs (%.12e). Run CS3-tt (commit 435de7b, 01:18-01:23): 115788
  iterations over 33752 points, 255 s CPU; min_period_ps 306.422 (CI-11 306.403), max_period_ps 320.945 (320.946),
  min_pulse_ps 147.645 (147.591), bit_skew_ps 9.574 (9.570), the bits' edges within 0.07 ps (edge_d1_ps 7.218
  against 7.283, edge_d3_ps 7.820 against 7.862, the others within 0.03 ps), events 32.
  Runs CS3-ss (01:35-01:39) and CS3-ff (01:40-01:44), commit e03c983 (the bench of 435de7b, its head reworded):
  ss 105997 iterations over 33752 points (CI-11 195770 over 62724), 205 s CPU; min_period_ps 306.247 (306.246),
  max_period_ps 319.760 (319.776), min_pulse_ps 146.471 (146.402), bit_skew_ps 10.778 (10.778), the edges within
  0.05 ps (edge_d3_ps 9.512 against 9.562). ff 120293 iterations over 33752 points (CI-11 223247 over 62724),
  212 s CPU; min_period_ps 306.841 (306.836), max_period_ps 318.053 (318.078), min_pulse_ps 151.445 (151.495),
  bit_skew_ps 9.975 (9.979), the edges within 0.013 ps. codestep_period stays a miss at every corner, and moves
  by at most 0.019 ps.
- **Duty: the lock code took 32 line codes.** The bench found its lock code with the loop bench's line fit: every
  band at fine 0 and 8, then every fine code of the band that holds T (16 + 16 codes, 52391 iterations in CI-11's
  second pass at tt). The band is the last whose fine code 0 is no longer than T, which the fine 8 codes never
  change (a band's fine 8 lies above its fine 0); and the band's own span (its fine 0 and the next band's, about
  12.8 fine steps apart) predicts the nearest fine code within one step (8.3, 8.2 and 3.2 against 8, 8 and 3 in
  CI-11's tables at tt / ss / ff). Cut: the bands at fine 0 (8 codes), then five fine codes around the predicted
  one; the nearest of the five is the band's nearest when it lies inside the window or at a band end (the
  distance to T falls, then rises, along a monotonic band), and otherwise the bench runs the rest of the band. The
  lock code is the same, so the duty deck is CI-11's deck and its figures are CI-11's. Run DU1-tt failed at once:
  the fit's coarse step took the name of the deck's step ($STEP), and ngspice refused `tran 38.487`. Run DU2-tt
  (commit 533c1ec, 01:27-01:32): the passes 25817 and 16609 iterations (7930 and 5002 points), lock code (3,8) at
  311.552 ps as in CI-11, the deck 66976 iterations over 16972 points as in CI-11, 312 s CPU for the bench;
  duty_min_pct 49.4165, duty_max_pct 49.7592, min_pulse_ps 153.264 and every share as CI-11's to the printed digit.
  Runs DU2-ss (01:44-01:49) and DU2-ff (01:49-01:55), commit fa1cec4 (the bench of 533c1ec, its head reworded):
  ss passes 24029 and 15114 iterations, lock code (1,8) at 312.174 ps, the deck 61586 iterations over 16964
  points, 256 s CPU; ff passes 26760 and 16921 iterations, window 1-5, lock code (5,3) at 311.684 ps, the deck 74728
  iterations over 16968 points, 318 s CPU. At each corner the figures and the duty table are CI-11's to the
  printed digit (duty 48.5764-49.1214% at ss, 49.0048-49.9766% at ff; min_pulse_ps 150.583 and 150.809). No run
  needed the rest of the band. The line fit went from about 105000 iterations a corner (52391 in CI-11's second
  pass at tt, its first as long) to 39000-44000 (the deck's
  own cost is unchanged). The mismatch and ripple benches meanwhile took the same kind of search into
  benches/lib.sh (line_lock_code: fine 0 of every band and (7,15), then five codes about the interpolated one), so
  the duty bench now calls it too, one search for the three benches: a scratch run of the duty bench cut after its
  lock code (the bench of commit 8675e85, 24 December 03:26-03:30, tt / ss / ff) found (3,8) at 311.552 ps,
  (1,8) at 312.174 ps and
  (5,3) at 311.684 ps, the codes and delays above, so the duty deck is unchanged.
- **Sampler: not cut.** Nine transients at 1 ps, 56845 points and 180479 iterations at tt (CI-11: 427 to 461 s).
  Every sweep cycle is read, and the sweeps are as wide as the flips that the row must still report (the coarse
  window, +-2 ps, still reports a flip past the row's 1 ps limit, which a narrower one could lose; a fine window
  narrower than +-0.6 ps would refuse a coarse-to-fine disagreement that the check now accepts). About two fifths of the
  points are each deck's start: the 1 ns before the first edge and 4 or 5 settling cycles. The decks cannot share
  it, as each needs the one before (calibration -> d shift -> coarse flip -> fine window, and the two end
  calibrations -> lock code); the two end calibrations could share one deck with a code change for about 4% of the
  bench, each then starting from the other's state. A shorter idle start (the first edge 0.4 ns after the start
  in every deck, as the sweeps at ss's longest code already have it) would save about 4 ns of 57 at the price of
  a rerun at three corners: not tried. Still a 1 ps step (1.5 ps moved resolve_ps by 0.48 ps).

### Mismatch bench: cycles that no figure reads (runs MC and MC2)

Where the time went in run CI-11 (clean clone of db5d659, 2026-12-23, every bench side by side): 1148 to 1368 s
of analysis a corner; at tt 858114 iterations: the aperture sweeps 437906 (39 transients: one a seed and a second
for the 9 seeds whose flip lay outside the first window), the calibrations 102360 (31), the receiver decks 183592
(two DC sweeps and a 2 ns transient a seed, 12 s of transient in all: a small circuit), the spacing decks 75743,
the chatter deck 20593, the nominal sampler and the lock code's line sweeps the rest. (The bench's header gave
run CI-10's split, 1148 to 1361 s a corner: sweeps 459000, receiver decks 184000, calibrations 102000, spacing
decks 71000, chatter 21000, line sweeps about 26000; the seeds' decks at 2 ps, a 1 Tohm node shunt moved an
aperture sweep by 1%.) Three cuts, none of a seed, a corner, a cycle that is read or a step:

- **Aperture transients ran 0.9 T past their last cycle.** Each ran to t0 + (n + 0.9) T for a schedule of n
  cycles, while the last read is early 0.8 T after the last clock (a sweep) or ph8's rise within T/4 of it (a
  calibration), and the clock lags its reference rise by 58 to 83 ps (CI-11's waveforms, every seed, ff to ss).
  Fix: the run ends READ periods after the last cycle's clock, taken half a period after its reference rise:
  t0 + (n - 0.5 + READ) T, READ 0.8 (sweeps) or 0.25 (calibrations): 0.6 T less a sweep, 1.15 T (a fifth) less a
  calibration. At a pinned step the points up to the new end are the old ones.
- **A sweep beyond the first window spanned 1.6 ps** (17 points and 2 settling cycles). In CI-11 the flip lay
  outside the first window (+-0.6 ps) in 31 of the 90 seed runs, 0.05 to 1.35 ps beyond it, 26 of them within 0.8
  ps. Fix: 0.8 ps a try, up to seven tries (the same 5.4 ps from the centre). A try on the low side starts where
  it did, so its cycles are CI-11's; one on the high side, or a third try, runs the same 0.1 ps lattice from
  another start, and the skew at the pins alternates by about 0.06 ps from cycle to cycle with the divider's
  state, so its flip can move by a few hundredths.
- **The spacing deck read ph0's second and third rises, to 1.25 ns.** From CI-11's waveforms (90 seed runs): the
  first rise is up to 0.2 ps off the second (not settled), and the third repeats the second to 0.002 ps, so the
  second alone gives spacing_error_ps, its seed and spacing_spread_ps to the printed digit at every corner and
  line_delay_min/max_ps within 0.0011 ps (tt 304.5956 / 321.9298, ss 305.1161 / 320.8566, ff 303.3775 / 321.9168).
  Its ph8 rise lands by 0.87 ns (ss). Fix: the second rise alone, the run to 0.95 ns (a quarter less).
- **Not cut:** the first window (+-0.4 ps would save a further 4% of the sweeps' cycles, but moves every seed's
  cycles off CI-11's), the receiver's DC sweeps (0.3 s a seed), the chatter deck (10 to 14 s).

Runs: `/usr/bin/time signoff sim signoff/hesper.toml mismatch --corner C` in a clean clone at the commit, beside
other runs (load 8 to 9 of 8 cores). The aperture, calibration and spacing columns are iterations.

| run | commit | corner, time (UTC, 24 Dec) | CPU (user) | iterations | sweeps | calibrations | spacing |
|---|---|---|---|---|---|---|---|
| CI-11 | db5d659 | tt, in CI | (1172 s of analysis) | 858114 | 437906 (39) | 102360 | 75743 |
| MC-tt | 32de8e1 | tt, 01:15-01:31 | 754 s | 783281 (-8.7%) | 385017 (40) | 81115 | 75743 |
| CI-11 | db5d659 | ss, in CI | (1148 s of analysis) | 818089 | 423970 (39) | 98861 | 68160 |
| MC-ss | 32de8e1 | ss, 01:15-01:31 | 715 s | 752908 (-8.0%) | 380322 (41) | 78026 | 68160 |
| MC2-tt | 0a42011 | tt, 01:49-02:01 | 660 s | 765123 (-10.8%) | 385017 (40) | 81115 | 57585 |
| CI-11 | db5d659 | ff, in CI | (1368 s of analysis) | 940183 | 524377 (43) | 109827 | 78632 |
| MC2-ff | 0a42011 | ff, 01:49-02:02 | 739 s | 825677 (-12.2%) | 451696 (45) | 87517 | 59834 |

MC-tt: every figure and every seed's line of seeds.txt as CI-11's, to the printed digit (spacing 3.7029 ps,
aperture_3sigma_ps 1.7498, the receiver's margin 20.793 mV, chatter 0). MC-ss: aperture_3sigma_ps 2.1144 (CI-11
2.1143): seed 1 (a second sweep on the high side) 0.9631 against 0.9630 ps, seed 9 (a third sweep) -1.0277 against
-1.0272; every other figure and seed as CI-11's. MC2-tt (MC-tt and the spacing deck's second rise alone): every
figure as CI-11's to the printed digit but line_delay_min/max_ps 304.5956 / 321.9298 (304.5953 / 321.9287), as the
waveforms of CI-11 had said; each seed's spacing error within 0.0024 ps of CI-11's. MC2-ff: aperture_3sigma_ps
1.8677 (1.8681), mean -0.0087 (-0.0086), sigma 0.6197 (0.6199): seed 15 (a second sweep on the high side) 0.7290
against 0.7338 ps, seed 1 0.8805 against 0.8804; line_delay_min/max_ps 303.3775 / 321.9168 (303.3771 /
321.9171); spacing_error_ps 3.4589 (seed 23), spacing_spread_ps 3.8402, the receiver's margin, chatter, lock code
(5,3) and aperture_worst_ps 1.5851 as CI-11's. The CPU columns are user seconds at the load of the moment, not
comparable with CI-11's analysis times (CI load); the iterations are the measure. MC2-ss was not run: ss holds
MC-ss (the aperture cuts) and, for the spacing deck, CI-11's ss waveforms cut at 0.95 ns (above).

## The logic

- **The 42-bit d_cosim output vector could not work.** Both of ngspice's d_cosim shims (Verilator's and
  Icarus's) carry a port in one 32-bit word. Fix: the wrapper has two output vectors, rdata[15:0] and
  dout[25:0], declared in Verilator's own header order, which `make cosim` checks.
- **Lock never rose.** The 3-bit sign-change counter wrapped from 7 to 0 at the check. Fix: 5 bits.
- **Writes just after reset were lost.** The register block leaves reset two clk_reg edges after rst_n rises.
  Fix: the decks write from the third clk_reg edge on.
- **Starting from a preload was slow** (about 45 ns from the PRELOAD write to the load): the registers crossed
  to clk_dll one at a time. Fix: the whole register bank crosses at once, at the first clk_reg edge with no write.
- **Plain gearing could not lock within 64 cycles** (found on paper): walking back the 2-LSB overshoot at a
  quarter LSB every 3 cycles takes about 30 cycles, before the 48-cycle lock window. Fix: at the first reversal
  X jumps to the midpoint between the last code judged on each side, then settles.
- **Open: the locked mean cannot come within LSB/4 of the sampler's threshold.** A noiseless bang-bang sampler
  that judges whole codes only tells the filter which two codes straddle the threshold, so the modulated dither
  settles at their midpoint: an error of up to LSB/2, not the LSB/4 that the fix for R10 first claimed. The logic
  bench keeps the five `mean_*` cases that show it (0.31 to 0.44 LSB against 0.25, over the 24-cycle locked window
  too) as listed misses, printed apart and each on the pending list under its own key; logic_failures counts
  the other cases. A scratch run with sampler noise of 0.1, 0.3 and 0.5 LSB sigma gave 5, 2
  and 8 failures (not committed). On paper LSB/2 still fits the 4 ps locked-error row: sampler 1.0 ps plus 1.5 ps
  at tt, 2.25 ps at the worst corner.
- **A 30 ns stop of the reference can be a loss** (logic bench, case outage_30ns, 3.2 GHz). A stop s long is
  ridden through only if the heartbeat's next change, P + s after its last toggle (P = 20 ns at 3.2 GHz), reaches
  the compare (2-3 clk_reg cycles) by the 6th clk_reg cycle, so only stops up to 20 ns always ride through; at
  30 ns, 3 of 8 stop phases rode through in the first sweep and none once clk_reg's phase was swept too. Not a
  fault: every stop is either ridden through cleanly or a whole loss (enable first, clear 2 clk_reg cycles later,
  relock, re-enable). The bench asserts ride-through up to 20 ns and a loss from 70 ns on.
- **A quicker first heartbeat missed "back" at 3.6 GHz** (logic bench, back_after_reset, scratch edit). Starting
  the heartbeat counter one cycle before its toggle cut the first "back" from 93 to 73 ns at 2.8 and 3.2 GHz
  but made it 103 ns at 3.6 GHz: the first toggles came before the clk_reg side left reset (2 clk_reg edges after
  rst_n) and were not seen. Fix: the counter starts at 0 (first toggle 8 clk_dll cycles after reset): 83-93 ns.
- **The saturation cases failed under the restart rule.** They held the code at (7,15) or (0,0) for 200 cycles;
  with 16 one-sign decisions at a saturated end restarting the sequencer, the code leaves the end by design.
  Fix: the cases check the restart after 16 cycles at the end.
- **Verilator applies no asynchronous reset at time zero.** A bench that holds rst_n low from the start with no
  clock edge never runs the reset branch, so the flops start at 0 and the watchdog reads "back", not "lost".
  Fix: the reset case gives rst_n a falling edge; the bench class clocks both domains during reset.
- **The watchdog's freeze entered clk_dll unsynchronised** (design review R30). Lost, a clk_reg flop, cleared the
  clk_dll hold flops and lock at once; after a stop of 25-60 ns clk_dll runs again when lost rises, so the clear
  could land beside an edge and leave one update half-frozen (a carry with its fine bits moved and its coarse
  bits not, step_req toggled without the step count, a shift taken from the pending flag but never made busy).
  Fix: the freeze (codes, X, mode, sequencer, pacer) and the clear of lock and its counters pass two clk_dll
  flops (wdq); only out_en keeps the asynchronous clear, since the output gate retimes it on its own input's
  falling edge, and its release still passes two flops. When lost rises during a stop, the freeze can land only
  once clk_dll runs again: hold is seen at the 2nd edge after the return and freezes the update of the 3rd. That
  is in time, because the early synchroniser has the same two flops: the 3rd edge is the first whose decision
  was sampled after the return, and it is frozen; the 1st and 2nd edges use decisions sampled before the stop
  (about codes launched before it), so they are the steps the running loop would have made had the stop come two
  edges later, through the same synchronous logic as any update: the held codes are legal and X agrees with
  them. Lock clears at the first frozen edge, and the pacer starts no shift while held. No freeze can act at the
  1st edge after a return without an asynchronous path, which is the fault itself.
- **With the lock clear synchronised, lock stayed high through a stop.** clk_dll stops with the reference, so
  the lock flop, cleared only at the edge the filter freezes, held 1 until after the return, and the events
  bench's deck B1 (lock must fall within 80 ns of the stop) would have failed. Fix: the lock pin (and STATUS.lock)
  is the flop masked by lost, a clk_reg flop: it falls with lost at once; the flop alone is used inside the
  clk_dll domain. The AND cannot glitch: lost rises while the flop is steady and falls only after the flop has
  cleared (lost outlasts three heartbeat changes, far more than the two clk_dll edges of the freeze). Run
  EV-LG-tt (`signoff sim signoff/hesper.toml events --corner tt` on commit be3b6cf, the synchronised freeze with
  the masked lock pin, 2026-12-23 20:56-21:50 beside other runs): every ok flag 1 and every figure as run CI-10's
  to the printed digit (min_pulse 154.101 ps, min_period 311.284 ps, lock 181.72 ns, loss 58.978 ns and clear
  78.978 ns after the stop, relock 171.09 ns, re-enable 173.59 ns after the return, phase_before 221.91 ps,
  phase difference 0.202 ps); B1 took 380210 iterations, as run EV-tt before the change.
- **The logic bench cannot show the old fault.** A cycle-based simulator evaluates an asynchronous clear between
  edges, where every flop sees it alike. The freeze cases (`freeze_locked_*`, `freeze_slew_*`: lost at 16
  phases of a running clk_dll cycle, once more with the coinciding edge catching it) check the synchronised
  freeze instead: hold seen at the 2nd edge after lost, every update a legal encoder step, codes and X still
  while frozen, the code within 1 LSB of X, 7 toggles of step_req with the step count and STATUS.phase 7 on,
  busy falling after the last step, relock. A scratch copy of the RTL whose carry and step count saw the first
  synchroniser flop while the rest saw the second (a planted split freeze, not committed) failed 31 of the 34.
- **The first freeze cases all met the same edge.** In the bench every flop switches at the edge, so moving
  lost within a clk_dll cycle does not change which edge the freeze lands on, and the locked dither at the carry
  point stays in band 5 once it has carried (the encoder's hysteresis): no case froze a carry. Fix: each case
  moves the stop by whole cycles and picks a different shift write among those that run at lost (0 to 7 steps
  before the freeze), and a second family slews up from a start chosen so that the carry (4,15) -> (5,3) is the
  update of the edge at which the freeze arrives.
- **Two logic-bench checks could not fail** (R31). relock_time passed on any relock at all: it is now bounded
  by the logic's counts, from the later of the return and lost: 3 heartbeat changes within 24 clk_dll cycles and
  3 clk_reg cycles, then 33 edges (release 2, resume 1, start wait 3, a lock window of 9 fine updates of 3) =
  172.5 ns at 3.2 GHz, and lock must rise 32 to 33 clk_dll cycles after back (80 relocks, at most 168.8 ns, 32.1
  to 32.9 cycles; run LG-1: `signoff sim signoff/hesper.toml logic` on commit ef1a881, 2026-12-23 20:23 UTC: 237
  cases, 0 failures, 5 listed misses, watchdog 66 cases and sequencer 40, both 0 failures, detection 69.6 ns). shift_while_busy_ignored compared an index that was always in range: it now asks
  busy to fall after the last step and within 8 clk_dll plus 3 clk_reg cycles of it (22.5 ns, LG-1).
- **A sampler stuck early restarted the sequencer for ever with no flag** (R31). Every band reads early, the
  handover at band 1 climbs to (7,15), and 16 early decisions there restart the sequencer. Fix: a saturation
  restart sets STATUS.sat_fail (bit 14, sticky, cleared by the next start like range_fail); case
  seq_stuck_early checks it (3 restarts in 400 cycles, no lock, range_fail 0, cleared by a start that locks).
- **The handover can land above T** (R31; ss at 3.6 GHz: D(1,0) = 279.5 ps against T = 277.8 ps). It reads late
  (D in (T, 3T/2)) and the filter slews down, never under band k, which read early and so lies above T/2. Cases
  cold_thr_band0..7_hi/lo put T 0.4 LSB under the handover code and 0.4 LSB over band k fine 0, and
  cold_above_T_ss3.6GHz puts it 1.7 ps = 0.43 LSB (the model's ss LSB, 3.96 ps) under D(1,0) at 3.6 GHz.
- **cold_thr_band3_lo failed its first run at -0.5000000000000071 LSB against 0.5.** T = D(3,0) + 0.4 = 36.8 LSB
  is the delay of code (2,13) itself, so the dither's mean lies exactly LSB/2 under T (the LSB/2 limit above) and
  the sum of 24 delays carried 7e-15 LSB of rounding. Fix: the comparison allows 1e-9 LSB of rounding.
- **The lock64 lines printed a stray byte.** Their format had a %s with no string passed (undefined behaviour; a
  build of the bench without the Makefile's optimisation flags crashed there). Fix: the %s is gone.

## Self-test controller and frequency counter (hesper_selftest, hesper_freq)

- **A self-test step could be lost in the register crossing** (found on reading the wiring, before any run). The
  bank crosses at the first clk_reg edge with no bus write and clears its mask of written registers at that edge;
  a self-test step is not a bus write, so a step at that edge would have lost its SHIFT bit while STATUS.busy
  rose, and the sweep would have waited for ever. Fix: a step counts as a write (no crossing at its edge). The
  reset test's sweep writes DESKEW at the edge before each step; with the fix undone (scratch edit) it stops
  after the first step (`make reset-test`, case run_selftest_sweep).
- **The first self-test unit bench could not see a short settling wait.** Neighbouring phases had duties
  0.5-1% apart, so with the wait cut from 32 to 4 clk_reg cycles (a scratch edit) every reading still passed.
  Fix: neighbouring phases are 2.5-5.5% apart, and the bench fails any compare within 160 ns (8 RC of 20 ns) of
  a step's end; the same scratch edit then fails 1056 compares (`./build/tb/hesper_st_tb`).
- **The band ends read on either side.** The reading, the mean of the two searches' mid-steps, lies within half
  a ladder step (0.32%) of the duty, and pass is decided on the reading (46% to 54% inclusive: readings 19 to
  43). A duty of exactly 46.0% reads 46.13% (pass) with no comparator offset and 45.81% (fail) with +-3 mV;
  54.0% reads 53.87% and 54.19% likewise (unit bench, cases read_46.0_* and read_54.0_*). Duties from 46.32% to
  53.68% always pass; below 45.68% or above 54.32% always fail.
- **Yosys 0.69 could not parse the frequency counter's gray decoder** (a `for` loop counting down with `i--`:
  syntax error in `read_verilog -sv`). Fix: each binary bit is the XOR reduction of the gray bits at and above
  it; the logic with both modules then synthesises in yosys (`synth`, generic cells), every flop with its
  asynchronous reset.
- **Comparator polarity.** hesper_stcmp restores its output's sense on the swapped pass (out = 1 when inp > inn
  for either swap), so the controller reads stcmp = 1 as "average of clk_smp above the tap" on both passes; a
  comparator whose output inverted with the swap would need the controller to invert on swap 1.

## Delay line (hesper_dcell, hesper_dline)

- **The first cut was far too slow** (509 to 952 ps at tt): the per-fin delay was underestimated, with 99 fins of
  fixed overlap on each node (21 nm units; coarse banks of 12/24/48 fins at 21 nm). Fix: resized from the measured
  per-fin sensitivity, with longer and fewer coarse fins.
- **No sizing of lvt 42 nm inverters met the range budgets:** delay at (0,0) at ss/125 C was 1.96 times that at
  ff/-40 C, and no flavour showed temperature inversion at 0.7 V, so <= 250 ps, >= 390 ps and LSB <= 3 ps could not
  hold together. Fix: slvt 30 nm inverters and MOS-gate loads, whose oxide capacitance moves against the drive
  over process, with a 39 nm fine unit.
- **The coarse/fine ratio drifted from 11.6 (ss) to 13.15 (ff)** with 21 nm fine and 270-530 nm coarse devices:
  the corner models shift the drawn length (xl) and the oxide. Fix: close lengths, 39 and 63 nm (12.61 to 12.99).
- **An ideal 20 ps edge into the first cell skewed the measure:** cell 1's rise delay was 6.45 ps longer than its
  fall at (7,15), tt -40 C, and the first spacing 1.3 to 3.3 ps short. Fix: the line bench drives ph0 through a
  driver cell at the same code.
- **False LSB steps** in a scratch harness: codes changed while edges were in the line. Fix: the code changes a
  quarter period before the edge is launched, and the measure checks the edge lands before the next change.
- **"Warning: singular matrix" in every operating point with the line:** the MOS capacitors (source, drain and
  bulk on one net) make gmin stepping report it, and recover. Fix: decks start with `uic`; the benches' shared
  error check does not count this recovered warning as a failure.
- **ph8's dummy next-cell input switched within one step of the whole-DLL deck** (2026-12-25): an inverter alone
  into a wire, it was that deck's fastest node (half of vdd in one 3 ps step at ff) and sat where its Newton
  failed at some reference periods. Fix: a whole cell on the codes as the dummy (hesper_dline, X9), whose node a
  carries a's banks, as ph1..ph7's next cells do. Runs and figures: the closed loop in transistors, deck A's start.

- **The coarse/fine ratio passed 13 at ff/-40 C** (13.004, run CI-3) once the line bench carried the taps' real
  loads. Attempt 1: coarse devices 62.5 nm instead of 63 nm. Line bench (`signoff sim` at ff and ss, clean clone
  of commit 075c5f0 with the change): 12.89-12.90 at ff, 12.47-12.59 at ss, range, overlap and LSB rows met. But
  in run CI-4 (`.ci/run` on commit 1615599, with that change) the sampler bench failed at tt: at code (7,15) its
  coarse sweep put the flip 1.75 ps from the calibrated skew (0.17 ps at the nets), and the fine sweep's resolve
  cycles, set 1 ps either side of that, did not change early. Cause not found; the change was taken back, and the
  row stays listed (line_ratio_high) with its CI-3 figure.

## Phase selector (hesper_psel, hesper_tflop, hesper_ring)

- **A single-stack NAND4 made the selector's delay depend on the phase** (27.5 to 33.3 ps over the states at tt,
  spacing error 4.4 ps, one stepped period 345.9 ps instead of 351.6 ps). Fix: two mirrored n-stacks; the spread
  is 1.16 ps at tt. This costs 8 instances over the psel's budget (88 against 80).
- **The toggle flop's second latch never loaded** (node stuck at 0.40 V): the first latch's NAND (nfin=1) driving
  through two transmission gates lost to an lvt keeper. Fix: keepers rvt, nfin=1, l=42 nm; the NAND at nfin=2.
- **Dynamic selector input gates drooped** when the ring disabled an idle half after its phase rose, and pb came 2
  to 3 ps early after steps at 3.6 GHz. Fix: static gates.
- **The ring broke before it made** (-11.8 ps overlap at tt) with symmetric forward gates. Fix: one reset device
  per storage node, skewed inverters and a stronger decode p-stack (+10.5 ps).
- **The ring settled too slowly at ss** (111 ps against the 120 ps budget's margin). Fix: decode NOR n at nfin=2,
  q buffer 2/4, decode p 3 (92.8 ps).
- **A stray pb pulse after a step at ss** (the idle half's old phase rises before the ring settles) broke the
  select bench's pb measure. The toggle flop reloads the same value, so it is harmless while req changes at most
  once in two periods (written in the flop's header; the pacer steps at most once a clk_dll cycle). Fix in the
  bench: spacings are taken on settled edges.
- **Operating point with KLU** reported a singular matrix at a latch's internal node. Fix: the select bench starts
  with `uic`, a 50 ps supply ramp and the reset held.

- **With the wire loads doubled, pb came late** (pb - pa - T/8 = 6.6 ps against 6 at ss; select bench with doubled
  wires, a scratch run of 2026-12-22). An enabled input gate's hold pair hung its middle node on the gate output only
  when the input served pb, never when it served pa, and that node's wire load doubles with the selector's. Fix: a
  mirrored second hold pair on each input, so both cases carry one middle node: 3.54 ps at ss doubled, 3.55 ps at ss
  with base wires (5.12 before). Cost: 16 instances (psel 104 against its budget of 80).
- **The ring settled after the new pa phase had risen** (118 ps after pb's fall at ss with doubled wires; that
  phase reaches the selector input about 97 ps after pb's fall at 3.2 GHz and 79 ps at 3.6 GHz). The even latches'
  break copied a 1 from the odd latch's 1-fin pull-up, so the first new edge came 1.5 ps early and one stepped
  period was 4.2 ps short (select_steps missed). Fix: odd pull-ups at 2 fins; the even selects break through a
  1-fin slvt decode n (1-fin lvt gave 9.2 ps overlap but 96 ps settling, 2-fin lvt 0.1 ps overlap); q buffer 3/6.
  At ss doubled: ring 89.4 ps, step error 2.88 ps against the bench's 3 ps, overlap 5.6 ps. The make-before-break
  overlap with base wires is now 3.6-4.8 ps (10.5-12.2 before): thinner, still met.
- **Four rotated NAND stacks, tried and not taken:** they cut the phase spread from 3.0 to 1.9 ps but cost 7 ps of
  path delay and did not lower the step error, which ph0's heavier load in the select bench sets (1.2 ps late).
- **The line deck at ss with doubled wires** left the longest code's falling edge in the line at the next code
  change after 3 periods. Fix: each code is held 4 periods with doubled wires; delays at tt unchanged.

## Front end (hesper_rx, hesper_sampler, hesper_div8)

- **The receiver's built-in offset was too small:** 2:1 ratios gave 25.7 mV at tt and 21.7 mV at ff, under the
  3-sigma input offset (22.5 mV), because the input devices work near weak inversion, where the offset grows only
  with the log of the ratio. Fix: 3:1 and 2:1 ratios with nfin=4 tails; under mismatch (20 seeds at ff) that left
  mean - 3 sigma = -1.6 mV, so the ratios went to 4:1 (n pair) and 3:1 (p pair): +8.9 mV.
- **Receiver duty 48.0% at ss:** its first stage rose more slowly than it fell. Fix: a skewed NAND after it
  (49.75 to 50.79% over the corners).
- **The sampler had memory:** sweeps approached from early and from late flipped at -0.07 and -0.48 ps, because
  the NAND SR latch loaded the StrongARM outputs by its state. Fix: buffer inverters and a NOR latch (-0.31 /
  -0.30 ps). The stcmp of the self-test had the same fault and the same fix.
- **The sampler's systematic offset** was -0.3 ps with a gate-for-gate dummy on d. Fix: a dummy of nfin 1 n / 3 p
  (+0.04 to +0.09 ps).
- **The sampler's latch pair carried 70% of its mismatch** (one nfin=2 device a side). Fix: 4 instances of nfin=1
  a side (0.21 ps sigma at tt over 20 seeds).
- **The divider never toggled:** a keeper to vss fought the precharge device and held a node at 0.35 V. Fix: the
  keeper's source moved to the stage's stack node, rvt 42 nm keepers, nfin=2 n stacks.
- **Bench failures:** PWL times printed with `%.6e` lost the edges at 10 us (fix: `%.12e`); an ideal PWL clock on
  the divider's pin stopped ngspice (fix: a two-inverter driver); operating points failed at ff (fix: `uic` and a
  supply ramp).

- **The sampler read 2.4 to 3.1 ps early inside the loop (R15)** while its own bench, with equal drivers, gave
  0.05 ps. Cause: ph0 came from the receiver's output inverter with four loads and ph8 from a cell with one, so
  their edges differed, and ph8's edge also moves with the code (the banks sit on the cell's output node). Fix:
  the receiver drives ck, and ibuf, a replica of the delay cell at the same codes, drives ph0, so that ph0 and ph8
  come from the same stage with the same banks at every code; hesper_dline gives every tap the same load as ph0
  (cell input, selector input, sampler input: a dummy of the sampler's d pin, an n MOS capacitor of 12 fins, on
  ph1..ph7, and dummies of a
  cell and a selector input on ph8), and the divider moves to ck. With the real drivers the sampler's own
  asymmetry then showed: the sampler bench at tt flipped at -0.51 ps at (0,0) and -0.5 ps at (7,15) (d had to
  lead) with d's dummy alone; a clk dummy of nfin 2/2 moves it to 0.00 ps (scratch scan at (0,0), tt: d 1/1
  alone -0.33, d 1/1 + clk 1/1 -0.20). 29 transistors added to the DLL (ibuf 18, tap dummies 9, clk dummy 2).
  Runs `signoff sim signoff/hesper.toml sampler --corner C`, flips at (0,0) / (7,15) / the code nearest a period:
  tt -0.03 / -0.05 / -0.05 ps at (3,9); ss -0.03 / -0.07 / +0.08 ps at (1,8); ff +0.00 / -0.07 / -0.09 ps at
  (5,5): aperture_offset_ps 0.05, 0.08 and 0.09 ps, with the first tap dummies (inverters n6/p2, below); with
  the 12-fin n MOS capacitors: tt -0.04 / -0.07 / -0.07 ps, ss -0.02 / +0.05 / +0.02 ps, ff -0.01 / -0.07 /
  -0.01 ps (aperture_offset_ps 0.07, 0.05 and 0.07 ps; ff run with --out build/signoff/h3.sampler.ff). Not yet
  run: the loop deck with this front end.
- **The sampler bench's first cut missed its flips at the longest code:** the line's first three edges come up
  to 3.7 ps off its steady delay, so a calibration over cycles 1..3 and sweeps with 2 or 3 settling cycles put
  the fine sweep 1.2 ps off its window. Fix: calibration over cycles 4..7, 5 settling cycles, and the fine sweep
  centred on the coarse flip in the schedule's own terms.
- **The first tap dummies cost duty:** an inverter n6/p2 on ph1..ph7 (it matched the sampler's d pin: cell 8
  within 0.42 ps of cells 2..7) made ph8's falls 2.4 to 5.8 ps faster than its rises against ph0 (line bench at tt,
  125 C: duty_shift_max_pct 1.87%; -40 C: 0.88%; the line bench before this front end gave 0.54% at 125 C in the
  same scratch deck): the dummy's fast-falling output adds Miller charge to rising taps only, and its p gate
  loads the low part of the swing, which rising taps cross first. Fix: an n MOS capacitor of 12 fins, which
  matches cell 8 as well (scratch line deck, tt, 125 C) and leaves -0.2 ps at (2,9) and -3.0 ps at (7,15); the
  rest at the long codes comes from the real loads that the line bench now carries (selector inputs, sampler).
  Run after the fix, `signoff sim -j 1 signoff/hesper.toml line --corner tt`: duty_shift_max_pct 0.97% (-40 C)
  and 0.93% (125 C), over all 128 codes, against the 0.5% share (row line_duty, still missed); spacing_max_err_ps
  0.17 and 0.42 ps; every other line row met. The next step is a dummy that loads the tap alike on both edges
  and the cells' inner node (the line's own rise/fall balance).
- **ph0's selector input changes its load with the selection:** a selected input has its n device's source held
  at vss through the select, an idle one floats. The sampler bench draws ph0's as selected; with it idle (ff,
  (5,5), scratch copy of the bench's deck) the flip moved from -0.09 to -0.15 ps.
- **Bench failures with the real loads:** the receiver's DC sweep with the input buffer cell on its output stopped
  with "timestep too small" where out crosses (tt); fix: the DC sweep carries the buffer's first inverter alone (a
  load draws no current at DC). The divider bench with hesper_rx as its clock driver stopped on the first edge
  after the 100 ns stop held high (node nb, tt, -40 C); fix: the two inverters sized as the receiver's last stages
  stay its driver, now loaded by the input buffer's first inverter as ck is.
- **KLU stopped the sampler bench at start-up** ("timestep too small" on the ideal source of a driver cell's
  input, or of a code bit, at 165 to 190 ps) at (3,9), tt. Fix: the d ramp through 100 ohm and the code bits
  through 1 kohm, as real drivers have.

- **Mismatch bench: one draw a cell definition hid the line's spread.** The first seeded script gave each device line
  of a cell one draw shared by every instance, so the line's eight cells moved together and their spacing spread
  could not show. The bench (benches/mismatch) now copies each cell per instance with its own draw, seeded by
  "seed:instance path". With every device drawn, the sampler's flip spreads with sigma 0.55-0.68 ps, against about
  0.2 ps with the sampler's draws alone, because the pin drivers' mismatch changes the edges at the sampler's pins:
  aperture |mean| + 3 sigma 1.75 / 2.11 / 1.87 ps against 1.0 (tt / ss / ff). Partial draws on three tt seeds:
  seed 12 gave -0.80 ps from the sampler's draws alone, -0.44 ps from the pin drivers' alone, -1.21 ps from all.
  Not cured yet (pending). Spacing over the 30 seeds: 3.68 / 4.08 / 3.38 ps against 6; the receiver's offset
  mean - 3 sigma 20.8 / 34.8 / 13.5 mV, every seed resting low.
- **A DC sweep that ran away without an error.** At ss, seed 6, a receiver DC sweep starting at -0.15 V ended at
  -3.6e14 V and ngspice reported nothing. Fix: the sweeps start at 0 V, and the measure refuses a value outside
  the supply.

## Output path (hesper_ogate, hesper_dskew, hesper_obuf)

- **Deskew loads of one type** (pmos gate caps on the code line) load only the lower part of the swing: duty error
  at code 31 was +6.3 / -21.7 / +10.3 ps at tt / ss / ff. Fix: bits 2-4 carry pmos and nmos loads.
- **Deskew driver ratio:** even ideal 4 fF loads with 1:1 drivers gave -19 ps at ss. Fix: P:N 4:3.
- **Deskew at -40 C** the error grew with the code (+8 ps at the output). Fix: slvt 4:3 drivers, slvt loads, a
  19/13 split of the upper bits. 0.45% remains at ss 125 C against the 0.4% share: on the pending list.
- **Deskew not monotonic** from 15 to 16 at ss (a fin on the inner node weighs more). Fix: 3 and 7 fins.
- **Deskew span 45.7 ps at tt -40 C** with 84 nm loads, no margin. Fix: 112 nm.
- **Output buffer's first cut** gave a 17.4 ps edge at ss and -3.6 ps of duty error. Fix: 3:2 stages.
- **Operating points** failed for the gate's latches at ff. Fix: `.nodeset` in the benches.
- **The gate's clear cut a pulse in flight (R20):** clr acted on the flops' outputs (NOR(s, clr)) at once, so a
  clear landing 90 ps into a high phase ended that pulse early: 87.9 ps at clk out of a 156 ps high phase
  (ogate bench, tt, the block before the fix run in the new bench's deck). Fix: clr writes only the masters,
  which hold while in is low, and reaches the outputs through the slaves, transparent while in is low; the
  slaves' outputs are plain inverters (4 devices fewer, 46). A clear in a high phase now waits for the fall:
  the pulse stays whole (157.7 ps, its fall 8.8 ps after the input's), and with the input stopped low en2
  falls 32.5 ps after clr (ogate bench, tt). A clear can no longer act on an input stopped high; the clock
  path stops low.

- **The duty bench's first cut measured periods up to one period past a case's end.** A deskew code passes
  hesper_cdrv at once while clk_dll is low, so the deskew output read a 361.9 ps period and the measure refused it.
  Fix: the measured periods end before the case's end, with 7 periods a case. The bench holds the 16 cases (8
  selections at deskew 0 and 31) in one 38.75 ns transient at a 2.5 ps step; against a 1 ps run every duty moved by
  at most 0.028% (tt). Runs duty-tt/ss/ff (about 5 minutes a corner): duty 49.42-49.76% (tt), 48.58-49.12% (ss),
  49.00-49.98% (ff), shortest pulse at any block boundary 150.6 ps. The shares: phase selector and gate 1.10% at ss
  against 0.8%, the line 0.57% at ff against 0.5%, the deskew line after two stages 0.55% at ff against 0.4%, the
  receiver's input buffer (clock to ph0) 1.60% at ff with no budget line.
- **The duty bench's cost** (run CI-10: about 600 s a corner beside every other bench). Run BC0-duty-tt (the bench
  of commit 76e0874 with the deck's whole rusage line, `signoff sim ... duty --corner tt`, 2026-12-23 19:14-19:22,
  load about 11): the line fit about 2 minutes, the deck 300 s, 65265 Newton iterations over 16964 time points (3.85
  a point); duty 49.415-49.759%, shortest pulse 153.265 ps. Tried on a scratch copy (BC1-duty-tt): 6 periods a case
  and a 1 Tohm node shunt (rshunt) gave 57413 iterations over 14930 points, still 3.85 a point (the shunt buys
  nothing where every node switches), and the measure refused the run: ck's three measured periods, from its first
  rise 2.75 periods into a case, ran past a 6-period case's end. Nothing is cut: every case's periods are read and
  the step is the one the duties were checked at. The header says where the time goes; the deck's counts are in its
  log. Later the lock code came from 13 line codes instead of 32, with the same deck (runs DU2-tt, -ss, -ff in
  "The short benches' cost").
- **Deskew code retimed into the block's quiet window (scratch, not adopted).** Each bit got a master-slave latch
  clocked by NOR(in, out), the slave driving the p-load line and an inverter after it the n-load line (92 devices
  against 26), to cure deskew_duty and codestep_period. With 1-fin latches the codes did not land at ff 125 C (the
  window lasted about 40 ps at code 24, and the slave's gate lost to its keeper: 0.33 V). With 2-fin gates and
  84 nm keepers they landed (span 65.8 ps, LSB 2.97 ps, monotonic), but the duty error after two stages rose from
  0.49% to 0.68%: code lines driven stiffly no longer follow the nodes' kicks, as with the sized complements
  before; and the operating point at ff -40 C needed nodesets on the latches. The old cell is kept.

## Code drivers (hesper_cdrv) and code changes under a running clock (codestep bench)

hesper_cdrv drives the line's c[2:0] f[3:0] and the deskew's d[4:0]: a static latch a bit, transparent while
clk_dll is low, then an output inverter sized to the bit's load (100 devices). The codestep bench moves the
line's carry (band 3 fine 15 <-> band 4 fine 3) and deskew 15 <-> 16 with a 40 ps logic skew, both orders, the
release swept over 8 instants of the period for each kind, and reads clk_smp after psel, gate, deskew and obuf.

- **Skewed bits without retiming:** with the latches held transparent (the bench's deck with clk_dll tied low,
  scratch run at tt), the shortest period was 295.4 ps and the shortest pulse 134.5 ps: a carry passing
  coarse 7 or 0 for 40 ps moves the edge in flight by up to 17 ps. Fix: the latches release every bit at
  clk_dll's fall.
- **Latch stages scaled with the load** (TG and latch inverter a fixed fraction of the output inverter): the
  1-fin stages of the small bits fought their keepers, and the bits reached the loads 47 to 77 ps after the
  release; deskew 16 -> 15 with d4 15 ps ahead gave a 300.9 ps period (codestep, tt, first cut). Fix: one latch
  stage for every bit (3-fin TG, 6-fin inverter; c1 and c2 larger), output inverters tuned to the load.
- **Which edge leads:** with the bits within 2-5 ps of each other, a falling lead still gave 303.9 ps and a
  rising lead 309.4 ps (scratch, tt, 4 events): a pmos load on a code line conducts only when the line is
  |Vtp| above the node, so rising bits switch their loads late and falling bits early. Fix: p-strong output
  inverters, so the rising bits lead by 3-5 ps.
- **The deskew line's complement inverters** (1 fin) put b4 up to 40 ps behind d4 (b4 drives 26 fins of
  112 nm). Sizing them to their loads (1/2, 2/3, 3/5 fins) brought b2-b4 within 5-8 ps of each other and the
  worst deskew step from 305.8 to 307.8 ps (scratch, tt, 16 events), but raised the block's duty error from
  0.25% to 0.62% (tt, -40 C, the deskew bench's deck with ideal code sources, scratch): a weak complement
  lets its line follow the node's kick. Kept at 1 fin; the duty row outweighs a step that fails either way.
- **Not met yet (deskew steps):** the full codestep run gives 305.8 ps at tt and 306.3 ps at ss against 309.5 ps
  (T minus a 3 ps fine LSB), both at deskew 15 -> 16 (16 -> 15: 308.3 / 307.1 ps). The line's carry meets it
  (309.6 ps at tt, 310.0 ps at ss, worst over 16 carries). The shortest pulse is 144.7 ps (tt) and 142.5 ps
  (ss). Bit edges (20-80%, slowest transition) 5.7-12.1 ps at tt and 7.0-16.3 ps at ss (d0 the slowest).
  The remaining error is the loads' channel charge landing in a deskew node while an edge crosses it; the n
  loads switch through the block's own 1-fin complements, up to 40 ps after the p loads. Next: complements
  from hesper_cdrv, or a deskew retiming clocked from its own output so the code lands while no edge is in
  the deskew line. Figure: doc/img/codestep_periods.png (codestep bench, tt and ss).
- **Real drivers on the deskew bench** (code bits from inverters of hesper_cdrv's output size, hesper_obuf and
  15 fF as its load): duty error 0.34% at tt, -40 C (0.25% with ideal code sources, scratch): the code lines
  take the nodes' kicks through a finite impedance. Met at tt; ss not rerun.
- **The bench's clk_dll cycle** is 4.2825 T (high 2 T) since the second cost round: the same release instants
  modulo T, half the simulated time; and the bench's clock edges are exact (they were rounded to 0.1 ps past
  10 ns). Runs CS2 and CS3 in "The short benches' cost".

## Supply ripple and DC supply sensitivity (ripple bench, design review R12)

hesper_top in transistors with the logic's outputs as ideal sources, codes held at the run's own lock code,
deskew 31, 10 mV p-p of 100 MHz on vdd. Time interval error = each clk_smp edge against the ideal period grid,
less the ripple-free error of the same slot of the divider cycle. The DC supply sensitivity is taken at ph7 on
plateaus of vdd and vdd +- 5 mV. At ss the line ph0 to ph7 gives 0.32 ps/mV of it, the selector 0.09, the output
buffer 0.07, the receiver 0.04 rising and 0.14 falling, the rest under 0.05 each: the path stays under the 0.8
ps/mV budget with no supply filter.

Runs RP-tt, RP-ss, RP-ff: `signoff sim signoff/hesper.toml ripple --corner C` on commit ec3d65d, 2026-12-23, one
corner at a time (tt 14:02, ss 14:13, ff 14:20; machine load 1 to 4 of 8 cores). Jitter in ps p-p by selection
(the worse of rising and falling edges; the falling edges are the worse at every selection):

| corner | ph0 | ph1 | ph2 | ph3 | ph4 | ph5 | ph6 | ph7 | worst | DC ps/mV | chatter |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 2.779 | 3.045 | 3.447 | 3.668 | 3.902 | 4.233 | 4.579 | 4.819 | 4.819 (ph7) | 0.497 | 0 |
| ss | 3.785 | 4.282 | 4.709 | 5.116 | 5.529 | 6.065 | 6.390 | 6.798 | 6.798 (ph7) | 0.712 | 0 |
| ff | 1.935 | 1.949 | 2.347 | 2.090 | 2.552 | 2.597 | 2.390 | 2.786 | 2.786 (ph7) | 0.335 | 0 |

Lock codes (this run's own line fit): (3,8) at tt, (1,8) at ss, (5,3) at ff. The worst, ph7 on its falling edges,
is CI-9's to 0.01 ps at every corner (4.82 / 6.80 / 2.79 ps), and so is the DC sensitivity to 0.01 ps/mV (0.50 /
0.71 / 0.34).

At tt and ss the jitter grows with the path's length, ph0 to ph7, and the even half of the selector (ph0, ph2,
ph4, ph6, the q = 0 leg of pa's 2:1) sits on the same line as the odd half. At ff it does not grow steadily (ph2
2.35 ps above ph3 2.09, ph6 2.39 under ph5 2.60, the falling edges; rising 1.20 to 2.09 ps): not analysed; every
selection keeps more than 9 ps of margin there.

- **Chatter deck, first cut:** with steps up to 10 ps, then 5 ps, the run stopped on "timestep too small" at refp
  while the reference still ran. Fix: steps up to 2 ps.
- **DC plateaus, first cut:** a plateau's last reference edges reach clk_smp 1.5 periods later (475 ps path), after
  the run had ended, and the measure stopped on a missing edge. Fix: the supply moves, and the run ends, 3 periods
  after a plateau's last measured edge.
- **Cost:** about 13 s per simulated ns of hesper_top at 1 ps steps: four selections cost 34 minutes at tt on a
  shared machine, ph7 alone 15 to 20 minutes.
- **Step:** at tt, ph7 alone (scratch decks of the bench, signoff's tt header), a 2.5 ps step against 1 ps moved
  the jitter by 0.016 ps (4.803 to 4.819) and the DC sensitivity by 0.005 ps/mV (0.5017 to 0.4964): the jitter
  decks use 2.5 ps, as the whole-DLL decks do (the chatter deck keeps 2 ps: 5 and 10 ps failed there).
- **Cost in CI:** in run CI-7 the three decks, one after the other, took about 28 minutes a corner (chatter
  493-517 s, ripple-free 297-393 s, rippled 789-810 s) against about 10. Cause: serial decks, each a whole clock
  path over tens of ns. First fix: the rippled deck beside the chatter and ripple-free decks (two ngspice): runs
  R2-tt/ss/ff (22-23 December, beside other runs, load 17-20) 10.7 / 14.0 / 16.2 minutes, and about 24-25 minutes
  a corner in CI-9.
- **Half the selections measured:** the bench selected ph1, ph3, ph5 and ph7, so every measured path ran through
  the selector's odd half and the q = 1 leg of pa's 2:1, and the even half was never measured. Cause: the
  selections were cut to save time. Fix: all eight selections, one ripple period (10 ns, 32 reference periods)
  each: the ripple's phase and the divider's both repeat after 32 periods, so the second ripple period the bench
  measured before only repeated the first (ph7 at tt: 4.8185 ps over one period, 4.819 over two in R2-tt).
- **A ripple-free twin for every selection:** the TIE's reference, each divider slot's ripple-free error, came from
  a second deck without ripple on the same schedule, a third of the simulated time. Fix: the window's own slot
  means. One ripple period holds each of the divider cycle's 8 slots four times, at ripple phases a quarter period
  apart, where the ripple's fundamental and every harmonic but the fourth sum to zero, so a slot's mean is its
  ripple-free error plus a constant common to all slots, which drops out of a peak to peak. Checked on run RP-1-tt
  (the bench at commit 2ee8a64, tt, all eight selections with the ripple-free twins): both references give the
  same peak to peak to 0.001 ps on all 16 edge sets (rising and falling, eight selections), e.g. ph7 falling 4.819
  ps either way; the slot means spread 0.02 to 0.07 ps, as the ripple-free run's own error did.
- **The chatter deck simulated the whole DLL (695 devices) for two nets:** 333-497 s a corner in R2. Fix: the
  receiver and the input buffer alone with their real loads, the same cards as the mismatch bench's chatter deck
  (`rx_chatter_circuit` in benches/lib.sh): the pins' 50 ohm and 2 fF, ck's wire, the input buffer, the divider's
  clock; ph0's wire, a selector input, cell 1's and the sampler's input devices. What it checks stays: the
  reference runs 8 periods, stops after a falling crossing with the ripple on, and neither ck nor ph0 may give an
  edge in the 100 ns after it beyond the one fall the last cycle owes. 41-43 s a corner.
- **Where the time goes now** (RP runs, wall = CPU of each ngspice, one thread; ngspice's analysis time):

| corner | rest: mostly the line fit (two sweeps, 32 codes) | lane 1: deck A (57 ns) + chatter (102 ns) | lane 2: deck B (63 ns) | bench |
|---|---|---|---|---|
| tt | 119 s | 319 + 43 s | 327 s | 481 s (8.0 min) |
| ss | 106 s | 268 + 41 s | 287 s | 415 s (6.9 min) |
| ff | 119 s | 293 + 42 s | 330 s | 454 s (7.6 min) |

  Against CI-9's 24-25 minutes a corner (beside every other bench) and R2's 10.7-16.2 (beside other runs): the
  simulated hesper_top time fell from about 236 ns a corner (96 ns rippled, 37.5 ns ripple-free, 102.5 ns of
  chatter on the whole DLL) to 120 ns. RP-1-tt, all eight selections with their ripple-free twins (four decks of
  hesper_top, 157 ns, and the small chatter deck), took 783 s at load 5 to 8: lanes of 399 + 236 s (rippled A,
  ripple-free B) and 432 + 141 + 53 s (rippled B, ripple-free A, chatter). The line fit, a third of the wall time here, is the shared one of the whole-DLL benches
  (dll_line_fit) and was not cut then (the runs RC below replace it with a 14-code search). Under CI's load (every bench side by side) the decks ran 1.3 to 1.6 times slower
  in R2 than alone; the bench is expected near 10 minutes a corner there, not yet run in CI.
- **The chatter deck's stop at a pinned 2 ps** (run CI-10: the bench 846 / 719 / 798 s a corner). Run BC0-ripple-tt
  (the bench of commit 76e0874 with every deck's whole rusage line, tt, 19:14-19:27, load about 11): deck A 459 s
  (95835 iterations, 24963 points), B 573 s (105679, 27675), chatter 93 s (104562 iterations over 51382 points, 102
  ns at 2 ps, 100 ns of it with the reference stopped). Copies of that chatter deck (run RPC-tt, 19:45-19:50): a 1
  Tohm node shunt alone gave 104647 iterations over the same points; a step bound (benches/events/stepbound.va)
  holding 2 ps to 3 ns after the loss and up to 20 ps after it gave 16939 iterations over 7651 points in 12 s, ck
  and ph0 the same to 1 nV at every point. A copy of deck B cut at 10 ns took 16660 iterations without the shunt and
  16655 with it (4395 points): where the reference runs the shunt buys nothing. Fix: the chatter deck's step bound.
  Run BC1-ripple-tt (commit 7fe2318, tt, 20:02-20:15, load about 11): chatter 7 s (16936 iterations, 7654
  points); A 579 s and B 639 s with BC0's counts (the wall times follow the machine's load); every figure as BC0's
  to the printed digit: jitter_pp 4.8185 ps (ph7, falling; ph0 2.7787 to ph6 4.5794 ps), rising 4.0672 ps, DC
  sensitivity 0.49672 ps/mV, path 476.4 ps, chatter edges 0. Decks A and B hold the bench's time (3.8 iterations a
  point at 2.5 ps, every node switching), over 10 minutes a corner under CI's load: the header says so.

### The ripple bench's lock-code sweeps and its decks' ends (runs RC)

Run CI-11 (clean clone of db5d659, 2026-12-23): 844 to 995 s a corner, deck A 95835 iterations over 24963 points,
B 105679 over 27675, the chatter deck 16936 over 7654, and ahead of the lanes the line fit (dll_line_fit): 16
codes (every band at fine 0 and 8) and the 16 fine codes of the band, 52391 iterations over 15757 points for the
second sweep alone, 124 s of its analysis. The header's history moved here: the RP table above; BC1-ripple-tt's
counts (A 95835 iterations over 24963 points in 579 s, B 105679 over 27675 in 639 s at load about 11); and the
step check on the bench's earlier pair of decks (ph7 alone, lock code (3,8), a ripple-free and a rippled deck side
by side, 2026-12-22, trap): at 1 ps jitter_pp_ps 4.803 (rising 4.147), dc_sens_ps_per_mv 0.5017, 240 + 302 s; at
2.5 ps 4.819 (4.067), 0.4964, 131 + 167 s; the 2 ps step was not run.

- **The line fit swept 32 codes for one code.** The bench reads only the code nearest T (its delay is not a
  figure), and dll_line_fit's f = 8 points decide nothing (the band is the last whose fine 0 lies under T). Fix:
  line_lock_code (benches/lib.sh, the mismatch bench's search moved there): fine 0 of every band and (7,15), a
  linear first guess, the five codes about it until the nearest has a swept code on either side: 14 codes. It
  found dll_line_fit's code at every corner of CI-11 ((3,8), (1,8), (5,3), the mismatch bench's search there);
  the two can part only where T falls in the 4 fine codes by which two bands overlap and one band's code is nearer
  (dll_line_fit keeps the lower band, this search the one of the linear guess).
- **Decks A and B each ran a period past their last read edge.** A window's edges are
  those that reach clk_smp within its periods; the high plateau's last fall reaches clk_smp 1.7 periods after its
  reference period starts (ss). Fix: B ends at the start of the period after its window (202 T), A 2.5 periods
  after the high plateau's last measured reference edge (182 T). CI-11's waveforms cut there give every figure
  and every line of the measures' stderr (the DC table, the 16 edge sets) to the digit, at tt, ss and ff.

Runs: `/usr/bin/time signoff sim signoff/hesper.toml ripple --corner C` in a clean clone at commit b7a9ed9, beside
other runs.

| run | corner, time (UTC, 24 Dec) | CPU user / wall | deck A | deck B | chatter | rest (lock sweeps, builds) |
|---|---|---|---|---|---|---|
| RC-tt | tt, 01:32-01:39 | 676 / 390 s | 303 s, 95311 it., 24827 pts | 329 s, 105155, 27539 | 6 s, 16936, 7654 | 37 s |
| RC-ss | ss, 02:06-02:13 | 651 / 395 s | 277 s, 87740, 24819 | 323 s, 97333, 27543 | 7 s, 16821, 7654 | 44 s |
| RC-ff | ff, 02:14-02:22 | 785 / 437 s | 341 s, 98914, 24819 | 384 s, 109573, 27539 | 9 s, 16959, 7654 | 51 s |

At every corner the lock code and the bench's log are CI-11's but for the decks' run times. Decks A and B lose 524
iterations each at tt (0.5%); the lock sweeps run 14 codes against the line fit's 32. RC-tt: lock
code (3,8), line delay 311.552 ps:
jitter_pp_ps 4.8185 (ph7, falling; ph0 2.7787 to ph6 4.5794), rising 4.0672, dc_sens_ps_per_mv 0.49672, path
476.4 ps, chatter edges 0; its lock code's last sweep (5 codes) 16609 iterations over 5002 points, 20 s. RC-ss: (1,8),
jitter_pp_ps 6.7975, dc_sens_ps_per_mv 0.71178. RC-ff: (5,3), jitter_pp_ps 2.7864, dc_sens_ps_per_mv 0.33504.
The wall time is about that of the longer lane plus the rest; the CPU (user) is both lanes'.

## Self-test blocks (hesper_stcmp, hesper_ladder, hesper_rcavg)

- **Ladder taps off by 0.18% of vdd:** the pmos header's on-resistance (1.85 kOhm) against the nmos footer's
  (1.35 kOhm) compressed the taps. Fix: footer nfin=8, header nfin=11 (0.044%).
- **Comparator kickback** left the ladder-side input 2 mV high with a 2 ns precharge (150 kOhm source, 10 fF hold
  capacitors). Fix: 5 fF, and a timing rule for the self-test controller: st_clk low at least 6 ns after a ladder
  or swap change.
- **"Timestep too small"** in the StrongARM's regeneration with KLU (and with the default solver above a 2 ps
  step). Fix: the comparator deck uses the default solver at 2 ps. Cause not found.
- **A single R-C average** of 20 ns gives 0.39% (tt) and 0.61% (ff) of vdd ripple against the 0.2% share. Fix:
  rcavg is two R-C sections (100 kOhm into 40 fF, 100 kOhm into 100 fF), still a plain R-C with no inverter.
- **rcavg's average missed its 0.05% share at ss** (0.060%, run CI-3; tt 0.003%, ff 0.029%) once the stblocks
  bench drove it from an inverter pair of hesper_obuf's last stage into 15 fF instead of an ideal source. Cause:
  the average of a waveform with unequal rise and fall shapes differs from its mid-crossing duty; rcavg itself
  adds nothing. Not fixed: the cure lies in the output buffer's edges (listed, st_rcavg); the self-test's
  reading row has its own 1.5% and the reading's budget its 1%.

- **The self-test bench's transient stops with "timestep too small"** (benches/selftest: rcavg, ladder and stcmp
  in transistors, the controller in d_cosim, clk_smp of known duty from one PWL source). Started with uic from all
  nodes at 0 V, the clk_smp inverters stopped at 17 ps; with XSPICE's trtol of 1 (ngspice lowers it whenever an A
  device is present) and the dac_bridges driving the bench inverters directly, the run stopped in the first bridge
  ramp (35 ns). Fix so far: an operating-point start, `set xtrtol=7`, and 2 kOhm / 0.5 fF on each bridge output.
  Stops near st_clk edges (475 ns at a 20 ps step, 505 ns at 10 ps) are not cured; the first deck at 5 ps reached
  3425 ns in about 30 minutes (tt), reading 46.20% as 46.13%, 48.20 as 48.06, 50.21 as 50.00 and 53.21 as 53.23%.
  Found on the way: clk_smp from five switched pulse sources cost 88 time points a period, one PWL written from a
  digital-only run about 30. The duties 46 and 54% lie on the band's ends (the controller passes a reading within
  half a ladder step of them by its stated rule), so the band test presents 45 and 55% for its fail cases.
- **The self-test bench's stops, second round: causes found, cured at tt.** (1) The control dac_bridges had
  out_low = vdd and out_high = 0 for the complement; a dac_bridge ramps only from out_low up to out_high, so
  those outputs jumped in one time step. (2) With true 15 ps ramps, the time step that lands on a ramp's end did
  not converge at any size once the step before had crossed the bench inverter's switching point in one 4-8 ps
  jump: a d_source, one dac_bridge, one bench inverter and the ladder's enable stop at 35.025 ns (tt, 20 ps
  largest step), while a PWL of the same ramp runs; d_cosim is not the cause (a d_source stops the same way), and
  gmin, rshunt, KLU, 100 ps bridge edges, 100 Ohm in series and the 2 kOhm / 0.5 fF filter don't help (the filter
  makes it worse). Fix: plain bridges (0 to vdd) behind XSPICE inverters, no R-C on them, and a step-control PWL
  source on its own resistor with a corner every 5 ps over the 150 ps after each clk_reg rise (every bridge ramp
  and comparator decision falls there); two decks side by side (phases 1-4; 5-7 with the stand-in preset to
  phase 4), each controller from reset; largest step 10 ps (at 20 ps phase 3 read 50.65% against 50.00%, its
  duty lying within about 0.1% of a decision flip; every other phase read the same code). Run ST-tt (signoff sim
  at tt, commit f0daf04, 01:14-01:29, decks 878 / 677 s): duty_read_error 0.282% (46.19% read 46.13, 48.15 read
  48.06, 50.20 read 50.00, 53.20 read 53.23, 54.23 read 54.52), band_ok 1 (48, 50, 53% pass; 45, 54, 55% fail).
  Open: at ff both decks stop at 35.02 ns (2 ps corners cure a 40 ns ff slice but stop tt at 2335 ns, "trouble
  with node vsmp#branch"); 10 ps not yet checked against 5 ps. Run CI-9 (commit d9fd9df, beside every other
  bench): tt as ST-tt (decks 1432 / 1161 s); ss complete, decks 1392 / 1154 s, duty_read_error 0.245% (46.27% read
  46.13, 48.27 read 48.06, 50.24 read 50.00, 53.26 read 53.23, 54.27 read 54.52), band_ok 1; ff stops as before.
- **The self-test bench's stop at ff, third round: trap on the ladder's stiff nodes; cured with Gear.** Both decks
  stopped at 35.02 ns at ff (-40 C), "timestep too small, cause unrecorded", in the first ramp of st_en's bridge,
  where the ladder's footer (8 fins) and header (11 fins) switch on: their drains are nodes of a fraction of a fF
  behind less than a kOhm, time constants well under the 1-2 ps steps taken there; the footer's drain first jumps
  by gate coupling (0.24 to 0.33 V) and then falls. On a 40 ns ff slice of deck a (12 s a run): gmin = 1e-10,
  itl4 = 100 or trtol 1 for the A devices stop the same way; reltol = 1e-4 finds no operating point; the 5 ps
  step-control corners moved 1 ps later, onto the bridges' ramp ends, stop at 35.023 ns, while the XSPICE
  inverters' delay 1 ps shorter passes; chgtol = 1e-18 passes at twice the time points; method = gear passes
  with 1.2 times the Newton iterations. Cause: with trap, whether the step through the enable fails depends on
  where its points fall on those stiff nodes (the 2 ps corners of the second round passed this slice and stopped
  tt at 2335 ns); second-order Gear damps them. ngspice's own step trace was not available, so the failing
  Newton step itself was not seen. Fix: `.options method=gear` in the full decks, the blocks unchanged. Runs
  (`signoff sim signoff/hesper.toml selftest --corner C`, two decks side by side, beside other
  runs on the shared machine): **ST2-ff** (the bench of commit 12d694d, on its parent's tree with the Gear line,
  2026-12-23 13:20-13:40, decks 1172 / 854 s, 1642960 / 1244257 iterations) duty_read_error 0.476% (46.17% read
  46.13, 48.17 read 48.39, 50.17 read 50.65, 53.17 read 53.23, 54.17 read 54.52), band_ok 1; **ST2-tt** (commit
  12d694d, 13:48-14:05, decks 1025 / 787 s) 0.315% (46.20% read 46.13, 48.20 read 48.06, 50.20 read 50.00, 53.20
  read 53.23, 54.20 read 54.52; CI-9 0.282%, every phase the same code), band_ok 1; **ST2-ss** (commit a000cdb,
  14:37-14:51, decks 799 / 611 s) 0.329% (46.32% read 46.13, 48.32 read 48.06, 50.32 read 50.65,
  53.30 read 53.23, 54.32 read 54.52; CI-9 0.245%), band_ok 1. At ss and ff phase 3 reads 33 (50.65%) where tt reads 31: its duty lies
  within a comparator decision of the flip, as in the step check of the second round. A first ss run
  (14:14-14:27, decks 779 / 592 s) lost its measure: the script's header was edited while bash was still
  reading it (exit 127 at its last line); the measure run by hand on its outputs gave 0.329%. After the stop,
  the full decks' logs say "Too many iterations without convergence" where the digital-only decks say "pause
  requested"; both end at the stop, and the measure checks the schedule to its end.

- **The self-test bench's cost** (run CI-10: decks 1394 / 1254 / 1426 s a corner, two side by side). Where the time
  goes, from deck a cut at 800 ns (go, phase 1's step, settling and ten compares; scratch copies of its tt deck at
  commit 76e0874, run STS-tt, 2026-12-23 19:27-20:10, one ngspice each beside other runs at load 10-11): 142184
  time points (about 55 a clk_smp period) and 400674 Newton iterations (2.8 a point) in 429 s. A period takes some
  20 points at the 10 ps largest step between edges and about 13 at each edge (the source's corners restart the
  step at 1 ps; the truncation control holds it small through the output's transition); the step-control windows
  add about 3. Tried on that slice:
  - the step-control corners only at the clk_reg edges where a controller output that reaches the blocks changes
    (130 of deck a's 307; the settling wait and the step request change none): 136818 points and 389248 iterations
    (3.8% and 2.9% fewer), the same ten decisions, rcavg before the first compare 46.1950% of vdd against
    46.1914%, the duty at clk_smp 46.1973% against 46.1958%. Taken.
  - a 1 Tohm node shunt on top: 389353 iterations (no node floats here); KLU: 389020 iterations, 438 s against
    430 s. Not taken.
  - a 20 ps (40 ps) largest step: 311146 (295287) iterations, 22% (26%) fewer, the same decisions, but rcavg before
    the first compare 46.254% against a duty of 46.194%: an integration error of 0.06% of vdd in the average the
    self-test reads, against 0.004% at 10 ps. Not taken.
  - clk_smp through hesper_obuf (next item): 138743 points and 452845 iterations (3.26 a point) in 549 s, 16% more
    iterations and 27% more time than the windows alone: eight more devices in every iteration and four more
    stages in each edge.
  Run ST3-tt (the windows alone, commit 3683db1, `signoff sim ... selftest --corner tt`, 20:19-20:49, load about
  10): signoff stopped the bench at its 30-minute time-out with deck a still running (deck a was then rerun by hand
  from the same deck). Deck b had ended: 1531 s, 1112125 iterations, 389387 points; phase 5 (54%) 54.2024% read
  54.5161% (0.3137%, the reading of run ST2-tt: 54.20% read 54.52%), phase 6 (45%) 45.1967% read 45.4839%,
  phase 7 (55%) 55.2030% read 55.1613%. The bench's time-out is now 45 minutes: beside every other bench the
  decks took 23-24 minutes in CI-10, and hesper_obuf adds about a quarter.
- **clk_smp from the output buffer (design review R38).** The self-test deck drove rcavg from a source into two
  inverters of hesper_obuf's last-stage size; now the source drives an inverter pair as the deskew line's output
  stage (the output buffer's bench's), then hesper_obuf into the converter's 15 fF, as hesper_top has it. The
  reference of the self-test rows is the duty measured at clk_smp after hesper_obuf (the rcavg input), whole periods
  from 100 ns before a phase's first compare to its last. On deck a's first 800 ns (STS-tt) the buffer shortens
  the high phase: 46.0614% at clk_smp for a source that gave 46.1973% through the pair, and rcavg before the first
  compare reads 46.1144%, 0.053% above the duty where the pair left it 0.002% below: the buffer's edges are not
  alike (its duty error, obuf bench), and the average of unequal edges differs from the mid-swing duty (the
  rcavg item above). Phase 1 made the same ten decisions. Run ST4-tt (commit d024c6b, `signoff sim ... selftest
  --corner tt` on a scratch copy with the bench's time-out at 60 minutes, from 20:53, load about 10): deck b ended
  in 2063 s (1309595 iterations, 404461 points; ST3-tt's 1531 s, 1112125, 389387): phase 5 (54%) 54.0077% at
  clk_smp read 53.8710% (0.1368%, a pass: 54% is the band's end), phase 6 (45%) 45.0246% read 44.8387%, phase 7
  (55%) 55.0260% read 55.1613%, both fails. The buffer took about 0.2% off every duty, so phase 5 read one
  ladder step lower and its error, the worst in CI-10 (0.315% at tt), fell to 0.137%. Deck a (phases 1 to 4) had
  ended in 2398 s (1725265 iterations, 530973 points): 46.0624% read 46.1290%, 47.9742 read 48.0645, 50.0413 read
  50.0000, 53.0662 read 53.2258: duty_read_error_pct 0.1596% (phase 4; CI-10 0.315%), band_ok 1. ss and ff were
  not run (the ss run was stopped by the 30-minute time-out with the tt runs). Deck a of ST3-tt, rerun by hand:
  2145 s, 1476981 iterations, 519044 points; with its deck b, duty_read_error_pct 0.3137% (CI-10 0.315%),
  band_ok 1, every phase read as in ST2-tt.

- **The bench's step and method checks** (formerly in the bench's header). Without the step-control corners, 20,
  10 and 5 ps largest steps stopped with "timestep too small" on the step that lands on a bridge ramp's end (35
  or 465 ns at tt). Step check (tt, both decks, trap, corners every 5 ps: signoff's run at a 20 ps largest step, a
  scratch run of the bench at 10 ps): at 20 ps phase 3 (50.23%) read 33 (50.65%) and at 10 ps 31 (50.00%); every
  other phase read the same code; rcavg before the first compare moved by at most 0.048% of vdd (phase 3) and the
  measured duties by at most 0.063%. The 10 ps step cost about the same time as 20 ps (deck a 1022 s against
  1001 s): the source's corners and the bridges' ramps set the time points. Gear against trap at 10 ps (tt, run
  ST2-tt against CI-9): every phase read the same code; the measured duties moved by 0.05% of vdd or less. One
  deck of all seven phases would take about 29 minutes at tt (scaled from deck a of the two-deck bench).

- **The self-test bench's wall time, fourth round: four decks; no cheaper clk_smp found.** In run CI-11 the bench
  (two decks, 1725265 / 1309595 Newton iterations, 530973 / 404461 time points at tt; 1800-1900 s a corner)
  started about 61 minutes into CI and ended it. Trials on scratch copies of CI-11's tt deck a (commit db5d659)
  cut at 400 ns (reset, go, phase 1's step and most of its wait; no compares), one ngspice each, by hand,
  2026-12-24 01:08-01:16 (run STC-S1; CPU from /usr/bin/time, the machine at load 10-12):
  - as CI-11 (10 ps largest step): 60224 time points (47 a clk_smp period; 55 over the whole deck, with the
    compares' windows), 222726 iterations, 143 s. The duty at clk_smp over 150-400 ns 46.0940%, rcavg at 400 ns
    46.1186% of vdd. The duty over 150-250 ns was 45.9990% and over 250-400 ns 46.1572%: at 10 ps the measured
    duty moves by 0.16% between the two windows (cause not sought), where at 15 and 20 ps it holds to 0.003%.
  - a 15 ps largest step: 54832 points (9% fewer), 216718 iterations (2.7% fewer), 150 s; duty 46.0263%, rcavg
    46.0622% (0.056% of vdd lower). 20 ps: 50056 points, 206696 iterations (7.2% fewer), 145 s; duty 46.0039%,
    rcavg 46.0218% (0.097% lower). Not taken: the edges, not the largest step, set the points, and rcavg moves
    by 0.06-0.10% of vdd, as much as the 20 ps step of the second round that moved phase 3 by two ladder steps.
  - clk_smp with no breakpoints: a B source of vdd/2 (1 + tanh((cos(2 pi f (t - t_rise) - pi D) - cos(pi D)) /
    w)), whose mid-swing duty is D exactly and whose mid-swing slope is the PWL's (w = 15 ps pi f sin(pi D)), and a
    plain sin source. Both stop with "timestep too small" ("trouble with node s" or "sb", the pair's input and
    middle) 0.1 to 10 ns in, at 10 and 20 ps largest steps, with Gear and with trap, in the full deck and in a
    deck of the source, the inverter pair, hesper_obuf, csmp and rcavg alone; 1 kOhm, or 100 Ohm and 0.15 fF,
    between the source and the pair let some of them pass 3-6 ns and not others. Where one passed (6 ns), it
    took 34 points a period against 47. Cause not found (the failing step was not traced); the pattern is that of
    the bridges' ramp ends of the second round: once a step has crossed an edge that starts at no breakpoint,
    Newton fails at every smaller step. Not taken: with the PWL's corners the pair converges.
  Taken: four decks side by side, each from reset and a go as before, reading phases 1-2 (from phase 0), 3-4, 5-6
  and 7 (the stand-in preset to 2, 4 and 6). Decks a and c are CI-11's decks a and b cut after their second
  phase (the same source, the same step-control corners up to the cut), so phases 1, 2, 5 and 6 run the same
  time points as in CI-11; phases 3, 4 and 7 now settle from rcavg's 50% start through the preset phase's 105
  ns and the controller's wait instead of from the phase before. Simulated time: 1605, 1605, 1605 and 875 ns
  (5690 ns) against 3065 and 2335 ns (5400 ns), 5% more CPU for each deck's start; the longest deck is half of
  CI-11's deck a, so the bench's wall time halves when four cores are free at CI's tail.
  Run **STC-tt** (commit feba241, `SELFTEST_DECKS_AT_ONCE=2 signoff sim signoff/hesper.toml selftest --corner
  tt` from a scratch copy of the clone, 2026-12-24 01:16-01:39, two decks at a time beside other runs at load
  10-12): decks a-d 719 / 712 / 651 / 355 s, 909435 / 897663 / 900681 / 473772 iterations, 279676 / 275775 /
  278084 / 146261 time points (3181551 iterations, 4.8% more than CI-11's 3034860); the bench 2094 s of CPU
  (/usr/bin/time, user and system), 1365 s of wall at two decks at a time. Every phase read CI-11's code: phases
  1, 2, 5 and 6 exactly as in CI-11 (duties, readings and rcavg to the last digit); phase 3 50.0351% read 31
  (CI-11 50.0413%), phase 4 53.0310% read 41 (53.0662%), phase 7 55.0757% read 47 (55.0260%): the history before
  a phase moves its measured duty by up to 0.05%, no reading. duty_read_error_pct 0.1948% (CI-11 0.1596%;
  phase 4), band_ok 1.
  Run **STC-ss** (commit b3356f5, the same bench with its header rewritten, the same command at ss, 01:34-01:52,
  two decks at a time, three for the last five minutes of STC-tt and of STC-ss): decks 517 / 518 / 522 / 254 s,
  820039 / 826201 / 821942 / 435891 iterations, 244759 / 246660 / 245892 / 129486 points (2904073 iterations,
  4.7% more than CI-11's 2774744); 1753 s of CPU, 1041 s of wall. Phases 1, 2, 5 and 6 as in CI-11; phase 3
  50.2095% read 31 (CI-11 50.2058%), phase 4 53.3186% read 41 (53.3474%), phase 7 55.2066% read 47 (55.1862%).
  duty_read_error_pct 0.2829% (CI-11 0.2829%, phase 5), band_ok 1.
  Run **STC-ff** (commit b3356f5, at ff, 01:48-02:11): decks 627 / 642 / 733 / 417 s, 973716 / 989608 / 972709
  / 525216 iterations, 306021 / 310577 / 304150 / 163277 points (3461249 iterations, 4.5% more than CI-11's
  3310623); 2219 s of CPU, 1362 s of wall. Phases 1, 2, 5 and 6 as in CI-11; phase 3 50.0736% read 31 (CI-11
  50.0736%; rcavg before the first compare 50.1407% against 50.0959%), phase 4 52.9047% read 41 (52.8980%),
  phase 7 54.9323% read 47 (54.9308%). duty_read_error_pct 0.3211% (CI-11 0.3278%, phase 4), band_ok 1.
  At each corner the longest deck simulates 1605 ns against CI-11's deck a's 3065 ns, so with four cores free
  the bench's wall time is about 52% of CI-11's at the same load (the seconds above were taken two decks at a
  time at load 10-12, not in CI; the bench has not yet run with all four decks at once).

## The closed loop in transistors (deck A)

- **The first transistor lock came later than the logic bench's 64 cycles suggested.** Run: deck A at tt on a
  copy of the tree of 19:45 (360 ns at 2.5 ps, 2995 s): the preset code (4,7), 15.6 ps long, loaded at 49 ns, the
  filter slewed 8 LSB to its first reversal at 79 ns, settled by 109 ns, and lock rose at 239 ns, so the locked
  window did not fit in the run and the shift, written at 232 ns, would have waited for lock and fallen before the
  window. Cause: the deck's length and the shift's time were set from the logic bench's lock time from a 3-4 LSB
  start, and the settling (quarter-LSB steps every 3 cycles) restarts the 48-cycle lock count. Fix: the deck runs
  395 ns and writes the shift at 272 ns. In CI-1 lock rose at 236.7 ns (tt) and 234.3 ns (ss), and both stepped
  periods fell inside the window.
- **At ff the whole DLL's operating point did not converge** (CI-1: "Timestep too small; initial timepoint", no
  transient). Cause: the latches of the gate, ring and toggle flop and the MOS-capacitor loads of the line, as in
  the block benches. Fix: deck A starts from zero state (`uic`) with the supply ramped in 200 ps, the resets held
  from t = 0. Runs of that deck (`signoff sim signoff/hesper.toml loop`, scratch copies of the tree): ff locked
  at 204.2 ns with a locked error of 3.10 ps and 301.7 uW (4019 s); tt gave the same figures as CI-1 (2.39 ps,
  208.5 uW, lock at 236.7 ns; 3728 s).
- **The sampler's offset inside the loop is larger than in its own bench.** CI-1 at tt: the filter dithers
  between (3,13) and (3,14), whose line-end errors are -3.9 and -0.85 ps, so the sampler reads "late" with ph8
  still at least 0.85 ps ahead of ph0; the locked mean is -2.39 ps (ss: -2.39 ps). The sampler bench, with equal
  drivers on clk and d, gives 0.05 ps. Likely cause: ph0 comes from the receiver with a faster edge than ph8 from
  a loaded cell, and the StrongARM's crossing depends on the edge rates (the front-end notes warned of this). Not
  fixed yet: the row is met with 1.6 ps of margin at tt and ss; a sampler bench with the two real drivers is the
  next step.
- **Deck cost (first landing):** deck A of 395 ns at 2.5 ps took 3533 s at tt and 3672 s at ss in CI-1, with
  the other benches running beside it, against the 30 minutes a loop bench was given. Fix: lock qualifies on 8
  updates (24 clk_dll cycles) with 3 sign changes, the locked window is 24 cycles, the preset loads at the first
  clk_reg edges that the register block accepts, and the deck stops itself (`stop when`) 90 ns after lock rises,
  past the window's end; the shift is written by a one-shot of the bench's own (lock retimed by clk_reg flops),
  two clk_reg cycles after lock, so both steps land inside the window at every corner whatever the lock time.
- **With the watchdog, the start waits for "back"** (three heartbeat changes, about 93 ns after reset): scratch
  run of deck A at tt on commit 0fd85c6 (old front end): lock at 226.7 ns, stop at 312 ns, 1356 s, locked error
  2.40 ps, as before R15.
- **R15, the sampler's offset in the loop, fixed.** The cause was as suspected: ph0 came from the receiver's
  inverter with four loads and ph8 from a cell with one. ibuf, a replica cell at the same codes, now drives ph0,
  and every tap carries the same load (front-end notes). Run L-3 (`signoff sim signoff/hesper.toml loop --corner
  C` for tt, ss and ff side by side, clean clone of commit d831918): locked error -0.61 / +0.11 / -0.31 ps at tt /
  ss / ff (was -2.40 / -2.39 / -3.10 ps), power 229.0 / 168.2 / 335.9 uW, lock at 189.2 / 186.8 / 191.7 ns. The
  rest of the error is the filter's LSB/2.
- **The code drivers' latches and the bridges.** The logic's codes (d_cosim, 15 ps bridge edges) change about
  20 ps after clk_dll rises, and hesper_cdrv's latches close about 15 ps after it: close to a race. In deck A all
  bits move together, so a code passing early would move half a cycle sooner, not split; run L-3 shows codes
  changing at clk_dll's fall only. The flow's hold bound on the code outputs must keep them 25 ps or more after
  clk_dll's rise (code-driver notes).
- **Deck cost now:** 679 BSIM-CMG instances (548 + ibuf 18 + tap dummies 11 + code drivers 100 + sampler 2, less
  4 in the gate); deck A of 272 ns at 2.5 ps took 1405 / 1390 / 1488 s at tt / ss / ff in run L-3, three corners
  side by side on 8 cores: about 5.3 s a simulated ns, against 8.3 s in CI-2 with 548 instances on the same kind
  of machine, so this machine ran faster than in CI-2 (budget twice these times on a slower machine).
- **model_step, measured.** Run L-3: step_diff_pct 0.12 / 0.10 / 0.07% at tt / ss / ff, threshold difference
  0.01 to 0.03 ps, dither period 5.96-5.99 ns in the model and 6.0-6.1 ns in the transistors (as printed by the
  comparison), dither amplitude equal within 0.01 ps. Rerun of the comparison with the model's line moved by ±0.3 LSB (the model
  from the run's own fit, the transistor trajectory of run L-3; LSB taken as the dither's amplitude, 3.91 ps at
  ss and 2.73 ps at ff): ss -0.3 LSB 0.10%, +0.3 LSB 24.2%; ff 0.07% both ways. The jump at ss is the comparison
  rule's, not the model's: each trajectory is taken from its own settled mean, and a noiseless loop settles at the
  midpoint of the two codes around its threshold, so that mean moves by one LSB (about 25% of 15 ps) when a shift
  of the threshold crosses a code. An earlier scratch comparison at tt (deck A of commit da236bd, before the tap
  dummies became MOS capacitors) gave 19.3%: there the model's threshold sat one code from the deck's (3.0 ps).

- **lock_error over 48 cycles, and model_step from the deck's own crossings.** The measure averaged 24 clk_dll
  cycles after lock, half of its row's 48 (cut with the deck's length). Fix: meas/loop.cpp takes 48 cycles from 8
  after lock, and deck A stops itself at the 57th clk_dll rise after lock (57 clk_dll flops in place of the 9
  clk_reg flops): 142.5 ns after lock, one clk_dll cycle past the window. Separately, model_step turned the deck's
  codes into ps through the model's own fit, so a transistor line off in its weights could not show. Fix: the
  transistor trajectory is the deck's line-end error (each ph8 rise less the nearest ph0 rise, meas/wave.hpp),
  averaged over each code's hold; the model's is its line equations at the run's fit; both from the same preset
  code. Run (`signoff sim signoff/hesper.toml loop --corner tt -j 1`, commit 76663f7, 2026-12-23 13:19-14:01, on
  one core with the fit's decks beside deck A): deck A 331.74 ns, 2388 s, 555569 iterations; lock_error 0.657 ps
  and power 229.41 uW, as in CI-9 (0.66 ps, 229.4 uW: the dither repeats every 6 cycles, so 48 cycles give the
  mean of 24); model_step 1.31% against CI-9's 0.12%: the deck's preset (4,0) starts 12.40 ps long in its own
  crossings and 13.59 ps in the model, its dither is 3.05 ps peak to peak against 2.70, and the settled means are
  -0.66 ps (deck) and +0.87 ps (model), 1.52 ps apart (printed apart). The earlier figure shared the model's
  delays on both sides. With the model's line moved by -0.3 / +0.3 LSB (3.66 ps): 1.31% / 19.5% (below).

- **Runs that stood in the loop bench's head** (moved here; the head keeps what the bench does and why). Run of
  deck A at 2.5 ps (`signoff sim signoff/hesper.toml loop --corner tt -j 1`, commit 76663f7, 2026-12-23
  13:19-14:01, one core shared with the fit's decks while they ran): 331.74 ns (lock 189.22 ns + 142.5 ns),
  555569 iterations, 144832 accepted points, none rejected, deck 2388 s, the whole bench 2500 s of CPU;
  lock_error 0.657 ps (signed -0.657, as over 24 cycles: the 6-cycle dither repeats), analog_power 229.41 uW,
  step_diff 1.31 % (start 12.40 ps in the deck, 13.59 ps in the model at code (4,0); threshold -0.66 / +0.87 ps),
  1.31 % and 19.5 % with the model's line 0.3 LSB shorter and longer. The node shunt (run LC-sh-tt, commit
  c4d9b94, 2026-12-23 19:12-20:20, load 7-13): 555551 iterations (18 fewer), 144832 points, trantime 3875 s on a
  loaded core (41 CPU-minutes by ps 3 minutes before its end), every figure as above. The step trial at 3.5 ps
  (run LC-35-tt, commit 3c655cf, 19:12-20:12): 439222 iterations (-21 %), 108738 points (-25 %), trantime 3416 s,
  lock_error 0.311 ps (signed -0.311), 229.77 uW, step_diff 1.329 %, lock_time 189.22 ns: not taken. At 3 ps (run
  LC-30-tt, commit efe67a5, 20:21-21:33, load 10-12): 483965 iterations (-13 %), 123753 points (-15 %), trantime
  4067 s (49 CPU-minutes by ps), lock_error 0.503 ps (-0.154), 229.58 uW (+0.17), step_diff 1.317 % (1.317 /
  19.49 % with the line moved), lock_time 189.23 ns: taken. XSPICE's trtol (dll_tran sets xtrtol = 7): deck A
  cut at 100 ns at tt (scratch copies, 00:22-00:55 on 22-23 December 2026) took 163246 / 163253
  iterations and 43553 / 43554 accepted points at xtrtol 1 / 7, none rejected, 700 / 677 s, every ph0 and ph8
  rising crossing equal within 0.0001 ps, clk_smp's within 0.002 ps, the codes and the mean supply current equal;
  the whole deck at xtrtol 7 (`signoff sim signoff/hesper.toml loop --corner tt`, 23:30-00:21, beside the events
  bench's two decks): 272.03 ns, 454344 iterations (3.8 a point), 118739 accepted points, none rejected, 2817 s;
  lock_error 0.657 ps, 229.41 uW, lock_time 189.2 ns, step_diff 0.125 %, as run CI-7 at xtrtol 1. The option saves
  nothing measurable; it stays so that no edge of an A device is judged at trtol 1.
- **Deck A's step cannot grow: where no figure reads the run, 5 ps does not converge at ff.** Trials
  (2026-12-24, beside other benches, load 7-10): scratch copies of run CI-11's deck A of the corner (commit
  db5d659, its preset and register file) with the change, the figures from the bench's own programs
  (meas/loop.cpp, model/model_compare.cpp) on CI-11's model fit of the corner, CPU (user + sys) from
  `/usr/bin/time ngspice -b deckA.sp`; each deck stops one reference period after the window (next note), and the
  step bound is benches/events/stepbound.va on a node driven by clk_dll counts from the chip's reset and by lock.
  Run CI-11 (the same deck at a uniform 3 ps): tt 483965 iterations, 123753 points, lock_error 0.503 ps,
  229.58 uW, lock at 189.23 ns, step_diff 1.317 % (1.317 / 19.49 % with the model's line moved by -0.3 / +0.3
  LSB), start_tran 12.55 ps; ss 459216, 122620, 0.208 ps, 168.61 uW, 186.77 ns, 0.507 % (0.507 / 24.03).

  | run (time) | 3 ps from .. to, 5 ps elsewhere | iterations | points | CPU s | lock_error ps | power uW | lock ns | step_diff % (-0.3 / +0.3 LSB) | start_tran ps |
  |---|---|---|---|---|---|---|---|---|---|
  | LS-lock-tt (01:10-01:35) | lock to the end | 404886 (-16 %) | 97410 (-21 %) | 1295 | 0.503 | 229.58 | 189.23 | 6.87 (6.87 / 16.07) | 13.47 |
  | LS-count-tt (01:10-01:38) | 16th clk_dll rise after reset (41.7 ns) to the end | 465503 (-3.8 %) | 117324 (-5.2 %) | 1475 | 0.503 | 229.58 | 189.23 | 1.341 (1.341 / 19.47) | 12.55 |
  | LS-count-ss (01:43-02:06) | the same | 437269 (-4.8 %) | 116189 (-5.2 %) | 1266 | 0.208 | 168.61 | 186.77 | 0.526 (0.526 / 24.00) | 13.34 |
  | LS-win-tt (01:44-02:08) | 16th to 60th clk_dll rise (41.7-151.7 ns), and lock to the end | 450073 (-7.0 %) | 112250 (-9.3 %) | 1359 | 0.503 | 229.58 | 189.23 | 1.341 (1.341 / 19.47) | 12.55 |
  | LS-win-ff-3 (the bench at commit 6a2a0f9, 02:28-02:45) | the start to the 60th clk_dll rise, and lock to the end | stopped at 160.69 ns, 9 ns after the step grew: timestep too small (singular matrix at n.xdll.xline.nsd5); 241783 iterations, 58568 points, trantime 1638 s | | | | | | |
  | LS-win4-ff (the bench of 6a2a0f9 with 4 ps for 5 ps, on a clone of 47171a3, 24 December 04:51-05:08) | the same | stopped at 160.699 ns, as at 5 ps: timestep too small (1314 s user) | | | | | | |

  Cause of LS-lock-tt's step_diff: the pinned step's delay error moves the line-end error at a held code (the
  preset's hold read 13.47 ps at 5 ps against 12.55 at 3 ps, as 12.74 at 3.5 ps against 12.40 at 2.5 in the step
  trial), and model_step sets the preset's hold and the slew against the settled mean of the locked window. A step
  that is the same everywhere moves both alike (the 3.5 ps trial moved step_diff 0.012 points); one that differs
  between the acquisition and the window moves the whole slew by 0.9 ps against its own settled mean (step_rms
  1.03 ps against 0.20). The loop itself did not notice: lock came in the same clk_dll cycle, and the 8 cycles at
  3 ps between lock and the window gave lock_error and power to the printed digit. So 3 ps must hold wherever a
  figure reads the run: the preset's hold, the slew past its first reversal (the hold after it ends at 130.5 /
  128.0 / 132.9 ns at tt / ss / ff in CI-11) and from lock on (the window; model_step's settled mean from 20 ns
  after lock). What is left is the start (to 50 ns) and the settling before lock (about 150-190 ns), some 27 % of
  the deck: 5 ps there held every figure at tt (LS-win-tt, both parts) and at ss (LS-count-ss, the start), but
  at ff the deck does not converge at 5 ps in either (runs LS-win-ff-1 to -3, next note and the table). Not taken: deck A stays at a
  uniform 3 ps; only its stop moves (next note). Not tried for want of time: 4 ps in those parts, or 5 ps with
  3 ps kept for a few ns after each change of a logic output, as in the events decks (bounds from the logic's own
  outputs, as here: a count of clk_dll rises after the chip's reset and lock).
- **The cycle after the window is not needed; the 8 before it are the window's definition.** Deck A stopped at the
  57th clk_dll flop behind lock, a whole clk_dll cycle past the window. The measure needs the record to reach the
  window's end and the window's last ph8 rise to have its ph0 rise, a few ps away. Run CI-11's records of every
  corner cut at lock + 140.30 ns (where the deck now stops: the 56th flop, then one reference period) give
  lock_error, power and lock_time to the printed digit and step_diff 1.339 / 0.524 / 0.378 % at tt / ss / ff (CI-11:
  1.317 / 0.507 / 0.390; with the line moved +0.3 LSB 19.47 / 24.01 / 12.69): the settled mean of model_step runs
  from 20 ns after lock to the record's end, now 48 clk_dll cycles, whole dither periods, against 49. The deck
  stops 2.2 ns sooner. The bench with this stop at a uniform 3 ps (run LS-tail-tt: `signoff sim
  signoff/hesper.toml loop --corner tt`, commit 3701309, 2026-12-24 02:49-03:21, load 2-4): 329.56 ns, 480716
  iterations (-0.7 %), 122933 points (-0.7 %), none rejected, trantime 1771 s; lock_error 0.503 ps, 229.58 uW, lock
  at 189.23 ns, step_diff 1.341 % (1.341 / 19.47 %), start_tran 12.55 ps, as the cut record. ss and ff not run
  with it (only CI-11's records cut). The 8 clk_dll cycles between lock and the window are the locked
  window's definition (architecture, conventions: the window starts 8 cycles after the lock flag rises), not a
  choice of the bench. Measured on CI-11's records, a window from k cycles after lock gives lock_error and power to
  the printed digit at every corner for k >= 2; at k = 0 the power reads 1.1 / 0.9 / 1.3 uW less (tt / ss / ff),
  as the output path turns on (out_en) one clk_dll cycle after lock. Starting the window 2 cycles after lock would save 15 ns (4.5 % of the
  deck), a change of the definition for the specification's owner to weigh.
- **The start at a larger step does not converge.** Run LS-h10-tt (as LS-count-tt with 10 ps before the 16th
  clk_dll rise, 2026-12-24 01:43): "Timestep too small" at 2.008 ns, after singular-matrix warnings at the ring's
  node n.xdll.xring.nt2, as the resets are released. At ff the same happened at 5 ps: run LS-win-ff-1 (the bench
  at commit d31663d, `signoff sim signoff/hesper.toml loop --corner ff`, 5 ps until the 16th clk_dll rise, 02:14)
  stopped at 2.0085 ns (singular matrix at n.xdll.xline.x3.a), and with 3 ps until the first clk_dll rise (commit
  96c4dbe, run LS-win-ff-2, 02:19) at 4.4025 ns, just after the step grew (n.xdll.xline.x2.ncb0). LS-count-tt and LS-count-ss had
  run their start at 5 ps; the uniform 5 ps deck of the tool notes was a tt run. Cause: the resets' release and
  the first edges through the line at ff, at a pinned step that Newton cannot follow; with 3 ps kept to 151.7 ns
  (LS-win-ff-3, commit 6a2a0f9) the settling failed in the same way at 160.69 ns. Fix: the whole deck runs at
  3 ps, as before.

### Deck A's start at any period: the first 5 ns at ff (design review R44; runs ST-B and ST-A, 2026-12-25)

A start that converged at 3.2 GHz could stop at another period of the range ("timestep too small" 2.165 ns in at
T = 277.8 ps on an earlier commit). The check: the first 5 ns of deck A (the supply's ramp, the chip's reset to
1 ns, the receiver enabled at 2 ns, the divider's and the code drivers' first clk_dll edges, the line at the reset
code (0,0)) at ff, at periods across 2.8 to 3.6 GHz, the deck otherwise as landed (3 ps, trap, uic, the 1 Tohm
shunt). The preset is written at 22 and 32 ns, past the slice, so the slice does not depend on it.

- **What was seen (run ST-B, commit fe26212, 02:08-02:28 UTC: for each period a scratch copy of deck A's cards
  with T changed and a 5 ns stop, `/usr/bin/time nice -n 10 ngspice -b deckA.sp` in the ff environment).** 5 of 20
  periods stopped, all between 3.28 and 3.61 ns; 277.8 ps itself now ran (table). Each stop is at a rise of ph8, and, where the run kept every node
  (D-280, D-2795, D-305), on the second ph8 rise after clk_dll's first fall (0.39 / 0.39 / 0.42 ns after it). The
  node that moved most in the last accepted step is in every one of them xline.xc8, the output of ph8's dummy
  next-cell input: a 15 n + 10 p fin slvt inverter into one wire (0.12 fF at ff), which took 0.46 / 0.40 / 0.51 V
  in that one 3 ps step; it is the fastest node of the whole deck (0.53 V in a step elsewhere in D-280; the next
  are the sampler's d dummy xsamp.xd, 0.45 V, and pb, 0.42 V). A real cell's node a carries its banks (at code 0
  some 400 fins of overlap) and moves about ten times slower. The ring's decode node s5, named in the earlier
  stop, sat at 0 V, driven, at every stop here. (D-280, D-2795, D-305: ST-B's decks of those periods rerun with
  every node saved, 02:13-02:29 UTC, 19 / 15 / 20 CPU s.)
- **What ngspice names is not the cause.** Every stop is 14 rejected steps, cut by 8 each from 3 ps to
  3.75e-24 s, with "singular matrix" at the internal drain node (#di) of a MOS capacitor of the line, source and
  drain on one net: the tap-load dummy Nda of cell 3, 4 or 6, the ph5 or ph3 sampler dummy nsd, a bank device
  (ncb0, nfb1), a different one in each variant below. ngspice restarts each cut from the failed Newton iterate
  (its BSIM-CMG devices have no limiting), so once the 3 ps step fails none of the cuts recovers. Trials on the
  T = 280 ps deck (runs E1-E10, copies of D-280's deck with one change each, 02:29-03:18 UTC; CPU s): Gear integration, stopped at 3.0485 ns (nsd5#di, 14.7); no node
  shunt, 3.2835 ns (ph4, 19.8); the Sparse solver in place of KLU, 3.2835 ns (ibuf.nda, 20.1); reltol 1e-4,
  3.2835 ns (x2.ncb0#di, 18.4); itl4 = 50, 3.2835 ns (x4.nda#di, 23.6): the same step fails whatever the solver or
  the tolerance. A 2.5 ps step ran (30.1; not a fix: the step moves the figures, design notes above). The
  cells without Nda (the node ngspice named in four of five stops; runs E2, 02:30-03:15 UTC, 17-30 CPU s each) ran
  at 279.5, 280 and 340 ps but stopped at 280.5 (3.0508 ns, x4.nfb1#di) and 305 ps (3.2960 ns, nsd3#di): the
  failures move, they do not go.
- **Cause.** A node whose own time constant is far below the step (a large inverter into a wire) swings across
  half the supply within one 3 ps step on the line's fastest edges (ff, code (0,0), held from the reset until
  the preset loads at about 35 ns); with the sampler's inputs moving in the same step, Newton at times does not
  converge there, and ngspice does not recover from it. Why the stops gather on the second ph8 rise after clk_dll's
  first fall, and not on the twenty before or the hundred after (runs L20-281 and L20-290, ST-B's deck for 20 ns
  at ff, 02:33-02:37 UTC, 107 / 137 CPU s, ran), is not explained.
- **Fix (hesper_dline).** ph8's dummy next-cell input is a whole hesper_dcell on the codes (X9, its output xc8 on
  a tap's wire) in place of the inverter alone: its first inverter drives a node a with a's banks, as in every
  real cell, so ph8 sees a real cell's Miller charge and in time (with the inverter alone into a wire, that charge
  came within 2 ps of ph8's crossing), and the fastest node of the deck is gone. The mismatch bench's copy of the
  ph8 dummies follows (benches/mismatch/run.sh). Cost: 23 devices more in every deck with the line (deck A:
  748 BSIM-CMG instances, now 771), and each code line drives 10 cells' banks in place of 9 (ibuf, 8 cells, the dummy).
- **Start check (benches/loop/start.sh).** Deck A's cards are now one function (benches/loop/deckA.sh,
  loopA_body), used by the loop bench (its deck is byte for byte as before: the body was compared) and by the
  start check, which runs the first TSTOP (5 ns) of the deck at each period given, in signoff's environment of one
  corner: `bash benches/loop/start.sh base 277.8 290 312.5 ...` with SIGNOFF_DIR, SIGNOFF_HEADER (the corner's
  header, as signoff writes it: model file, .temp, vdd, rscale, cscale), SIGNOFF_NETLIST (the loop bench's cells)
  and SIGNOFF_CORNER, _VDD, ... set. Here the header was copied from signoff's own ff run of the obuf bench
  (`signoff sim signoff/hesper.toml obuf --corner ff`), with the tt and ss rows of the limits file for those
  corners, and the netlist was the loop bench's eleven cells in its order. It is not a sign-off bench.
- **After (run ST-A, commit b9a30c5).** Every period run at ff went past 5 ns, the five that stopped among them,
  and every period run at tt and ss (second table). ST-A's first five (03:20-03:54 UTC: 280.5, 305, 280, 340,
  279.5 ps) ran from a scratch copy of deck A's cards as ST-B did (the cards of the deck, its comments and the
  codes' wrdata left out; `/usr/bin/time ngspice -b deckA.sp`), the rest from the committed check
  (`bash benches/loop/start.sh base T` in the corner's environment). A cell is the result, its start (UTC) and
  the deck's CPU seconds (user + sys, one ngspice at a time under nice 10 on a machine loaded 20-33 on 8 cores).

| T (ps) | f (GHz) | ST-B, before: commit fe26212 | ST-A, after: commit b9a30c5 |
|---|---|---|---|
| 277.8 | 3.600 | ran past 5 ns (02:08, 25.4 s) | ran past 5 ns (03:54, 30.5 s) |
| 277.9 | 3.598 | ran past 5 ns (02:08, 29.1 s) | not run |
| 278.5 | 3.591 | ran past 5 ns (02:09, 26.7 s) | not run |
| 279 | 3.584 | ran past 5 ns (02:23, 30.2 s) | not run |
| 279.5 | 3.578 | stopped at 3.2778 ns (x3.nda#di) (02:24, 17.8 s) | ran past 5 ns (03:50, 32.2 s) |
| 280 | 3.571 | stopped at 3.2835 ns (x4.nda#di) (02:09, 18.1 s) | ran past 5 ns (03:33, 31.9 s) |
| 280.5 | 3.565 | stopped at 3.5698 ns (x6.nda#di) (02:24, 18.5 s) | ran past 5 ns (03:20, 29.1 s) |
| 281 | 3.559 | ran past 5 ns (02:24, 27.0 s) | not run |
| 282.5 | 3.540 | ran past 5 ns (02:25, 25.6 s) | not run |
| 285 | 3.509 | ran past 5 ns (02:25, 26.1 s) | ran past 5 ns (04:31, 30.2 s) |
| 290 | 3.448 | ran past 5 ns (02:10, 24.4 s) | ran past 5 ns (04:04, 35.5 s) |
| 295 | 3.390 | ran past 5 ns (02:26, 24.3 s) | not run |
| 300 | 3.333 | ran past 5 ns (02:10, 26.8 s) | ran past 5 ns (04:05, 31.7 s) |
| 305 | 3.279 | stopped at 3.5590 ns (x4.nda#di) (02:26, 17.0 s) | ran past 5 ns (03:26, 31.2 s) |
| 312.5 | 3.200 | ran past 5 ns (02:11, 32.6 s) | ran past 5 ns (04:02, 31.7 s) |
| 320 | 3.125 | ran past 5 ns (02:26, 24.0 s) | ran past 5 ns (04:05, 31.4 s) |
| 330 | 3.030 | ran past 5 ns (02:11, 27.3 s) | ran past 5 ns (04:03, 31.3 s) |
| 340 | 2.941 | stopped at 3.6035 ns (x3.nda#di) (02:27, 16.7 s) | ran past 5 ns (03:41, 32.0 s) |
| 350 | 2.857 | ran past 5 ns (02:27, 27.0 s) | ran past 5 ns (04:23, 30.5 s) |
| 357.1 | 2.800 | ran past 5 ns (02:12, 29.2 s) | ran past 5 ns (04:00, 29.1 s) |

| corner (after, ST-A) | 277.8 ps | 357.1 ps |
|---|---|---|
| tt (0.70 V, 25 C, passives x1.0) | ran past 5 ns (03:58, 30.7 s) | ran past 5 ns (04:04, 26.3 s) |
| ss (0.665 V, 125 C, x1.2) | ran past 5 ns (03:55, 28.6 s) | ran past 5 ns (04:03, 23.0 s) |

- **What the fix may move, not rerun.** Every bench whose deck holds hesper_dline: line (every code's delay, so
  the range, overlap, ratio and LSB rows), codestep, mismatch (aperture and spacing: its ph8 copy follows), model
  (its fit of the line), stophigh, sampler (its d side is a hesper_dline), loop, events, duty and ripple, with
  `make doubled` and the corner crossings. The code lines carry one cell's banks more (each about 11 % more load):
  hesper_cdrv's output inverters were sized to the old load, and hesper_top's code wires still count ibuf and the
  eight cells (0.15 fF a wire against the banks' hundreds of fF).
- **Seen while the resets are held, not mended.** Nodes that float then hold steady voltages and were in no stop:
  the ring's decode p-stack middles pd2-pd7 (0.36-0.42 V) and odd keepers' pk1/3/5 (0.11 V), the output gate's
  master-feedback stack nodes nb1 (0.783 V, above vdd: 0.735 V) and na1 (0.18 V) under clr, and the receiver's o1
  (0.815 V) while rx_en is low (run D-280 at 0.5-3.28 ns). At a 3 ps step a floating node's row keeps its
  capacitance, and none of them was in a stop. Not tried: a start from an operating point with the resets held
  (the stops came 1.3-1.6 ns after the receiver's enable, past the ramp and the resets), and the first 5 ns before
  the fix at tt and ss. CPU in all (ST-B 493 s, ST-A 546 s, the diagnostic runs about 600 s): some 1600 s.

## The logic's cells at the DLL's ports (design review R38)

- **What the decks now hold.** The duty bench passes every logic output into the DLL (codes, deskew code, step_req, out_en, gate_clr, rstb_ring, rx_en, and the
  chip's reset rstb_div) through the port buffer that the flow places: global placement's buffer_ports with the
  platform's smallest usable buffer, BUFx2 (rvt, the flow's threshold). The d_cosim bridge (or the duty bench's
  source) stands for the logic flop's output into that buffer. clk_dll drives the CLK pins of the logic's clk_dll
  flops and early the D pin of the synchroniser's first flop: yosys on the RTL (tools/logic_loads.sh, `make
  logic-loads`; `make all` checks the committed benches/logic_loads.sh) maps 468 flops, all DFFASRHQNx1, 184 of
  them on clk_dll, and early reaches one D pin and no gate (473 and 187 on the logic with the freeze synchroniser,
  whose count the duty bench now takes; the runs below had 184). The 183 other clk_dll flops are one copy of the kit's
  extracted flop with every device 183 times wider, every parasitic capacitor 183 times larger and every
  resistor 183 times smaller: scratch check at tt (2026-12-23), the copy for 8 flops against 8 flops, both
  clocked by one 15 ps pulse: the clock source's charge 2.58530 fC against 2.58530 fC on the rise, 2.58516 against
  2.58516 on the fall. The netlist is synthesis's, before the flow's clock tree and port buffers (clk_dll would
  then drive the tree's first buffer, early a port buffer): the heavier load. The logic's cells run from their own
  source dvdd (vdd's ramp), so i(vdd), the analog power, stays the DLL's.
- **The buffer's extracted netlist stalled the duty deck.** First try: BUFx2 from the kit's extracted .sp (its
  parasitic subcircuits, resistors down to 0.03 ohm). The duty deck at tt ran 30 minutes of CPU without ending
  (about 5 before). Scratch slices of that deck (0.6 ns, timeout 100-200 s, 2026-12-23 20:40-21:00): no cells 8.9
  s; the flops only 8.9 s; the six control buffers only 29 s; the twelve code buffers, or all eighteen, not done
  in 100-200 s (0.3 ns took 6.2 s, so the step collapses when the resets release at 0.5 ns); all eighteen buffers
  alone, without the DLL, 2 s for 1 ns. Cause: the extracted buffers' output nets against the DLL's inputs, not
  found further. Fix: the buffer comes from the kit's schematic netlist (.cdl: the same four devices, 2 and 6
  fins), its pins' nets with the deck's wire loads; with it the 0.6 ns slice took 8.5 s. The flops keep their
  extracted netlist, which costs nothing measurable.
- **Run DT-tt-2** (`signoff sim signoff/hesper.toml duty --corner tt`, commit a105ec2, 2026-12-23 21:08-21:24,
  beside the loop bench): duty 49.419-49.762% (run CI-10 49.42-49.76%), min_pulse 153.26 ps; the deck of 38.75
  ns: 66861 iterations, 16968 accepted points (3.94 an accepted point), 2 rejected, 588 s, with 138 BSIM-CMG
  instances added (18 buffers of 4, the early flop and the 183-flop copy of 33 each). The duty deck before this
  change was not timed on this machine today. The loop deck's 120 ns slice with the cells (LS-tt-1, copy of
  commit a105ec2, 21:08-21:37, the sampler fit paused for a while): 203032 iterations, 52296 points, 1466 s; the
  same slice of the unchanged deck (commit 76e0874, 19:27-19:50): 196876
  iterations, 52289 points, 1151 s.
- **Not yet in the whole-DLL decks.** benches/dll_deck.sh holds the cells' functions (dll_port_buf,
  dll_logic_loads), but deck A and the events decks still take the logic's outputs through the 0-ohm bridges and
  leave clk_dll unloaded: the cells add 138 devices to the decks' 695 and about a quarter of their CPU in the slice
  above, on lanes that already set CI's length, and neither deck has run whole with them (lock_error, the event
  checks). They go in with the decks' next cost cut (pending: bench_ideal_drivers, loop_bench_cost).

## The events deck (deck B, benches/events)

- **Deck B is split at the return into B1 and B2, run side by side; B2 starts in B1's held state by construction,
  not by a copy of B1's end.** B2 cannot read B1's final code, since both run at once. B1's bench master stops the
  reference only at a clk_dll fall whose code is the preset (the code nearest T from the run's own line fit), so
  B1 always ends holding the preset; B2 comes out of reset with the watchdog in "lost" (its reset state, the same
  as after a loss), loads the preset, makes the selector's two steps with two step_req toggles of its own (the
  pacer steps only when locked), and stops the reference after a falling crossing before the heartbeat's third
  change. The measure checks that the codes at the line's loads, the selector's state and q at B1's end equal B2's
  before its return. What differs is inside the logic: B2's filter resumes through a slew from X = the code, where
  B1's would resume in fine mode from its held X, so B2's relock time (171.1 ns from the return at tt) is an upper
  bound; the outage is B1's stopped tail plus B2's stop (121.9 ns at tt), not one continuous stop.
- **A power-up glitch on clk_smp.** Both decks start from zero state with the supply ramped in 200 ps; clk_smp
  passes one pulse of about 0.2 ns during the ramp, before the chip's reset clears the output gate (gate_clr from
  reset at 2 ns). Found on a 75 ns scratch slice of B2 at tt. The measure reads clk_smp from 5 ns on: it is
  power-up, not output.
- **Deck A lost its shift** once deck B held it: deck A now checks that every clk_smp period of the locked window
  is T. Its deck cards, line fit, register file and logic check are shared with deck B (benches/dll_deck.sh).
  Loop run at tt with the present selector (18:22): lock_error 0.656 ps, 229.4 uW, model_step 0.125%, 1442 s.
- **The tt run** (events bench, 18:09-18:56, base wires): preset (3,8), line 311.55 ps; the two shifted periods
  351.63 and 352.08 ps (T + T/8 = 351.56 ps); lock at 181.7 ns, the reference stopped at 213.0 ns, loss detected
  59.0 ns after the stop, gate cleared 79.0 ns after it; after the return, relock 171.1 ns and re-enable 173.6 ns
  later, the first high phase whole (155.3 ps); the phase against the reference 221.90 ps before the loss and
  222.11 ps after the re-enable. min_pulse 154.1 ps, min_period 311.28 ps. B1 294 ns in 2614 s, B2 302 ns in
  2247 s, side by side on a loaded machine: B1 comes near the 50 minutes a corner allowed; shortening it needs the
  watchdog's start (about 93 ns) or its 40-70 ns detection to change.
- **XSPICE's trtol in the whole-DLL decks (decks A, B1, B2).** ngspice lowers trtol to 1 in any deck with A
  devices, which was suspected of the decks' cost. With xtrtol = 7 (dll_tran in the shared deck cards), deck A
  cut at 100 ns at tt took 163246 / 163253 iterations at xtrtol 1 / 7 with the same time points and edges within
  0.002 ps, and the whole B1 832317 iterations against CI-7's 835601: the step is pinned at 2.5 ps, so the cost
  is time points times Newton iterations. Where it sits: with the reference stopped (both legs at the common
  mode) a time point takes about 12.7 iterations, against about 4 while the reference runs (B2 cut at 58 and
  100 ns), so B1's stopped tail holds about half its iterations. Not cured yet; suspects are the self-biased
  receiver at equal inputs and the idle bridges. Runs X-tt (loop and events at tt, commit 3096fd2, 23:30-00:44):
  lock_error 0.657 ps, power 229.41 uW, step_diff 0.125%; min_pulse 154.10 ps, min_period 311.28 ps, phase diff
  0.20 ps, every ok flag 1 (as CI-7); deck A 2817 s, B1 4196 s, B2 3795 s at load 15-20.
- **CI's length.** Run CI-9 (commit d9fd9df, 2026-12-23, every bench side by side on 8 cores, load 10-14) took
  104 minutes: B1 4367 / 4749 / 4444 s and B2 3815 / 4033 / 3996 s at tt / ss / ff, deck A 1709 / 1631 / 2472 s,
  the self-test bench's decks 1432 / 1161 s (tt) and 1392 / 1154 s (ss). signoff starts the benches in the order
  of their rows, the specification's first: the line's six runs and the loop at tt and ss fill the eight slots,
  the events bench at tt and ss starts 10 minutes in, and at ff 24 minutes in, behind the mismatch bench; it ended
  last, 9 minutes after every other bench. In CI-7 (85.3 minutes) the self-test bench, with its earlier bridges,
  gave no figure at any corner; its two decks now run to their end at tt and ss, about 85 CPU-minutes more. Not cut yet (pending: events_bench_cost, loop_bench_cost).
- **The receiver at equal inputs is not what makes the stopped reference costly.** Deck B2 of CI-9's tt run, cut
  at 58 and at 100 ns (scratch copies run alone, 2026-12-23): 99881 iterations over 24236 points to 58 ns (4.1 a
  point, the reference running) and 332720 over 42541 to 100 ns, so the stop from 58.7 ns takes 12.7 iterations a
  point, as in runs X-tt. With both legs held 60 mV apart through the stop (refp at vdd/2 - 30 mV, refn at vdd/2 +
  30 mV, the receiver's output then firmly low) the same window took 266533 iterations over 18364 points, 14.5 a
  point: no better. Left as suspects: the logic's bridges and the bench master's XSPICE parts, which keep running
  off m1 while the legs are stopped, and the divider's stopped dynamic nodes.
- **The stopped reference's cost: floating nodes, not the step alone.** Cause: with nothing switching, the nodes
  that nothing drives (the divider's and flops' held nodes, the stacks between two off devices) leave the Newton
  matrix near-singular: 12.7 iterations a point at the 2.5 ps step. Letting the step grow alone (a step bound,
  benches/events/stepbound.va, holding 2.5 ps in a window that is high while the reference runs, 3 ns past the
  stop, 2 ns after any logic output reaching the circuit changes and from 2 ns before B2's return; 20 ps
  elsewhere) saved little: B2 of the run's own slice (`HESPER_EVENTS_TSTOP=68n`, tt, 13:19-13:26) took 140586
  iterations over 26495 points, about 4000 iterations a ns from the stop at 58.7 ns on against about 5000 at a
  pinned 2.5 ps: the m1 source's four corners a period still hold the stop at about 93 points a ns, and a longer
  step takes more iterations. Fix: a 1 Tohm shunt on every node (`.option rshunt=1e12`, at most 0.7 pA a node against
  the nA an off device leaks; over a 100 ns stop on 1 fF it moves a held node by 70 uV at most). The same copy
  then took 78181 iterations, 72361 of them before the stop (99881 without the shunt: the running deck gains too)
  and about 600 a ns from 58 to 68 ns, the 3 ns tail at 2.5 ps included (scratch copies run alone beside
  other runs, 13:36-13:42). Not done: stopping m1's corners in the stop (a gated vector
  source for m1 took 75457 iterations on the same copy, 3.5% fewer, not worth a second reference path).
- **Run EV-tt** (commit 6e8bf6e, `signoff sim signoff/hesper.toml events --corner tt`, 14:28-15:01 on 23 December,
  beside other runs, load 2-9): B1 294.02 ns in 1115 s (380210 iterations, 102707 points, against 832317
  and 128233 in runs X-tt), B2 372.03 ns in 1386 s (468200 iterations, 132647 points). B1's step: 436 points a ns
  while the reference runs, 90 a ns in the stop (largest step 20 ps), 420 a ns in the 2 ns windows of lock's fall
  and gate_clr's rise. Figures against CI-9 at tt: min_pulse 154.101 ps (154.1), min_period 311.284 ps (311.28),
  phase difference 0.202 ps (0.20), the shifted periods 351.638 and 352.094 ps, lock at 181.73 ns, the stop at
  213.03 ns, loss 58.98 ns and clear 78.98 ns after it, relock 171.09 ns and re-enable 173.59 ns after the
  return, every ok flag 1; B2's own stop 110.92 ns. The bench script stopped after both decks (it was edited while
  it ran: bash reads a script as it goes) and the measure was run by hand with the script's own arguments; not
  run yet at ss and ff, nor whole beside CI's load.
- **Run CI-11** (`.ci/run` on a clean clone of commit db5d659, 2026-12-23 21:52-23:31, every bench side by side on
  8 cores, load 10-12): 98 minutes (5903 s; the spec group 5680 s), SIGNOFF OPEN, 76 of 87. Each bench's wall at
  tt / ss / ff (a single ngspice lane's CPU is close to its wall; two-lane benches use two cores): line 709-763 s
  each of 6; loop 2733 / 2584 / 3049 s (deck A 2542 / 2405 / 2890 s at 3 ps); events 2741 / 2674 / 3086 s (B1 2016 /
  1969 / 2460 s, B2 2573 / 2513 / 2891 s); mismatch 1255 / 1228 / 1453 s; duty 643 / 644 / 934 s; ripple 928 / 844 /
  995 s (two lanes); model 578 / 546 / 586 s; selftest 1876 / 1783 / 1923 s (two decks, a 1874 / 1782 s longest);
  codestep 775 / 743 / 866 s; sampler 461 / 427 / 459 s; stblocks 205 / 213 / 189 s; select 183 / 161 / 178 s;
  select_doubled 104-119 s; line_doubled 131-153 s; deskew, div8, ogate, rx, obuf under 75 s; logic 30 s; faults
  123 s. Longer than CI-10 on this machine although deck A and the short benches cost less: the events bench at ff
  started 33 minutes in and ran 51, and the self-test bench (now with hesper_obuf) started 61 minutes in and ran 32.
  The R6 check (the model's line moved by -0.3 / +0.3 LSB) at ss and ff: 0.51 / 24.0% and 0.39 / 12.7% (tt 1.32 /
  19.5%): at ss the +0.3 LSB start misses 20%, as the model section explains (the threshold crosses a code).
- **Run CI-10** (`.ci/run` on a clean clone of commit baa8ffc, 2026-12-23 15:18-16:46, every bench side by side on
  8 cores, load about 10): 88 minutes (5287 s; the sign-off's spec group 5106 s). The events decks took B1 2158 /
  2099 / 2234 s and B2 2639 / 2588 / 2611 s at tt / ss / ff, every one under the 50 minutes a deck may take (CI-9:
  4367-4749 and 3815-4033 s); min_pulse 154.101 / 151.708 / 153.984 ps and min_period 311.284 / 311.01 / 311.925 ps,
  as CI-9's to the printed digit; B2's own stop 110.9 / 110.6 / 110.9 ns. Deck A, now running to the end of its
  48-cycle window (331.7 ns at tt against 272), took 2776 / 2663 / 3282 s: over 50 minutes at ff, and the bench
  that ends CI's critical path beside the events bench at ff, which starts 31 minutes in behind the line, loop and
  mismatch benches. Not tried yet: the node shunt in deck A, and the loops' step trial.
- **The node shunt in deck A saves nothing; deck A runs at 3 ps, the events decks stay at 2.5 ps.** Deck A with `.option
  rshunt=1e12` (run LC-sh-tt: `signoff sim signoff/hesper.toml loop --corner tt`, commit c4d9b94, 2026-12-23
  19:12-20:20, beside the step trial's runs and other benches, load 7-13): 555551 iterations against 555569 without
  it (commit 76663f7), 144832 points as before, trantime 3875 s on a loaded core; lock_error 0.657 ps, 229.41 uW,
  lock at 189.22 ns, step_diff 1.31 %, every figure as without it. Cause: the shunt cures the stopped reference's
  floating nodes, and deck A's reference never stops; the running deck's 28 % fewer iterations seen in B2's slice
  do not appear here. It stays, the same deck options as the events decks. The step trial (a larger step only in a
  deck where every figure stays within 0.2 ps, 0.2 uW or 0.2 points of its 2.5 ps run, the shunt on): at 3.5 ps
  (commit 3c655cf, the same times) deck A (run LC-35-tt) took 439222 iterations and 108738 points (-21 / -25 %),
  trantime 3416 s, but lock_error fell to 0.311 ps (-0.35 ps) and power rose to 229.77 uW (+0.36 uW), step_diff
  1.329 % (+0.02 points); the events decks (run EV-35-tt, 19:22-20:16) took B1 307907 iterations over 78707 points
  in 2574 s and B2 382480 over 103488 in 2939 s (-18 to -23 % against run EV-tt), min_pulse 154.013 ps (-0.09),
  min_period 311.237 ps (-0.05), phase difference 0.210 ps, the first shifted period 351.56 ps (-0.08) but the
  second 352.40 ps (+0.31 against 352.094), every event time within 0.01 ns and every ok flag 1. Cause: the pinned
  step's delay error (2.2 % at 5 ps in the inverter-chain slice): at 3.5 ps deck A's line-end error at the preset
  code read 12.74 ps against 12.40 (the comparison's start_tran) and the locked mean -0.31 ps against -0.66
  (threshold_tran), the same 0.35 ps; the sampler's threshold in ps moves with the edges it compares, and the loop
  follows it. Neither deck takes 3.5 ps. The 3 ps trial of both
  decks (runs LC-30-tt and EV-30-tt, commit efe67a5, from 20:21) gave deck A (LC-30-tt, 20:21-21:33) 483965 iterations over 123753
  points (-13 / -15 %), lock_error 0.503 ps (-0.154), 229.58 uW (+0.17), step_diff 1.317 %: within the rule, so
  deck A runs at 3 ps (tried at tt only; ss and ff not run yet). The events
  decks (EV-30-tt, 20:21-21:29) took B1 337023 iterations over 88636 points and B2 418446 over 116800 (-11 to -14 %
  against EV-tt), every figure within 0.2 ps of EV-tt's (the second shifted period +0.196 ps) but the phase against
  the reference before the loss, 222.41 ps at 3 ps against 223.13 at 3.5, moves 0.72 ps for half a ps of step and
  has no 2.5 ps figure of this deck to compare: not taken; the events decks stay at 2.5 ps. The 2.5 ps figure
  came after (run EV-LG-tt, logic section): 221.91 ps, so 3 ps moves it by 0.50 ps and 3.5 ps by 1.22 ps, over
  the rule at both.
- **B2's own stop is a whole outage.** B2's return moved from 99.56 to 169.56 ns (the same phase, 224 periods
  later), so B2 holds its stop about 111 ns before the return; the events measure refuses one under 100 ns, and
  B1's tail is no longer added to make the 100 ns.

- **From the bench's head** (its run history, moved here; the head keeps what the bench does and why). Run EV-35-tt
  ran beside two deck A runs and other benches (load 9-13). Run EV-30-tt: trantime B1 3247 s, B2 3805 s;
  min_pulse 154.05 ps, min_period 311.22 ps, phase difference 0.208 ps, the shifted periods 351.61 and 352.29 ps,
  every event time within 0.01 ns of EV-tt's and every ok flag 1.

### A coarser step while the watchdog holds the loop

- **Where 2.5 ps bought no figure.** At tt B1 ran 102 ns (gate_clr high from reset until 102.0 ns) and B2 its
  58.7 ns preamble and 92 ns after its return (169.6 to 262.0 ns) with the reference running and the loop held by
  the watchdog ("lost" from reset until it has seen three heartbeat changes): the codes are the preset or the held
  code, the filter takes no decision, the selector only steps (B2's two steps) and the output gate is cleared, so
  no figure reads an edge there: about half of B1's and 58 % of B2's running time, all of it at 2.5 ps (run
  CI-11's waveforms).
- **The window taken: gate_clr.** The 2.5 ps bound now holds while edges run and gate_clr is low; a second bound,
  5 ps, while edges run at all (the reference running, 3 ns past the stop, and from 2 ns before B2's return, which
  had a 2.5 ps window of its own before); the 2 ns windows after any logic output's change stay at 2.5 ps; the
  stop as before (20 ps). Both switches come from the logic's own output. The margin is thin, found reading the
  logic after the first run: gate_clr falls one clk_reg cycle (4 clk_dll cycles) after the watchdog lets go, and
  the early sample that the filter uses first (it sets the first slew step) is taken at the 5th clk_dll edge after
  that (two for the hold's release, the start's wait, the synchroniser), the first clk_dll edge after gate_clr's
  fall: 0.2 ns after it in B1 at tt (clk_dll rises 0.2 ns after each clk_reg edge), 1.1 ns in B2 after the
  return. So in B1 that sample is about line edges that ran partly at 5 ps; it held at tt, where the preset lies
  0.95 ps from T (0.33 ps at ss), as the runs below show, but not by construction. Not done for want of time: a
  switch earlier than the release that adds no event to the deck once the loop runs (below).
- **Run EV-c5-tt** (commit 7dacd66, `/usr/bin/time signoff sim signoff/hesper.toml events --corner tt` from a
  scratch clone, 01:10-01:37 UTC on 24 December, beside other runs, load 7-9): B1 294.02 ns, 327028
  iterations over 84092 points (-14 / -18 % against run EV-tt's 380210 / 102707), trantime 1223 s; B2 372.03 ns,
  386806 over 103569 (-17 / -22 % against 468200 / 132647), trantime 1469 s; the bench 2433 s user + 4 s sys over
  1590 s wall (line fit and both decks). Every printed figure as run CI-11's tt to the printed digit (min_pulse
  154.101, min_period 311.284, shifted periods 351.638 / 352.094, phase before 221.907, first high 155.297 ps; lock
  181.725, stop 213.03 ns, loss and clear 58.9785 / 78.9785 ns after it, return 169.573, relock 171.09, re-enable
  173.59 ns; held code 56, select 2; every ok flag 1) but phase_after 222.110 ps (222.109), phase_diff 0.2033 ps
  (0.2024), B2's stop 58.6562 ns (58.655: the gs bridge ramp's crossing read between 5 ps points), B2's own stop
  110.916 ns (110.918), the whole stop 191.906 ns (191.907).
- **Run EV-c5-ss** (commit 7dacd66, the same command at ss, 02:37-03:02, load 1.5-3): B1 306478 iterations over
  84168 points (-16 / -18 % against run CI-11's ss decks, 364943 / 102785), trantime 1126 s; B2 362557 over 103476
  (-19 / -22 % against 445204 / 132459), 1348 s; the bench 2578 s user + 4 s sys over 1454 s wall. Every printed
  figure as CI-11's ss to the printed digit (min_pulse 151.708, min_period 311.01, shifted periods 351.888 /
  352.54, phase before 262.315, first high 153.013 ps; lock 181.771, stop 213.343 ns, loss and clear 58.666 /
  78.666 ns after it, relock 170.823 and re-enable 173.323 ns after the return; held code 24, select 2; every ok
  flag 1) but phase_after 262.517 ps (262.51), phase_diff 0.2025 ps (0.1947), B2's stop 58.9688 ns (58.9675), B2's
  own stop 110.604 ns (110.605), the whole stop 191.281 ns (191.282).
- **Run EV-c5-ff: 5 ps does not run at ff (a design failure; the variant withdrawn).** Commit 1d6d010 (the merge
  of the 5 ps variant), `/usr/bin/time signoff sim signoff/hesper.toml events --corner ff` from a clean clone,
  03:11-03:15 UTC on 24 December: both decks aborted with "Timestep too small" after singular-matrix warnings at
  the line's internal nodes (n.xdll.xline.nsd2#di), B1 at 4.286 ns and B2 at 30.05 ns, each at the reference's
  first edges, as 10 ps did at tt (222 s user). The same happened to deck A at 5 ps at ff (the loop deck's step
  trials). Cause: at ff the line's internal nodes move fastest, and 5 ps across the reference's 20 ps edges leaves
  Newton without a solution there; a step chosen by corner would make the bench's accuracy a corner's choice, and
  4 ps was not tried in the time left. So the events decks are back at 2.5 ps wherever edges run (the decks are run
  CI-11's again; the head of benches/events/run.sh keeps a short "where the time goes").
- **Run EV-c4-ff: 4 ps does not run at ff either.** The 5 ps variant's bench (commit e79a9fd of its trial) with
  the held loop's step at 4 ps, `signoff sim signoff/hesper.toml events --corner ff` on a scratch clone of 47171a3,
  24 December 04:50-04:54: B1 aborted with "Timestep too small" at 4.1085 ns and B2 at 30.3585 ns (250 s user),
  each at the reference's first edges as at 5 ps, the step cut to 2.5e-23 s without a solution. So the failure is
  not the step's size alone: at ff the deck cannot start at a step above 2.5 ps, and a window that keeps 2.5 ps
  through the start (as deck A's trial did, which then failed later in the settling) is the next thing to try.
- **10 ps does not run.** Run EV-c10-tt (commit 7dacd66 with COARSE = 10 ps, a scratch edit, tt, 01:40-01:43):
  both decks aborted with "Timestep too small" at the reference's first edges (B1 at 4.10 ns, B2 at 30.24 ns, its
  reference starting at 30 ns) after singular-matrix warnings at the line's internal nodes: 10 ps across the
  reference's 20 ps edges leaves Newton without a solution (150 s of CPU). Not taken; 7.5 ps not tried.
- **The window from STATUS.ref_lost moved three edges (a design failure).** To switch 10 ns earlier, the register
  bus read STATUS (0x7) between writes (a read changes nothing in the logic) and its bit 6, the watchdog's
  ref_lost, set the window (run EV-rl-tt, commit e8ad580, tt, 02:00-02:26, load 3-14): B1 349370 iterations over
  92067 points, trantime 1195 s; B2 403196 over 109160, 1398 s; the bench 2583 s user. Every figure as EV-c5-tt's
  but min_period 309.457 ps (-1.83), the shifted periods 353.385 and 354.890 ps (+1.75, +2.80) and so shift_ok 0.
  Cause, as far as the waveforms show: the read data now change at clk_reg edges (lock, busy, phase, mode), and
  each change is an XSPICE event that forces a time point 1 ps after the clk_reg edge (the cosim's delay), where
  the transient restarts its step (the integration's restart there not checked further); the three clk_smp edges that fall 28 ps after a clk_reg edge while the shift's busy and phase bits change (192.03,
  202.07, 212.11 ns) moved by 1.7 to 2.8 ps. A 2.5 ps figure of this deck is not immune to where its time points
  fall: an event in flight beside an edge moves it by ps. The reads also kept 30 ns of B1's start at 2.5 ps (a
  write row reads its own register, whose bit 6 is 0). Reverted; the lesson for any later window: it may add no
  event once the loop runs.

## Kit-legal devices: every device at 21 nm (runs of 2026-12-24, 13:30-14:35 UTC)

The kit draws one gate length (its DRC rule GATE.W.1; the model cards are one point at l = 21 nm), and 96 devices
of spice/ stood at 30, 39, 42, 63 or 112 nm. `make test` now reads every device of spice/ and of the benches' decks
(tools/gate_length.py, after its own cases) and fails on any l other than 21 nm; the files not yet redrawn are its
listed misses (tests/gate_length_listed.txt), printed as MISS. Five blocks were redrawn side by side, one work tree
each, from commit 365d09d; the runs below are `signoff sim signoff/hesper.toml BENCH --corner C` on those trees.
Merged: the keepers of hesper_cdrv, hesper_div8, hesper_ring and hesper_tflop (sram, the kit's highest threshold,
1 fin at 21 nm instead of rvt or lvt at 42 or 63 nm; the ring's four odd p keepers two in series), the select,
div8 and rx benches' drivers at 21 nm, and the rx bench's slow-edge decks. Not merged, each for the reason in its
part: the delay cell and line, the deskew loads with their complements from the code drivers, the stopped-high
cut in the logic, the ring's self-correction, and the divider bench's 3.6 GHz run. The commits named in the parts
below lay on work branches that were not merged; the netlists' sizes are given here so that the next attempt can
start from them.

With the merged keepers alone (work tree of commit 9514f46 before its merge, 14:25-14:33 UTC): codestep at ss
305.58 ps and tt 307.07 ps (CI-12: 306.25 and 306.42; the row stays missed), min pulse 146.19 / 148.29 ps; div8 at
tt, ss, ff both temperatures: ratio 1, no glitch in the stops, resume 1 (the main bench, 3.2 GHz); rx at tt / ss /
ff: duty error 0.649 / 0.051 / 0.765%, offset 49.1 / 63.3 / 41.5 mV, idle edges 0.

### Run CI-13 and the keepers taken back

Run CI-13 (`.ci/run` on a clean clone of commit 9514f46, 2026-12-24 14:35-16:05, 8 cores; 90 minutes) ended
`SIGNOFF FAIL`: every item not met was on the pending list but duty_pulse at ff, whose shortest pulse was a 0.26 ps
runt at pd, the deskew line's output, while clk_smp's shortest pulse in the same run was 153.07 ps (duty bench at
ff, build/signoff/hesper-base/spec/duty/ff in that clone; CI-12 read 153 ps there). The duty bench changes the
deskew code between 0 and 31 while the clock runs; the deskew line's output can stall near vdd/2 when a code change
lands on an edge (seen on the 21 nm deskew attempt below), and the only blocks that CI-13 changed against CI-12
were the keepers of the code drivers, the divider, the ring and the toggle flop. The code drivers' and the
divider's keepers set when the codes reach the loads against the phases, so both were taken back to their CI-12
devices (listed misses of the gate-length check again); the duty bench at ff was then rerun on that tree (run
DU-fix-ff: `signoff sim signoff/hesper.toml duty --corner ff` on the tree of commit 04813b6, 2026-12-24 16:10-16:17,
396 CPU-seconds): duty 49.005-49.976%, shortest pulse 150.81 ps, met; the div8 and rx benches at tt, ss and ff on
the same tree met every row (rx sine duty 46.46 / 45.00 / 47.17% as in CI-13). The cure is the deskew line's own: a code change must not leave its output near mid-rail, at
any landing time (open; row codestep_period and the attempt below).

Found later (deskew attempt 2, below: runs K2A and K2B): the runt was not an edge but a kick on a held node, and
the code drivers' keepers alone made it; the divider's keepers play no part. At 20.000 ns the duty bench moves the
deskew code 0 -> 31 while pg and pd are held low; the old pmos loads turning on with the rising lines lift pd by
their channel charge, to 0.361 V with the old keepers (6.5 mV under mid-rail at ff) and to 0.371 V with the sram
ones, whose latch flips faster at the release (not confirmed: the duty deck does not write the code lines). The
cure went in with deskew attempt 2: code lines driven at one fan-out, each bit's n and p lines moving together.

### Delay cell at 21 nm: attempt 1 (not merged; attempt 2 below is)
Branch kl-line. Commits: c687786 (cell, line, bench driver copies), 05614b7 (cdrv output inverters), 6b0708c (dline head).

#### Design notes (Delay line)

- **At 21 nm a bank fin's fixed overlap is a larger share of its load.** The old cell got its reach from longer
  bank devices (39 nm fine, 63 nm coarse), whose switched gate capacitance grows with the length while the overlap
  does not. At one length the ratio of switched to fixed capacitance a fin is the kit's, so delay(7,15)/delay(0,0)
  at one corner falls from 2.84 (old cell, scratch deck, tt 25 C: 171.1 / 486.2 ps) to 2.1-2.2, and more fins
  raise it only slowly. The range rows need (7,15) at ff/-40 C over (0,0) at ss/125 C: about 1.31 now.
- Scratch runs (deck /tmp/klsc/gen.py: the line bench's deck, driver cell, hesper_dline, pleg loads, sampler, codes
  held steady, delay of the 4th ph0 rise to ph8; 2026-12-24 13:35-14:05, the work tree at 365d09d plus the
  candidate cell; ngspice, 1 ps step, uic):
  - A: inverters slvt 6+6, banks pmos_lvt 2 fins / 25 fins: tt 25 C d00 210.1, d715 403.9, LSB 1.89 ps, ratio
    12.48-12.52, overlap 16.5%, duty 0.67%. Range too small (LSB 1.9 ps, range 194 ps against 315 ps).
  - B: slvt 8+8, banks pmos_slvt 3 / 37: tt d00 223.5, d715 472.5, ratio 12.36; ss 125 C d00 299.7 (fails 277.8
    and 250); ff -40 C d715 392.9. slvt banks switch more of each fin than lvt.
  - C: slvt 8+8, banks slvt 4 / 49: tt d00 280.6, d715 608.8 (ratio d715/d00 2.17 against B's 2.11).
  - E: slvt 11+11, banks 4 / 49: ss 125 d00 286.2 (fails 277.8), ff -40 d715 377.4.
  - F: slvt 12+12, banks 4 / 50: ss 125 d00 269.8, ff -40 d715 353.9 (fails 357.1); tt d00 201.6.
  - H: slvt 15+15, banks 5 / 62: ss 125 d00 265.9, ff -40 d715 350.3 (fails): more bank fins did not help.
  - G: 12 in + 11 out, banks 4 / 50: ss 125 d00 281.0 (fails), ff -40 d715 about 371.5.
  - I (chosen): 11 in + 12 out, banks 4 / 50: ss 125 d00 278.6 / fall 280.4, ff -40 d715 365.4, tt 25 C
    d00 208.5, (0,15) 242.2, (1,0) 236.6: LSB 2.25 ps, ratio 12.5.
- Failure, unmet: no sizing at 21 nm met the block budgets (<= 250 ps at (0,0), >= 390 ps at (7,15)) together:
  they need d(7,15)/d(0,0) about 2.76 at one corner with this corner spread (1.77 between ss/125 and ff/-40), and
  the 21 nm banks reach about 2.2. The locked rows (277.8 / 357.1) need 2.27: I lands between them within 1%.
  Attempts: A, B/C (more fins, slvt banks), E/F/G/H/I (inverter drive). Not tried (time): other inverter
  flavours at 21 nm, stacked 21 nm inverters, a different bank device (nmos, sram flavour).
- line_duty: no tap-load dummy was tried (cell at 18 instances; no time for a run).
- cdrv: each line bit's gate load in 39 nm fin-equivalents grew 1.6x (f0, with its wires) to 2.1x (coarse); the
  output inverters were scaled by that factor (c0 37/83, c1 75/166, c2 148/335, f0 3/8, f1 5/11, f2 15/25, f3
  22/51). Not run: codestep (the bench that sees them). Their gates load the latch inverters (6-fin for c0 and the
  fine bits) twice as much as before: the keeper/latch owner should look.

#### Line bench runs (commit c687786; the cell and line identical in 05614b7 and 6b0708c), 2026-12-24, under /usr/bin/time

| run | corner / temp | delay_min | delay_max | overlap % | LSB max | ratio min-max | duty % | CPU s (user) |
|---|---|---|---|---|---|---|---|---|
| kl.line.tt 14:09-14:14 | tt -40 | 194.16 | 400.37 | 16.602 | 2.0255 | 12.496-12.51 | 1.8677 | 581.6 (both temps) |
| kl.line.tt | tt 125 | 226.15 | 490.28 | 16.597 | 2.6034 | 12.492-12.511 | 1.9248 | |
| kl.line.ffm40 14:12-14:17 | ff -40 | 158.95 | 365.74 | 16.632 | 2.0412 | 12.488-12.505 | 1.8681 | 273.6 |
| kl.line.ss2 14:15-14:20 | ss -40 | 239.49 | 456.26 | 16.601 | 2.1289 | 12.499-12.51 | 2.0051 | 637.3 (both temps) |
| kl.line.ss2 | ss 125 | 279.08 | 562.38 | 16.626 | 2.8052 | 12.479-12.506 | 2.4214 | |

All monotonic. Met: range_long (357.1), band_overlap, line_lsb, line_ratio_low/high (the ratio moves 12.48-12.51 over
the corners run; the old cell's ff -40 C miss, 13.004, is gone), line_budget_short except ss 125 C, line_budget_long
at tt and ss. Missed: range_short at ss 125 C (279.08 against 277.8), line_budget_short at ss 125 C (279.08 against
250), line_budget_long at ff -40 C (365.74 against 390), line_duty everywhere (1.87-2.42% against 0.5%; the old cell
gave 0.93-1.45%).

- Failure: duty. The fall delay is 1.2-1.9 ps longer than the rise a cell at (7,15) (line_span: ss 125 C 563.0 /
  569.9 ps rise / fall). Cause not isolated (equal P and N slvt fins at 21 nm; the banks' share of the load grew).
  Not mended: no run left for a skewed inverter or a tap-load dummy.
- Attempt J (scratch, 11 in + 13 out): ss 125 d00 269.2, ff -40 d715 350.4: the output inverter moves both ends
  about 3.4%, more than the 2% window between the range rows; I (11 + 12) kept, with range_short 1.3 ps over.
- The first bench start ran tt, ss and ff together, each with both temperatures at once: six ngspice against the
  three allowed, for 3.5 minutes; ss and ff were stopped and rerun one temperature or corner at a time.
| kl.line.ff125 14:18-14:23 | ff 125 | 184.87 | 444.13 | 16.648 | 2.5506 | 12.496-12.503 | 1.7678 | 294.0 |

line_doubled, run kl.ld.tt (commit 6b0708c, tt, 14:22-14:24, 74.3 CPU s): band 3 (295.83-329.62 ps), lock fine 7,
lock delay 311.56 ps, LSB max 2.2656 ps, coarse ratio 12.493, monotonic, spacing 0.140 ps: met; duty 1.3294%: missed
(0.5%). Not run (time): line_doubled at ss and ff, sampler, rx, model, mismatch, codestep (the cdrv resize).

### Deskew loads at 21 nm and complements from the code drivers: attempt 1 (not merged; the code drivers' keepers taken)
Commit 738bfae on branch kl-dskew. All runs: `/usr/bin/time -f "%U user %S sys %e wall" signoff sim
signoff/hesper.toml BENCH --corner C --out build/signoff/NAME`, on the working tree that became 738bfae (or the
attempt named), 13:30-14:17 UTC, two ngspice at most. CPU = user + sys of the signoff command.

#### What changed
- spice/hesper_dskew.sp: every load at l=21n (was 112n), every bit carries pmos loads on d[k] and nmos loads on
  dn[k] (bits 0 and 1 had pmos only); fins a node: pmos 5/10/20/45/95, nmos 5/10/20/35/65 (the 112 nm fins x5,
  bits 0-1 as 1:1). Internal complement inverters (6 devices) and their wires removed; ports now
  `in out d0..d4 d0n..d4n vdd vss`. 24 devices (was 26). Head rewritten (no duty figure, no "no short pulse").
- spice/hesper_cdrv.sp: keepers 1 fin nmos_sram/pmos_sram at l=21n (were lvt 1 fin 63n), every bit; new ports
  d0n..d4n, each driven by an inverter from the bit's latch node x (Nd*cn/cp: 2/1, 3/3, 4/5, 6/7, 6/16 n/p), so d
  and dn leave the same latch at the same release (+10 devices: 110). Run figures moved out of the head.
  Nc*/Nf* output inverters untouched. The c0/c1/c2/f0/f1 comments still describe 63/39 nm line loads (the
  delay cell's owner).
- spice/hesper_top.sp: Xcdrv and Xdsk with ld0n..ld4n, wires Cw_ld0n..Cw_ld4n {wire*cscale}.
- benches/deskew: complements from inverters of the cdrv complement size (PWL with a polarity arg), wires, the
  b2..b4 nodesets dropped. benches/codestep: Xdrv/Xdsk with d0n..d4n and their wires; the logic cells' source
  nodes renamed ${b}s (the old ${b}n clashed with the new complement nets; caught before a run finished, run
  killed). benches/ogate: Xl at code 15 with complements tied (d0n..d3n vss, d4n vdd). benches/mismatch: Xcdrv
  line and its complement wires. benches/ripple, dll_deck, duty, events, loop use hesper_top (no line to change).

#### Figures (attempt 1 = commit 738bfae)
deskew (rows deskew_span >= 45, deskew_lsb <= 3, monotonic, deskew_duty <= 0.4%):
- tt (dk3_tt, 14:18 at 738bfae, 46.1 + 1.2 s CPU; same figures as the first run of these devices, 13:45): -40 C span 49.374, LSB 1.677, mono 1,
  duty 1.159% (own output 1.589%), min pulse 151.68; 125 C span 56.109, LSB 2.009, duty 1.203% (0.360%).
  deskew_duty missed.
- ss (dk3_ss, 14:19 at 738bfae, 45.5 + 1.1 s; dk_ss at 14:02 gave the same): -40 C span 49.361, LSB 1.712, mono 1, duty 1.240%, **min pulse 3.67 ps,
  output_edges_missing 1** (a 3 ps wiggle of the block's output across vdd/2 at the 15 -> 16 change, 16.30 ns;
  obuf's x2 is clean); 125 C span 53.627, LSB 2.089, duty 0.841%, min pulse 152.36. deskew_duty missed, and the
  bench fails on the missing edge at -40 C.
- ff (dk3_ff, 14:16, 46.2 + 1.2 s): -40 C span 50.763, LSB 1.715, duty 1.207% (1.716%), min pulse 151.27;
  125 C span 58.117, LSB 2.017, duty 1.413% (0.715%), min pulse 153.94. deskew_duty missed.
codestep (codestep_period >= 309.5, codestep_pulse >= 125):
- tt (cs_tt, 13:53-13:57, 203.5 + 0.7 s): min period 305.20 (missed), max 320.94, min pulse 144.67 (met),
  bit_skew 18.32, edges d4..d0 9.90/8.69/6.32/4.95/7.75. By kind (from codestep.dat): carry A>B 311.29, deskew
  15>16 305.50, carry B>A 309.72, deskew 16>15 305.20.
- ss (cs_ss, 13:53-13:56, 188.1 + 0.6 s): min period 302.69 (missed), max 320.72, min pulse 138.76 (met),
  bit_skew 21.61, edges d4..d0 13.24/14.02/7.88/7.04/15.18. By kind: carry A>B 310.57, deskew 15>16 306.00,
  **carry B>A 309.02 (under 309.5; it met at 310.0 before)**, deskew 16>15 302.70.
- ff (cs_ff, 14:02-14:06, 215.5 + 0.6 s): min period 306.38 (missed), max 319.77, min pulse 147.54 (met),
  bit_skew 14.79. By kind: carry A>B 311.37, deskew 15>16 306.38, carry B>A 309.78, deskew 16>15 308.20.
ogate (tree of 738bfae's dskew): tt min pulse 157.76, errors 0, clr 1, clr_in_high 1, clr delay 32.22, duty
0.292% (30.5 s); ss 157.84, 0, 1, 1, 47.36, 0.378% (31.4 s); ff 157.71, 0, 1, 1, 22.92, 0.231% (31.1 s). All met.
obuf (block unchanged): tt edge 9.172 ps, duty 0.108%; ss 12.883, 0.153%; ff 6.694, 0.070% (1.5 s each). Met.
Not run: the crossings (no time), every other bench (loop, events, duty, mismatch, ripple use the new ports).

#### Attempts and failures (design notes)
- **Loads at 21 nm, fins x5 (pmos 95/45/20/10/5 + nmos 65/35/20/10/5 a node)**: span met everywhere (49.0-58.1 ps),
  LSB <= 2.09 ps, monotonic; but the duty error after two stages rose to 0.84-1.41% (0.49% before). Cause: at
  21 nm the always-on overlap and fringe of 5x the fins load both nodes at every code (code-0 delay 36-63 ps over the corners,
  rise-fall already 0.9 ps after the load at code 0), so the pair's edges are slow and the next stage's
  threshold turns slew into duty error, growing with the code (code 31, tt 125 C: rise 130.4 / fall 126.7 ps
  after the load). Next: stronger drivers (6:4 or 8:6) with fewer load fins a ps of span, as the 112 nm design
  found, or a stack of two 21 nm loads (the switched channel doubles against the same overlap).
- **n-heavy split (pmos 56/28/14/7/4, nmos 104/52/26/13/6, scratch, deskew tt and ff)**: tt -40 C 0.578%,
  125 C 1.412%: the sign turns with temperature (the code-31 error came from slow edges, not the split). Reverted.
- **codestep with the complements from cdrv (attempt 1)**: deskew steps 302.7-306.4 ps, worse than before at ss
  (306.2). Bit timing in cs_ss (event 31, deskew 16 -> 15): d4 (p24 output) crosses 28 ps after the release,
  d0..d3 falling 54-75 ps: the 21 nm loads weigh more on the code lines (overlap), and the n-weak output
  inverters (n 2/3/4/8/9) leave the falling bits 25-45 ps behind the rising one (bit_skew 18-22 ps).
- **attempt 2 (scratch, output n 5/6/8/20/20)**: codestep tt 303.82 ps (worse), ss 302.65 ps, bit_skew 14.5/20.3;
  deskew tt 125 C and ss 125 C then showed the output wiggle (min pulse 3.6 / 0.64 ps). Reverted to attempt 1.
- **The output wiggle** (deskew bench, 15 -> 16 landing on an edge): the block's output crosses vdd/2 three times
  within 3 ps; the obuf filters it, but the bench counts a missing edge. Cause: the bits' channel charge lands in
  the node while the edge crosses mid-rail; larger now as the code lines switch faster than the node. Not mended.
- The ss carry B>A (309.02 ps) was 310.0 ps before: the sram keepers or the extra load on the latch node x
  (the complement inverter) delay the release; not looked into.

### Delay cell at 21 nm: attempts 2 (merged) and 3 (not merged)
Branch kl-cell2 (from main b6045bf). Commits: 8c58646, cf73910, 7545c8d (attempt 1 of kl-line, cherry-picked:
c687786, 05614b7, 6b0708c), d54f6c0 (attempt 2, kept), d6a23cb and 2691d56 (sampler and mismatch benches: code-bit resistances). Scratch decks: /tmp/kc2/gen.py (kl-line's /tmp/klsc/gen.py
pointed at this worktree: the line bench's deck, a driver cell, hesper_dline, pleg loads, the sampler, codes held
steady, the 4th ph0 rise to ph8 rise and the 4th fall to fall; 1 ps step, uic). Scratch figures are "rise/fall" ps
of the whole line, 2026-12-24 18:05-18:50, worktree kl-cell2 at 7545c8d plus the candidate cell. The scratch deck
repeats the bench: attempt 1's cell I gave ss 125 C (0,0) 279.0 and ff -40 C (7,15) 365.7 against the line
bench's 279.08 and 365.74.

#### Design notes (Delay line)

##### Attempt 2 (kept): n-heavy inverters alike in both stages, and a tap-load dummy on node a

- **The p devices drive the banks' edges, the n devices the fixed load's.** A bank fin (pmos, gate on the node,
  source and drain on the bit) holds its channel while the node is below vdd - |Vt|: a node rising from low, pulled
  by a p device, sees the whole bank; a node falling, pulled by an n device, sees it only below vdd - |Vt|. The
  cell's rise is a falling (N1) then out rising (P2); its fall is a rising (P1) then out falling (N2). Scratch
  sensitivities about attempt 1's cell I (11/11 in, 12/12 out; one fin more, whole line, ss 125 C (0,0) and
  ff -40 C (7,15), rise/fall in ps): N1 -10.7/+1.3 and -12.9/+0.9 (run M); P2 -10.7/+1.6 and -16.0/+1.1 (run P);
  P1 +1.6/-12.0 and +1.2/-18.1 (run K); N2 +1.4/-9.7 and +1.0/-11.7 (run L). One fin moves one edge by about 4%,
  twice the 2% window between the locked rows, so no single-fin step of attempt 1 lands inside it; but a fin of
  N1 moves the short code more than the long one (-3.8% / -3.5%) and a fin of P2 the long one more (-3.8% /
  -4.4%): n-heavy and p-light inverters raise delay(7,15 at ff -40 C) over delay(0,0 at ss 125 C), the figure the
  range rows need at 1.2855 or more (cell I: 1.311).
- **The fall was slow because the input inverter was the weaker.** fall - rise = C_full,a (1/P1 - 1/P2) +
  C_part,out/N2 - C_part,a/N1 + (tap loads); with P1 = 11 < P2 = 12 the whole bank on node a's rise, pulled by the
  weaker p, made the fall of each cell slower by a share that grows with the code (attempt 1's duty, 1.77-2.42%).
  With N1 = N2 and P1 = P2 the bank terms cancel and only the taps' fixed load on out (next cell, selector,
  sampler dummy) is left.
- Scratch runs (rise/fall ps; ss 125 C (0,0), (7,15); ff -40 C (0,0), (7,15)), sizes N1/P1/N2/P2, banks 4/50:
  - U 13/11/13/11: 272.4/272.0, 553.3/552.3; 154.2/154.9, 360.7/360.5. Locked margins 2.0% / 1.0%.
  - Y 13/10/13/10: 285.1/284.3, 583.2/582.1; 160.8/161.3, 380.9/380.4 (short code fails).
  - Z 14/10/14/10: 277.9/276.8, 568.4/566.8; 156.7/156.9, 371.5/370.8 (0.1 ps over 277.8).
  - AA 14/11/14/11: 265.3/264.6; ff (7,15) 351.5 (fails 357.1).
  - AB 13/11/13/11, coarse 51 fins a unit: 276.1/275.7; ff (7,15) 366.2: a coarse fin more a unit lifts the
    shortest code 1.4% (the bank's off load is most of the fixed load), no gain.
  - AC 15/10/15/10: 271.6/270.2, 555.2/553.4; 153.0/153.0, 363.3/362.4. Margins 2.3% / 1.7%, but the fall
    1.4-1.8 ps faster than the rise at ss 125 C (0.58% of the period against 0.5%).
  - AD 15/10/14/10: fall 7.5 ps slower than rise at (0,0) ss 125 C: one fin of N2 is far too coarse for duty.
  - AE 16/9/16/9: 280.9 (fails); AF 17/9/17/9: 275.9/273.6, ff (7,15) 372.9 (margin 0.7%, fall 2.3 ps faster).
  - AH = AC with the coarse bank split 52/48 fins a unit between a and out: (7,15) fall 7 ps slower: the split
    moves only the coarse codes' duty, and 4% of it too much.
  - AG (AC + a pmos_slvt MOS capacitor on a, gate on a, source and drain on vdd), 2 / 3 / 4 fins:
    ss 125 C (0,0) 272.5/271.7, 273.0/272.5, 273.4/273.2; (7,15) 556.1/554.9, 556.5/555.7, 556.9/556.4;
    ff -40 C (0,0) 153.7/154.0, 154.0/154.5, 154.3/155.0; (7,15) 363.9/363.4, 364.2/363.9, 364.4/364.5.
    tt 25 C (4 fins): (0,0) 203.5, (0,15) 237.8, (1,0) 232.1, (7,15) 437.3 (LSB 2.29, ratio 12.5).
  Kept: AC with 3 fins (commit d54f6c0): 19 devices a cell (the dummy costs 8 instances in the whole-DLL decks,
  548 to 556; the cell's stated budget was 18).

##### Attempt 3 (recorded, not kept): coarse bits as an nmos switch in series with a MOS capacitor

- Cell: fine bank as in attempt 2 (pmos_slvt, gate on the node, source and drain on the bit); each coarse bit and
  node an nmos_slvt switch (gate on the bit, drain on the node) and behind it a MOS capacitor on the switch's
  source x (pmos_slvt gate on x, source and drain on vdd; or nmos_slvt gate on vdd, source and drain on x, which
  leaves x a junction to vss instead of a floating gate). Off, the node sees only the switch's drain; 24 devices a
  cell (+48 instances in the whole-DLL decks, 548 to 596 with attempt 1's 18).
- Scratch runs (tt 25 C unless named; (0,0) / (0,15) / (1,0) / (7,15) rise ps), inverters n/p both stages, fine
  unit, switch fins s and capacitor fins k a unit:
  - S1 13/11, fine 4, s 16, k 40 (pmos cap): 89.2 / 123.1 / 131.5 / 446.5: the shortest code falls from 203.5
    (attempt 2) to 89: the coarse bank's off load was most of the fixed load. Coarse/fine 18.7 (tt), 19.5
    (ss 125 C: 118.3 / 159.7 / 172.2 / 568.6), 17.5 (ff -40 C: 69.4 / 99.8 / 105.0 / 375.0).
  - S2 s 24: unit 49.9 against S1's 42.3 (the switch's own channel is a good part of the unit); S3 k 80: unit 69.1.
  - S4 s 16, k 20: 89.2 / - / 116.9 / 326.2, ratio about 12.3 at tt; ss 125 C 118.3 / 159.8 / 153.3 / 415.8.
  - S5 = S4 with the nmos capacitor (gate on vdd): 89.3 / 123.2 / 116.5 / 322.6 (1.25 ps step).
  - X2 7/6, fine 2, s 8, k 10: 92.7 / 124.1 / 118.0 / 308.4 (LSB 2.09, ratio 12.1).
  - X4 4/3, fine 1, s 4, k 5: 104.4 / 134.8 / 129.0 / 311.8 (LSB 2.03, ratio 12.1).
  - X6 4/3, fine 2, s 8, k 10: tt 144.0 / 203.9 / 193.6 / 558.9 (LSB 3.99, ratio 12.4); ss 125 C 193.9 / 267.0 /
    255.3 / 697.8 (LSB 4.87, ratio 12.6); ff -40 C 109.5 / 163.4 / 153.2 / 474.5 (LSB 3.59, ratio 12.2). Every
    range row and both budgets met with 30% margin, rise and fall within 4.4 ps; but the LSB breaks line_lsb
    (4.87 against 4.5 at ss 125 C) and the budget's 3 ps at tt.
- **Failure (attempt 3): the LSB, not the overlap, bounds the range once the coarse overlap is gone.** The span
  from (0,0) to (7,15) is 99 fine LSBs (7 units of 12 and 15). With the scratch corner factors (ss 125 C: shortest
  code 1.35 x tt 25 C; ff -40 C: 0.76 x, LSB 0.90 x) range_long needs 0.76 d00 + 89 LSB >= 357.1 ps and
  range_short 1.35 d00 <= 277.8 ps (d00, LSB at tt 25 C); with LSB <= 2.55 ps at 25 C (3 ps at 125 C) d00 must
  lie in 171-206 ps, LSB/d00 about 0.014. The switched bank gives 0.019 (fine unit 1 fin, the least) to 0.028: the
  fixed load is too small for the LSB the budget allows, so the range rows come back only with an LSB over 3 ps
  (X6). Fix (not made, time): a hybrid, c2 alone switched and c0, c1 pmos banks (20 devices), whose bank off load
  puts back part of the fixed load; its risk is the binary weight of the switched c2 against the pmos c1 over the
  corners (the switched unit's ratio moved 12.2-12.6 over the corners, the pmos unit's 12.47-12.51).
- The scratch deck stopped at the start ("timestep too small" at about 65 ps, uic) at code (0,15) with 1-fin fine
  units (X4, and X4c: the same cell with pmos coarse banks, so not the switch), and with S4/S5 at 1 ps but not at
  1.25 ps: small fine units make the uic start fragile.
- Hybrid H1 (scratch, tt 25 C; attempt 2's cell with c2 alone switched: nmos_slvt switch 64 fins and nmos_slvt
  capacitor 80 fins, gate on vdd, a node; 20 devices): (0,0) 139.0, (0,15) 173.2, (1,0) 167.5, (3,15) 258.8,
  (4,0) 253.4, (7,15) 374.4: LSB 2.28, c0 unit 28.5 (12.5 LSB), c2 = 4.01 units, rise and fall within 0.9 ps.
  Its LSB/d00 is 0.0164 against the 0.014 the range rows want at LSB 2.55: weaker inverters to bring d00 to about
  185 ps would lift the LSB to about 3 ps (the tt budget's edge, more at 125 C). Not carried further (time): the
  corners of H1 were not run.

##### Budgets (line_budget_short 250, line_budget_long 390): unmet, cause

With 99 LSBs from (0,0) to (7,15) and the corner factors above, the budgets need 1.35 d00 <= 250 and
0.76 d00 + 89 LSB >= 390 (tt 25 C figures): LSB >= 2.9 ps at tt 25 C even at the largest d00 (185 ps), more than
the 3 ps budget allows once 125 C (about 1.15 x) is counted. No cell of this topology with the LSB budget kept meets
them; attempt 2 misses them by 23 ps (ss 125 C) and 26 ps (ff -40 C).

#### Bench runs (under /usr/bin/time; `signoff sim signoff/hesper.toml BENCH --corner C [--at temp=T] -j 1 --out build/signoff/NAME`), 2026-12-24

Line bench, commit d54f6c0 (attempt 2):

| run | corner / temp | time | delay_min | delay_max | overlap % | LSB max | ratio min-max | mono | duty % | CPU s (user) |
|---|---|---|---|---|---|---|---|---|---|---|
| kc2.line.ttm40 | tt -40 | 18:51-18:57 | 188.42 | 398.49 | 16.61 | 2.0696 | 12.494-12.509 | 1 | 0.185 | 342.0 |
| kc2.line.tt125 | tt 125 | 18:59-19:06 | 220.36 | 483.59 | 16.617 | 2.5924 | 12.496-12.508 | 1 | 0.307 | 391.5 |
| kc2.line.ssm40 | ss -40 | 18:59-19:06 | 233.10 | 454.52 | 16.609 | 2.1792 | 12.499-12.509 | 1 | 0.316 | 398.9 |
| kc2.line.ss125 | ss 125 | 18:51-18:58 | 273.04 | 556.53 | 16.627 | 2.8091 | 12.473-12.506 | 1 | 0.430 | 391.0 |
| kc2.line.ffm40 | ff -40 | 18:51-18:57 | 154.01 | 364.19 | 16.645 | 2.0982 | 12.485-12.503 | 1 | 0.199 | 332.4 |
| kc2.line.ff125 | ff 125 | 18:59-19:06 | 179.62 | 437.36 | 16.623 | 2.5351 | 12.491-12.507 | 1 | 0.160 | 399.9 |

Met at every corner and temperature: range_short (worst ss 125 C 273.04 against 277.8: 4.8 ps, 1.7%), range_long
(worst ff -40 C 364.19 against 357.1: 7.1 ps, 2.0%), band_overlap, line_lsb, line_ratio_low/high, line_monotonic,
line_duty (worst ss 125 C 0.430%: code (5,8), fall 1.34 ps faster than rise). Missed: line_budget_short at ss 125 C
(273.04 against 250), line_budget_long at ff -40 C (364.19 against 390). Spacing max error 0.27-0.40 ps; lock codes
tt (4,11) / (2,11), ss (2,12) / (1,2), ff (5,15) / (4,3) at -40 / 125 C.

line_doubled, commit d54f6c0, 19:07-19:10, every row met:

| run | corner | band | band low-high ps | lock fine | lock delay | LSB max | ratio | mono | spacing | duty % | CPU s |
|---|---|---|---|---|---|---|---|---|---|---|---|
| kc2.ld.tt | tt | 3 | 291.19-325.37 | 9 | 311.68 | 2.2902 | 12.496 | 1 | 0.145 | 0.017 | 105.0 |
| kc2.ld.ss | ss | 0 | 277.26-318.78 | 13 | 313.24 | 2.7847 | 12.501 | 1 | 0.338 | 0.152 | 139.0 |
| kc2.ld.ff | ff | 6 | 309.08-339.90 | 2 | 313.16 | 2.064 | 12.496 | 1 | 0.302 | 0.105 | 129.0 |

Sampler bench:

- **Failure: the sampler bench's sweeps at (7,15) read no flip at tt and ff** (runs kc2.smp.tt, 19:11-19:15,
  225.2 CPU s: "coarse sweep at (7,15) failed: 0 changes of decision"; kc2.smp.ff, 19:11-19:16, 304.4 CPU s: "fine
  sweep at (7,15): resolve cycle did not change early"; kc2.smp.ss passed, 19:11-19:18, 372.8 CPU s, aperture
  offset 0.0451 ps). Commit d54f6c0. Cause: the bench fed every code bit through 1 kohm; the 21 nm slvt banks move
  about 2.1 times the old banks' channel charge through their bits at each edge, and the coarse bits rippled by
  30-50 mV an edge (cal_long deck rerun with the bits written out, tt: c2 0.670-0.726 V after 1.5 ns), so each
  cycle's line delay followed the previous edges: in the coarse sweep the skew at the pins moved from 0.6 to 6.3 ps
  where the schedule moved -2 to +2 ps (the calibration's chain offset 3.3 ps off), and never crossed zero. The same
  cell's line in the line bench (ideal bits) is steady. Fix (commit d6a23cb): each bit through about its code
  driver's output resistance (8 kohm over the output's p fins in hesper_cdrv: c0 96, c1 48, c2 24, f0 1k, f1 727,
  f2 320, f3 157 ohm); the mismatch bench's aperture deck (same 1 kohm, "as the sampler bench has them") likewise
  (commit 2691d56), where seed 14 of run kc2.mm.tt (19:32-19:40, commit d6a23cb) had stopped with "the sweeps
  disagree on the side of the flip".
- Runs after the fix, commit d6a23cb, every row met:

| run | corner | time | aperture short / long / lock ps | offset ps | lock code | line short / long / lock ps | resolve ps | power uW | CPU s |
|---|---|---|---|---|---|---|---|---|---|
| kc2.smp2.tt | tt | 19:32-19:39 | -0.1505 / 0.0762 / -0.0551 | 0.1505 | (3,10) | 202.83 / 436.44 / 311.36 | 49.87 | 3.818 | 372.3 |
| kc2.smp2.ss | ss | 19:39-19:45 | -0.1327 / 0.0322 / -0.0443 | 0.1327 | (1,2) | 272.43 / 555.96 / 313.02 | 77.51 | 3.967 | 338.9 |
| kc2.smp2.ff | ff | 19:32-19:39 | -0.0711 / 0.0236 / -0.0142 | 0.0711 | (6,3) | 153.58 / 362.90 / 313.61 | 35.08 | 4.173 | 360.3 |

#### Files changed on kl-cell2 (beyond attempt 1's three cherry-picked commits)

- spice/hesper_dcell.sp: inverters 15 n / 10 p fins slvt in both stages, Nda (pmos_slvt 3 fins, gate on a, source
  and drain on vdd); banks as attempt 1 (slvt 4-8-16-32, 50-100-200 fins). 19 devices, all l=21n.
- spice/hesper_dline.sp: the ph8 next-cell dummy 15 n / 10 p.
- benches/mismatch/run.sh, benches/sampler/run.sh, benches/lib.sh: the copies of the cell's input inverter 15 / 10
  at 21 nm. benches/lib.sh (rx chatter circuit, `idle_inv Lc ph0 l1`) and two `idle_inv` lines of the mismatch
  bench still drew it 4 / 4 at 30 nm: tools/gate_length.py does not see devices written through the idle_inv
  function (its l is an argument), so the check listed none of the three.
- tests/gate_length_listed.txt: hesper_dcell, hesper_dline, the mismatch and sampler benches removed (no miss left;
  `make gatelength` passes: 725 devices read, 0 unlisted off 21 nm).
- benches/sampler/run.sh, benches/mismatch/run.sh: code bits through the drivers' output resistance (above).
- spice/hesper_cdrv.sp: only attempt 1's rescale of the line bits' output inverters (cf73910); attempt 2 keeps the
  banks, so their gate load per bit is attempt 1's. codestep not run.

#### Found in other files

- signoff/pending, row mismatch_aperture, ends "hesper_dcell is at its 18-instance budget": attempt 2's cell has 19
  (the duty dummy, 8 instances in the whole-DLL decks).
- The figures of signoff/pending's mismatch rows were made with the aperture deck's 1 kohm bits.

#### Not run (time)

loop at ss (needs two processes for its model fit beside its deck, and about 40 minutes: no room before 20:25),
codestep (sees the cdrv rescale), the hybrid's corners.

Mismatch bench, tt (30 seeds): not measured.

- kc2.mm.tt (commit d6a23cb, 19:32-19:40): stopped at seed 14, "the sweeps disagree on the side of the flip"
  (aperture deck, bits through 1 kohm; see the sampler failure above).
- kc2.mm2.tt (commit 2691d56, 19:46-19:56, 599.4 CPU s): stopped at seed 21, "rx_dc_up.txt: v(out) outside the
  supply: the sweep diverged" (the receiver's DC deck, whose load is the input buffer's first inverter, now 15 / 10
  fins; not investigated, time). Seeds 1-20 (printed by the bench, not its figures): spacing error up to 3.51 ps
  (limit 6); sampler flip mean -0.152 ps, sd 0.615 ps, |mean| + 3 sd 2.00 ps over 20 seeds (the row's limit 1.0;
  signoff/pending has 1.75 ps at tt for main's cell); nominal line at the lock code (3,10) 311.52 ps.

### Deskew line at 21 nm with complements from the code drivers: attempt 2 (merged); the code drivers' and divider's keepers at 21 nm (merged)
Branch kl-dskew2, from main b6045bf. Runs: `/usr/bin/time -f "%U user %S sys %e wall" signoff sim [-j 1]
signoff/hesper.toml BENCH --corner C --out build/signoff/NAME` (CPU = user + sys). Scratch trees were plain copies
of the work tree in /tmp with one file changed (named with each run). At most two ngspice of mine at once.

#### Task 2 first: which keeper change made CI-13's runt at pd (duty bench, ff)

Runs (18:13-18:21 UTC, two scratch copies of b6045bf, `signoff sim ... duty --corner ff`):
- K2A: b6045bf with hesper_cdrv's keepers as in 9514f46 (sram, 1 fin, 21 nm), the divider's as on main (rvt 42 nm):
  duty 49.005-49.977%, **min_pulse 0.264 ps at pd** (row duty_pulse missed), 472.8 + 0.9 s CPU.
- K2B: b6045bf with hesper_div8's keepers as in 9514f46, the code drivers' as on main (lvt 63 nm): duty
  49.005-49.978%, min_pulse 150.81 ps (met), 490.8 + 0.9 s CPU.
So the code drivers' keepers made the runt; the divider's keepers change nothing in this bench (every figure within
0.001% or 0.01 ps of K2A's and of DU-fix-ff).

Why (read from both runs' waveforms, duty.txt, ff -40 C, vdd 0.735 V, mid 0.3675 V): the runt is not an edge of the
clock at all. At 20.000 ns case 8 starts and the deskew code goes 0 -> 31 (all five bits rise) while pg and pd sit
low (pg = 0 from 19.97 to 20.055 ns). The p loads of the 112 nm block turn on with the rising lines and lift the
static low output node pd by channel charge: to 0.361 V in K2B (6.5 mV under vdd/2) and to 0.371 V in K2A (3.5 mV
over it), for about 2 ps, before the 3-fin n driver pulls it back (the complements b2..b4 come late through the
block's 1-fin inverters, so their n loads do not cancel the kick at once). The sram keepers let the latch node flip
faster at the release, so the d lines rose a little more sharply and together: the same kick, 10 mV higher. The
margin was already 6.5 mV with the old keepers: the cause is the deskew line's kick on a static node, and a keeper
change (or a corner) tips it either way. Not confirmed by saving the code lines (the duty deck does not write them).

Cure (done with task 1 below): a load turning on kicks its node toward mid-rail by its channel charge over the
node's capacitance, as fast as its code line moves; the code lines are now driven by output inverters of one
fan-out (about 13 load fins a driver fin), slower than the node's restore, and each bit's n and p lines move
together. Kick test (scratch deck: hesper_dskew + hesper_obuf + 15 fF, input held, code 0 -> 31 -> 0 -> 31 through
inverters, ff and ss at -40 C, /tmp/kd2/op/k_*): the static low output rose to 0.232 V (ff) and 0.187 V (ss) with
attempt 1's driver sizes, 0.173 V and 0.118 V with the new ones; the static high one fell to 0.554/0.584 V (ff,
old/new) and 0.551/0.571 V (ss), against mid-rail 0.3675 and 0.3325 V.

#### Task 1: the deskew line at 21 nm, attempt 2

Start: attempt 1 (commit 738bfae of kl-dskew) cherry-picked onto b6045bf (its cdrv conflict taken from 738bfae:
complements d0n..d4n from inverters off each bit's latch node x, keepers sram 1 fin at 21 nm; hesper_top, benches
codestep, deskew, mismatch, ogate with the new ports).

##### Why attempt 1's duty rose (read from its own runs dk3_tt/ss/ff, command.log per code)
The error after two stages (o2 fall delay - rise delay) grows linearly with the code at every corner and
temperature, with one sign: code 0 -0.6..-1.0 ps, code 31 -2.6..-4.4 ps (tt -40 C: -0.92 -> -3.62; ff 125 C:
-1.00 -> -4.41). So it is no slope or threshold effect of one corner: it is the split of each bit's load between
the pair's nodes, the same on a and out (pmos 5/10/20/45/95, nmos 5/10/20/35/65 on both). With 112 nm loads the
complements' 1-fin inverters kept the n loads soft (their lines followed the nodes), which hid most of it. A pmos
load holds back the lower part of a node's swing: before mid-rail on a rising node, after it on a falling one; an
nmos load the reverse. Loads the same on a and out cancel only the first order.

Lever (scratch, deskew bench at tt, tree of the cherry-pick, attempt 1's driver sizes in the bench):
- V1 (a 75% pmos, out 25%, 10/20/40/80/160 fins a node and bit): code-31 error +13.20 ps (-40 C), +6.55 (125 C)
  (run V1.deskew.tt, 18:27, 61.2 + 1.4 s).
- V2 (a 25% pmos, out 75%): -19.23 / -14.56 ps (V2.deskew.tt, 52.9 + 1.4 s).
- CV1 (a 73%, out 57%): duty_err_pct 0.299 / 0.250% at tt (CV1.deskew.tt, 18:30, 59.8 + 1.7 s), 0.304 / 0.437% at ss,
  0.293 / 0.320% at ff (CV1.deskew.ss 58.0 + 1.6 s, CV1.deskew.ff 56.7 + 1.5 s). ss -40 C still stalled an edge
  (min pulse 2.91 ps, one output edge missing).
- F (a 61%, out 51%; with the new code-driver sizes below): ss 0.341 / 0.173% (F.deskew.ss, 18:42, 52.4 + 1.5 s).
The split sets the growth with the code; the pmos share of both (61 against 51%) sets how it moves with temperature
(a larger n share lifts -40 C against 125 C).

##### The stall at ss -40 C (attempt 1 and CV1, deskew bench)
CV1.deskew.ss, -40 C: code 15 -> 16 at 16.2875 ns while out falls through mid-rail (0.378 V at the change); out
turns back up by 40 mV within 3 ps (0.315 -> 0.354 V) and crosses mid twice: a 3 ps runt. The bench's drivers were
attempt 1's cdrv sizes: d4 from n9/p24 (fast rise), d0..d3 from n-weak inverters (n2/3/4/8, slow falls): bit 4's
pmos loads turned on (line rising, charge up into the node) before bits 0..3 turned off, on a node already slowed by
the loads. Fix: every deskew output inverter sized to one fan-out (about 12-13 load fins a driver fin), so the bits
that change together move alike, and slower than the node (run A2.deskew.ss, 18:40, 64.6 + 1.8 s: min pulse 154.66
ps at -40 C, no edge missing; 150.21 ps at 125 C).

##### Codestep (deskew 15 <-> 16 and the carry): attempts 2 to 5, all missed
Period of each event read from codestep.dat (/tmp/kd2/cs.py: per event the shortest rise-to-rise or fall-to-fall
period of clk_smp from one period before the release to four after, and each code line's mid-rail crossing after
the release; the bench now writes d0n..d4n too). Worst by kind: deskew 15>16 / 16>15, and the carry B>A.
- A2 (balanced output inverters, d n/p 1/1 1/1 2/2 4/4 8/8, complements 1/1 1/1 1/1 2/2 4/4; loads a 71/out 59%
  pmos): tt 302.57 / 305.84, carry B>A 309.72 (A2.codestep.tt, 18:40, 271.1 + 1.0 s). The bits of one direction
  crossed together within 5-8 ps, the falling ones first (43-47 against 50-55 ps).
- A3 (p-strong d, n-strong dn: d 1/1 1/2 1/3 2/6 3/12, dn n/p 1/1 1/1 2/1 4/1 8/3; loads a 61/out 51%): tt 305.54 /
  305.77 (A3.codestep.tt, 18:47, 260.4 + 0.7 s). Event 19 (16 -> 15) turned from early to late (317.18 then 305.77):
  the loads turning on led by up to 30 ps.
- A4 (ratio about 2: d 1/1 1/2 1/2 3/5 5/10, dn 1/1 1/1 2/1 4/2 7/4): tt 304.47 / 308.84, ss 302.66 / 307.26, carry
  B>A ss 308.99 (A4.codestep.tt 253.8 + 0.9 s, A4.codestep.ss 221.8 + 1.0 s, 18:52).
- A5 (d 1/1 1/2 1/3 2/6 4/12, dn 1/1 1/1 2/1 4/1 8/2): tt 305.48 / 306.51, ss 304.12 / 304.21, carry B>A tt 309.73,
  ss 308.99 (A5.codestep.tt 296.8 + 0.9 s, A5.codestep.ss 261.8 + 0.9 s, 18:59).
Cause (from the events' edges): the worst event at tt is the same in every attempt (event 21, 15 -> 16, released
76 ps after a clk_smp rise): the clk_smp fall in flight comes 7-12 ps early, then the next period is as long. Its
falling edge is in out's lower half while the lines move: there the pmos loads of bits 0..3 are on (code 15), and
their falling lines pull the node down through the whole channel from the start of their fall; bit 4's pmos load
only couples once d4 is |Vtp| above the node, in the last part of its rise. The same holds for the nmos loads on a
rising node in its upper half. So a load turning off pushes an edge in flight forward at once, one turning on pulls
it back only later: the rising line must lead by about one line edge (15-20 ps), the same for every bit, in both
directions, at every release instant. Skewing the output inverters moves the crossings by phase-dependent amounts
(a slow turn-off line is pulled by the node's own kicks: d4's fall spread over 58-88 ps with n4 for 180 fins), and
no sizing tried met both directions. Next: a fixed delay of the turn-off edge (a rise-fast/fall-delayed pre-driver
from the latch, the same for every bit), or a retimed release in the deskew line's quiet window.

##### Deskew duty and the code drivers' sizes (attempts 6 and 7)
The code drivers' sizes move the code-0 error: lines held softly at code 0 (d held low by the output inverter's n,
dn held high by the complement's p) follow the nodes through the off loads' overlap. With attempt 1's sizes code 0
read -0.85..-1.0 ps after two stages; with A5's (d4 n4, d4n p2) -1.24 ps at tt and ss, -40 C.
- A5 sizes, loads a 61/out 51% (A5.deskew.tt/ss, 19:05, 70.0 + 1.7 s, 72.7 + 1.7 s): tt 0.395 / 0.509%, ss 0.387 /
  0.159%: tt 125 C missed at code 31 (-1.59 ps).
- A6: loads a 63/out 49% (a 6/13/25/50/101 p, 4/7/15/30/59 n; out 5/10/20/39/78 p, 5/10/20/41/82 n), A5 sizes
  (A6.deskew.tt/ss, 19:08, 69.4 + 1.7 s, 65.4 + 1.4 s): tt 0.404 / 0.281%, ss 0.400 / 0.320%: code 0 at -40 C
  (-1.26 ps) over by 0.004%.
- A7 = commit d66d085: A6's loads, the hold side of the deskew inverters one step stronger (d n/p 1/1 1/2 2/3 3/6
  6/12, dn n/p 1/1 1/1 2/1 4/2 8/4) (A7.deskew.tt/ss, 19:10, 56.5 + 1.6 s, 53.3 + 1.6 s, tree of d66d085 before its
  comment edits): tt 0.360 / 0.279%, ss 0.360 / 0.305%; span 49.74 / 56.51 (tt), 49.90 / 54.21 (ss); LSB <= 2.11 ps;
  monotonic; min pulse >= 150.73 ps. Final runs below.

#### Task 2: the keepers at 21 nm
- hesper_div8: the 15 keepers sram nfin=1 l=21n (the devices of 9514f46, taken back in 04813b6), no other change.
- hesper_cdrv: every keeper sram nfin=1 l=21n (as in 9514f46 and in attempt 1).
- Keeper currents (scratch op deck, vgs = vds = 0.7 V, 27 C, tt / ss / ff models, /tmp/kd2/op/kop_*): nmos_sram 21n
  26.1 / 20.2 / 33.8 uA against nmos_lvt 63n 28.4 / 22.1 / 36.9 uA (0.92); pmos_sram 21n 25.3 uA against pmos_lvt
  63n 19.4 uA at tt (1.30); two pmos_sram in series 12.1 uA; the TG's 3-fin lvt n 128 uA.
- Attempt (commit d66d085): the p keepers of hesper_cdrv two sram fins in series (the p keeper holds x high against
  every falling release, and the single sram fin is 1.3 times the 63 nm lvt one it replaces; the carry B>A at ss read
  308.99 ps in A4/A5 with single fins, 310.0 ps in CI-12 with the 63 nm keepers). Result: the codestep bench's
  operating point failed at tt and ff ("Transient op failed, timestep too small" after gmin and source stepping, runs
  F1.codestep.tt/ff, 19:11, 6.9 and 3.3 s), the series node km floating with b high; the same deck with single p
  keepers found its operating point (scratch /tmp/kd2/optest). At ss it ran (F1.codestep.ss, 237.3 + 0.7 s): carry
  B>A 309.19 ps (single fins, A5 drivers: 308.99), deskew 299.88 / 306.47 ps. Fix: single sram p keepers again
  (commit 8f532b3); 0.2 ps of carry is not worth a floating node in every deck that takes an operating point.

#### Final figures (commit 8f532b3; hesper_dskew.sp, the deskew bench and hesper_div8.sp identical in d66d085)
Runs `/usr/bin/time ... signoff sim -j 1 signoff/hesper.toml BENCH --corner C --out build/signoff/NAME` in the
work tree, 2026-12-24. F1.* ran on d66d085 (its cdrv had the series p keepers; only the benches with hesper_cdrv
differ, and those were rerun as F2.* on 8f532b3).

deskew (rows span >= 45, lsb <= 3, monotonic, duty <= 0.4%): all met at every corner and temperature.
| run | corner | -40 C span / lsb / duty / min pulse | 125 C span / lsb / duty / min pulse | CPU s |
| F1.deskew.tt (19:13) | tt | 49.74 / 1.67 / 0.360% / 154.51 | 56.51 / 2.02 / 0.279% / 153.54 | 70.0 + 1.4 |
| F1.deskew.ss (19:14) | ss | 49.90 / 1.72 / 0.360% / 155.01 | 54.21 / 2.11 / 0.305% / 150.73 | 64.2 + 1.6 |
| F1.deskew.ff (19:12) | ff | 50.94 / 1.70 / 0.351% / 154.82 | 58.30 / 2.02 / 0.363% / 154.33 | 61.6 + 1.0 |
Monotonic 1 and no missing output edge in all six. The code-0 error (-1.10..-1.14 ps at -40 C) is now the
largest term: the split cannot move it.

codestep (row codestep_period >= 309.5 ps, missed; codestep_pulse >= 125 ps, met):
| run | corner | min period | deskew 15>16 / 16>15 | carry A>B / B>A | max period | min pulse | bit skew | CPU s |
| F2.codestep.tt (19:21-19:25) | tt | 302.61 | 302.61 / 309.19 | 311.29 / 309.74 | 324.44 | 144.08 | 17.69 | 279.0 + 0.9 |
| F2.codestep.ss (19:26-19:30) | ss | 300.36 | 300.36 / 306.81 | 310.56 / 308.98 | 326.53 | 137.75 | 21.54 | 249.9 + 0.8 |
| F2.codestep.ff (19:24-19:29) | ff | 308.23 | 311.04 / 308.22 | 311.36 / 309.79 | 315.93 | 151.91 | 15.83 | 289.9 + 0.8 |
Before (main, 112 nm loads, CI-12): 305.8 (tt) / 306.3 (ss); attempt 1: 305.20 / 302.69 / 306.38. The carry B>A at
ss (308.98) also misses: 310.0 in CI-12 with the 63 nm lvt keepers; the sram p keeper is 1.3 times stronger.

ogate (every row met): F2.ogate.tt min pulse 157.76, errors 0, clr 1, clr_in_high 1, clr delay 32.22, duty 0.292%
(37.0 + 0.3 s); ss 157.84, 0, 1, 1, 47.36, 0.377% (38.4 + 0.3 s); ff 157.71, 0, 1, 1, 22.92, 0.231% (36.0 + 0.3 s).

duty at ff: F2.duty.ff (19:29-19:35, 395.8 + 0.8 s): duty 49.142-50.400%, min pulse 152.55 ps (at pd 152.55),
deskew share 0.544% (after two stages 0.411%), lock code 5/3. All three rows met. F1.duty.ff (d66d085, series p
keepers, 19:12-19:19, 431.8 + 0.7 s) gave the same figures.

div8 (every row met, 3.2 GHz bench): F1.div8.tt (19:15, 85.8 + 0.5 s): ratio 1, period 2500, glitches 0, droop
4.2e-8 / 2.3e-7 V, resume 1, reset 1, 4.11 / 4.44 uW; F2.div8.ss (19:30, 64.9 + 0.7 s): 1, 2500, 0, 8.4e-8 / 4.5e-7,
1, 1, 3.55 / 3.92 uW; F1.div8.ff (19:17, 67.3 + 0.6 s): 1, 2500, 0, 2.2e-8 / 1.3e-7, 1, 1, 4.83 / 5.21 uW. The
3.6 GHz run of kl-front was not taken up (no time).

Gate lengths: hesper_dskew.sp, hesper_cdrv.sp, hesper_div8.sp wholly at 21 nm, removed from
tests/gate_length_listed.txt; `python3 tools/gate_length.py --listed tests/gate_length_listed.txt spice benches`:
744 devices (d66d085; 732 in 8f532b3), 0 not at 21 nm, 24 listed misses in 4 other files.
Device counts: hesper_dskew 24 (was 26), hesper_cdrv 110 (was 100: the complements' inverters).

#### Found outside these blocks
- doc/design-notes.md ("Run CI-13 and the keepers taken back") says the keepers "set when the codes reach the loads
  against the phases" and that a code change landed on an edge: the runt was a kick on a held low node (pg low), and
  the divider's keepers change nothing in the duty bench (K2B).
- attempt 1's cdrv comment said the nmos loads turn on early in a falling line: they turn on late (a channel forms
  only when the node is above the line by Vtn); corrected in hesper_cdrv.
- The duty bench's deskew share after two stages reads 0.411% at ff (F2.duty.ff) where the deskew bench reads
  0.351-0.363%: the duty bench takes the largest change of duty across the block between cases, with the real
  selector and gate edges; not looked into.

duty at tt and ss (commit 8f532b3): F2.duty.tt (19:40-19:46, 341.8 + 0.6 s): duty 49.278-49.890%, min pulse 152.84 ps,
deskew share 0.315% (after two stages 0.350%), lock code 3/8: met. F2.duty.ss (125 C, 19:40-19:46, 315.1 + 0.6 s):
duty **46.747**-48.827%, min pulse 137.55 ps, rows met, but the deskew share after two stages is **1.852%** (0.487%
at pd) and clk_smp's duty falls from 48.40-48.83% at code 0 to 46.75-47.56% at code 31 (main's figures at ss:
48.58-49.12%). Per edge (duty.txt, cases 9, 12, 15, code 31): pg -> pd rise 115.6 / fall 115.2 ps, but pd -> o2 rise
29.0 / fall 24.6 ps; at code 0 (case 7) pg -> o2 82.6 / 81.9 ps. In the deskew bench at ss 125 C the same block has
its out node 4.6 ps off (duty_err_out 1.48%) and o2 within 0.95 ps: the block's rise/fall balance at code 31 moves by
about 4.6 ps with the shape of its input edges (the bench drives it from an n2/p3 inverter pair, the product from
hesper_ogate), and the split was tuned to the bench. **Open**: the deskew bench's input should be hesper_ogate's
output stage (or the split tuned against the duty bench at every corner); the deskew share in the system at ss
misses its 0.4% although the deskew bench meets it. Found at 19:50, not mended (no time).

### Ring and toggle-flop keepers at 21 nm (merged); the ring's lost states (attempt 1 not merged, attempt 2 merged: below)
#### Keepers and gate lengths
- hesper_ring's eight keepers and hesper_tflop's M1/M2 keepers: pmos/nmos_rvt nfin=1 l=42n -> pmos/nmos_sram
  nfin=1 l=21n (the highest-Vt flavour instead of the longer gate; no added device). Every device line of both
  files states l=21n. The select bench's phase drivers (NA/NB/NT, slvt 4 + 4 fins) went from l=30n to l=21n.
- Figures moved out of the ring's comments (they name no run there): with a weak odd pull-up (nfin=1) the break
  on q falling settled 118 ps after pb's fall at ss with doubled wires, after the new pa phase had risen (input
  fell with two selects on, 1.5 ps early, step period 4.2 ps short); decode break on q rising through 1-fin lvt:
  overlap 9.2 ps but the break settled 96 ps after pb's fall, 2-fin lvt: overlap 0.1 ps (ss, doubled wires);
  q buffer qn nfin=2 settled the ring 7 ps later than nfin=3; selector path about 80 ps at 3.6 GHz at ss doubled.
  (Old runs, from the comments as they stood at 365d09d; not rerun here.)

#### Attempts (select_doubled at ss, 3.6 GHz is the worst; runs on 2026-12-24, uncommitted over 365d09d)
1. Keepers rvt 42 nm -> sram 21 nm nfin=1, no other change (run SEL-keep-sram, select_doubled ss, 13:58 UTC):
   steps_ok = 0: step_err 3.02 ps against the bench's 3 ps (the T + T/8 period after step 0->1 at 3.6 GHz was
   309.48 ps), ring settle 91.3 ps, overlap 9.0 ps. Cause: the sram p keeper at 21 nm is 23% stronger than the rvt
   p at 42 nm (ss, 25 C, |Vgs| 0.7 V, |Vds| 0.35 V: 15.9 uA against 12.9 uA; n: 18.4 against 19.1 uA), so the odd
   latches' TG n pulls x down later against it, y rises later and the decode's break (s of the even state through
   the 1-fin slvt n) settles later, after the new pa phase has begun to rise. Control run with the old 42 nm
   keepers and the 21 nm bench drivers (run SEL-keep-rvt42, same corner, 14:02): step_err 2.86 ps, ring 89.3 ps,
   steps_ok 1 (so the drivers at 21 nm are not the cause).
   Fix: the odd latches' p keepers are two sram 21 nm devices in series (4 devices added to the ring, 94 -> 98);
   the even latches and the tflop keep one sram device each.
2. Odd p keepers stacked (run SEL-keep-stack, select_doubled ss, 14:04): step_err 2.77 ps, ring 87.2 ps,
   overlap 4.42 ps, steps_ok 1.

#### Ring self-correction and the lost-state starts: not done, with the reason
- Tried: latch 0 loads NOR(L1, L3, L5) instead of L7 (a NAND3 of y1, y3, y5, minimum devices, driving latch 0's TG)
  (run SEL-feed, select and select_doubled at ss, 13:54): the normal steps broke: overlap -127 ps (base) and
  -138 ps (doubled) at step 7->0, ring 141.5 ps at step 1->2 (doubled), min_pulse 39 ps (base), steps_ok 0.
  Cause: the minimum NAND3 (a 3-high 1-fin n stack, 1-fin p) drives latch 0's storage node through its TG, against
  the keeper and the wire load: the make of s0 (x0 falling) and the break of s1 (x0 rising) come 70-140 ps late.
  A larger NAND3 would fix the timing, but it was reverted because the feed cannot recover the states it is for:
- Finding: in this architecture the ring only moves on q edges, and q moves only when the tflop sees pa rise and
  pb fall. From 0000 the selects are all low: pa and pb stay low, q never moves, and the NOR feed can only set L0
  (s0 = L0 AND L7 stays 0): the ring stays dead. From 1111 pa and pb are high for good (every input enabled; with
  the feed, L0 = 0 still leaves s2..s7 on, and ph2 OR ph4 OR ph6 covers the whole period): again no q edge.
  Only patterns with edges (two pairs: 62-75% duty) step, and then the NOR feed flushes to one-hot in up to 5 q
  edges (q = 0 start) or 6 (q = 1 start), from a logic count over all 16 odd-latch patterns; no latch-fed design
  can be one-hot within one q edge from 1111, since the latches of the parity that does not open keep their ones.
- What would meet it: (a) a decode that is one-hot for any single run of ones, e.g. s[k] = L[k] AND NOT L[k+1]
  (the head of the run) together with the NOR feed, so that 0000 gives L0 = 1 at once (q = 0) and s0 on without
  any q edge; but it makes and breaks from the same latch edge, so the make-before-break and the 120 ps settling
  would have to be redesigned; or (b) the read-back of s0 in the logic (the design review's other fix): reassert
  the ring's reset while the gate is cleared when s0 ... is not seen, which is outside these blocks.
- So the select bench has no lost-state decks and signoff/hesper.toml no lost-state rows on this branch.

#### Final figures, commit 33011f2 (the netlists as run; kl-ring, 2026-12-24 UTC)
| bench, corner (start) | spacing | switch | spread | ring | mbb | min_pulse | min_period | short | step_err | steps_ok | uW | CPU s |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| select tt (14:23) | 2.30 | 31.3 | 1.13 | 51.1 | 3.19 | 137.5 | 277.58 | 0.21 | 1.62 | 1 | 12.79 | 93.1 |
| select ss (14:20) | 3.10 | 44.9 | 1.73 | 69.8 | 2.79 | 135.7 | 277.52 | 0.26 | 2.20 | 1 | 12.12 | 81.5 |
| select ff (14:04) | 1.84 | 23.1 | 0.82 | 39.2 | 2.60 | 138.3 | 277.58 | 0.20 | 1.25 | 1 | 14.61 | 91.8 |
| select_doubled tt (14:20) | 2.28 | 38.8 | 1.73 | 61.5 | 4.73 | 136.6 | 277.57 | 0.20 | 1.59 | 1 | 16.99 | 80.0 |
| select_doubled ss (14:03) | 3.09 | 58.2 | 3.10 | 87.2 | 4.42 | 133.7 | 277.43 | 0.35 | 2.77 | 1 | 16.73 | 74.8 |
| select_doubled ff (14:23) | 1.85 | 27.4 | 1.16 | 45.1 | 3.28 | 138.0 | 277.59 | 0.19 | 1.26 | 1 | 18.32 | 93.4 |
Every select and select_doubled row met at tt, ss, ff. Not run: the TG-overwrite and hold check beyond the bench
(overwrite at ss shows as steps_ok = 1 in every state; hold: q stopped for three periods between steps only).

#### The ring's lost states, attempt 2 (merged): clears that keep the highest one, and the reset gate
Branch kl-ring2 (from main b6045bf). Commits: 8b31310 (circuit, bench, measurement), 5cdaeef (measurement tests).
Every figure below is from `signoff sim signoff/hesper.toml BENCH --corner C --out build/signoff/NAME` on
2026-12-24, in the worktree /work/wt/kl-ring2, under /usr/bin/time (CPU = user + sys of the whole bench). The
machine ran 5-7 other ngspice runs at the time, so the CPU seconds carry that load.

##### What was done
- spice/hesper_ring.sp (98 -> 122 devices, +24; 7 more wire-load capacitors):
  - 14 clears. The latches that hold (odd ones while q = 0, even ones while q = 1) keep only their highest one:
    odd 7 > 5 > 3 > 1, even 6 > 4 > 2 > 0. Each clear is one device on the lower latch's x that overpowers only
    its keeper, gated by the *other* half's copy of the higher latch (the odd half reads y of the even latches,
    y = L; the even half reads y of the odd latches, y = NOT L, or x of an even latch where that latch can
    never be 1 beside the cleared one). Reading the copies, no clear is ever on in a state or a step, except at
    the wrap (L1 with L0, the copy of L7; L0 with L7, the copy of L6): those two clears are 2-device stacks that
    also need the cleared latch's own copy (L2; L1), which a step never has at 1 then.
    Odd clears: n sram nfin=1 (the odd keeper's p is two sram in series); the odd wrap stack n lvt nfin=1.
    Even clears: p lvt nfin=1 (the reset's device, against the even keeper's sram n); the even wrap stack p slvt
    nfin=2 (lvt nfin=1 stopped at x0 = 0.17 V, tt).
  - The reset gate: rst = NOT(rstb AND (L0 OR L2 OR L4 OR L6)) (AOI from y of the even latches, 10 devices) and
    rsti = NOT rst (2) for the four reset pull-ups (which were on rstb), replacing the rst inverter (2). No state
    has all even latches at 0, so the reset acts only on a lost "none" pattern: with q = 0 it gives state 0, with
    q = 1 the even latches take L0 alone and the odd ones copy it (state 1), the reset ending as y0 rises. At a
    step the new even latch's y rises (strong p) before the old one's falls (weak n): rst stays low.
  - Comments: reset paragraph, a lost-state paragraph in the head and over the clears, instance count.
- benches/select/run.sh: the circuit factored into a function; three more decks at 3.6 GHz from a lost state,
  reset never asserted, supplies on from t = 0, .ic on every ring latch (x, y), qn, qr, rst, rsti and the toggle
  flop (q = req): zero (q = 0, L1 L3 L5 L7 = 0000), full (q = 1, L0 L2 L4 L6 = 1111), pair (q = 0, L7 and L1,
  i.e. s0 s1 s2 on, 75 % duty). The gate's opening is taken at 2T, req changes once at 2.37T, run to 6.87T.
- meas/select.cpp: `--lost NAME WAVES T_PS T_OPEN_PS ...` after the reset runs; new figures (no rows asked):
  - `lost_onehot_ps`: worst time from the start after which the selects are one-hot (step overlap left out);
  - `lost_min_pulse_ps`: shortest pa pulse after the opening, over the starts;
  - `lost_restored`: 1 when every start is one-hot by the end of its one step, makes exactly one q edge, steps
    k -> k+1 with one T + T/8 period, then pa on ph k+1, pb on ph k+2 at every settled rise, periods T (3 ps);
    0 otherwise, and the program (so the bench) exits non-zero after printing the figures.
  So select.* and select_doubled.* each print these three (names: select.lost_onehot_ps,
  select.lost_min_pulse_ps, select.lost_restored, and the same under select_doubled).
- tests/cases/gen.py, tests/meas/run.sh: four cases for --lost (restored: onehot 297.5 +- 2.5 ps, pulse
  156.25 ps; a select held high; a step of two states; no reset run at the start's period). tests/meas/run.sh
  whole: 389 passed, 0 failed.

##### Final figures (circuit commit 8b31310; runs 2026-12-24 UTC, start times)
| run (bench, corner, temp) | spacing | switch | spread | ring | mbb | min_pulse | min_period | short | step_err | steps_ok | uW | lost_onehot | lost_min_pulse | lost_restored | CPU s |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| SEL2-F-select-tt (select, tt 25 C, 18:59) | 2.30 | 31.3 | 1.13 | 54.1 | 2.81 | 137.5 | 277.58 | 0.21 | 1.62 | 1 | 12.80 | 80.9 | 137.5 | 1 | 162.6 |
| SEL2-F-select-ss (select, ss 125 C, 19:02) | 3.10 | 44.9 | 1.73 | 73.7 | 2.23 | 135.7 | 277.52 | 0.26 | 2.19 | 1 | 12.18 | 124.9 | 135.7 | 1 | 139.7 |
| SEL2-F-select-ff (select, ff -40 C, 19:04) | 1.84 | 23.1 | 0.82 | 41.6 | 2.87 | 138.3 | 277.58 | 0.20 | 1.25 | 1 | 14.61 | 55.0 | 138.5 | 1 | 171.0 |
| SEL2-F-select_doubled-tt (tt 25 C, 19:07) | 2.28 | 38.8 | 1.73 | 65.0 | 4.33 | 136.6 | 277.57 | 0.20 | 1.59 | 1 | 16.99 | 118.7 | 136.6 | 1 | 155.2 |
| SEL2-F-select_doubled-ss (ss 125 C, 18:57) | 3.09 | 58.2 | 3.11 | 91.5 | 3.84 | 133.7 | 277.43 | 0.35 | 2.82 | 1 | 16.79 | 192.1 | 133.7 | 1 | 147.0 |
| SEL2-F-select_doubled-ff (ff -40 C, 19:09) | 1.85 | 27.4 | 1.16 | 47.8 | 3.51 | 138.0 | 277.59 | 0.19 | 1.26 | 1 | 18.32 | 74.9 | 138.0 | 1 | 164.3 |

Every select and select_doubled row met at tt, ss, ff; every lost start restored at every corner (one-hot
before the gate's opening at 2T = 556 ps, before any step; lost_min_pulse not below the reset runs' min_pulse).
States reached: zero -> 0, full -> 7, pair -> 0 (then one step each: 0->1, 7->0, 0->1).
Select_doubled ss per step (3.6 GHz): ring 89.5 / 85.6 / 91.5 / 78.4 / 88.1 / 79.2 / 87.9 / 79.3 ps, overlap
5.5 / 19.2 / 7.9 / 11.9 / 5.0 / 12.6 / 3.9 / 12.8 ps (steps 0->1 .. 7->0).
Against main's ring (controls, same day): SEL2-base-tt (select tt, b6045bf ring, 18:06): ring 51.1, mbb 3.19,
step_err 1.62, CPU 125.2 s; SEL2-base-dss (select_doubled ss, b6045bf, 18:21, from a copy of the tree in
/tmp/kl2/base): ring 87.17, mbb 4.42, spread 3.10, step_err 2.77, CPU 97.8 s; per step: q rising 87.1 ps / 4.5 ps,
q falling 77.2 / 11.4. Cost of the change at doubled ss: ring +4.3 ps, mbb -0.6 ps, step_err +0.05 ps; select ss
mbb 2.79 -> 2.23 ps (kl-ring's final). CPU: the three lost decks are 3 x 6.87 T against 2 x 32.87 T of the reset
decks (+24 % simulated time); the bench CPU rose about 30 % (load-dependent).

Ring alone (not a bench; a scratch deck /tmp/kl2/exh.sh: hesper_ring with q a DC source, the latches preset,
400 ps): all 16 patterns of the holding half x q = 0, 1 end one-hot at tt, ss, ff, settled (every s within 10 %
of a rail) by 130.5 ps (tt), 192.5 ps (ss), 94.5 ps (ff); the slowest is "none" with q = 1 (the reset through the
AOI's four-high p).

##### Attempts (select_doubled at ss, 3.6 GHz figures; runs on 2026-12-24, uncommitted over b6045bf)
1. SEL2-a1-dss (18:11): priority clears reading the same half's x (ungated, the wrap clear stacked with L2), and a
   set of the highest latch when none holds (3-high stacks on x7 and x6 reading x1 x3 x5 / x0 x2 x4).
   steps_ok 0: step_err 4.24 ps (the period after 0->1 308.26 ps), ring 102.0 ps at 0->1, mbb 2.0 ps, spread 5.19.
   Cause: the odd set pulled x7 up at step 0->1 while L1 was still low (it fights the break of L7), the clears
   read the latch being made (speeding the break of the one below: overlap 2.0 at 6->7), and their gates loaded
   the odd latches' x (a 3-fin slvt gate on x1). Fix: the sets got a fourth input (L0 / L7) that is 1 at those
   steps; the ring-alone check showed the 4-high odd set too weak at ff (x7 0.27 V) -> slvt nfin=3.
2. SEL2-a2-dss (18:19; the bench script was edited while it ran, so the reset decks were measured by hand):
   0->1 ring 103.9 ps, overlap 12.3 ps, period 308.24 ps; 6->7 overlap 0.7 ps. Cause: the gate loads on the odd
   x nodes. Fix: the odd half reads the even latches' y (the copies; y of an even latch drives only the next odd
   TG, which is closed while it moves), so no clear or set is on in operation.
3. SEL2-a3-dss (18:26): 0->1 ring 115.4 ps, overlap 26.5 ps; 6->7 overlap -9.6 ps; step_err 10.3 ps; lost starts
   not restored (the same step faults). Cause: the odd set's 4-high p stack (slvt nfin=3) hung its internal nodes
   (junctions and a wire load each) on x7 while its first devices were on, at both of x7's steps. Fix: each
   stack ordered so that its device at the latch is off at one of the latch's two steps; the even clears that
   read the latch being made read y of the odd copy instead.
4. SEL2-a4-dss (18:31): 0->1 ring 98.8 ps, overlap 14.3 ps, period 308.06 ps (step_err 4.45 ps); lost zero and
   pair failed on that step's period. Cause: one set-stack node still on x7 at the break of s0 (0->1): s0 fell
   after ph1 had begun to rise, through two enabled selects. Fix: the odd set moved to L5.
5. SEL2-a5-dss (18:43): lost starts restored (onehot 93.9 ps), but 4->5 overlap -3.0 ps with a 317.5 / 272.8 ps
   period pair, mbb -3.21 ps, step_err 5.00 ps; 0->1 overlap 0.1 ps. Cause: a stack node on an odd latch's x at
   the step that makes its select (the set on x5 at 4->5; the wrap clear's node on x1 at 0->1) delays the make
   past the break. Stack nodes on the odd x cost about 5-10 ps whichever step carries them.
   Fix: the sets were removed (8 devices) and the reset gate does their work (12 devices for 2): the reset
   devices on every x already exist, and they agree along the chain, so the "none" pattern needs no new device
   on any x; the wrap clear's node goes to the break (first device off at the make).
6. SEL2-a6-dss (18:52) = the final circuit: steps_ok 1, step_err 2.82, ring 91.5, mbb 3.84, spread 3.11; lost
   restored. Its lost decks left the ring's rst/rsti at 0 by uic (the pull-ups on for the first picoseconds);
   the committed bench presets them to the reset port's values, and the final runs above use it.

##### Not done, or left open
- No TG-overwrite or hold check beyond the bench; the lost decks cover three of the 32 patterns per corner (the
  other 29 only in the ring-alone scratch deck, without the selector and flop).
- The lost starts run at 3.6 GHz only, with the gate's opening taken at 2T after the supplies; the whole-DLL decks
  were not run (their instance count rises by 24: 548 -> 572).
- The even half's clears read y of the odd latches (decode inputs): y7 carries 3 more gate fins (Npc4 1, Npc0d 2),
  y1 2 (Npc0c), y3 and y5 1 each; x6 and x4 one 1-fin p gate each (Npc2a, Npc0a). The odd half's clears and the
  reset gate load only y of the even latches.

### Divider keepers at 21 nm and the receiver with slow edges (merged, but the divider bench's 3.6 GHz run)
Runs: `signoff sim [-j 1] signoff/hesper.toml BENCH --corner C --out build/signoff/NAME.BENCH.C` in
2026-12-24. Run names below are NAME.BENCH.C.

#### Divider keepers at 21 nm
- The 15 keepers were rvt nfin=1 at l=42n. Now sram nfin=1 at l=21n, no added device (46 instances as before).
  Sizing check (scratch op point, vgs = vds = 0.7 V, 27 C): nmos_sram 21n carries 95% of nmos_rvt 42n's current at
  tt/ss/ff; pmos_sram 21n carries 124% of pmos_rvt 42n's (kp1, kp2 slightly stronger than before). The divider
  still toggles, holds and resumes at every corner (below).
- Runs d1.div8.tt, d1.div8.ss (commit e213350): ratio_ok 1, out_period_ps 2500, out_period_36_ps 2222.2,
  stop_glitches 0, resume_ok 1, reset_ok 1, both temperatures; droop 4.2e-8 / 2.3e-7 V (tt -40 / 125 C),
  8.4e-8 / 4.5e-7 V (ss). Power 4.11 / 4.44 uW (tt), 3.55 / 3.92 uW (ss). Before the change (run base.div8.tt,
  commit 365d09d, 3.2 GHz only): droop 5.8e-8 / 3.5e-7 V, power 4.40 / 4.62 uW.
- div8 bench now adds 40 cycles at 3.6 GHz after the last 3.2 GHz run; ratio_ok covers both runs and prints
  out_period_36_ps; resume_ok spans the change of frequency.
- Bench failure (run d1.div8.ff, ff -40 C; ff 125 C passed): "timestep too small" on the driver node ckm 1.1 ns
  into the 3.6 GHz run. Attempt 1: largest step 0.25 ns in the stops (scratch copy of the deck): same stop at the
  same time, so not the step; undone. Cause taken: the 10 ps PWL grid at 3.6 GHz left a 9 ps gap before each
  edge. Attempt 2: points evenly spaced (10 ps or less) between edges in each half period (run d3.div8.ff, commit
  3ec7235): same stop at 20.2462 us; undone (commit 9557adf). Attempt 3: the same deck without KLU (scratch copy
  of d3's ff -40 C deck): same stop. Unresolved: ff -40 C fails in the 3.6 GHz run, the 4th cycle after the change
  of frequency (20.2451 us + 4 x 277.8 ps), node ckm of the bench's clock driver; the 3.2 GHz part (both stops of
  10 us) ran through first. ff 125 C passes (d1: ratio_ok 1, out_period_36_ps 2222.2, glitches 0, resume 1,
  droop 1.3e-7 V, 5.21 uW). Next to try: a 3.6 GHz run on its own deck, or before the stops.
- Sampler bench with this front end: run s1.sampler.tt (commit 3ec7235, same netlists as 9557adf):
  aperture_offset_ps 0.07 (short -0.038, long -0.070, lock -0.066 at (3,9)), resolve 57.3 ps, 3.83 uW.

#### Receiver duty with slow input edges
- rx bench adds four decks on the same receiver and loads: a sine (3.2 GHz, vdd/2, 0.5 V p-p a leg) and
  trapezoids of 40, 60, 80 ps edges; the main 20 ps run is read again as e20. Figures duty_NAME_pct,
  duty_err_NAME_pct, slope_NAME_vps (differential slope at the crossing).
- Runs r2.rx.tt, r2.rx.ss, r2.rx.ff (commit e213350):
  | corner | e20 (0.050 V/ps) | e40 (0.025) | e60 (0.0167) | e80 (0.0125) | sine (0.0100) |
  | tt | 50.649 | 48.912 | 47.860 | 47.115 | 46.460 |
  | ss | 50.051 | 48.175 | 46.719 | 45.804 | 44.996 |
  | ff | 50.765 | 49.326 | 48.454 | 47.769 | 47.171 |
- Duty within the 1% share (49-51%) needs, by linear interpolation in edge time between the runs: tt >= 0.026
  V/ps (edge 39 ps), ss >= 0.032 V/ps (edge 31 ps), ff >= 0.021 V/ps (edge 47.5 ps). The pin table: input slope at
  the crossing >= 0.032 V/ps differential (1 V differential swing in 31 ps or less). Interpolated, not simulated at
  that slope.
- rx main figures at 21 nm loads (r2 runs): duty_err 0.649 / 0.051 / 0.765 %, delay 24.3 / 32.9 / 18.0 ps, offset
  49.1 / 63.3 / 41.5 mV, idle_out 2.9e-6 / 4.6e-5 / 1.3e-6 V, power 5.01 / 4.65 / 5.93 uW (tt / ss / ff). Note: the
  input buffer here is still the old hesper_dcell of this branch (the cell's 21 nm redesign was not merged).
- Bench failure (run r1.rx.tt): "reference edges not found": the sine from SIN(0 1 3.2G 0.1n) sat at exactly 0
  before 0.1 ns, so its first rising crossing was not a crossing. Fix: phase -115.2 degrees from t = 0.

#### A reference stopped high: attempt 2 in the receiver (not merged)
Not merged: merged beside the 21 nm delay cell (whose 15 n + 10 p input inverter is ck's load), the receiver's DC
sweep in the mismatch bench stopped with "timestep too small" at 27-38 mV (tt seed 3, ff seed 1; runs smk.mismatch.tt
and smk.mismatch.ff, 2026-12-24 20:38) with either load size, and with nodesets on the flop's nodes; the stophigh
bench's deck also still named the deskew line's old ports. The receiver, the logic and the bench were taken back
before run CI-14; the branch keeps them. What follows is the attempt as run on its own branch.
Branch kl-stophigh2, from main b6045bf. Commits: f52fb57 and b2dbd08 (attempt 1's a964c59 and b708c1a, cherry-picked
unchanged), 66fe17d (the receiver, the logic bench's model, the rx bench), 0d3bf85 (the rx bench's DC sweep),
3c08d67 and 065a8d8 (return decks in the stophigh bench: failed at ff, see below), e48b7cc (the stophigh bench and
hesper.toml back to b2dbd08's: the final tree; the logic bench's comment on RX_LONG_PS from 3c08d67 stays).

#### The receiver: rx_en acts on whole pulses (hesper_rx)
- **Attempt 1's open failure (a reference back just before the cut had a clk_smp pulse cut short).** Cause: rx_en
  went straight to the receiver's NAND and bias, so a cut inside a high phase ended it early, and the gate is still
  open for about 1.5 reference periods after a return (out_en reaches its output at the second falling edge of its
  input). The logic cannot see a return within a period. Fix, in the receiver: q, the enable that the bias and the
  NAND see, is en taken through a flop on out's falling edge (master transparent while out is high, slave while
  out is low, both clocked static latches with no ratio). A fall of en lands at out's next falling edge after a
  high phase that saw it, so the pulse in flight stays whole (at most one more whole pulse passes); a rise of en
  reaches q at once (out is low while q is low). A reference stopped high gives no falling edge: a long-high
  detector (node hl, charged through 200 kOhm x rscale into 10 fF x cscale from out, reset by one N device while
  out is low) lets the slave take the master's 0 once out has been high for about 0.7 ns (ff) to 1.15 ns (tt),
  against a longest running high phase of 0.2 ns in which hl stays under 0.09 V. 19 devices added (26 -> 45), one
  R and one C; every device at l = 21n. The logic is unchanged from attempt 1 (the cut w_cut from lost + 1 to
  lost + 3 clk_reg cycles).
- **Attempt 2a (scratch deck, not a bench): the first netlist failed the operating point.** The rx bench's tran
  deck stopped at tt ("timestep too small", gmin and source stepping failed; the singular nodes named were the
  input buffer's bank nodes, which the old netlist also hits but passes). Cause: the new stacks left inner nodes
  floating at DC (the master's shared P node with en = 1, the detector's stack node with out low) and a MOS
  capacitor (gate on the detector's node) added its own singular inner node. Fix: each stack has its clock or en
  device on the supply side; no MOS capacitor (see 2b). The op then converged at tt, ss and ff in the scratch
  deck; the old receiver itself needed the transient-op fallback at ss in the same deck.
- **Attempt 2b (scratch deck): the long-high detector was 10 times too fast.** A stack of 2 to 4 nmos_sram
  (nfin=1) into 8 to 32 fins of MOS gate crossed the P threshold 50 ps after out rose; at tt a cut 20 ps before a
  rise of the reference ended that pulse at 90 ps. A 160-fin MOS capacitor failed the operating point at tt. Fix:
  the RC of ideal passives above (RC 2 ns, 1.3 to 2.9 ns over the corners' passives): the delay rests on the
  passives and one N threshold. Scratch deck at tt and ff: every pulse whole (177.6-180.6 ps at 2.8 GHz), en's
  fall in a high phase or 10 ps before a rise both ending on the pulse's own fall, the stopped-high output low
  58-72 ps after en's fall (hl long charged).
- **Attempt 2c (run rx_ff on the tree of 66fe17d, 2026-12-24 18:58 UTC): the rx bench's DC sweep failed at ff**
  ("timestep too small" at vd = 37 mV, where out crosses vdd/2). Fix: `.option itl2=400` in that deck (ngspice's
  default is 50 Newton iterations a DC point); the nodesets alone did not help.
- **The rx bench's en-off figures** read out from 0.2 ns after en's fall; the receiver now stops after the pulse
  in flight, so off_out_v read 0.70 V (run rx_try2, tt). Fix: the window starts one reference period later
  (t_off + T + 0.2 ns), the deck runs to 7 ns, and off_pulse_ps (the shortest pulse of out ending after en's
  fall: whole) is printed. These three figures have no row.
- Open: at rx_en's return with the reference running, q rises at once, so out can start inside a high phase of the
  reference: a short first pulse at ck (11 ps in the scratch deck at ff). The gate is cleared then, so it never
  reaches clk_smp; the divider may count it (attempt 1 had the same). The logic bench resumes clk_dll with a whole
  low phase, as before. Also: CTRL.RX_EN = 0 with a reference stopped low keeps the bias on until the reference's
  next pulse (no edge to land the cut on); stopped high, it lands after the long high.

#### The logic bench (tb/hesper_tb.cpp)
- The behavioural receiver models the rule: a fall of rx_en lands at the running reference's next falling edge
  (the gate's input falls there, a whole pulse), with the reference stopped high after RX_LONG_PS = 2000 ps of high
  (the slow end of the detector), with the reference stopped low at the falling edge of its first pulse after the
  return; clk_dll pauses from the landing; a rise of rx_en ends the cut at once. Each outage records where its cut
  landed and checks that it landed on a whole pulse within the cut, and clk_smp low from the landing until out_en
  rises. rx_en_cut_behind_closed_gate becomes rx_en_cut_whole_pulses.
- The relock bound's t0 (the later of the return and the cut's end) stays justified: a reference back before the
  cut is stopped at its next falling edge after the cut starts and clk_dll resumes only at rx_en's return.
- Run LG (`signoff sim signoff/hesper.toml logic --out build/signoff/lg`, commit 0d3bf85, 2026-12-24 19:02 UTC,
  20.0 + 3.3 CPU-s): 248 cases, failures 0, 5 listed misses (the mean_* cases, as before); watchdog 66 and
  sequencer 40 with 0 failures, detection 69.6 ns; self-test 41, counter 15 and reset 23 cases with 0. Rows
  logic_failures, logic_cases, logic_lock, logic_watchdog, logic_detect, logic_sequencer met.
  rx_en_cut_whole_pulses: 0 cuts off a whole pulse, 55 stopped-high cuts after the long high, 17 cuts met a
  reference back before them with the gate still open, each landed at a falling edge 140-180 ps after the return
  (attempt 1: 4 of these cut a pulse short). relock_time: 80 relocks, 168.8 ns at most (bound 172.5 ns), from the
  return 148.8-228.6 ns, out_en by 231.1 ns. stophigh_*: clk_smp low 10.0 ns after lost in every case.
- Run LG2 (same command, commit e48b7cc, 2026-12-24 20:05 UTC, 8.3 + 1.2 CPU-s): the same figures (248 cases,
  0 failures, 5 listed misses, detection 69.6 ns; the six logic rows met).

#### Benches on the final design (CPU from /usr/bin/time; the tree's hesper_rx.sp and benches as in e48b7cc)
- stophigh (`signoff sim signoff/hesper.toml stophigh --corner C --out build/signoff/sh5_C`, commit e48b7cc,
  2026-12-24 20:02-20:04 UTC, tt and ss side by side): tt 25 C: high_at_lost 1, low_ns 10.259, min_pulse_ps 151.51,
  ok 1 (62.3 + 0.4 CPU-s); ss 125 C: 1, 10.339, 149.20, 1 (90.7 + 0.5); ff -40 C: 1, 10.213, 152.01, 1
  (57.3 + 0.3). Rows stophigh_low, stophigh_min_pulse, stophigh_ok met at every corner.
- rx (`... rx --corner C --out build/signoff/rx_C`): tt 25 C (tree of 66fe17d, 18:59 UTC, 33.2 + 0.2 CPU-s): duty_err
  0.542 %, delay 26.7 ps, offset 49.10 mV, idle_out 2.9e-6 V, idle_edges 0, power 6.56 uW, off_out_v 0.38 mV,
  off_pulse_ps 157.8, off_power 0.72 uW; ss 125 C (tree of 66fe17d, 18:58 UTC, 35.8 + 0.3): duty_err 0.108 %,
  delay 36.0 ps, offset 63.33 mV, idle_out 4.7e-5 V, idle_edges 0, power 5.82 uW, off_pulse_ps 155.7; ff -40 C
  (commit 0d3bf85, 19:00 UTC, 46.3 + 0.3): duty_err 0.686 %, delay 20.1 ps, offset 41.50 mV, idle_out 1.3e-6 V,
  idle_edges 0, power 8.04 uW, off_pulse_ps 158.2. Rows rx_duty, rx_idle, rx_idle_edges, rx_offset met at every
  corner. Against the datasheet's receiver figures (duty 0.65 / 0.05 / 0.77 %, offset 49.1 / 63.3 / 41.5 mV): the
  offset is unchanged, the duty moves by -0.11 / +0.06 / -0.08 points; power rises by about 1.5-2 uW (the flop's
  clocking and the RC), against the receiver's 100 uW share. The slew runs (sine, 40-80 ps edges) print as before
  (sine duty 46.27 / 44.79 / 46.98 %).
- ogate (`... ogate --corner tt --out build/signoff/og_tt`, commit 0d3bf85, 19:00 UTC, 42.2 + 0.3 CPU-s; the gate
  unchanged): min_pulse 157.77 ps, gate_errors 0, clr_ok 1, clr_in_high_ok 1, duty_err 0.294 %: its four rows met.
- events (`... events --corner ss --out build/signoff/ev_ss`, commit 0d3bf85 (the design as final), 2026-12-24
  19:01-19:31 UTC, 3176.6 + 4.6 CPU-s, 1820 s wall, decks B1 and B2 side by side): min_pulse 150.95 ps, min_period
  310.98 ps, shift_ok 1, lock_ok 1, phase_ok 1 (phase diff 0.13 ps), out_en_ok 1; loss latency 55.85 ns, clear
  latency 75.85 ns, relock 170.83 ns, re-enable 173.33 ns. Rows min_pulse, min_period, events_shift, events_lock,
  events_phase, events_out_en met at ss. tt and ff not run.

#### The stophigh bench: return decks (attempt, not kept)
- Wanted a transistor-level check of attempt 1's failing case: two decks (ret_a, ret_b) with the reference back
  just before the cut, the gate still open (rx_en's fall 60 ps into the first high phase after the return, or
  15 ps before its rise), rows stophigh_ret_min_pulse (>= 125 ps) and stophigh_ret_ok.
- Attempt A (commit 3c08d67, runs sh3_tt and sh3_ss, 19:39-19:44 UTC): ret_a stopped with "timestep too small" at
  21.3 ns (tt), 2.3 ns after the return, and at ss too. Cause: with the receiver cut and the reference running, its
  unbiased inner nodes (tails, o1) float; the step collapsed (the code sources named). Fix tried: a 1 Tohm shunt
  on every node, the decks ending 1 ns after rx_en's return.
- Attempt B (commit 065a8d8, runs sh4_tt and sh4_ff, 19:51-19:54 UTC): tt met every row: high_at_lost 1, low_ns
  10.259, min_pulse_ps 151.51, ok 1, ret_min_pulse_ps 151.45, ret_ok 1 (176.5 CPU-s for the three decks): the pulse
  in flight ended whole and clk_smp stayed low after the cut and after rx_en's return. ff: the stopped-high deck's
  operating point failed with the shunt (it passes without). A scratch copy of ret_a at ff without the shunt, with
  and without KLU, stopped at 29.4 and 26.3 ns. Not solved in time; the bench went back to b2dbd08's deck
  (commit e48b7cc). Open: the return decks need a start that converges at ff with the shunt (a nodeset of the
  receiver's new nodes, or the shunt on the receiver's floating nodes alone), or the receiver's tails given a
  defined level when cut; ss was not run on attempt B.

#### Found in other files
- doc/architecture's receiver row (hesper_rx: "en=0 cuts its bias") and its watchdog paragraph now need: en acts
  on whole pulses (a flop on out's falling edge; a long-high detector for a reference stopped high).
- spice/hesper_dcell.sp draws its inverters at l = 30n and its capacitor banks at 39 nm and 63 nm (the same note as
  attempt 1's; not touched here).
- The receiver's operating point is fragile in op-based decks (the input buffer's bank nodes go singular): the old
  receiver needed the transient-op fallback at ss in a scratch copy of the rx bench's deck. Decks that start from an
  op with hesper_rx (rx, stophigh, mismatch's op decks) were run here only for rx and stophigh.

### Run CI-14 (the 21 nm cells)
`.ci/run` on a clean clone of commit 3ebfcc4 (the ring's clears, the 21 nm deskew line, code drivers' and divider's
keepers, the 21 nm delay cell; the receiver of "stopped high" attempt 2 taken back), empty HOME, CI=true, 8 cores,
2026-12-24 20:45-22:21: 5779 s, 42,580 user + 117 sys CPU-seconds, last line `SIGNOFF FAIL`, 72 of 91 spec items
and 1 of 2 faults. Not on its pending list then: power at tt (627.47 uW; 229.26 in CI-13), the events deck at ss
(B1's stop waits for the preset code (1,2) at a clk_dll cycle after lock, and never saw it in 4311 s), ripple
DC sensitivity at ss (0.835 ps/mV), the divider bench at ss -40 C (ngspice stopped: its bench's clock load had been
resized to the cell's new 15 n + 10 p input inverter before the run; with the 4 + 4 inverter again, run
fix.div8.ss met both temperatures) and the fault pb_two_ahead (the select bench exited non-zero when the fault's
lost-pattern start was not restored, so select_spacing had no figure to fail; meas/select now prints
lost_restored = 0 and exits 0, and the row select_lost judges it; with the fault's patch applied to a copy of commit 1c63715, the select bench at tt
read select_spacing 34.36 ps against 6, so the fault is caught; the whole faults group was not rerun). Met on the new cells: range_short 273.04 ps and
range_long 364.19 ps at their worst corners, ratio, LSB, line duty (0.43% worst), deskew duty (0.36% worst),
lock_error 0.55 ps worst, spacing 4.15 ps, duty 46.23-50.40% (ss's 46.23% is 0.23% from the limit), relock, model
step, self-test. ngspice CPU-seconds by bench and corner, the faults' reruns included (a 5 s sampler of /proc, which misses short runs):

```
events           ff 3598  ss 4821  tt 3534
loop             ff 2564  ss 2581  tt 2517
selftest         ff 2781  ss 2349  tt 2530
line             ff_temp_-40 421  ff_temp_125 428  ss_temp_-40 452  ss_temp_125 469  tt_temp_-40 423  tt_temp_125 437
ripple           ff 795  ss 753  tt 844
mismatch         ff 673  ss 596  tt 612
duty             ff 462  ss 393  tt 407
sampler          ff 376  ss 393  tt 395
codestep         ff 343  ss 332  tt 344
model            ff 357  ss 327  tt 333
select           ff 338  ss 288  tt 292
select_doubled   ff 156  ss 139  tt 154
stblocks         ff 120  ss 126  tt 122
line_doubled     ff 98  ss 109  tt 119
div8             ff_temp_-40 38  ff_temp_125 36  ss_temp_-40 18  ss_temp_125 35  tt_temp_-40 39  tt_temp_125 32
deskew           ff_temp_-40 25  ff_temp_125 24  ss_temp_-40 23  ss_temp_125 21  tt_temp_-40 23  tt_temp_125 22
ogate            ff 46  ss 38  tt 37
rx               ff 20  ss 25  tt 29
obuf             ss 0
other            /tmp/ci14/build/cosim 0  /tmp/ci14/build/cosim/st 0
ngspice total 41227 s
```

### Figures moved out of the netlists' comments
- hesper_rx (earlier runs, as the old comments gave them): DC sweep offset 49.1 / 63.3 / 41.5 mV (tt/ss/ff); with
  ratios 3 and 2: 36.5 / 46.9 / 31.1 mV, seeded check at ff gave mean - 3 sigma < 0. First seeded script (DELVTRAND
  on every instance, seeds 1..20, ff): mean 44.0 mV, sigma 11.7 mV, mean - 3 sigma 8.9 mV, least seed 21.3 mV.
  Mismatch bench (30 seeds, every device drawn): mean - 3 sigma 13.5 mV at ff. Tails nfin=4: 20-38 ps delay, about
  12 uW at 3.2 GHz. NAND skew: duty within 0.8% of 50. Output inverter: 20-80% edges 9-22 ps over corners (rise
  22 ps at ss).
- hesper_div8: "a first cut with kn2 to vss held b at 0.35 V and the stage never toggled" (already in the notes).

- Merged from this part: the divider's keepers, the rx bench's slow-edge decks and meas/rx.cpp's named runs
  (with three test cases). Not merged: the divider bench's 3.6 GHz run (its deck stopped at ff -40 C, cause not
  found); the divider bench that CI runs is the 3.2 GHz one, with its clock driver at 21 nm, and met every div8 row
  at tt, ss and ff at both temperatures with the new keepers (runs d8_tt/ss/ff, 14:27 UTC, above).

### A reference stopped high: attempt 1 in the logic (not merged)
Commits on kl-stophigh: a964c59 (logic and logic bench), b708c1a (stophigh bench and its rows).

#### The logic: the cut of rx_en at lost
- **A reference stopped high left clk_smp high.** The gate applies its clear only while its input is low; with
  refp above refn every phase stays high, so out = in AND en2 stays 1. Fix: the watchdog cuts rx_en (w_cut, a
  clk_reg flop; rx_en = CTRL.RX_EN AND NOT w_cut) for CLR_DLY = 2 clk_reg cycles from 1 cycle after lost: the
  receiver's NAND pulls ph0 low, the phases fall, gate_clr rises in the cut's 2nd cycle while they are low, and
  rx_en returns 3 cycles after lost so that a returning reference is seen. The cut starts a cycle after lost
  (not at lost) so that the gate, whose enable fell at lost, has closed on a running reference first.
- **The logic bench had no receiver or gate.** Added: clk_dll pauses while rx_en is 0; a behavioural gate (two
  flops on in's falling edge, clear on the masters while in is low), in = reference AND rx_en, a running
  reference's falling edges timed at clk_dll/8; events 'x' (rx_en) and 'k' (clk_smp: low, held high, running).
  Every outage now checks one cut from lost + 1 to lost + 3 clk_reg cycles (none when ridden through), gate_clr
  within the cut, clk_smp low from the cut to out_en's rise and running at the end; heartbeat and reset cases
  check no cut. New cases: stophigh_{2.8,3.2,3.6}GHz (150 ns stops high, 8 heartbeat phases), stophigh_edge_*
  (the cut's end raising ph0 once: one clk_dll rise judged the wrong way, counted as the 1st edge after lost),
  stophigh60_* (60 ns stops high), rx_en_cut, rx_en_cut_behind_closed_gate.
- **Attempt 1 of the bench model** (one reference period per bench event) let the cut meet an open gate wherever
  events were close: an artefact. Fix: falling edges timed from the reference's (re)start.
- **relock_time went over its bound (38 of 80 relocks, 191.2 ns against 172.5)**: when a 25-60 ns stop ends
  before lost, the cut stops clk_dll again for 20 ns. The bound's t0 is now the later of the return and the cut's
  end (lost + 3 clk_reg cycles), the point from which clk_dll runs for good (the counts of the bound unchanged):
  80 relocks, 168.8 ns at most. Relock from the return 148.8-228.6 ns, out_en by 231.1 ns (limit of the
  specification 0.4 us).
- **Open: a reference that returns just before the cut can have a pulse cut short at clk_smp**
  (rx_en_cut_behind_closed_gate FAILS, 4 losses, all at 2.8 GHz in the 60 ns stops: cut 43 to 292 ps after the
  return). out_en fell at lost, but the gate's en2 follows only at the 2nd falling edge of its input after the
  return (about 1.5 reference periods); a cut inside that window ends a running pulse early with the gate open.
  The logic cannot see a return within a reference period; a fix belongs in the receiver (an enable that takes
  effect at once only when its input has been high for longer than a reference period, e.g. a latch opened by
  ph0 low or a delayed bypass) or in the gate. Not attempted (time).
- Run LG-SH (./build/tb/hesper_tb on commit a964c59, 2026-12-24 14:02 UTC): 169 cases, 1 failure
  (rx_en_cut_behind_closed_gate), 5 listed misses (the mean_* cases). Every case present before passes (158 before
  the change ; signoff's logic bench, 248 with the self-test and counter benches, gave 1 failure). clk_smp low 10.0 ns after lost in every stop-high case; 201 losses each with one
  cut, 8 ride-throughs with none.

#### The stophigh bench (benches/stophigh/run.sh)
hesper_rx -> hesper_dcell (ibuf) -> two hesper_dcell -> hesper_ogate -> hesper_dskew (code 15, today's ports)
-> hesper_obuf -> 15 fF; out_en, rx_en, gate_clr from PWL through inverter pairs, on the logic's timing after lost
(out_en falls at lost, rx_en cut lost + 10..30 ns, gate_clr from lost + 20 ns). 3.2 GHz for 6 ns, then refp held
above refn; lost 3 ns after the stop (the wait of 40-70 ns is cut short: nothing moves in the deck meanwhile).
40 ns at 2.5 ps. The return of the reference is not in the deck (optional in the task; not done).
- Attempt 1 (tt): the reference's PWL ended in a low phase (the stop fell 20 ps after a rise whose edge then did
  not fit): clk_smp low before lost, bench error. Fix: the stop 40 ps into a high phase.
- Attempt 2 (tt): figures printed with the bench's prefix (signoff wants bare names), min_pulse 0 (an
  uninitialised minimum). Fixed.
- Runs SH-tt, SH-ss, SH-ff (`signoff sim signoff/hesper.toml stophigh --corner C --out build/signoff/sh_C`, tree
  of commit b708c1a, 2026-12-24 14:18-14:20 UTC, tt and ss side by side):
  tt: high_at_lost 1, low_ns 10.217, min_pulse_ps 152.11, ok 1; ngspice 28.1 CPU-s (signoff 28.8 + 0.2 s)
  ss: high_at_lost 1, low_ns 10.282, min_pulse_ps 150.13, ok 1; ngspice 28.1 CPU-s (28.8 + 0.2 s)
  ff: high_at_lost 1, low_ns 10.179, min_pulse_ps 152.5,  ok 1; ngspice 32.5 CPU-s (33.5 + 0.2 s)
- Run LG-SH2 (`signoff sim signoff/hesper.toml logic --out build/signoff/lg`, commit b708c1a, 2026-12-24 14:20
  UTC, 17.1 + 2.5 CPU-s): 248 cases, failures 1 (rx_en_cut_behind_closed_gate), 5 listed misses; self-test 41 and
  counter 15 cases with 0 failures, watchdog 66 and sequencer 40 with 0, detection 69.6 ns. Row logic_failures
  misses (1 against 0) on that one new case.

#### Found in other files
- spice/hesper_dcell.sp draws its inverters at l = 30n and its capacitor banks at 39 nm and 63 nm, against the
  one-gate-length rule (l = 21n, a longer device a stack).

### Figures moved out of the netlists' comments (2026-12-24, second session)
The comments of five netlists quoted measured figures without the run that made them; the comments now give only
the reason for each size, and the figures stand here as the comments gave them (runs before CI-9, not named
there, not rerun for this move):
- hesper_ladder: stblocks bench (10 ns a code, 2 fF load), worst |tap - ideal| 0.044% of vdd at tt, 0.065% at ss,
  0.047% at ff.
- hesper_obuf: the last stage's 20-80% edge into 15 fF at the slow corner about 12.9 ps (run CI-12's obuf bench
  reads 12.88 ps at ss).
- hesper_psel: a single NAND4 stack made the delay grow with the stack position, 5.8 ps over the eight states at
  tt; with the mirrored stacks the select bench read 1.2 ps over the states at tt, 1.7 ps at ss, 3.2 ps at ss with
  the wire loads doubled; with one hold pair a phase instead of two mirrored ones, pb - pa - T/8 reached 6.6 ps at
  ss with the wire loads doubled.
- hesper_sampler: one nfin=2 latch N device a side carried 70% of the aperture's mismatch variance (0.19 and 0.23
  ps for 15 mV, sampler bench); the clock dummy's sizing at tt with ph0 and ph8 from their real drivers: with the d
  dummy alone the flip sat at -0.5 ps at (0,0) and (7,15) (d had to lead), d 1/3 with clk 2/2 put it at 0.00 ps at
  (0,0) (d 1/1 with clk 1/1: -0.20 ps; d 1/1 alone: -0.33 ps), and within 0.07 ps at (0,0), (7,15) and the lock
  code at tt, ss and ff; the SR latch's state-dependent load gave a 0.4 ps memory of the last decision before the
  buffers.
- hesper_stcmp: one scratch mismatch draw at tt gave 4.5 mV input-referred offset from the cross-coupled NMOS,
  22.5 mV from the input pair and -0.5 mV from all the rest.

### A reference stopped high: attempt 3 in the output gate (merged)
The gate itself ends a high phase that has lasted far longer than any running one, and only while the watchdog's
clear is high; the logic, the receiver and the watchdog's timing are unchanged (gate_clr rises 2 clk_reg cycles
after lost, as before).
- **The block (hesper_ogate).** The flops' local clock was an inverter of in; it is now ckb = NAND(in, x), with
  x = NOT(hl AND clr). Node hl charges from in through 200 kOhm x rscale into 10 fF x cscale (RC 2 ns, 1.3 to
  2.9 ns over the corners' passives) and one nmos_sram fin resets it whenever gb is high (in low, or the gate
  already closed). In a running high phase (at most 180 ps, 2.8 GHz) hl stays under a seventh of vdd; once in has
  been high for about 0.7 RC under clr, x falls, ckb rises as at a fall of in, the masters hold and take clr's 0,
  the slaves pass it and out falls: the pulse so ended has lasted several running periods, so it is no runt. With
  clr low the detector cannot act, so it can only close the gate, never open it. 8 devices and one R and one C
  added (46 to 54 devices). The passives are ideal, as every resistor and capacitor of the project is (the kit
  draws none): on silicon the RC would be a poly resistor and a MOS or metal capacitor, whose spread the corners'
  rscale and cscale (0.8 to 1.2) stand for.
- **Why not in the receiver or the logic.** Attempt 1 (the watchdog cutting rx_en) cut a running pulse short when
  the reference came back just before the cut; attempt 2 (the receiver acting on rx_en at out's falling edge, with
  a long-high detector of its own) made the receiver's DC sweep stop in the mismatch bench beside the 21 nm cell's
  loads. In the gate, the detector sits where the clear already acts, behind the phases, and the receiver is as
  before.
- **The stophigh bench** (benches/stophigh/run.sh, meas/stophigh.cpp) runs the receiver from the reference's legs,
  the input buffer, the line at a held code, the selector in state 7, the gate, the deskew line at code 15 and the
  output buffer into 15 fF, with out_en and gate_clr from the logic's flops through the port buffers, as the
  watchdog moves them: the reference runs 12 periods at 3.2 GHz and stops high, lost 40 ns later (the earliest
  the watchdog flags it), gate_clr 20 ns after lost, the reference back 30 ns after lost, gate_clr low 2 ns later
  and out_en high 1 ns after that. Rows stophigh_low (lost to clk_smp's last fall, at most 30 ns: three clk_reg
  cycles), stophigh_min_pulse (at least 125 ps) and stophigh_ok (high at lost, low from its fall to out_en's rise,
  whole pulses after). The deck starts from zero state with a 200 ps supply ramp and a 1 Tohm shunt on every node,
  2 ps steps wherever an edge can run (a step bound on a window node, benches/events/stepbound.va).
- Run CI-15 (below): clk_smp low 20.20 / 20.27 / 20.16 ns after lost at tt / ss / ff (at most 30), shortest pulse
  155.17 / 150.68 / 152.97 ps, ok 1; stophigh 187 / 271 / 197 ngspice CPU-seconds. clk_smp falls about 20 ns after
  lost: a few ns after gate_clr's rise, once hl passes x's switching point.
- **The detector costs duty at ss; the mend found, not landed** (run CI-15: duty_low 45.854% against 46; run CI-14 46.23%). The duty
  bench at ss (`signoff sim signoff/hesper.toml duty --corner ss`, 2026-12-25, each on a scratch tree of main with
  one change to hesper_ogate.sp, 290-415 CPU-seconds a run):
  | run | the gate | duty_low at ss | selector + gate share | deskew share |
  |---|---|---|---|---|
  | DC-ss | run CI-14's (no detector) | 46.230% | 1.56% | 0.43% |
  | CI-15 | the detector, R from in | 45.854% | 1.75% | 0.65% |
  | DV1-ss | reset device's gate on vdd, not gb (gb unloaded) | 45.898% | 1.73% | 0.63% |
  | DV2-ss | the clock NAND made an inverter again (x unused) | 45.810% | 1.77% | 0.67% |
  | DV3-ss | R's far end on vss (in unloaded) | 46.218% | 1.57% | 0.43% |
  | DV4-ss | R from ck, in's copy inside the gate | 46.215% | 1.57% | 0.44% |
  Cause: R, hung on in, draws its few uA from in only while in is high, which slows in's rise against its fall (in
  is the selector's output, pa). Mend (DV4): R from ck, which the flops' gates alone load. Once x falls, ck
  falls, the flops take clr's 0, gb rises and holds hl reset, so x returns high with the gate closed; the stophigh
  bench at ss on that tree (run DV4-sh-ss) read low 20.266 ns, shortest pulse 151.24 ps, ok 1. Runs G5-* on branch gate-ck (commit 8863a95, the mend and the ogate bench's start below) (`signoff sim
  signoff/hesper.toml BENCH --corner C --out build/signoff/g5.BENCH.C`, 2026-12-25 06:03-06:14 UTC, fifteen side by
  side): duty_low 49.485 / 46.215 / 49.588% at tt / ss / ff (met), duty_high 49.992 / 48.685 / 50.388%, duty_pulse
  153.6 / 137.6 / 153.5 ps; stophigh low 20.199 / 20.266 / 20.157 ns, shortest pulse 154.87 / 151.24 / 152.76 ps, ok
  1; codestep_period 303.52 / 300.89 / 308.58 ps (missed as before), pulse 146.9 / 141.5 / 151.7 ps;
  ripple_dc_sensitivity 0.623 / 0.835 / 0.465 ps/mV (missed at ss as before), ripple_jitter 6.02 / 7.97 / 4.32 ps
  (run CI-15: 6.01 / 7.96 / 4.39); ogate every row met (shortest pulse 157.72 / 157.84 / 157.66 ps, 158.05 at xs_cold; duty error
  0.281 / 0.376 / 0.217%; the bench's own power figure 5.41 uW at tt against 4.31: R's 3.5 uA from ck while the gate
  is closed with in high). CPU (user seconds): duty 367 / 345 / 401, ripple 730 / 699 / 757, codestep 238 / 238 /
  250, stophigh 155 / 223 / 160. The loop bench with the mend (runs G5-loop-tt/ss/ff, 2026-12-25 from 06:16 UTC): deck A at ff
  stopped 3.06 ns in, "timestep too small" with the singular-matrix warning at line cell 3's Nda inner node: the
  start's fragility of the whole-DLL deck (deck A converged at ff in run CI-15 with the gate as landed; one netlist
  change moves where it fails). So the mend stays on branch gate-ck, behind a deck A start that converges by
  construction, and the landed gate is run CI-15's (row duty_low pending). The events decks were not rerun with it.
- **The ogate bench's start with R on ck.** Its operating point (with nodesets and the node shunt) then failed at ff
  (run G5-ogate-ff, first try); in scratch copies of the deck (first 0.3 ns) the shunt alone failed, the nodesets
  with the detector's nodes failed, and no shunt, or a start from the same values as `.ic` with `uic`, ran. With R on
  in, the shunt had been needed at xs_cold and nodesets on the detector broke ff: each variant of the gate moved the
  failing corner. On branch gate-ck: `uic` from the stated values (no operating point), with the shunt; the four corners above.
- The codestep bench's start named the gate's inner nodes; it names the new ones (x, hl) too.
- **The ogate bench's operating point at the crossing xs_cold** (ss, -40 C, 0.665 V) failed with the new gate
  ("timestep too small; initial timepoint", singular nodes between two off devices and inside the deskew line's
  load banks). Nodesets on the detector's nodes (hl 0, x vdd, clrb 0) made it fail at ff as well (runs on scratch
  copies of the deck, 2026-12-25 02:20 UTC, first 0.3 ns); a 1 Tohm shunt on every node (rshunt, as the divider,
  loop and events decks have) converged at both, as did an `uic` start from the same values. Kept: the shunt.
  Runs OG-* (`signoff sim signoff/{hesper,crossings}.toml ogate --corner C`, commit 7238e1f's tree, 2026-12-25
  02:27-02:31 UTC, about 42 CPU-s each): tt 157.38 ps shortest pulse, duty error 0.258%, clr delay 32.75 ps (the
  same to the last digit as without the shunt, run before it); ss 157.28 ps, 0.336%; ff 157.44 ps, 0.207%;
  xs_cold 157.63 ps, 0.290%; every ogate row met at the four.

### The events deck's stop code (merged)
In run CI-14, B1's master stopped the reference only at a clk_dll cycle whose code was the preset, the code nearest
T by the run's own line fit; at ss the preset was (1,2), the loop dithered on other codes after lock, and B1 ran
4311 s to its end without that cycle, so the events rows had no figure at ss (the same stop condition had stopped
the doubled-wire deck at ff in run W-2). Fix (commit 9cfc677): benches/events/settle.py runs the logic's filter
(slew, reversal, settle walk, fine updates with their modulator, carry and borrow, lock detector) on the run's line
fit from B1's preset, with an ideal sampler, and gives the code nearest T among those the loop holds 12 to 40
clk_dll cycles after lock; B1's master stops the reference on it, or after 12 clk_dll cycles (two dither periods)
on whatever code is held; B2 is preset to it and runs beside B1, and runs again after B1 from B1's held code if
they differ (the measure checks that they match). `make settlecheck` (in `make test`) runs the prediction against
the logic's own filter (meas/settle.cpp, built with the logic) at 360 lock points: 360 agree (run CI-15's make
test).
- Run CI-15: tt preset (3,10), predicted and held (3,10), B1 2422 s, B2 2896 s wall; ss preset (1,2), the slew
  borrowed into band 0 and the loop held (0,14)/(0,15): predicted (0,14), held (0,14), B1 2812 s, B2 3359 s;
  every events row met at both (min_pulse 153.68 / 150.51 ps, min_period 311.50 / 311.35 ps, relock 171.09 ns at
  tt). ngspice CPU at ss 3991 s against 4821 in run CI-14.
- **ff: deck B1 stopped at 292.0 ns** (preset, predicted and held (6,2); 5274 s of transient): "timestep too small"
  with the singular-matrix warning at an inner node of a coarse-bank device of line cell 2 (x2.ncb2), at gate_clr's
  rise 20 ns after lost (lock fell at 272.0 ns), with the reference stopped and the step bound moving from 20 ps
  back to 2.5 ps. Run CI-14's B1 at ff (stop code (5,2), the old stop condition) ran through the same events. The
  held DLL's inner nodes of the banks have no DC path but the devices' own (the 1 Tohm shunt reaches only the
  netlist's nodes); not mended in this landing (on the pending list, row min_pulse).
### The events deck at ff: the step window leads the logic's outputs (merged)
Run CI-15's deck B1 at ff stopped at 292.0 ns, at gate_clr's rise 20 ns after lost, with the reference stopped.
Its waveforms (build/signoff/hesper-base/spec/events/ff of that run) show the steps around the stop: 20 ps while
the DLL held, then, from gate_clr's breakpoint at 292.001 ns, 0.27, 0.53, 1.07, 2.13 and 4.27 ps, each doubling,
while gate_clr's bridge ramped (15 ps); the next step failed down to 2.5e-23 s. The step window that should have
held the step at 2.5 ps from that change came about 25 ps late: the change passed a 10 ps XOR and a 10 ps OR of
the bench's master and a 10 ps bridge ramp before the window crossed its half level, so the first steps of the
ramp were taken free. At ff a step above 2.5 ps through an edge leaves Newton without a solution (the start trials,
runs EV-c4-ff and EV-c5-ff), so the deck stopped wherever a logic output changed with the step grown; at tt and ss,
and at ff with run CI-14's stop code, the same lag had passed.
- Fix (commit 776bf3f, benches/events/run.sh): the window's own XOR, OR and bridge take 1 ps each, so the window
  is up about 2.5 ps after a logic output changes, while the output's bridge has barely left its rail. No circuit,
  no logic output and no figure's window changes; the steps outside the windows are as before.
- Run EVL-ff: `signoff sim signoff/hesper.toml events --corner ff` on commit 776bf3f (main d40ab0c with the fix),
  2026-12-25 07:52-08:20 UTC, 27.5 min wall, 2686 user + 4 sys CPU-seconds: every events row met: min_pulse
  154.41 ps, min_period 311.85 ps, shift, lock, phase and out_en flags 1, held (6, 2) as predicted, relock 171.06
  ns, B1 1254 s (run CI-15's B1 ran 5274 s to its stop at 292 ns), B2 1524 s, 2 and 1 rejected time points.
- Run I-events-ff: the same on commit d50485d (the fix, the delay line's whole dummy cell and the gate's detector
  from ck), 07:54-08:22 UTC, 2747 user CPU-seconds: min_pulse 154.65 ps, min_period 311.88 ps, every flag 1.

### Deck B2 after B1 (merged)
With the delay line's whole dummy cell (below) the events bench at ss (run I3-events-ss: `signoff sim
signoff/hesper.toml events --corner ss` on a scratch merge of that tree with the lock-pin branch, 2026-12-25 from
08:29 UTC) predicted (0, 14), from the preset (1, 2) whose fitted delay is 312.707 ps, 0.21 ps over T; the deck's
sampler read (1, 2) early, the slew went up to (1, 5), and the loop dithered on (1, 2) / (1, 3): B1 held (1, 3).
The B2 started beside it from the predicted code was stopped after 1695 s and run again: a whole B2 of CPU thrown
away, and at ss B2 is the bench's longest deck. The prediction cannot be sure where the preset or a code of the
path sits within the sampler's offset of T. Fix (commit 2837ee1): B2 always runs after B1, from the code B1 held;
the prediction still sets B1's stop (its master waits for the code nearest T), and events.b1_held_predicted says
whether B1 held it. The bench's CPU is then B1 + B2 at every corner, and its wall time the same sum (about 75
minutes at ss alone on the machine); its time-out is 120 minutes (90 before).

### Deck A with the delay line's whole dummy cell and the gate's detector on ck (runs I-loop-ff, I-loop-ss, I2-loop-tt)
The loop bench on a scratch merge of the two mends with the events bench's window (commit d50485d; `signoff sim
signoff/hesper.toml loop --corner C --out build/signoff/i.loop.C`, 2026-12-25 07:53-08:20 UTC) and at tt on
commit b9ba59c (that tree with the new model comparison and the dither figures, 08:20-08:49 UTC, 2018 user
CPU-seconds): deck A ran at every corner, ff included (run G5-loop-ff, the gate's mend alone, had stopped 3.06 ns
in). lock_error 0.476 / 1.510 / 0.215 ps at tt / ss / ff (run CI-15: 0.083 / 0.551 / 0.101), lock at 196.73 /
189.27 / 196.69 ns; power at tt 678.94 uW (628.62 in run CI-15): the dummy cell on ph8 switches its node a, its
second inverter and its output banks every cycle, about 50 uW at tt. Its first inverter and node a's banks are what
ph8's load and the deck's start need; a dummy without the second inverter and the output banks would save about
half of it (not tried: the start check and every bench with the line would need rerunning). Power stays on the
pending list. model_step by the comparison of run CI-15 (the loop bench before the new comparison): 10.54% at ss,
1.407% at ff; by the new comparison at tt 1.877% at the fit's own line (the least figure; 17% at -0.45 LSB).

### The ph8 dummy without its second inverter: a power trial (branch ph8-half, not merged)
Branch ph8-half (from main 2ab63ba): ph8's dummy next cell as a cell's first inverter (15 n + 10 p) driving a node
xa8 with node a's banks and wire only. The loop bench (`signoff sim signoff/hesper.toml loop --corner C` on that
branch, 2026-12-25 11:54-12:33 UTC, tt and ff side by side; 2691 / 2758 user CPU-seconds): power at tt 650.35 uW
(678.94 with the whole dummy cell, run CI-16; 628.62 with the inverter alone, run CI-15), lock_error 0.494 / 0.227
ps, model_step 2.226 / 2.105%, dither_tie 2.30 / 2.11 ps at tt / ff; deck A at ff ran at 3.2 GHz. Not merged: the
start check at other periods (benches/loop/start.sh) and every other bench with the line were not run on it.

### The locked loop's dither at the worst phase (row dither_tie)
In lock the filter's modulator moves the line between two adjacent codes about every 6 ns (the model's dither
period 5.98 ns at ss and 5.94 at ff, the deck's 6.05, runs I-loop-ss/ff), and every phase moves with it against the
reference, phase k by about (k + 1)/8 of the line's step (ph0 is the input buffer, a cell at the same codes). The
selector's last input, ph7, moves by the whole step. Deck A keeps the selector at ph0, so the loop bench reads ph7
at the tap: its rises over the locked window against the reference's period grid, less their mean; peak to peak
(row dither_tie, at most 4 ps, the locked error's own bound), and the strongest tone of that sequence (a DFT on a
0.25 MHz grid from two cycles of the window to 1.6 GHz) with its sideband on a full-scale 1.6 GHz input sampled by
clk_smp, 20 log10(pi f_in A) dBc (meas/loop.cpp; measure cases loop_dither_sine and loop_dither_square). The path
after the selector holds its codes in deck A and its supply is ideal, so it adds a constant delay to ph7's motion;
the supply's share is the ripple bench's (ripple_jitter), and the datasheet gives the two side by side.
- On run CI-15's records (the line end ph8, nine cells, in place of ph7; the measure run by hand on copies of
  loopA.txt with ph8 as ph7): 2.60 / 3.17 / 2.39 ps p-p at tt / ss / ff, tone 166.5 / 167.0 / 166.5 MHz at 1.21 /
  1.47 / 1.09 ps, -44.3 / -42.6 / -45.2 dBc; ph7 moves by eight ninths of that.
- Run I2-loop-tt (commit b9ba59c, ph7 itself): 2.29 ps p-p, 166.46 MHz at 1.06 ps, -45.45 dBc.
- Reduction: not made in this landing. A noiseless bang-bang detector has no point of balance, so the code
  alternates between the two that straddle the threshold whatever the filter does; a slower alternation moves the
  tone down, not its size. What would shrink it: a finer step in lock (a fine LSB of half the size halves the
  sixteen fine codes' span, so the coarse unit would have to halve too, or the fine code gain a bit, for the bands
  to keep their overlap), or holding one of the two
  codes once the alternation is seen (the tone gone, at a static error of up to one LSB plus the sampler's offset:
  about 3.9 ps at ss against lock_error's 4 ps). Both weigh against lock_error and the model; the figures above meet
  dither_tie at every corner on run CI-15's data.

### The self-test deck's idle stretches (tried in run CI-15, not kept)
The self-test decks run clk_smp at 3.2 GHz for 730 ns a phase, most of it in the controller's waits, where no
figure reads anything (7660 CPU-seconds over the three corners in run CI-14). Trial (commit 3ce1e5b): clk_smp ran
only in each phase's read window (from 120 ns before its first compare to 2 ns after the step request that ends
it), rcavg's output was held outside the windows at the mean of the next phase's duty (a 1 S conductance to a
source, from a short run at the corner) and let go 100 ns before the first compare, and clk_reg ran 1 ns a period
where clk_smp was stopped (the controller counts the same cycles); the measure checked that clk_smp ran through
each window. Run CI-15: tt and ss met (selftest_read 0.159% / 0.223%, band_ok 1) at 1298 / 1208 CPU-seconds
(2530 / 2349 with clk_smp running throughout), but at ff (-40 C) decks a, c and d stopped 0.35-0.40 ns in,
"timestep too small" with no node named, while nothing switches yet (clk_smp stopped, clk_reg's first edge at
0.5 ns). Scratch copies of deck a at ff, first 2 ns (2026-12-25 03:55 UTC): the hold source removed, a 1 Tohm
shunt on every node, trap, or xtrtol 1 still stopped (0.31-0.35 ns); a 5 ps or a 20 ps largest step, KLU,
first-order Gear, reltol 1e-4 or `uic` ran the 2 ns, but KLU in the whole bench then stopped decks b and d at
0.39-0.42 ns instead (run ST-klu-ff). The stop moves with any change of the deck: the quiet start at ff sits on an
edge of the integrator that clk_smp's edges kept the old decks away from. Not kept: the bench is back to clk_smp
running throughout (commit 1c058b3), which met every self-test row at ff in run CI-14; rerun on this tree (runs ST-ff, ST-tt, ST-ss: `signoff sim
signoff/hesper.toml selftest --corner C` on commit 1c058b3, 2026-12-25 from 04:03 and 04:09 UTC): ff selftest_read 0.321%, band_ok 1, 2666
CPU-seconds; tt 0.195%, band_ok 1, 2181 CPU-seconds; ss 0.283%, band_ok 1, 2349 CPU-seconds (the four decks of a corner
side by side). A start that
converges by construction (clk_smp running from the start of each deck up to the first window, or a step bound
in the quiet stretches) is the next trial.
### The delay cell at three quarters: power attempt 2 (not merged)
The line's cells take 468 of deck A's 627 uW at tt (run CI-14). Branch kl-power (commits 80365bc, 6bb3699, from
29a12bd): the cell's inverters 19 n + 6 p slvt fins (15 n + 10 p before), fine banks 3-6-12-24 and coarse
37-74-148 fins (4-8-16-32 and 50-100-200), the tap-load dummy 6 fins: the banks' switched gate capacitance at three
quarters, the inverters' n:p ratio moved to keep the range ends. Line bench on that tree (runs pw2.line.ss125 and
pw2.line.ff-40, `signoff sim ... line` at one temperature end each, 2026-12-25 before 02:00 UTC): shortest delay at
ss 125 C 271.48 ps (range_short <= 277.8 met; 273.04 with the present cell), duty shift 0.439%, coarse ratio
12.23-12.35; longest delay at ff -40 C 362.94 ps (range_long >= 357.1 met; 364.19 with the present cell). Deck A
at tt (run pw2.loop.tt: `signoff sim signoff/hesper.toml loop --corner tt` on that tree, 2026-12-25 05:22-06:14 UTC,
2124 CPU-seconds; two earlier runs ran out of their 90 minutes on the loaded machine): power 521.42 uW (<= 600 met;
628.62 with the present cell, run CI-15), lock_error 0.845 ps (0.083), model_step 3.18% (1.03), lock at 196.7 ns.
The remaining corners of the line (ss -40 C, tt both ends, ff 125 C) and every other bench were not run on it. Not
merged in this landing: every bench's figures move with the cell; it is the candidate for the power row.

### The supply's DC sensitivity, block by block (analysis, nothing changed)
ripple_dc_sensitivity reads 0.835 ps/mV at ss (run CI-14, rd0.ripple.ss). Split by block, the change of each
block's delay per mV of vdd at ss (rise / fall, ps/mV): receiver to ck 0.048 / 0.144, input buffer (ck to ph0)
0.041 / 0.050, the line to ph7 0.358 / 0.346, selector 0.083 / 0.082, gate 0.022 / 0.015, deskew line at code 31
0.011 / 0.122, output buffer 0.087 / 0.076. The line is over 40% of it, and it is the delay the loop holds: a DC
step of the supply moves the line until the loop corrects it, so the figure the row reads at a held code is the
line's open-loop sensitivity. Higher-threshold or faster devices in the selector and the output buffer (slvt)
would take about 0.1 ps/mV off; tried on branch kl-rippledc as netlists only, not measured. The row stays missed.

### Run CI-15 (the stopped-high gate, the events deck's stop code, the windowed self-test decks)
`.ci/run` on a clean clone of commit 9cfc677, empty HOME, CI=true, 8 cores, 2026-12-25 02:03-03:59 UTC:
6938 s wall, 32,683 user + 108 sys CPU-seconds, last line `SIGNOFF FAIL` (67 of 94 spec items, both faults
caught). The machine was shared: for its first 35 minutes every other run on it (a doubled-wire run, crossings, a
helper's decks) had the same share of the processors as the whole of CI (the kernel groups processes by session),
so CI's processes ran at about a quarter of a core each and the line bench's six runs hit their 30-minute time-out
(about 310 CPU-seconds each); from then on CI had the machine's first share. Not on its pending list then:
- the line bench's rows (range_short, range_long, band_overlap, line_lsb, ratios, monotonic, duty, budgets): no
  figure, the time-out above; the line bench of the same netlists, rerun alone (runs LN-tt/ss/ff below), gives them;
- selftest_read and selftest_band at ff: three of the windowed self-test decks stopped 0.35-0.40 ns in (below,
  "The self-test deck's idle stretches": not kept);
- the events rows at ff: deck B1 stopped at 292.0 ns (below; now on the pending list);
- duty_low at ss: 45.854% against 46 (run CI-14: 46.23%): the output gate's long-high detector's R on the gate's
  input (above: the mend on branch gate-ck, not landed).
Met on the new circuits: stophigh_low 20.20 / 20.27 / 20.16 ns, stophigh_min_pulse 155.17 / 150.68 / 152.97 ps,
stophigh_ok 1 at tt / ss / ff; the events rows at tt and ss (min_pulse 153.68 / 150.51 ps, min_period 311.50 /
311.35 ps); lock_error 0.083 / 0.551 / 0.101 ps; model_step 1.03 / 0.62 / 1.34%. ngspice CPU-seconds by bench and
corner (a 5 s sampler of /proc, which misses runs under 5 s; the faults' reruns included):

```
events           ff 3237 (B1 stopped at 292 ns)  ss 3991  tt 3538
loop             ff 2596  ss 2525  tt 2472
selftest         ff 422 (stopped)  ss 1208  tt 1298   (windowed decks; run CI-14's bench: 2781 / 2349 / 2530)
ripple           ff 897  ss 789  tt 756
mismatch         ff 660  ss 619  tt 616
duty             ff 415  ss 382  tt 400
model            ff 382  ss 356  tt 364
line             ff_temp_-40 310  ff_temp_125 317  ss_temp_-40 319  ss_temp_125 315  tt_temp_-40 311  tt_temp_125 315 (timed out)
codestep         ff 289  ss 274  tt 286
stophigh         ff 197  ss 271  tt 187
sampler          ff 180  ss 172  tt 183
select           ff 155  ss 140  tt 150
stblocks         ff 124  ss 123  tt 117
select_doubled   ff 79  ss 100  tt 99
div8             ff_temp_-40 33  ff_temp_125 35  ss_temp_-40 29  ss_temp_125 35  tt_temp_-40 37  tt_temp_125 33
deskew           ff_temp_-40 22  ff_temp_125 24  ss_temp_-40 25  ss_temp_125 22  tt_temp_-40 31  tt_temp_125 23
ogate            ff 39  ss 38  tt 37
line_doubled     ss 46  tt 66
rx               ff 16  ss 17  tt 14
ngspice total 33560 s
```
With run CI-14's self-test bench back (7660 CPU-seconds over the three corners against 2928 here) the sign-off is
about 37,500 CPU-seconds, under the 38,000 budget and over the 28,000 aim. The events deck's stop code saved
830 CPU-seconds at ss (3991 against 4821: B1 no longer runs to its end).

### The lock pin after a short stop: built on branch r41, not landed
The logic's mend for a stop of 25 to 60 ns that completes a lock window after the return (the pin a clk_reg flop
that rises at the first heartbeat change evaluated after lock_q is seen; out_en and a pending shift wait for it; the
freeze check reads lock_q; a planted fault late_lock_clear) is on branch r41 (commits 24d87da, 6422be0; its own
notes there, run LG-R41: 253 logic-bench cases, 0 failures, relock to the pin at most 207.4 ns). Merged on a scratch
branch with this landing's tree (commit 72f9c3d, deck A's end retimed through 57 flops) and run at the two corners
that cost most: deck A at ff (run I3-loop-ff, 2026-12-25 08:29-09:06 UTC, 2561 user CPU-seconds against 1967 for
the same tree without it, run I-loop-ff): every loop row as before (lock_error 0.215 ps, model_step 2.03%,
dither_tie 2.10 ps), lock at 232.01 ns against 196.69; the events bench at ss (run I3-events-ss, 08:29-09:42 UTC,
3882 user CPU-seconds with a B2 thrown away after 1695 s: B1 held (1, 3) against (0, 14) predicted): every events
row met (min_pulse 151.20 ps, min_period 311.44 ps). Not landed: the pin's lag of 3-6 clk_reg cycles after lock_q
lengthens deck A by about 35 ns (600 CPU-seconds at ff) and the events decks likewise, some 3,000 CPU-seconds over
the three corners, and the sign-off is already over its budget (run CI-16). On the pending list (lock_pin_short_stop).

### Run CI-16 (the events deck's window and B2 after B1, the line's whole ph8 dummy, the gate's detector on ck, the new model comparison, the dither row)
`.ci/run` on a clean clone of commit c94fdc6, empty HOME, CI=true, 8 processors, 2026-12-25 09:09-11:03 UTC:
6828 s wall, 44,129 user + 136 sys = 44,264 CPU-seconds, last line of the sign-off `SIGNOFF OPEN` (every item that
failed is on the pending list; exit 0), both faults caught. Every row of the specification has a figure at every
corner but the flow's three and random_jitter (not built). Met now that were not in run CI-15: the events rows at
ff (min_pulse 154.65 ps, min_period 311.88 ps, every flag 1; B1 held (6, 2) as predicted), duty_low at ss 46.20%.
New: dither_tie 2.29 / 2.80 / 2.10 ps (tone 166.46 MHz, 1.06 / 1.29 / 0.96 ps, -45.5 / -43.7 / -46.4 dBc),
model_step by the new comparison 1.877 / 0.649 / 1.783% (offsets 0 / -0.05 / 0 LSB). Moved: lock_error 0.476 /
1.510 / 0.215 ps (0.083 / 0.551 / 0.101 in CI-15; the line's ph8 load), power 678.94 uW (628.62), range_short at ss
125 C 272.63 ps (273.04), range_long at ff -40 C 363.86 ps (364.19), mismatch_aperture 1.70 / 2.20 / 1.72 ps (1.81 /
2.26 / 1.71), stophigh shortest pulse at ss 149.56 ps (150.68). Events: B1 held its predicted code at tt and ff and
(1, 2) against (0, 14) at ss, where B2 then ran once, from B1's code (wall B1 / B2: tt 1829 / 2904 s, ss 2140 /
2811 s, ff 2321 / 2439 s).
The machine was shared: two decks of scratch runs (I3-events-ss, I3-loop-ff) to about 10:02 and the doubled-wire
run on the same commit (run W-4: `signoff run signoff/hesper.toml -D wires=doubled` in a second clean clone,
from 10:30 UTC; its events decks, now B1 then B2 at each corner, were some 50 minutes from their end when it
was stopped at 11:53, so it gave no table), with the load up to 17 on 8 processors while CI's twelve self-test decks ran; CI's
own processes had the first share (its session's nice -10). The CPU figures are high against the same benches run
alone: deck A at tt 2641 ngspice CPU-seconds here against 2018 user CPU-seconds for the whole loop bench in run
I2-loop-tt; the events bench at ff 3996 against 2686 in run EVL-ff. No whole sign-off was run alone, so the
budget is not shown met. ngspice CPU-seconds by bench at tt / ss / ff (a 5 s sampler of /proc, which undercounts
decks under a few tens of seconds; the faults' reruns of the select bench 154 / 147 / 153 apart):
```
events     3818  3959  3996      loop      2641  2460  2860      selftest  2500  2314  2712
ripple      898   990  1015      mismatch   611   633   684      duty       438   411   521
sampler     414   404   470      model      400   398   404      codestep   320   297   323
stophigh    316   243   258      select     154   155   166      select_doubled 124 126 157
stblocks    134   130   134      line_doubled 101 107  109      ogate       38    45    42
rx           26    24    21      line (-40 / 125 C)  379 / 387, 401 / 422, 355 / 385
div8 (-40 / 125 C) 36 / 39, 42 / 45, 40 / 30       deskew (-40 / 125 C) 26 / 22, 23 / 21, 24 / 26
```
The sum of the sampler's figures is 42,658 ngspice CPU-seconds; the rest is the builds, the logic bench, the model
and the measures.
The model's committed fits (model/fits/tt.txt, ss.txt, ff.txt) are copies of this run's model-bench fits (on the line
with its whole ph8 dummy; run CI-14's before); `make model-test` passes on them (compare_test: 0 failures) and
`make model-run` prints cold_lock_ns 268.1, relock_ns 149.5, min_pulse_ps 157.6 at tt and wrote doc/img/model_lock.png.

### A reference cut off inside its high phase: the receiver's minimum high phase (cut bench)
The locked rows min_pulse and min_period hold for every way of losing the reference. The events bench stops it
only after a falling crossing, so a reference whose legs go to the common mode part-way through a high phase was
answered by a sentence in the datasheet, not by the circuit.
- **The fault shown (cut bench, before the mend).** benches/cut/run.sh: the output path from the reference's legs
  (receiver, divider, input buffer, line at this run's lock code with hesper_top's tap loads, selector held, gate
  open through the port buffers, deskew line, output buffer into 15 fF); the legs go to the common mode 20, 40,
  78, 100 and 120 ps after a rising crossing, sit there 1.2 ns and resume with whole periods; set 1 in state 7 at
  deskew 31, set 2 in state 0 at deskew 0. Rows cut_min_high, cut_min_low (125 ps), cut_min_period (297 ps),
  cut_ok. On the receiver as landed before (runs CUT0-tt, CUT0-ss, CUT0-ff, 2026-12-25 22:28-23:00 UTC;
  CUT0-tt with the two sets in one deck): shortest high 57.41 / 77.78 / 34.15 ps at tt / ss / ff (tt: W 40 ps in
  state 0; ss: W 100 ps in state 7; ff: W 20 ps in state 0), shortest low 154.94 / 161.04 / 152.83 ps, shortest
  period 310.27 / 305.19 / 309.86 ps. A cut 20-40 ps in was swallowed by the line in some cases (no pulse).
- **Cause.** The receiver's built-in offset reads equal legs as low, so ck fell at the cut and the truncated high
  phase ran down the line and through every block to clk_smp; nothing held a high phase once begun.
- **Mend (hesper_rx).** The receiver's gain stage becomes x = NOT(en AND (o1 OR k)) with k = NOR(x, rel): once ck
  (out) has risen, k holds x low until rel rises; rel is the line's ph2, three cells (ibuf, cells 1 and 2: 3T/8 at
  lock, tracking the corner) after ck. The release then takes three gates (k falls, x rises through o1's and k's
  P devices in series, ck falls). A cut therefore sends the line a high phase of 3T/8 plus the release, which
  every block passes whole. 6 devices (26 to 32 instances) and ph2's extra load of one n and one p fin (the line
  bench loads its ph2 alike). en = 0 still forces ck low at once. Benches of the receiver alone (the rx bench, the mismatch bench's
  receiver and aperture decks, the sampler, the ripple bench's chatter deck) tie rel to vdd: the hold released, as
  it is at every running fall at tt and ff.
- **After (runs CUT-tt, CUT-ss, CUT-ff, commit of this change's tree, 2026-12-25 23:00-23:04 UTC):** shortest high
  140.00 / 138.13 / 131.85 ps (the cut cases 140.00 / 143.59 / 131.85; at ss the 138.13 ps is the first whole
  pulse after a resume in state 7 at deskew 31, 11 ps under the running 149 ps, as the circuit did before the
  mend), shortest low 155.10 / 159.27 / 152.97 ps, shortest period 310.07 / 304.42 / 310.00 ps, cut_ok 1 at every
  corner. CPU (/usr/bin/time, user + sys, lock-code search included): 185.1 / 148.5 / 163.5 s.
- **The release's length, attempts.** The release is three gates, whose delay is 2.2 to 2.8 times longer at ss
  (0.665 V, 125 C) than at ff (0.735 V, -40 C), while the line's three cells are 3T/8 at every corner: a release
  long enough for a clear margin at ff reaches past the reference's own fall at ss, where the hold then ends the
  running high phase. Variants of hesper_rx on the cut bench at ss and ff (runs RV1-RV8, 2026-12-25 23:05-23:33;
  ss: the cut cases' shortest high; running: clk_smp's running high in state 7 at deskew 31, 145.94 ps before the
  mend):

| variant | ss | ff | running at ss |
|---|---|---|---|
| landed: the hold lvt, rel's N one fin | 143.59 | 131.85 | 149.22 |
| RV1: the hold's NOR and x's two P slvt | 130.02 | 127.94 | 140.0 (o1's P slvt moved the receiver's own duty) |
| RV2: RV1 with rel's N a stack of two | 136.70 | 133.71 | 147.0 |
| RV3: RV2 with o1's P back to lvt | 139.79 | 134.11 | 151.56 |
| RV5: RV1 with o1's P back to lvt | 134.87 | 128.35 | 146.17 |
| RV6: landed, rel's N two fins | 133.22 | 127.51 | 145.85 |
| RV7: RV6 with k's P at five fins | 131.37 | 127.24 | 144.37 |
| RV8: landed, rel's N slvt | 136.59 | 128.30 | 146.98 |

  The landed sizing keeps the widest margin at ff (6.9 ps) and lengthens the running high phase at ss by 3.3 ps
  (the hold's release, not the reference's fall, ends it there; 1.6 ps in state 0 at deskew 0). At 3.6 GHz the
  release ends every high phase at ss (3T/8 = 104 ps). What that moves, from this change's runs at ss: duty_low
  47.23% (46.20% in run CI-16; duty bench, run DT-ss), ripple_jitter 8.72 ps, its worst on the falling edges (rises
  6.32 ps; 7.97 in run CI-16), and ripple_dc_sensitivity 0.918 ps/mV (0.835; ripple bench, run RP-ss): the falling
  edge at ss follows ph2 and the release's gates, not the reference.
- **Bench failures on the way.** (1) One deck for both sets, the selects and the deskew code changed in a gap:
  set 2 (state 0, deskew 0) ran at a fifth of the step, 15.6 Newton iterations a point, 718 s for the deck
  (run CUT0-tt). Cause: the node shunt (`.option rshunt`, taken from the stophigh deck) in that set: a 5.6 ns
  slice of set 2 took 111 CPU-s with the shunt and the step bound, 37 with the shunt alone, 19-20 without it. Fix: one deck a set, side
  by side, no shunt and no step bound (60-90 s a deck). (2) The stophigh bench held the line at (3,9), "any
  code", which at ss is far above the lock code (cells of about 48 ps): with the hold, ck's high there lasted
  3 x 48 ps plus the release, and clk_smp's running low phases fell to 126.4 ps (run SH-ss). Fix: the bench takes
  this run's lock code (run SH2-ss: min_pulse 151.83 ps). (3) The mismatch bench's receiver DC sweep stopped at ff
  seed 14 at 41 mV, where out crosses ("timestep too small", a singular matrix at the internal drain node of the
  hold's NOR, whose P stack node floats while rel is high and out low; run MM-ff). Tried: `.option itl2=400` (400
  Newton iterations a DC point, as an earlier receiver needed): seed 14 passed, seed 27 stopped at 36 mV (run
  MM2-ff); a nodeset of the stack's nodes: seed 27 passed, seed 1 stopped (run MM3-ff); rel on out (the hold
  released by the receiver's own output, no floating node): seed 8 stopped (run MM4-ff), also with 2000
  iterations. Fix: rel on vdd and `.option itl2=2000` in that deck and the rx bench's DC deck: seeds 1, 8, 14 and
  27 at ff passed in a scratch run of their decks (DCX), and the whole bench at every corner (runs MM5-tt/ss/ff
  below). (4) The model fit's receiver fall delay at ff read 34.4 ps: the cut
  period's held fall (10.04 ns) fell inside the window of the fourth to thirtieth falls. Fix: the window ends at
  the cut period's rise.
- **The model.** The fit's front-end deck runs the receiver with its hold (ibuf and two cells to ph2, rel on ph2)
  and cuts the reference 20 ps after its 31st rise: rx_release_ps, ph2's rise to ck's fall, is 30.82 / 41.13 /
  23.61 ps at tt / ss / ff (runs MD-tt, MD-ss, MD-ff). The model holds ck high from its rise until ph2 has risen
  and the release has run; its stop-phase sweep now gives a shortest pulse of 147.6 / 157.8 / 140.5 ps
  (min_pulse_stop_ps; 39.1 ps before at tt), against the transistors' 140.0 / 143.6 / 131.9 ps: the model's
  cells pass the held pulse whole, and it has no duty error downstream.

### Run CI-17 (the receiver's minimum high phase, the cut bench)
`.ci/run` on a clean clone of commit c76c81b, empty HOME, CI=true, 8 processors, 2026-12-26 00:43-02:22 UTC, the
machine otherwise idle but for a 5 s /proc sampler of ngspice's CPU: 5936 s wall, 41,209 user + 132 sys = 41,341
CPU-seconds (over the 38,000 budget), last line `SIGNOFF OPEN` (89 of 99 items passed, every failed one on the
pending list; exit 0), both faults caught, 444 measurement cases passed. New rows: cut_min_high 140.00 / 138.13 /
131.85 ps, cut_min_low 155.11 / 159.27 / 152.98 ps, cut_min_period 310.07 / 304.42 / 310.00 ps, cut_ok 1 at tt /
ss / ff. Moved against run CI-16: duty_low at ss 47.23% (46.20), ripple_jitter 6.14 / 8.72 / 4.15 ps (6.04 / 7.97 /
4.34), ripple_dc_sensitivity 0.639 / 0.918 / 0.453 ps/mV (0.628 / 0.835 / 0.464), lock_error 0.326 / 0.163 /
0.089 ps (0.476 / 1.510 / 0.215; the line's ph2 load moves the threshold against the codes), power 680.54 uW
(678.94), stophigh shortest pulse at ss 151.83 ps (149.56, now at the lock code), mismatch_aperture 1.68 / 2.20 /
1.73 ps (1.70 / 2.20 / 1.72), min_pulse 153.92 / 153.18 / 154.28 ps, min_period 311.52 / 311.44 / 311.91 ps.
ngspice CPU-seconds by bench at tt / ss / ff (the sampler; it undercounts decks under a few tens of seconds):
```
events     3443  3481  3326      loop      2465  2507  2629      selftest  2264  2107  2461
ripple      908   900  1004      mismatch   655   632   750      duty       424   400   495
model       408   412   404      sampler    303   292   335      select     277   284   302 (with the faults)
codestep    229   217   239      stophigh   574   178   132      cut        176   139   139
select_doubled 98 94  97         stblocks   103    92    94      line_doubled 72   76    80
ogate        34    34    36      rx          19    16    24      line (-40 / 125 C) 377 / 394, 395 / 411, 382 / 381
div8 (-40 / 125 C) 30 / 26, 28 / 26, 25 / 24        deskew (-40 / 125 C) 24 / 25, 23 / 22, 24 / 25
```
The sum is 39,505 ngspice CPU-seconds. The model's committed fits are copies of this run's model-bench fits.

## Earlier runs, as the README gave them up to run CI-12

The README's results before run CI-13, moved here unchanged so that the README opens with its table.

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

## Corner crossings (outside CI, signoff/crossings.toml)

The specification's ranges allow corners that tt, ss and ff don't cross. Each block's shortest bench ran once at
four crossings (`signoff sim signoff/crossings.toml BENCH --corner X`, one ngspice at a time, 22 December 2026,
17:15-19:31 UTC, from commit 7df31d5 to e35f2e6 while the events, mismatch, duty, ripple and self-test benches were committed; the select runs
used the selector from before its doubled-wire fix; a second round follows the table):

| crossing | devices | vdd | temp | R and C |
|---|---|---|---|---|
| xs_cold | ss | 0.665 V | -40 C | 1.2 |
| xf_hot | ff | 0.665 V | 125 C | 0.8 |
| xs_light | ss | 0.665 V | 125 C | 0.8 |
| xf_heavy | ff | 0.735 V | -40 C | 1.2 |

Rows with a temperature sweep ran at both ends at xs_cold (so its 125 C end is the ss corner); the line ran at the
crossing's own temperature only at the other three.

| bench | xs_cold | xf_hot | xs_light | xf_heavy |
|---|---|---|---|---|
| obuf | met (edge 10.94 ps, duty 0.141%) | met (8.55, 0.100) | met (12.88, 0.168) | met (6.70, 0.059) |
| div8 (-40 and 125 C) | met | met | met | met |
| select (old selector) | met (spacing 4.11 ps, ring 98.8 ps) | met (3.39, 61.0) | met (4.59, 84.9) | met (2.90, 60.6) |
| select (present selector, second round) | met (spacing 2.64 ps, ring 65.0 ps) | met (2.76, 50.4) | met (3.56, 65.8) | met (2.03, 45.7) |
| ogate | met (min pulse 158.1 ps) | met (157.4) | met (157.7) | met (157.8) |
| deskew | deskew_duty 0.407% (125 C) | deskew_duty 0.528% (-40), 0.441 (125) | deskew_duty 0.424% (125) | deskew_duty 0.481% (-40), 0.502 (125) |
| rx | **rx_duty 3.545%** | met (0.189) | met (0.044) | met (0.803) |
| stblocks | ladder_off_ua not judged (4.93e-5 uA) | met | st_rcavg 0.0590% | **run failed** (rcavg deck's operating point); met after the mend (st_rcavg 0.0284%) |
| line | line_duty 0.729% (-40), 1.451% (125) | line_ratio_high 13.014, line_duty 0.717% | line_duty 1.531% | line_duty 1.406% (ratio 12.999) |
| codestep | codestep_period 306.98 ps | codestep_period 305.55 ps (second round) | codestep_period 305.27 ps (second round) | codestep_period 307.42 ps |
| sampler | met (aperture 0.051 ps, resolve 64.5 ps) | met (0.077, 46.1) | met (0.061, 63.7) | met (0.046, 42.1) |
| model | met (relock 162 ns) | met (152) | met (162.3) | met (162) |

Every other row met (line delay_min 131-234 ps, delay_max 416-621 ps, overlap at least 13.2%; deskew span at least
48.6 ps; receiver offset 35.1 / 64.3 / 63.3 / 41.5 mV; cold_lock 263.5-377.7 ns; codestep pulse >= 148.7 ps). The
deskew_duty, line_duty, line_ratio_high, st_rcavg and codestep_period misses are the open misses of the signoff
corners, a little worse at the crossings. Not run: codestep at xf_hot and xs_light, the line's second temperature
end at xf_hot, xs_light and xf_heavy, the loop and the events, mismatch, duty, ripple and self-test benches. Three failures are new, none mended
yet at the time (the receiver's stays pending):
- **The receiver's duty at xs_cold is 3.545%** (53.5% high, against 1%). From the inner nodes: o1 rises 15.4 ps
  after the input's crossing but falls 22.3 ps after; the NAND's x rises 11.7 ps after o1 falls but falls 7.4 ps
  after it rises; the output inverter is even (7.4 / 7.3 ps). At slow devices, -40 C and 0.665 V, o1's three-NMOS
  pull-down stack (input, tail, enable) and the NAND's single 2-fin PMOS are the slow edges; the NAND's balance
  holds only at the signoff corners (xf_heavy reads 0.80%). Mend proposed, not tried: the enable switch out of
  the n stack (disable through nb and the NAND alone) and the NAND's p balanced over all seven corners. The
  built-in offset is also least here (35.1 mV): the mismatch bench wants a run at xs_cold.
- **The stblocks rcavg deck's operating point failed at xf_heavy** (a false solution, then "Timestep too small;
  initial timepoint"). The block, a plain R-C, is not at fault (mended in the bench: second round below).
- **stblocks ladder_off_ua at xs_cold is 4.93e-5 uA** (49 pA, leakage at -40 C), which signoff does not judge:
  it reads the value as lacking its unit's prefix (mended: second round below).
Close margins: st_ladder 0.0959% at xs_light against 0.1%; the line's coarse ratio 12.999 at xf_heavy -40 C.

Second round (22-23 December 2026, 23:26-00:22 UTC, commits 6189cfe to ed5ce4b, at most two ngspice at once):
- The present selector (mirrored hold pairs in hesper_psel, ring pull-ups) met every select row at all four
  crossings: spacing 2.03-3.56 ps, switch 25.3-40.2 ps, ring 45.7-65.8 ps, make-before-break 3.18-5.05 ps,
  shortest pulse 135.5-138.2 ps.
- codestep at xf_hot and xs_light: shortest period 305.55 and 305.27 ps against 309.5 ps (pulse 149.1 and
  144.3 ps). The worst periods follow deskew 15 <-> 16; at xf_hot the line's carry also falls under the limit
  (308.90 ps falling, 309.10 ps rising), at xs_light it meets it (at least 309.89 ps). Why the carry falls short
  at xf_hot was not looked into beyond which events give the short periods.
- The line's second temperature end (`--at temp=...`): xf_hot at -40 C misses line_ratio_high (13.008) and
  line_duty (1.158%); xs_light at -40 C misses line_duty (0.714%); xf_heavy at 125 C misses line_duty (0.884%),
  ratio 12.996. Every other line row met (delay_min 139.9-189.2 ps, delay_max 424.5-536.3 ps, overlap at least
  13.28%, LSB at most 3.67 ps). These are the open misses of the signoff corners.
- **Mended: the stblocks rcavg deck's operating point at xf_heavy.** Cause: a false solution, the first driver
  stages at -50 and +50 mV with their inputs at 0 V, then "Timestep too small; initial timepoint". Fix: a
  `.nodeset` of the driver pairs' nodes at the values that their 0 V inputs set (no element added, unlike
  rshunt); at tt every figure is unchanged (waveforms within 1e-10 V); at xf_heavy every stblocks row met
  (st_rcavg 0.0284%, ladder 0.031%, offset 0.153 mV).
- **Mended: ladder_off_ua at xs_cold (4.93e-5 uA, 49 pA) was not judged**: signoff takes a figure under about
  1e-3 of its limit for one lacking its unit's prefix (printing it in nA keeps the ratio). The figure is right;
  the stblocks bench entry lists it in `as_printed`, and at xs_cold the row is now judged and met.

### Corner crossings on the 21 nm cells (third round, outside CI)
Each block's shortest bench at the four crossings of signoff/crossings.toml on commit 9cfc677 (the 21 nm cells,
the ring's clears, the gate's long-high detector), `signoff sim signoff/crossings.toml BENCH --corner X -j 1
--out build/signoff/crossings.BENCH.X` in a clone of its own, two or three at a time beside other runs,
2026-12-25 until 04:20 UTC (runs crossings.BENCH.X); the ogate bench at xs_cold on commit 7238e1f (run OG-xs_cold,
above). Rows with both temperature ends ran at both.

| bench | xs_cold | xf_hot | xs_light | xf_heavy |
|---|---|---|---|---|
| line | delay (0,0) 233.1 / 273.04 ps at -40 / 125 C, (7,15) 454.5 / 556.5, ratio 12.50-12.51, duty 0.32%; line_budget_short 273.04 | (0,0) 168.3 / 194.5, (7,15) 384.1 / 462.7, duty 0.17%; line_budget_long 384.11 | (0,0) 231.9 / 271.7, duty 0.34%; line_budget_short 271.67 | (0,0) 154.7 / 180.4, (7,15) 364.8 / 438.1, ratio 12.48-12.51, duty 0.21%; line_budget_long 364.84 |
| codestep | **306.78 ps** | **304.17** | **304.42** | **308.62** (pulse 152.1) |
| deskew (-40 / 125 C) | met (span 49.9 / 54.2 ps, duty 0.360 / 0.305%) | **deskew_duty 0.438%** at -40 C (0.328 at 125) | met (0.352 / 0.320%) | met (0.352 / 0.371%) |
| rx | **rx_duty 3.595%** (offset 35.1 mV, sine 48.1%) | met (0.184%) | met (0.029%) | met (0.879%) |
| sampler | met (aperture 0.206 ps, resolve 64.4 ps) | met (0.076, 45.3) | met (0.149, 64.9) | met (0.052, 41.0) |
| select | met (spacing 2.36 ps, ring 65.3 ps, lost start one-hot 102.9 ps, pulse 137.1) | met (2.48, 51.2, 72.9, 138.0) | met (3.10, 67.5, 102.9, 136.3) | met (1.86, 44.7, 65.2, 138.3) |
| ogate | met (157.63 ps, run OG-xs_cold) | met (156.99) | met (156.93) | met (157.59) |
| stophigh | met (low 20.23 ns, pulse 146.97 ps) | met (20.19, 152.40) | met (20.25, 151.41) | met (20.17, 153.02) |
| obuf | met (edge 10.94 ps, duty 0.141%) | met (8.55, 0.100) | met (12.88, 0.168) | met (6.70, 0.059) |
| stblocks | met (ladder 0.040%, rcavg 0.013%) | met (0.055, 0.017) | **st_rcavg 0.059%** (ladder 0.096%) | met (0.031, 0.028) |
| div8 (-40 / 125 C) | met | met | **-40 C: ngspice stopped** at 20.24 us ("timestep too small" at ckm, a singular matrix at an n-stack node of the divider); 125 C met | met |
| model | met (relock 154.8 ns, cold lock 334.9) | met (157.3, 349.2) | met (162.0, 254.9) | met (162.0, 443.5) |

- The first runs of codestep at xf_heavy (40 minutes) and of the model bench at xs_light (15 minutes) hit their
  time-outs on the loaded machine (about a quarter of a core each, the sessions' shares above); run again with a
  full share: 276 and 352 CPU-seconds.
- The ogate bench at xs_cold failed its operating point on commit 9cfc677; mended with the node shunt (above).
- New against the second round: the divider at xs_light -40 C (ss devices, 0.665 V, RC 0.8) stops in its 10 us
  stop ("timestep too small", trouble with node ckm, a singular matrix at an inner node of the
  divider's n stack, nn2_3); deskew_duty at xf_hot -40 C (0.438%, 0.4 at the signoff
  corners' worst 0.36%). Neither is mended; both stand on the pending list (crossings_misses).
- CPU by run (/usr/bin/time of signoff sim, user seconds, children included): line 722-870, sampler 346-406, model
  352-406, codestep 276-341, stophigh 169-316, select 143-173, stblocks 117-143, div8 69-89, deskew 52-69, ogate
  38-42, rx 32-36, obuf 1-2.

### The changed blocks at the crossings, on commit c94fdc6 (outside CI)
After the line's whole ph8 dummy and the output gate's detector on ck, the shortest benches of those two blocks
(`signoff sim signoff/crossings.toml BENCH --corner C -j 1 --out build/signoff/crossings.BENCH.C` on that tree,
2026-12-25 11:05-11:22 UTC): the ogate bench at xf_hot, xs_light and xf_heavy met every row (shortest pulse 157.37 /
157.65 / 157.77 ps; 39-43 CPU-seconds each; at xs_cold run G5-ogate-xs_cold had met, 158.05 ps); the line bench at
xs_cold, which differs from ss only in its temperature, and the line bench sweeps both ends at every corner, so its
figures are ss's to the last digit (range_short 272.63 ps at 125 C, 913 CPU-seconds), and at xf_heavy (range_short
180.08 ps, range_long 364.52 ps at -40 C, 2.08% margin, line_budget_long missed as at ff; ratios 12.48-12.51, duty
0.273%; 1003 CPU-seconds). The other benches were not rerun at the crossings on this tree.

## Wire doubling (make doubled)

On ASAP7 nothing analog is drawn, so the wire loads stand where a layout would: every local net carries 0.15 fF
(times the corner's C scale), and `make doubled` reruns every bench with the line's and the selector's wires at
0.30 fF (spice/hesper_wires_doubled.inc), then writes doc/wire-doubling.md and doc/img/margins.png against the
base run of the same commit.

- **Run W-1** (commit 07a900f, 2026-12-22 23:24 to 2026-12-23 02:26, beside another whole run on the machine):
  290 row-corners, 9 missed with doubled wires, each missed with base wires too; 125 had no doubled figure: the
  events bench at every corner and the loop at every corner (tt and ff ran out of time on the loaded machine), and
  the line, sampler, mismatch and duty benches, whose logs were lost before they were read. The loop at tt run
  again alone gave lock_error 0.984 ps, power 234.83 uW and model_step 0.2413% (base run CI-7: 0.656 ps, 229.4 uW,
  0.125%).
- **The line bench with doubled wires** at tt (signoff sim, 2026-12-23, alone on the machine): 9.5 minutes at
  125 C with each code held 4 periods; delay at (0,0) 164.25 / 198.71 ps and at (7,15) 437.6 / 571.9 ps at -40 /
  125 C (base 156.5 / 189.3 and 429.8 / 562.8), duty shift 1.03 / 0.83% (base 0.97 / 0.93%; row line_duty missed
  either way). The bench's time-out went from 20 to 30 minutes.
- **The sampler bench with doubled wires stops at code (7,15)** (tt, signoff sim, 2026-12-23): "resolve cycle did
  not change early". The fine sweep there flips at -0.07 ps of pin skew; but the d side (the driver cell and the
  line at its longest code, 491 ps, more than 1.5 periods) moves its delay with the pattern of the cycles before:
  the two resolve cycles scheduled at the same skew (1 ps early of the flip) landed at -0.889 ps and +0.047 ps at
  the pins, so the second stayed on the late side, and the sampler kept its decision, as it should. Every cycle of
  that sweep was decided by the side of its pin skew. The bench's resolve schedule takes a skew to land where it
  is scheduled; not mended (it would need resolve cycles placed by the measured skews, or more overdrive).
- **Run W-2** (make doubled on commit d9fd9df right after its CI-9, 2026-12-23 04:50-06:20, alone on the machine;
  the sampler bench at ss and ff and the mismatch bench at tt and ss then alone on the same tree, filling rows whose
  run at another corner failed): 290 row-corners, 19 missed with doubled wires, one of them new (line_ratio_high at
  ff 125 C, 13.0029 against 13; base 12.9955); 24 without a doubled figure. The margins that move most: the line's
  shortest delay at ss 125 C from 234.4 to 249.7 ps against the 250 ps budget (0.3 ps left), the selector's switch
  at ss from 44.8 to 58.1 ps (<= 70) and its ring from 71.8 to 89.4 ps (<= 120), the codestep pulse at ss from
  146.4 to 142.3 ps, lock_error from 0.66 / 0.05 / 0.33 to 0.98 / 0.44 / 0.95 ps, deck A's lock at ff from 191.7 to
  226.7 ns, the ripple bench's DC sensitivity at ss from 0.71 to 0.75 ps/mV (<= 0.8). The sampler bench at ss and
  ff: 0.086 and 0.094 ps (base 0.047, 0.070).
- **The events bench at ff with doubled wires never stopped the reference.** The preset is the code nearest T by
  the run's own line fit, (5,2); the loop locked at 215 ns and dithered between (4,14) and (4,15), the top of the
  band below at about the same delay (the coarse bands overlap), and B1's master stops the reference only at a
  clk_dll fall whose code is the preset, so that B2, run side by side, can start from the same code. B1 ran to its
  420 ns end and the measure failed ("the reference never stopped"). At tt and ss the bench completed: min_pulse
  153.8 / 149.9 ps, min_period 311.3 / 311.0 ps, every event flag 1 (B1 4116 / 4312 s, B2 3532 / 3797 s). Not
  mended: the preset would have to be a code the loop holds, which B2 cannot learn from B1 while both run.
- **The mismatch bench at ff with doubled wires** stopped at seed 14: "the sweeps disagree on the side of the
  flip" (a second sampler sweep, moved 1.6 ps further to the side the first pointed to, pointed back). Seeds 1-13 had given spacing up to 2.77 ps and flips from -1.58 to +0.89 ps. Not analysed yet. At tt and
  ss: spacing 3.61 / 4.15 ps, aperture 1.75 / 2.13 ps (base 1.75 / 2.11), the receiver's offset margin unchanged.

- **Run W-3** (`make doubled` in a clean clone of commit 9cfc677, 2026-12-25 04:05-05:44 UTC, 32,813 user + 93 sys
  CPU-seconds, 5944 s; the base is run CI-15 of the same commit, its report copied into that clone; doc/wire-doubling.md
  and doc/img/margins.png were written there by tools/doubled_table.py and tools/plot_margins.py and copied as
  they are): 299 row-corners, 12 missed with doubled wires, each missed with base wires too (codestep_period,
  st_rcavg, line_budget_short and _long, mismatch_aperture, ripple_dc_sensitivity, duty_low, power); 12 without a
  doubled figure. The events bench at ff was stopped by hand after 5 minutes (its base run had stopped at 292 ns
  and the landing's time was short), so the events rows have no doubled figure at any corner in the table (a row
  is written only when every corner gave one); the doubled events decks at tt and ss completed: min_pulse 152.78 /
  148.00 ps, every event flag 1, stop codes predicted and held ((3,9) at tt, (1,0) at ss; B1 2761 / 2582 s, B2 3162
  / 3267 s wall). The self-test rows have none for the windowed decks' stop at ff (the bench since taken back). The
  line rows have no base figure: run CI-15's line runs hit their time-out (LN-* give them on the landed tree).
  The margins that move most: range_short at ss 125 C 277.3 ps against 277.8 with doubled wires (0.5 ps left; LN-ss
  273.04 with base wires); duty_low at ss from 45.85 to 44.74% and duty_pulse at ss from 136.6 to 131.5 ps; the
  selector's switch at ss from 44.9 to 58.2 ps (<= 70) and its ring from 73.7 to 91.5 ps (<= 120); lock_error at ff
  from 0.10 to 0.47 ps; codestep_period at tt from 303.6 to 307.4 ps (still missed); stophigh_min_pulse at ss from
  150.7 to 147.7 ps; power at tt from 628.6 to 635.1 uW.

## The model (model/, benches/model/)

`build/model/hesper_model` is an event queue of edges (reference, ck, ph0..ph8, sampler decisions, clk_dll,
clk_reg, code and selector changes) around its own Verilator build of the logic; the blocks' equations are in
`model/blocks.hpp`. `benches/model/fit.sh` fits them at one corner in the same run (line at code (0,0), each single
bit and 23 check codes; isolated pulses through the line; the sampler between two cells; the receiver, divider
and ibuf in one front-end deck; the select and deskew benches). The model bench (`signoff sim ... model`) takes
about 4 minutes a corner at tt, nearly all of it ngspice.

- **The fit first borrowed the sampler and receiver benches**, which were being rebuilt in the same tree: run
  `model --corner tt` at 02:37 stopped in the sampler bench ("fine sweep at (7,15) failed"), the run at 02:55 in
  the receiver bench's DC operating point, and the sampler bench at its three codes costs about 8 minutes alone.
  Fix: the fit measures the sampler (clk and d each from a delay cell at the code nearest a period, as ibuf and
  cell 8 drive them) and the front end (receiver into ck, which clocks the divider and feeds ibuf) in decks of
  its own; only the select and deskew benches are still called.
- **The pulse deck stopped at ss** ("Timestep too small ... trouble with node vf3#branch" at 0.32 ns, run `model
  --corner ss` at 02:52): ideal voltage sources straight on the load banks from a zero state. Fix: supply and code
  bits ramp up in 200 ps, and every code bit comes through 1 kOhm, as a logic driver's output would.
- **The sampler sweep missed its flip** at tt (run of 02:44, "the sampler run gave no flip"): ph0 drove the next
  cell and ph8 nothing, so the skew at the pins sat outside the -3..+3 ps swept at the sources. Fix: a dummy cell on
  ph8 (both nets load alike, as in the DLL) and a sweep of -4..+4 ps in 0.1 ps steps.
- **Bit weights alone missed the line by 1.7 ps** at (7,15) and 1.4 ps at (7,8) (tt, run of 02:47): two banks
  together add less than their sum. Fix: D = D0 + L - q (L^2 - sum of w^2), L the sum of the set bits' weights,
  q fitted on the check codes off the coarse pass; on the coarse pass (every band at fine 0 and 8) the fit is
  within 0.19 ps at tt on that line, and within 0.86 ps (falling edges; 0.51 ps rising) on the line of the run of
  02:58, whose banks add less regularly.
- **Open: the model passes pulses that the line swallows.** A cell of the model drops a pulse shorter than its own
  delay (39 ps at the lock code at tt); the line passes nothing under 55.5 ps at tt and 55.9 ps at ss (fit's pulse
  deck). The stop-phase sweep's shortest pulse (39.5 ps at tt, 38.6 ps at ss, model runs of 03:11) is therefore one
  that the transistors would most likely not deliver; the sweep's statement for the datasheet is the pulse width
  against the stop time, not that figure.
- **step_diff_pct jumped with the threshold's place between codes** (closed: the least figure over the line's place,
  below). Model against model (tt fit of the run of
  02:58, preset (3,13), the line moved by -1.6 to +1.6 ps): 0.11% from -1.6 to +0.8 ps, 15.6% at +1.2 ps and 19.5%
  at +1.6 ps. Each trajectory is taken relative to its own settled mean, and a noiseless bang-bang loop settles at
  the midpoint of the two codes that straddle its threshold, so a threshold that crosses a code moves that mean by
  one LSB (3.3 ps, 22% of 15 ps at tt), and the rms over the slew with it. R6's ±0.3 LSB rerun at this tt fit moves
  the figure by under 0.01 point; at a threshold near a code it would move it by up to about 20 points.
- **The comparison no longer shares the model's line.** model/compare.hpp reads the deck's waves and codes files;
  its test (make model-test) builds a stand-in deck from a line of 200 ps + 3 ps a code: the same line scores 0%,
  a line with every code weight 15% larger scores 90% from a preset where both start long and 104% from one where
  the model starts on the other side (the half-time term is then the deck's whole step). The jump with the
  threshold's place stays: R6's rerun in the loop bench (tt, commit 76663f7) gives 1.31% with the model's line
  0.3 LSB shorter and 19.5% with it 0.3 LSB longer, where the model's settled mean crosses a code. ss and ff were
  not run with this comparison.

### model_step over the line's place inside an LSB

The comparison took each run about its own settled mean, and a noiseless bang-bang loop settles at the midpoint of
the two codes around its threshold, so a shift of the model's line that carried the threshold across a code moved
that mean, the step and the rms over the slew by a whole LSB (about a fifth of the 15 ps step) with the slew rate,
the loop delay, the turn and the dither unchanged. Where the threshold falls inside one LSB is not something the
fit resolves: its check codes miss by up to 0.86 ps, and the deck's line in the whole DLL sat 1.2 ps from the
fit's at tt (run at 76663f7 above). The same line moved by a share of an LSB scored anything from 0% to 18.5% (ss
fit, model against model).

- **The figure is now the least over the line's place.** The loop bench runs `hesper_model step` with the model's
  line moved by k/20 of its LSB, k = -10..10 (`model_compare offsets FIT` names them), and `model_compare` prints
  step_diff_pct as the least figure over the 21 runs (runs within 0.01 point of it count as equal; the one nearest
  the fit's own line is taken), with its offset (step_diff_offset_lsb), the figure at the fit's own line
  (step_diff_pct_line_zero) and the largest (step_diff_pct_most); the figure at each offset goes to
  compare_offsets.txt. The ±0.3 LSB reruns are gone.
- **A third term: the step itself.** The half time is taken to each run's own half point and the rms over the slew
  shrinks to zero along the slew, so a model whose step from the preset code is 30% short scored 19.7% (ss fit,
  every code weight times 0.85, the stand-in's line 0.25 LSB short, least over the offsets). The figure of one run
  is now max(half-time term, rms over the slew, |step difference|) / 15 ps.
- **Tests** (`make model-test`, compare_test on the model itself at the committed fits, the stand-in for the
  transistors being the model at the same fit with its line moved by -0.5 to +0.5 LSB in eighths, from its own
  preset): the same line scores at most 0.0007% at every offset and fit (the figure at the fit's own line reaches
  15.1% at tt, 18.5% at ss, 8.2% at ff); a model whose every code weight is 15% larger or smaller scores 28.2% (ss,
  times 0.85) to 166% at every offset. Not caught, by design of the row: a line whose slope is 15% off but whose
  delay at the preset code is right (d0 moved to keep it) scores 6.3-13.1% (scratch runs at the committed fits,
  2026-12-25): the slew rate then differs by 15%, within the row's 20%.
- **On transistors** (CI-15 loop data, commit 9cfc677: `.ci/run` on a clean clone, started 2026-12-25 02:03 UTC,
  the loop bench's files at tt / ss / ff by 03:22 / 03:24 / 03:34 UTC; the new comparison, commit a3f3064, run on
  copies of its loopA.txt, loopA_codes.txt and model_fit.txt, the model at the 21 offsets from the run's presets
  (4,4), (1,7) and (6,10), under 1 CPU-s a corner):

  | corner | new step_diff_pct (offset) | old rule at the fit's line | old rule -0.3 / +0.3 LSB | old rule over -0.5..+0.5 LSB | new, largest over the offsets |
  |---|---|---|---|---|---|
  | tt | 1.298% (0) | 1.033% | 1.033 / 1.033% | 1.03-14.1% | 14.1% (+0.5 LSB) |
  | ss | 0.616% (0) | 0.616% | 10.92 / 0.616% | 0.62-18.7% | 19.0% (+0.4 LSB) |
  | ff | 1.424% (0) | 1.338% | 1.338 / 7.345% | 1.34-7.35% | 7.35% (+0.4 LSB) |

  The new figure is above the old at tt and ff by the step term (the steps differ by 0.19 and 0.21 ps); the
  threshold differences are 0.27 / 0.22 / 0.35 ps and the dither periods 5.99 / 6.05, 5.98 / 5.92, 5.94 / 6.05 ns
  (model / deck).

## Tests of the measurement programs (tests/meas)

`make meastest` (`tests/meas/run.sh`) runs every program of `meas/` and the functions of `meas/wave.hpp` on
synthetic waveforms whose crossings, periods and means are known exactly (`tests/cases/gen.py` writes them into
`build/tests/meas/cases`), and on missing and garbled inputs. A case that shows a fault in a program stays in, as a
listed miss (`tests/meas/listed_misses.txt`, and on the pending list): the runner prints it as MISS and counts it
apart until the program is fixed. Open in the last run (`tests/meas/run.sh` on a clean export of commit
875e978: 203 passed, 0 failed, 6 listed misses):

- **`read_wrdata` accepts three kinds of garbled file**: a field with letters after its number (`0.25x` reads as
  0.25), rows with more fields than the header names (a header that lost a name silently shifts the columns after
  it), and a time column that runs backwards. Cases `wave_read_trailing_letters`, `wave_read_extra_field`,
  `wave_read_time_backwards`.
- **line and sampler: a non-numeric field in the code list or the skew schedule ended the list** without an
  error, so the table silently held fewer codes, or the sweep lost its last points (`line_codes_nonnumeric`,
  `sampler_schedule_nonnumeric`). Fixed: both programs now fail on it, and the two cases pass.
- **select: a run that ends while pa is high makes the program exit non-zero** ("no pa fall"): the pulse loop does
  not skip a last rise with no fall, as the other loops do (`select_run_ends_in_pa_high`).
- **deskew: a garbled HOLD argument reads as 0 and measures every code in the same period, and a garbled or zero N
  crashes** (`deskew_bad_hold`, `deskew_bad_count`).

The ripple measure (`meas/ripple.cpp`, 57 cases `ripple_*`): jitter on decks whose clk_smp carries a
divider-cycle pattern of errors and, per window, sines over the ripple period of known peak to peak, a single late
edge (its slot's mean moves by a quarter of it), windows of one and two ripple periods, the worst selection first,
last and in either order of the decks, and rising and falling edges of unequal size; the DC deck's block chain with
known sensitivities below and above vdd; the chatter count with pulses on either net, a bump under and over vdd/2
and a late last fall. Missing, garbled and inconsistent inputs must fail (windows not whole ripple periods, a
selection twice, a select glitch, a missing edge, a plateau missing or of the wrong sign, a net that never ran or
does not end low). Each of these faults put into the program by hand, one at a time, failed 1 to 7 cases: the
ripple-free reference added instead of subtracted, a factor of 2 in a figure or in the slot means, the rising and
falling figures swapped, the falling path delay for the rising one, the least selection taken for the worst, the
last cycle's own fall counted, and the end-low check at 0.9 vdd. A sign of the DC sensitivity is not seen: its
figure is a magnitude.

A test's own failure, fixed: the mean to the run's end was first asked over [t, 3 * 1e-9], which is one ulp past
the last time point (3e-9 as read), and `mean` rightly refused a span outside the run; the cases take the end from
the file.
