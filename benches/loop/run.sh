#!/usr/bin/env bash
# loop bench: deck A, the whole transistor DLL with the logic in d_cosim, from codes preset 15 ps long to the end of
# the locked window (the shift and the reference's loss and return are the events bench's deck B). Prints
# lock_error_ps and analog_power_uw only if every event happened, then step_diff_pct: the model at this run's own
# fit (benches/model/fit.sh, run beside deck A) against the deck on the answer to the 15 ps start.
source benches/lib.sh
source benches/dll_deck.sh
hesper_init
cd "$ROOT"

T=312.5e-12                      # reference period (3.2 GHz)
STEP=2.5p                        # transient step: from the timed slice of the deck (design notes)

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
for f in model/model_compare.cpp model/compare.hpp model/blocks.hpp; do
    [ "$COMPARE" -nt "$f" ] || die "$COMPARE is older than $f: run make"
done

# 3. Register writes: the preset and the start, no other write (the selector stays at ph0 through the run).
dll_regs "$SIGNOFF_DIR/regs.txt" "$PRE_C" "$PRE_F"
TMAX=${HESPER_LOOP_TSTOP:-420n}  # the deck stops itself at the window's end; HESPER_LOOP_TSTOP only times a slice

# 4. Deck A.
cat > "$SIGNOFF_DIR/deckA.body" <<DECK
.option klu
.param T=$T
* The supply ramps up in 200 ps and the run starts from zero state (uic): the operating point of the whole DLL
* does not converge at ff (latches, MOS-capacitor loads), and the resets, held from t = 0, set every state.
Vdd vdd 0 pwl(0 0 200p {vdd})
Vss vss 0 0
* Reference: differential 3.2 GHz, common mode vdd/2, 0.5 V p-p a leg, 20 ps edges, from a 50 Ohm source into
* the pins' wire.
Vrp refp_s 0 pulse({vdd/2-0.25} {vdd/2+0.25} 0 20p 20p {T/2-20p} {T})
Vrn refn_s 0 pulse({vdd/2+0.25} {vdd/2-0.25} 0 20p 20p {T/2-20p} {T})
Rsp refp_s refp 50
Rsn refn_s refn 50
Cwp refp vss {wire*cscale}
Cwn refn vss {wire*cscale}
$(dll_inputs "$SIGNOFF_DIR/regs.txt")
$(dll_logic)
$(dll_outputs dstep)

* ---- The bench's end: lock retimed by clk_reg flops; when lock has been up for 9 clk_reg cycles (90 ns, past the
* locked window's end at 80 ns) the transient stops.
.model ff d_dff(clk_delay=10p set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p)
Al1 dlock dclk_reg null null l1 l1b ff
Al2 l1 dclk_reg null null l2 l2b ff
Al3 l2 dclk_reg null null l3 l3b ff
Al4 l3 dclk_reg null null l4 l4b ff
Al5 l4 dclk_reg null null l5 l5b ff
Al6 l5 dclk_reg null null l6 l6b ff
Al7 l6 dclk_reg null null l7 l7b ff
Al8 l7 dclk_reg null null l8 l8b ff
Al9 l8 dclk_reg null null l9 l9b ff
Aend [l9] [done] dac
Rdone done 0 1meg

.control
set wr_singlescale
set wr_vecnames
save v(xdll.ph0) v(xdll.ph8) v(clk_smp) v(lock) v(out_en) i(vdd) v(xdll.lc0) v(xdll.lc1) v(xdll.lc2) v(xdll.lf0) v(xdll.lf1) v(xdll.lf2) v(xdll.lf3) v(done)
stop when v(done) > 0.3
tran $STEP $TMAX 0 $STEP uic
wrdata $SIGNOFF_DIR/loopA.txt v(xdll.ph0) v(xdll.ph8) v(clk_smp) v(lock) v(out_en) i(vdd)
* the codes at the line's loads, after the code drivers
wrdata $SIGNOFF_DIR/loopA_codes.txt v(xdll.lc0) v(xdll.lc1) v(xdll.lc2) v(xdll.lf0) v(xdll.lf1) v(xdll.lf2) v(xdll.lf3) v(lock)
$(dll_end)
DECK
hesper_deck "$SIGNOFF_DIR/deckA.sp" "$SIGNOFF_DIR/deckA.body" spice/hesper_dline.sp spice/hesper_top.sp
START=$(date +%s)
hesper_run "$SIGNOFF_DIR/deckA.sp" stop-ok
echo "loop: deck A ran to its stop (at most $TMAX) in $(( $(date +%s) - START )) s" >&2

# 5. Figures. The wrdata header names the columns; the measure reads them by these names.
sed -i '1s/.*/time ph0 ph8 clk_smp lock out_en ivdd/' "$SIGNOFF_DIR/loopA.txt"
"$(hesper_tool loop)" "$SIGNOFF_DIR/loopA.txt" "$SIGNOFF_VDD" "$T"

# 6. The model against the transistors on the 15 ps start (R23: each trajectory in ps from its own fit, relative to
#    its own settled mean). The model starts from the same preset code at this run's fit.
wait $FIT_PID || { tail -20 "$SIGNOFF_DIR/model_fit.log" >&2; die "the model fit failed (see model_fit.log)"; }
"$MODEL" step "$SIGNOFF_DIR/model_fit.txt" "$PRE_C" "$PRE_F" > "$SIGNOFF_DIR/model_step.txt" \
    || die "the model's step run failed"
"$COMPARE" "$SIGNOFF_DIR/model_step.txt" "$SIGNOFF_DIR/loopA_codes.txt" "$SIGNOFF_DIR/model_fit.txt" "$SIGNOFF_VDD" \
    || die "the model comparison failed"
