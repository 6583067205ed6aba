#!/usr/bin/env bash
# loop bench: deck A, the whole transistor DLL with the logic in d_cosim, from codes preset 15 ps long to the end of
# the locked window, 48 clk_dll cycles from 8 after lock (the shift and the reference's loss and return are the
# events bench's deck B). Prints lock_error_ps and analog_power_uw only if every event happened, then
# step_diff_pct: the deck's own line-end error (ph8 rise less the next ph0 rise) over each code's hold against the
# model's line equations at this run's fit (benches/model/fit.sh, run beside deck A), both from the same preset
# code; then the same with the model's line moved by -0.3 and +0.3 LSB.
#
# Run of this deck (`signoff sim signoff/hesper.toml loop --corner tt -j 1`, commit 76663f7, 2026-12-23 13:19-14:01,
# one core shared with the fit's decks while they ran): 331.74 ns (lock 189.22 ns + 142.5 ns), 555569 iterations,
# 144832 accepted points, none rejected, deck 2388 s, the whole bench 2500 s of CPU; lock_error 0.657 ps (signed
# -0.657, as over 24 cycles: the 6-cycle dither repeats), analog_power 229.41 uW, step_diff 1.31 % (start 12.40 ps
# in the deck, 13.59 ps in the model at code (4,0); threshold -0.66 / +0.87 ps), 1.31 % and 19.5 % with the model's
# line 0.3 LSB shorter and longer.
#
# The node shunt (`.option rshunt=1e12`, as the events decks). Run LC-sh-tt (`signoff sim signoff/hesper.toml loop
# --corner tt`, commit c4d9b94, 2026-12-23 19:12-20:20, beside the step trial's runs and other benches, load 7-13):
# 331.74 ns, 555551 iterations (18 fewer), 144832 accepted points, none rejected, trantime 3875 s (a loaded core:
# 41 CPU-minutes by ps 3 minutes before its end); lock_error 0.657 ps, analog_power 229.41 uW, lock_time
# 189.22 ns, step_diff 1.31 % (1.31 / 19.5 % with the line moved), every figure as the run above. Deck A never
# stops its reference, so the shunt saves nothing here; it stays, the same deck options as the events decks.
# The step trial (design notes, the loop decks' step): run LC-35-tt (STEP 3.5 ps with the shunt, commit 3c655cf,
# 19:12-20:12 beside LC-sh-tt) took 439222 iterations (-21 %), 108738 points (-25 %), trantime 3416 s, but
# lock_error 0.311 ps (signed -0.311: -0.35 ps against 2.5 ps) and analog_power 229.77 uW (+0.36 uW); step_diff
# 1.329 %, lock_time 189.22 ns. Not taken. Run LC-30-tt (STEP 3 ps, commit efe67a5, 20:21-21:33, load 10-12):
# 483965 iterations (-13 %), 123753 points (-15 %), trantime 4067 s (49 CPU-minutes by ps); lock_error 0.503 ps
# (-0.154), analog_power 229.58 uW (+0.17), step_diff 1.317 % (1.317 / 19.49 %), lock_time 189.23 ns: every
# figure within the rule, so STEP is 3 ps (run at tt only).
#
# Cost. The step stays pinned at STEP (the BSIM-CMG devices give the truncation-error control nothing), so the deck
# costs time points x Newton iterations. XSPICE lowers trtol from 7 to 1 in a deck with A devices; dll_tran sets
# xtrtol = 7. Compared at tt on this commit's deck A (the run below, cut at 100 ns, scratch copies; 00:22-00:55 on
# 22-23 December 2026): xtrtol 1 / 7 took 163246 / 163253 iterations, 43553 / 43554 accepted time points, none
# rejected, 700 / 677 s; every ph0 and ph8 rising crossing equal within 0.0001 ps, clk_smp's within 0.002 ps, the
# codes and the mean supply current equal. The whole deck at xtrtol 7 (`signoff sim signoff/hesper.toml loop
# --corner tt`, 23:30-00:21, beside the events bench's two decks): 272.03 ns, 454344 iterations (3.8 a time
# point), 118739 accepted points, none rejected, 2817 s; lock_error 0.657 ps (signed -0.657), analog_power
# 229.41 uW, lock_time 189.2 ns, step_diff 0.125 %, as run CI-7 at xtrtol 1 (0.66 ps, 229.4 uW, 0.12 %). The
# option saves nothing measurable here; it is kept so that no edge of an A device is judged at trtol 1. The
# reference comes from benches/bench_ref.inc (the same source as the other benches) since that run.
source benches/lib.sh
source benches/dll_deck.sh
hesper_init
cd "$ROOT"

