#!/usr/bin/env bash
# loop bench: deck A, the whole transistor DLL with the logic in d_cosim, from codes preset 15 ps long to the end of
# the locked window, with a two-step shift inside it. Prints lock_error_ps and analog_power_uw only if every event
# happened, then step_diff_pct: the model at this run's own fit (benches/model/fit.sh, run beside deck A) against
# the deck on the answer to the 15 ps start.
source benches/lib.sh
hesper_init
cd "$ROOT"

T=312.5e-12                      # reference period (3.2 GHz)
STEP=2.5p                        # transient step: from the timed slice of the deck (design notes)

# The loop deck must hold transistors only: refuse a cell netlist with a behavioural element in it.
if grep -qiE "^[[:space:]]*[ABEGHF][a-z0-9_]*[[:space:]]" "$SIGNOFF_NETLIST"; then
    die "a cell of the loop deck has a behavioural element (A/B/E/F/G/H card)"
fi
for f in spice/hesper_dline.sp spice/hesper_top.sp; do
    grep -qiE "^[[:space:]]*[ABEGHF][a-z0-9_]*[[:space:]]" "$f" && die "$f has a behavioural element"
done

# 1. This run's own line fit: the delay at codes around T + 15 ps, then the preset code.
#    A coarse pass (every band at fine 0 and 8), then every fine code of the band that holds the target.
coarse_pass=$(for c in 0 1 2 3 4 5 6 7; do printf '%s:0 %s:8 ' $c $c; done)
bash benches/line/sweep.sh $coarse_pass > "$SIGNOFF_DIR/loop_line_coarse.txt" || die "the line sweep failed"
band=$(awk -v target=327.5 '/^[0-9]/ { if ($3 <= target) b = $1 } END { if (b == "") b = 0; print b }' \
    "$SIGNOFF_DIR/loop_line_coarse.txt")
