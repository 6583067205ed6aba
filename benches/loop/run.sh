#!/usr/bin/env bash
# loop bench, deck A of the plan (architecture, section 4): the whole transistor DLL (self-test blocks left out)
# with the logic in d_cosim. Codes are preset 15 ps long from this run's own line measurement, the filter starts
# from the held code, the loop locks, and a two-step shift is written so that it lands inside the locked window.
# Prints lock_error_ps and analog_power_uw (with lock_time_ns and shift_periods), only if every event happened.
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

# 2. The logic for d_cosim, built by `make` before signoff runs (the corners run side by side, so the bench does
#    not build it); it must be newer than every RTL source.
COSIM="$ROOT/build/cosim/hesper_cosim.so"
[ -f "$COSIM" ] || die "no $COSIM: run make"
for f in rtl/*.sv; do [ "$COSIM" -nt "$f" ] || die "$COSIM is older than $f: run make"; done

# 3. Register writes on clk_reg (100 MHz, the chip's): a d_source vector file. Columns: clk_reg rst_n reg_we
#    reg_addr[3:0] reg_wdata[15:0]. The bus changes half a clk_reg period away from the rising edge.
python3 - "$SIGNOFF_DIR/regs.txt" "$PRE_C" "$PRE_F" <<'PY'
import sys
out, c, f = sys.argv[1], int(sys.argv[2]), int(sys.argv[3])
TREG = 10.0                      # ns
writes = {                       # clk_reg rising edge index -> (addr, data)
    2: (0x1, (c << 4) | f),      # PRELOAD = preset code
    3: (0x0, 0x7),               # CTRL = RX_EN | LOAD | RUN: the filter starts from the preset code
    27: (0x4, 2),                # SHIFT = 2 at 272 ns: lock came at 239 ns at tt, the window starts 20 ns later
}
STOP_EDGE = 40
def row(t, clk, rst, we, addr, data):
    bits = [clk, rst, we] + [(addr >> i) & 1 for i in (3, 2, 1, 0)] + [(data >> i) & 1 for i in range(15, -1, -1)]
    return f"{t:.3f}ns " + " ".join(f"{b}s" for b in bits)
lines = []
for k in range(STOP_EDGE + 1):
    t_rise = 2.0 + k * TREG                  # rising edges at 2, 12, 22 ... ns
    rst = 1 if t_rise > 1.0 else 0
    we, addr, data = (1,) + writes[k] if k in writes else (0, 0, 0)
    # bus set half a period before the edge it is sampled on, clock low then
    lines.append(row(t_rise - TREG / 2, 0, rst, we, addr, data))
    lines.append(row(t_rise, 1, rst, we, addr, data))
with open(out, "w") as fh:
    fh.write(row(0.0, 0, 0, 0, 0, 0) + "\n")
    fh.write(row(1.0, 0, 1, 0, 0, 0) + "\n")            # chip reset released at 1 ns
    for l in lines[1:]:
        fh.write(l + "\n")
PY
TSTOP=${HESPER_LOOP_TSTOP:-395n}    # HESPER_LOOP_TSTOP: only for timing a slice of the deck

# 4. Deck A.
cat > "$SIGNOFF_DIR/deckA.body" <<DECK
.option klu
.param T=$T
* The supply ramps up in 200 ps and the run starts from zero state (uic): the operating point of the whole DLL
* does not converge at ff (latches, MOS-capacitor loads), and the resets, held from t = 0, set every state.
Vdd vdd 0 pwl(0 0 200p {vdd})
Vss vss 0 0
* Reference: differential 3.2 GHz, common mode vdd/2, 0.5 V p-p a leg, 20 ps edges.
Vrp refp 0 pulse({vdd/2-0.25} {vdd/2+0.25} 0 20p 20p {T/2-20p} {T})
Vrn refn 0 pulse({vdd/2+0.25} {vdd/2-0.25} 0 20p 20p {T/2-20p} {T})
Xdll refp refn rx_en clk_smp early clk_dll rstb_div c0 c1 c2 f0 f1 f2 f3 step_req rstb_ring out_en gate_clr
+ d0 d1 d2 d3 d4 vdd vss hesper_top

* ---- The logic (hesper_logic in d_cosim), its register bus from a vector file, and the bridges (10 ps).
Aregs [dclk_reg drst_n dwe da3 da2 da1 da0 dw15 dw14 dw13 dw12 dw11 dw10 dw9 dw8 dw7 dw6 dw5 dw4 dw3 dw2 dw1 dw0]
+ regsrc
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

.control
set wr_singlescale
set wr_vecnames
save v(xdll.ph0) v(xdll.ph8) v(clk_smp) v(lock) v(out_en) i(vdd) v(c0) v(c1) v(c2) v(f0) v(f1) v(f2) v(f3)
tran $STEP $TSTOP 0 $STEP uic
wrdata $SIGNOFF_DIR/loopA.txt v(xdll.ph0) v(xdll.ph8) v(clk_smp) v(lock) v(out_en) i(vdd)
wrdata $SIGNOFF_DIR/loopA_codes.txt v(c0) v(c1) v(c2) v(f0) v(f1) v(f2) v(f3) v(lock)
rusage totiter
echo hesper_done
.endc
.end
DECK
hesper_deck "$SIGNOFF_DIR/deckA.sp" "$SIGNOFF_DIR/deckA.body" spice/hesper_dline.sp spice/hesper_top.sp
START=$(date +%s)
hesper_run "$SIGNOFF_DIR/deckA.sp"
echo "loop: deck A ran $TSTOP in $(( $(date +%s) - START )) s" >&2

# 5. Figures. The wrdata header names the columns; the measure reads them by these names.
sed -i '1s/.*/time ph0 ph8 clk_smp lock out_en ivdd/' "$SIGNOFF_DIR/loopA.txt"
"$(hesper_tool loop)" "$SIGNOFF_DIR/loopA.txt" "$SIGNOFF_VDD" "$T"