T=312.5e-12                      # reference period (3.2 GHz)
STEP=3p                          # transient step: the step trial at tt (header, design notes)

dll_transistors_only loop

# 1. This run's own line fit: the code nearest T + 15 ps.
dll_line_fit 327.5 loop
echo "loop: preset code coarse $PRE_C fine $PRE_F, line delay $PRE_D ps (target T + 15 ps = 327.5 ps)" >&2

# 1b. The model's fit at this corner, beside deck A (one more ngspice at a time, in its own folders).
bash benches/model/fit.sh "$SIGNOFF_DIR/model_fit.txt" > "$SIGNOFF_DIR/model_fit.log" 2>&1 &
FIT_PID=$!

# 2. The logic for d_cosim and the model, built by `make` before signoff runs.
dll_cosim
MODEL="$ROOT/build/model/hesper_model"
COMPARE="$ROOT/build/model/model_compare"
[ -x "$MODEL" ] && [ -x "$COMPARE" ] || die "the model is not built: run make"
for f in model/hesper_model.cpp model/sim.hpp model/blocks.hpp $(ls rtl/*.sv | grep -v hesper_cosim); do
    [ "$MODEL" -nt "$f" ] || die "$MODEL is older than $f: run make"
done
for f in model/model_compare.cpp model/compare.hpp model/blocks.hpp meas/wave.hpp; do
    [ "$COMPARE" -nt "$f" ] || die "$COMPARE is older than $f: run make"
done

# 3. Register writes: the preset and the start, no other write (the selector stays at ph0 through the run).
dll_regs "$SIGNOFF_DIR/regs.txt" "$PRE_C" "$PRE_F"
TMAX=${HESPER_LOOP_TSTOP:-420n}  # the deck stops itself at the window's end; HESPER_LOOP_TSTOP only times a slice

# 4. Deck A.
cat > "$SIGNOFF_DIR/deckA.body" <<DECK
.option klu
* A 1 Tohm shunt from every node to ground (at most 0.7 pA, against the nA that an off device leaks), as the events
* decks, where it keeps Newton off the near-singular matrix of the nodes that nothing drives while the reference is
* stopped; here the reference never stops, and it changes neither a figure nor the cost (header).
.option rshunt=1e12
.param T=$T
* The supply ramps up in 200 ps and the run starts from zero state (uic): the operating point of the whole DLL
* does not converge at ff (latches, MOS-capacitor loads), and the resets, held from t = 0, set every state.
Vdd vdd 0 pwl(0 0 200p {vdd})
Vss vss 0 0
* The reference at the pins (benches/bench_ref.inc): differential 3.2 GHz, 20 ps edges, refp rising at t = 0.
Xref refp refn vss bench_ref tref={T}
$(dll_inputs "$SIGNOFF_DIR/regs.txt")
$(dll_logic)
$(dll_outputs dstep)

* ---- The bench's end: lock retimed by 57 clk_dll flops (lock leaves the logic just after a clk_dll rise, so the
* first flop takes it at the next rise); the 57th rises 142.5 ns after lock, one clk_dll cycle past the locked
* window's end (8 + 48 clk_dll cycles after lock, meas/loop.cpp), and the transient stops there.
.model ff d_dff(clk_delay=10p set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p)
$(prev=dlock; for i in $(seq 1 57); do echo "Al$i $prev dclk_dll null null l$i l${i}b ff"; prev=l$i; done)
Aend [l57] [done] dac
Rdone done 0 1meg

.control
set wr_singlescale
set wr_vecnames
save v(xdll.ph0) v(xdll.ph8) v(clk_smp) v(lock) v(out_en) i(vdd) v(xdll.lc0) v(xdll.lc1) v(xdll.lc2) v(xdll.lf0) v(xdll.lf1) v(xdll.lf2) v(xdll.lf3) v(done)
stop when v(done) > 0.3
$(dll_tran $STEP $TMAX)
wrdata $SIGNOFF_DIR/loopA.txt v(xdll.ph0) v(xdll.ph8) v(clk_smp) v(lock) v(out_en) i(vdd)
* the codes at the line's loads, after the code drivers
wrdata $SIGNOFF_DIR/loopA_codes.txt v(xdll.lc0) v(xdll.lc1) v(xdll.lc2) v(xdll.lf0) v(xdll.lf1) v(xdll.lf2) v(xdll.lf3) v(lock)
$(dll_end)
DECK
hesper_deck "$SIGNOFF_DIR/deckA.sp" "$SIGNOFF_DIR/deckA.body" benches/bench_ref.inc spice/hesper_dline.sp spice/hesper_top.sp
START=$(date +%s)
hesper_run "$SIGNOFF_DIR/deckA.sp" stop-ok
echo "loop: deck A ran to its stop (at most $TMAX) in $(( $(date +%s) - START )) s" >&2

# 5. Figures. The wrdata header names the columns; the measure reads them by these names.
sed -i '1s/.*/time ph0 ph8 clk_smp lock out_en ivdd/' "$SIGNOFF_DIR/loopA.txt"
"$(hesper_tool loop)" "$SIGNOFF_DIR/loopA.txt" "$SIGNOFF_VDD" "$T"

# 6. The model against the transistors on the 15 ps start: the transistor trajectory is the deck's own line-end
#    error (each ph8 rise less the next ph0 rise) over each code's hold, the model's its own line equations at this
#    corner's fit, both from the same preset code (model/compare.hpp). Then the same with the model's line moved by
#    -0.3 and +0.3 of its LSB (its start and threshold with it): figures step_diff_pct_start_minus/_plus.
wait $FIT_PID || { tail -20 "$SIGNOFF_DIR/model_fit.log" >&2; die "the model fit failed (see model_fit.log)"; }
"$MODEL" step "$SIGNOFF_DIR/model_fit.txt" "$PRE_C" "$PRE_F" > "$SIGNOFF_DIR/model_step.txt" \
    || die "the model's step run failed"
compare() {
    "$COMPARE" "$1" "$SIGNOFF_DIR/loopA.txt" "$SIGNOFF_DIR/loopA_codes.txt" "$SIGNOFF_DIR/model_fit.txt" "$SIGNOFF_VDD"
}
compare "$SIGNOFF_DIR/model_step.txt" > "$SIGNOFF_DIR/compare.txt" || die "the model comparison failed"
cat "$SIGNOFF_DIR/compare.txt"
LSB=$(awk '$1 == "line_lsb_ps" {print $3}' "$SIGNOFF_DIR/compare.txt")
[ -n "$LSB" ] || die "the comparison printed no line_lsb_ps"
for side in minus plus; do
    off=$(awk -v l="$LSB" -v s="$side" 'BEGIN {printf "%.4f", (s == "plus" ? 0.3 : -0.3) * l}')
    "$MODEL" step "$SIGNOFF_DIR/model_fit.txt" "$PRE_C" "$PRE_F" "$off" > "$SIGNOFF_DIR/model_step_$side.txt" \
        || die "the model's step run with its line moved by $off ps failed"
    compare "$SIGNOFF_DIR/model_step_$side.txt" > "$SIGNOFF_DIR/compare_$side.txt" \
        || die "the model comparison with the model's line moved by $off ps failed"
    awk -v s="$side" '$1 == "step_diff_pct" {print "step_diff_pct_start_" s " = " $3; n++} END {exit n != 1}' \
        "$SIGNOFF_DIR/compare_$side.txt" || die "no step_diff_pct with the model's line moved by $off ps"
done