fine_pass=$(for f in $(seq 0 15); do printf '%s:%s ' "$band" "$f"; done)
bash benches/line/sweep.sh $fine_pass > "$SIGNOFF_DIR/loop_line_fit.txt" || die "the line sweep failed"
read -r PRE_C PRE_F PRE_D < <(awk -v target=327.5 '
    /^[0-9]/ { d = $3 - target; if (d < 0) d = -d; if (!n || d < best) { best = d; c = $1; f = $2; del = $3 }; n++ }
    END { if (!n) exit 1; print c, f, del }' "$SIGNOFF_DIR/loop_line_fit.txt") || die "no line fit"
echo "loop: preset code coarse $PRE_C fine $PRE_F, line delay $PRE_D ps (target T + 15 ps = 327.5 ps)" >&2

# 1b. The model's fit at this corner, beside deck A (one more ngspice at a time, in its own folders).
bash benches/model/fit.sh "$SIGNOFF_DIR/model_fit.txt" > "$SIGNOFF_DIR/model_fit.log" 2>&1 &
FIT_PID=$!

# 2. The logic for d_cosim, built by `make` before signoff runs (the corners run side by side, so the bench does
#    not build it); it must be newer than every RTL source.
COSIM="$ROOT/build/cosim/hesper_cosim.so"
[ -f "$COSIM" ] || die "no $COSIM: run make"
for f in rtl/*.sv; do [ "$COSIM" -nt "$f" ] || die "$COSIM is older than $f: run make"; done
MODEL="$ROOT/build/model/hesper_model"
COMPARE="$ROOT/build/model/model_compare"
[ -x "$MODEL" ] && [ -x "$COMPARE" ] || die "the model is not built: run make"
for f in model/hesper_model.cpp model/sim.hpp model/blocks.hpp $(ls rtl/*.sv | grep -v hesper_cosim); do
    [ "$MODEL" -nt "$f" ] || die "$MODEL is older than $f: run make"
done
for f in model/model_compare.cpp model/compare.hpp model/blocks.hpp; do
    [ "$COMPARE" -nt "$f" ] || die "$COMPARE is older than $f: run make"
done

# 3. Register writes on clk_reg (100 MHz, the chip's): a d_source vector file. Columns: clk_reg rst_n reg_we
#    reg_addr[3:0] reg_wdata[15:0]. The bus changes half a clk_reg period away from the rising edge. The register
#    block leaves reset two clk_reg edges after rst_n rises, so edges 2 and 3 are the first that it accepts: the
#    preset and the start go there. The bus then holds SHIFT = 2 with no write; the deck's one-shot (below) writes
#    it two clk_reg cycles after lock rises, so that both steps land inside the locked window.
python3 - "$SIGNOFF_DIR/regs.txt" "$PRE_C" "$PRE_F" <<'PY'
import sys
out, c, f = sys.argv[1], int(sys.argv[2]), int(sys.argv[3])
TREG = 10.0                      # ns
writes = {                       # clk_reg rising edge index -> (addr, data)
    2: (0x1, (c << 4) | f),      # PRELOAD = preset code
    3: (0x0, 0x7),               # CTRL = RX_EN | LOAD | RUN: the filter starts from the preset code
}
HOLD = (0x4, 2)                  # SHIFT = 2, written by the lock one-shot
LAST_EDGE = 43                   # clk_reg runs to 432 ns, past the deck's longest run
def row(t, clk, rst, we, addr, data):
    bits = [clk, rst, we] + [(addr >> i) & 1 for i in (3, 2, 1, 0)] + [(data >> i) & 1 for i in range(15, -1, -1)]
    return f"{t:.3f}ns " + " ".join(f"{b}s" for b in bits)
with open(out, "w") as fh:
    fh.write(row(0.0, 0, 0, 0, 0, 0) + "\n")
    fh.write(row(1.0, 0, 1, 0, 0, 0) + "\n")            # chip reset released at 1 ns
    for k in range(LAST_EDGE + 1):
        t_rise = 2.0 + k * TREG                          # rising edges at 2, 12, 22 ... ns
        we, addr, data = (1,) + writes[k] if k in writes else ((0,) + HOLD if k > max(writes) else (0, 0, 0))
        if k > 0:                                        # bus set half a period before the edge, clock low then
            fh.write(row(t_rise - TREG / 2, 0, 1, we, addr, data) + "\n")
        fh.write(row(t_rise, 1, 1, we, addr, data) + "\n")
PY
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
Xdll refp refn rx_en clk_smp early clk_dll rstb_div c0 c1 c2 f0 f1 f2 f3 step_req rstb_ring out_en gate_clr
+ d0 d1 d2 d3 d4 vdd vss hesper_top

* ---- The logic (hesper_logic in d_cosim), its register bus from a vector file, and the bridges (10 ps).
Aregs [dclk_reg drst_n dwe_src da3 da2 da1 da0 dw15 dw14 dw13 dw12 dw11 dw10 dw9 dw8 dw7 dw6 dw5 dw4 dw3 dw2 dw1
+ dw0] regsrc
.model regsrc d_source(input_file="$SIGNOFF_DIR/regs.txt")
Ain [clk_dll early] [dclk_dll dearly] adc
.model adc adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=10p fall_delay=10p)
Azero [vss] [dzero] adc
Alogic [dclk_dll dclk_reg drst_n dearly dzero dwe da3 da2 da1 da0 dw15 dw14 dw13 dw12 dw11 dw10 dw9 dw8 dw7 dw6
+ dw5 dw4 dw3 dw2 dw1 dw0]
+ [r15 r14 r13 r12 r11 r10 r9 r8 r7 r6 r5 r4 r3 r2 r1 r0
+  dc2 dc1 dc0 df3 df2 df1 df0 dstep dout_en dgate_clr drst_ring dd4 dd3 dd2 dd1 dd0 drx_en dst_en dst_swap
+  dst_clk dl4 dl3 dl2 dl1 dl0 dlock] logic
.model logic d_cosim(simulation="$COSIM" delay=1p)
Aout [dc2 dc1 dc0 df3 df2 df1 df0 dstep dout_en dgate_clr drst_ring dd4 dd3 dd2 dd1 dd0 drx_en drst_n dlock]
+ [c2 c1 c0 f3 f2 f1 f0 step_req out_en gate_clr rstb_ring d4 d3 d2 d1 d0 rx_en rstb_div lock] dac
.model dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=15p t_fall=15p)
Rlock lock 0 1meg

* ---- The bench's register master: lock retimed by clk_reg flops. Two cycles after lock rises, a one-cycle write
* of SHIFT = 2 (the bus already holds it); when lock has been up for 9 clk_reg cycles (90 ns, past the locked
* window's end at 80 ns) the transient stops.
.model ff d_dff(clk_delay=10p set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p)
.model and2 d_and(rise_delay=10p fall_delay=10p)
.model or2 d_or(rise_delay=10p fall_delay=10p)
Al1 dlock dclk_reg null null l1 l1b ff
Al2 l1 dclk_reg null null l2 l2b ff
Al3 l2 dclk_reg null null l3 l3b ff
Al4 l3 dclk_reg null null l4 l4b ff
Al5 l4 dclk_reg null null l5 l5b ff
Al6 l5 dclk_reg null null l6 l6b ff
Al7 l6 dclk_reg null null l7 l7b ff
Al8 l7 dclk_reg null null l8 l8b ff
Al9 l8 dclk_reg null null l9 l9b ff
Ashot [l2 l3b] shot and2
Awe [dwe_src shot] dwe or2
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
print time[length(time)-1]
rusage totiter
echo hesper_done
.endc
.end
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
