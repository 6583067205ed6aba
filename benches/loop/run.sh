#!/usr/bin/env bash
# loop bench: deck A, the whole transistor DLL with the logic in d_cosim, from codes preset 15 ps long to the end of
# the locked window, 48 clk_dll cycles from 8 after lock (the shift and the reference's loss and return are the
# events bench's deck B). Prints lock_error_ps and analog_power_uw only if every event happened, the dither at
# the worst phase (ph7's time-interval error against the reference over the locked window, its strongest tone and
# that tone's sideband on a 1.6 GHz input: meas/loop.cpp), then
# step_diff_pct: the deck's own line-end error (ph8 rise less the next ph0 rise) over each code's hold against the
# model's line equations at this run's fit (benches/model/fit.sh, run beside deck A), both from the same preset
# code, the least figure over the model's line moved by up to half an LSB either way, printed with its offset.
#
# Where the time goes. Deck A is some 330 ns of the whole DLL (about 700 BSIM-CMG devices, the logic in d_cosim)
# at tt: the chip's reset and the preset's load (to 50 ns), the preset's hold until the filter starts (to 110 ns),
# the slew to its first reversal (to 130 ns), the settling, lock (189 ns), then 8 + 48 clk_dll cycles of locked
# window. The devices give ngspice's truncation-error control nothing, so the step stays at STEP and the cost is
# time points x Newton iterations (about 4 a point). The line-end error that every figure reads moves with the step
# (by about a third of a ps for each ps), and model_step sets the preset's hold and the slew against the locked
# mean, so the parts that figures read all take one step; the parts that none reads (the start, the settling before
# lock) did not converge at ff at 5 ps, so the whole deck runs at STEP. The deck stops one reference period after
# the window's end. The trials behind STEP and the stop, each with its figures: design notes, the closed loop in
# transistors.
source benches/lib.sh
source benches/dll_deck.sh
source benches/loop/deckA.sh
hesper_init
cd "$ROOT"

T=312.5e-12                      # reference period (3.2 GHz)
STEP=3p                          # the step of the whole deck (design notes: the step trials)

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
loopA_body > "$SIGNOFF_DIR/deckA.body"
hesper_deck "$SIGNOFF_DIR/deckA.sp" "$SIGNOFF_DIR/deckA.body" benches/bench_ref.inc spice/hesper_dline.sp spice/hesper_top.sp
START=$(date +%s)
hesper_run "$SIGNOFF_DIR/deckA.sp" stop-ok
echo "loop: deck A ran to its stop (at most $TMAX) in $(( $(date +%s) - START )) s" >&2

# 5. Figures. The wrdata header names the columns; the measure reads them by these names.
sed -i '1s/.*/time ph0 ph8 clk_smp lock out_en ivdd ph7/' "$SIGNOFF_DIR/loopA.txt"
"$(hesper_tool loop)" "$SIGNOFF_DIR/loopA.txt" "$SIGNOFF_VDD" "$T"

# 6. The model against the transistors on the 15 ps start: the transistor trajectory is the deck's own line-end
#    error (each ph8 rise less the next ph0 rise) over each code's hold, the model's its own line equations at this
#    corner's fit, both from the same preset code (model/compare.hpp). The model runs with its line moved by k/20
#    of its LSB, k = -10..10 (the offsets that model_compare names; its start and threshold move with it), and
#    step_diff_pct is the least figure over them, printed with its offset (step_diff_offset_lsb), beside the
#    figure at the fit's own line (step_diff_pct_line_zero) and the largest (step_diff_pct_most). The figure at
#    each offset goes to compare_offsets.txt.
wait $FIT_PID || { tail -20 "$SIGNOFF_DIR/model_fit.log" >&2; die "the model fit failed (see model_fit.log)"; }
"$COMPARE" offsets "$SIGNOFF_DIR/model_fit.txt" > "$SIGNOFF_DIR/model_offsets.txt" \
    || die "the comparison gave no line offsets"
STEPS=()
while read -r k off; do
    "$MODEL" step "$SIGNOFF_DIR/model_fit.txt" "$PRE_C" "$PRE_F" "$off" > "$SIGNOFF_DIR/model_step_$k.txt" \
        || die "the model's step run with its line moved by $off ps failed"
    STEPS+=("$SIGNOFF_DIR/model_step_$k.txt")
done < "$SIGNOFF_DIR/model_offsets.txt"
[ "${#STEPS[@]}" -gt 0 ] || die "no model step runs"
"$COMPARE" "$SIGNOFF_DIR/loopA.txt" "$SIGNOFF_DIR/loopA_codes.txt" "$SIGNOFF_DIR/model_fit.txt" \
    "$SIGNOFF_VDD" "${STEPS[@]}" > "$SIGNOFF_DIR/compare.txt" 2> "$SIGNOFF_DIR/compare_offsets.txt" \
    || { cat "$SIGNOFF_DIR/compare_offsets.txt" >&2; die "the model comparison failed"; }
cat "$SIGNOFF_DIR/compare.txt"
